# Test input for the hiltile CLI: an inverter and a switch of one name
kit = "sky130A"

[[inverter]]
name = "k_cell"
wn = 0.5
wp = 1.0
l = 0.15

[[switch]]
name = "k_cell"
kind = "nfet"
l = 0.15
wn = 1.0
body = "vss"
