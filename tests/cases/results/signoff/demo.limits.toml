kind = "models"

[[spec]]
name = "cover_high"
figure = "vco.cover_high_ghz"
min = 6.55
unit = "GHz"
about = "VCO range covered, upper end"

[[spec]]
name = "spur"
figure = "vco.spur_dbc"
max = -40
unit = "dBc"
about = "Reference spur, every sample"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.8
max = 5.2
unit = "MHz"
about = "Loop bandwidth"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
about = "Phase margin"
