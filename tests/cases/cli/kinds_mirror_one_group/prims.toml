# Test input for the hiltile CLI: a mirror with one group
kit = "sky130A"

[[mirror]]
name = "k_mirror"
device = "pfet_01v8"
w = 2.0
l = 1.0
ring = "vdd"
dummies = 2
groups = [
  { name = "ref", units = 1, d = "bias", g = "bias", s = "vdd" },
]
