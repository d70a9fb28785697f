# Test input for the hiltile CLI: a gate length just past the model bins
kit = "sky130A"

[[pair]]
name = "p"
device = "nfet_01v8"
well = "substrate"
w = 2
l = 20.2
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
