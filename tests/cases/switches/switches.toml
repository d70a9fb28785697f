# Switch and inverter cells, built by hiltile from prims.toml here; only drc, lvs and lef are run on them
kind = "analog"
kit = "sky130"
name = "switches"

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
layout = "build/switches/gds/{cell}.gds"
schematic = "build/switches/spice/{cell}.spice"
lef = ["build/switches/lef/{cell}.lef"]
cells = [
    "s_sense", "s_force", "s_tgate_g1", "s_tgate_g10", "s_tgate_g100", "s_invin", "s_invdrive",
    "s_nfet_min", "s_pocket_min", "s_tgate_min", "s_inv_min",
    "s_nfet_max", "s_pocket_max", "s_tgate_max", "s_inv_max",
]
