# Test input for the hiltile CLI: a finger width just past the model bins
kit = "sky130A"

[[pair]]
name = "p"
device = "pfet_01v8"
well = "nwell"
w = 1010
l = 0.5
fingers = 2
pattern = ["DABBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
