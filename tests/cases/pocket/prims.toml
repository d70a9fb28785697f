# Pocket coverage: quads of isolated p-well pockets, judged by DRC, LVS and LEF
kit = "sky130A"

# small quad, two fingers and two dummies in each pocket
[[quad]]
name = "p_small"
device = "nfet_01v8"
w = 2
l = 0.5
fingers = 4
dummies = 2
a = { d = "da", g = "ga", s = "sa" }
b = { d = "db", g = "gb", s = "sb" }
well = "vdd"
ring = "vss"

# the amplifier's two quads under their own names
[[quad]]
name = "p_inquad"
device = "nfet_01v8"
w = 41.0
l = 1.0
fingers = 8
dummies = 2
a = { d = "pa", g = "vinp", s = "xsa" }
b = { d = "pb", g = "vinn", s = "xsb" }
well = "vdd"
ring = "vss"

[[quad]]
name = "p_shiftquad"
device = "nfet_01v8"
w = 17.0
l = 0.5
fingers = 2
dummies = 2
a = { d = "vdd", g = "pa", s = "la" }
b = { d = "vdd", g = "pb", s = "lb" }
well = "vdd"
ring = "vss"

# smallest pocket device the rules allow: one finger a pocket, 0.42 um wide, 0.15 um long
[[quad]]
name = "p_min"
device = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 2
dummies = 2
a = { d = "da", g = "ga", s = "sa" }
b = { d = "db", g = "gb", s = "sb" }
well = "vdd"
ring = "vss"
