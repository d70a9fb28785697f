# Test input for the hiltile CLI: quad devices of 4 fingers 252.505 um wide, past the width bins
kit = "sky130A"

[[quad]]
name = "k_quad"
device = "nfet_01v8"
w = 252.505
l = 0.5
fingers = 4
dummies = 0
a = { d = "da", g = "inp", s = "sa" }
b = { d = "db", g = "inn", s = "sb" }
well = "vdd"
ring = "vss"
