# Test input for the hiltile CLI: two fingers a side whose total width is just past the model bins
kit = "sky130A"

[[pair]]
name = "p"
device = "nfet_01v8"
well = "substrate"
w = 505.005
l = 0.5
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
