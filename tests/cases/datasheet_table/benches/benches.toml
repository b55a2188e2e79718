[library]
cells = ["csa", "dac"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "dac"
layout = "build/layout/dac.gds"
parasitics = "c"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "supply"
command = "build/venv/bin/python model/bench.py"
cell = ["csa", "dac"]
