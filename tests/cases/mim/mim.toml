# MIM capacitor arrays, built by hiltile from prims.toml here; only drc, lvs and lef are run on them
kind = "analog"
kit = "sky130"
name = "mim"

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
layout = "build/mim/gds/{cell}.gds"
schematic = "build/mim/spice/{cell}.spice"
lef = ["build/mim/lef/{cell}.lef"]
joined = ["vss"]
cells = ["m_unit", "m_pair", "m_binary", "m_comp8"]
