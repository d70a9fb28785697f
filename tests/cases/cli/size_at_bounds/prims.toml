# Test input for the hiltile CLI: each size at a bound of the model bins, which must build
kit = "sky130A"

# shortest and narrowest
[[pair]]
name = "b_min"
device = "nfet_01v8"
well = "substrate"
w = 0.42
l = 0.15
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }

# longest
[[pair]]
name = "b_long"
device = "pfet_01v8"
well = "nwell"
w = 0.42
l = 20.195
fingers = 2
pattern = ["DABBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }

# xa, xb and xdummy each 2 x 504.995 um wide
[[pair]]
name = "b_wide"
device = "nfet_01v8"
well = "substrate"
w = 504.995
l = 0.15
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }

# xdummy 4 x 252.495 um wide
[[pair]]
name = "b_dummies"
device = "pfet_01v8"
well = "nwell"
w = 252.495
l = 0.15
fingers = 2
pattern = ["DABD", "DBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
