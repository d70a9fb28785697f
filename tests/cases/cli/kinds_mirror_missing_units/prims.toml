# Test input for the hiltile CLI: a mirror group without its unit count
kit = "sky130A"

[[mirror]]
name = "k_mirror"
device = "nfet_01v8"
w = 1.0
l = 1.0
ring = "vss"
dummies = 0

[[mirror.groups]]
name = "ref"
units = 1
d = "bias"
g = "bias"
s = "vss"

[[mirror.groups]]
name = "out"
d = "out"
g = "bias"
s = "vss"
