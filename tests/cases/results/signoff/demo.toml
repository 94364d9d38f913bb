include = "tests/cases/results/signoff/demo.limits.toml"

[[cell]]
name = "core"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "vco"
command = "python3 python/pictil/bench.py vco"
cell = ["vco", "core"]

[[bench]]
name = "model"
command = "python3 python/pictil/bench.py model"
