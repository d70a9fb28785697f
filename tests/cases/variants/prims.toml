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

# lengths an odd number of grid steps long, with the gate's middle half a step off the grid
[[pair]]
name = "v_p_odd_l_diode"
device = "pfet_01v8"
well = "nwell"
w = 3.82
l = 1.155
fingers = 4
pattern = ["DABBAABBAD"]
ring = "vdd"
a = { d = "da", g = "da", s = "s" }
b = { d = "db", g = "db", s = "s" }
[[pair]]
name = "v_p_odd_l_ring_source"
device = "pfet_01v8"
well = "nwell"
w = 5.78
l = 3.485
fingers = 4
pattern = ["DABBAABBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "vdd" }
b = { d = "db", g = "gb", s = "vdd" }
[[pair]]
name = "v_n_odd_l_odd_w"
device = "nfet_01v8"
well = "substrate"
w = 6.325
l = 3.465
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "vss" }
b = { d = "db", g = "gb", s = "vss" }
[[pair]]
name = "v_n_odd_l_pad"
device = "nfet_01v8"
well = "substrate"
w = 0.5
l = 0.155
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
[[pair]]
name = "v_p_odd_l_no_pad"
device = "pfet_01v8"
well = "nwell"
w = 1.5
l = 0.275
fingers = 4
pattern = ["DABBAD", "DBAABD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "vdd" }
b = { d = "db", g = "gb", s = "vdd" }

# longest binned length at the narrowest finger
[[pair]]
name = "v_n_l_max"
device = "nfet_01v8"
well = "substrate"
w = 0.42
l = 20.195
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "vss" }
b = { d = "db", g = "gb", s = "vss" }

# diffusion more than 15 um from the ring's tap (LU.2, LU.3); the generator draws no tap strips yet
[[pair]]
name = "v_n_four_tall_rows"
device = "nfet_01v8"
well = "substrate"
w = 8.015
l = 3.755
fingers = 8
pattern = ["DABBAD", "DBAABD", "DBAABD", "DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
[[pair]]
name = "v_p_wide_fingers"
device = "pfet_01v8"
well = "nwell"
w = 40
l = 4
fingers = 4
pattern = ["DABBAABBAD"]
ring = "vdd"
a = { d = "da", g = "ga", s = "vdd" }
b = { d = "db", g = "gb", s = "vdd" }

# mirrors on the matched-set engine, one or two rows
[[mirror]]
name = "v_m_n_2to8_row"
device = "nfet_01v8"
w = 2
l = 1
ring = "vss"
dummies = 2
pattern = ["DBBABBBBABBD"]
groups = [
  { name = "diode", units = 2, d = "bias", g = "bias", s = "vss" },
  { name = "out", units = 8, d = "out", g = "bias", s = "vss" },
]
[[mirror]]
name = "v_m_n_2to8_two_rows"
device = "nfet_01v8"
w = 2
l = 1
ring = "vss"
dummies = 4
pattern = ["DBABBBD", "DBBBABD"]
groups = [
  { name = "diode", units = 2, d = "bias", g = "bias", s = "vss" },
  { name = "out", units = 8, d = "out", g = "bias", s = "vss" },
]
[[mirror]]
name = "v_m_p_three_groups"
device = "pfet_01v8"
w = 4
l = 2
ring = "vdd"
dummies = 2
pattern = ["DBCCBAABCCBD"]
groups = [
  { name = "diode", units = 2, d = "bias", g = "bias", s = "vdd" },
  { name = "outa", units = 4, d = "outa", g = "bias", s = "vdd" },
  { name = "outb", units = 4, d = "outb", g = "bias", s = "vdd" },
]

# cascoded output: the cascode's source is the mirror output's drain
[[mirror]]
name = "v_m_n_cascode"
device = "nfet_01v8"
w = 2
l = 0.5
ring = "vss"
dummies = 4
pattern = ["DABCABCD", "DCBACBAD"]
groups = [
  { name = "diode", units = 4, d = "bias", g = "bias", s = "vss" },
  { name = "out", units = 4, d = "mid", g = "bias", s = "vss" },
  { name = "casc", units = 4, d = "out", g = "casc", s = "mid" },
]
