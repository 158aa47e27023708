include = "limits.toml"

[[cell]]
name = "lna"
layout = "build/layout/lna.gds"
schematic = ["circuit/lna.sp"]

[[cell]]
name = "match"
schematic = ["circuit/match.sp"]

[[bench]]
name = "trim"
command = "PYTHONPATH=. python3 bench/trim.py"
cell = "lna"

[[bench]]
name = "wake"
command = "PYTHONPATH=. python3 bench/wake.py"
cell = "lna"

[[bench]]
name = "model"
command = "PYTHONPATH=. python3 bench/model.py"
cell = ["lna", "match"]

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5.0
unit = "us"
about = "start-up settling"
