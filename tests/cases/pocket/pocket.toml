# Quads in isolated p-well pockets, built by hiltile from prims.toml here; only drc, lvs and lef are run on them
kind = "analog"
kit = "sky130"
name = "pocket"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[library]
layout = "build/pocket/gds/{cell}.gds"
schematic = "build/pocket/spice/{cell}.spice"
lef = ["build/pocket/lef/{cell}.lef"]
cells = ["p_small", "p_inquad", "p_shiftquad", "p_min"]
