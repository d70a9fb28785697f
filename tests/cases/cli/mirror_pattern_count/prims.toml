# Test input for the hiltile CLI: a mirror pattern with one unit of group B too few
kit = "sky130A"

[[mirror]]
name = "k_mirror"
device = "nfet_01v8"
w = 2.0
l = 1.0
ring = "vss"
dummies = 2
pattern = ["DBCBACBCCBCACCBD"]
groups = [
  { name = "ref", units = 2, d = "bias", g = "bias", s = "vss" },
  { name = "out", units = 6, d = "out", g = "bias", s = "vss" },
  { name = "copy", units = 6, d = "copy", g = "bias", s = "vss" },
]
