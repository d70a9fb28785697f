# Test input for the hiltile CLI: four dummies whose total width is just past the model bins
kit = "sky130A"

[[pair]]
name = "p"
device = "pfet_01v8"
well = "nwell"
w = 252.505
l = 0.5
fingers = 2
pattern = ["DABD", "DBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
