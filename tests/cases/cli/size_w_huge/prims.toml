# Test input for the hiltile CLI: a finger width of 1000 km
kit = "sky130A"

[[pair]]
name = "p"
device = "nfet_01v8"
well = "substrate"
w = 1e9
l = 0.5
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
