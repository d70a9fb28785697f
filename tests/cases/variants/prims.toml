# Generator coverage: pair sizes and shapes beyond the amplifier cells, judged by DRC, LVS and LEF
kit = "sky130A"
[[pair]]
name = "v_n_short"
device = "nfet_01v8"
well = "substrate"
w = 0.42
l = 0.15
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
[[pair]]
name = "v_p_half"
device = "pfet_01v8"
well = "nwell"
w = 5
l = 0.5
fingers = 16
pattern = ["DABBAABBAD", "DBAABBAABD", "DBAABBAABD", "DABBAABBAD"]
ring = "vdd"
a = { d = "da", g = "g", s = "vdd" }
b = { d = "db", g = "gb", s = "vdd" }
[[pair]]
name = "v_n_diode"
device = "nfet_01v8"
well = "substrate"
w = 1
l = 0.25
fingers = 2
pattern = ["DABD", "DBAD"]
ring = "vss"
a = { d = "da", g = "da", s = "vss" }
b = { d = "db", g = "gb", s = "vss" }
