include = "tests/cases/datasheet/signoff/demo.limits.toml"

[library]
cells = ["vco", "core"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "vco"
command = "python3 python/pictil/bench.py vco"
cell = ["vco", "core"]

[[bench]]
name = "spur"
command = "python3 python/pictil/bench.py spur"
cell = ["vco"]

[[bench]]
name = "model"
command = "python3 python/pictil/bench.py model"
cell = ["vco", "core"]

[[bench]]
name = "core"
command = "python3 python/pictil/bench.py core"
cell = "core"

[[spec]]
name = "core_margin"
figure = "core.margin_mhz"
min = 0
unit = "MHz"
cell = "core"
about = "Core lock margin beyond the band; the core alone"
