# Test input for the hiltile CLI: a switch of an unknown kind
kit = "sky130A"

[[switch]]
name = "k_switch"
kind = "pmos"
l = 0.15
wn = 1.0
body = "vss"
