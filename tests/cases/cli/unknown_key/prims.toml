# Test input for the hiltile CLI: a misspelt key in the second cell
kit = "sky130A"

# CMFB input pair: compares the R2 centre tap (ga) with VCM (gb)
[[pair]]
name = "iamp_cmfbpair"
device = "nfet_01v8"
well = "substrate"
w = 2.0
l = 1.0
fingers = 4
pattern = ["DABBAD", "DBAABD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }

# CMFB mirror load; ga and gb are joined at the top level
[[pair]]
name = "iamp_cmfbload"
device = "pfet_01v8"
well = "nwell"
wdth = 2.0
l = 1.0
fingers = 4
pattern = ["DABBAD", "DBAABD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "vdd" }
b = { d = "db", g = "gb", s = "vdd" }
