kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.9
temp = 85
res = "low"
cap = "low"

# CELL
[[cell]]
name = "kowhai_mim_unit"
layout = "build/layout/kowhai_mim_unit.gds"
schematic = "tests/cases/mim_unit.spice"
