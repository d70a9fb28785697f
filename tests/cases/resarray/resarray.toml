# Resistor arrays, built by hiltile from prims.toml here; only drc, lvs and lef are run on them
kind = "analog"
kit = "sky130"
name = "resarray"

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
layout = "build/resarray/gds/{cell}.gds"
schematic = "build/resarray/spice/{cell}.spice"
lef = ["build/resarray/lef/{cell}.lef"]
cells = ["ra_unit", "ra_series", "ra_parallel", "ra_dummies", "ra_r2", "ra_vcm", "ra_rloop", "ra_r1"]
