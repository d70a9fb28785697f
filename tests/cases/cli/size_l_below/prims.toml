# Test input for the hiltile CLI: a gate length just below the model bins
kit = "sky130A"

[[pair]]
name = "p"
device = "pfet_01v8"
well = "nwell"
w = 2
l = 0.145
fingers = 2
pattern = ["DABBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
