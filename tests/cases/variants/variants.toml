# Generator coverage cells, built by `make variants`; only drc, lvs and lef are run on them
kind = "analog"
kit = "sky130"
name = "variants"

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
layout = "build/variants/gds/{cell}.gds"
schematic = "build/variants/spice/{cell}.spice"
lef = ["build/variants/lef/{cell}.lef"]
cells = [
    "v_n_short", "v_p_half", "v_n_diode",
    "v_p_odd_l_diode", "v_p_odd_l_ring_source", "v_n_odd_l_odd_w", "v_n_odd_l_pad", "v_p_odd_l_no_pad", "v_n_l_max",
    "v_n_four_tall_rows", "v_p_wide_fingers",
    "v_m_n_2to8_row", "v_m_n_2to8_two_rows", "v_m_p_three_groups", "v_m_n_cascode",
]
