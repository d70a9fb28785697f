# Test input for the hiltile CLI: an input quad of pfets, which its p-well pockets cannot hold
kit = "sky130A"

[[quad]]
name = "k_quad"
device = "pfet_01v8"
w = 4.0
l = 0.5
fingers = 4
dummies = 2
a = { d = "da", g = "inp", s = "sa" }
b = { d = "db", g = "inn", s = "sb" }
well = "vdd"
ring = "vss"
