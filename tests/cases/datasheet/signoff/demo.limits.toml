kind = "models"

[[spec]]
name = "cover_high"
figure = "vco.cover_high_ghz"
min = 6.55
unit = "GHz"
about = "VCO range covered, upper end"

[[spec]]
name = "spur_mismatch"
figure = "spur.spur_dbc"
max = -40
samples = 3
unit = "dBc"
about = "Reference spur under mismatch, every sample"

[[spec]]
name = "spur_stretch"
figure = "spur.spur_dbc"
max = -45
corners = ["tt"]
reason = "the stretch spur is set at typical"
stretch = true
unit = "dBc"
about = "Reference spur at typical, stretch"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.8
max = 5.2
unit = "MHz"
about = "Loop bandwidth"
