# Test input for the hiltile CLI: one cell of every kind, which must build
kit = "sky130A"

[[pair]]
name = "k_pair"
device = "nfet_01v8"
well = "substrate"
w = 2.0
l = 0.5
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }

# input devices, each in pockets tied to its own source
[[quad]]
name = "k_quad"
device = "nfet_01v8"
w = 4.0
l = 0.5
fingers = 4
dummies = 2
a = { d = "da", g = "inp", s = "sa" }
b = { d = "db", g = "inn", s = "sb" }
well = "vdd"
ring = "vss"

[[mirror]]
name = "k_mirror"
device = "pfet_01v8"
w = 2.0
l = 1.0
ring = "vdd"
dummies = 2
groups = [
  { name = "ref", units = 1, d = "bias", g = "bias", s = "vdd" },
  { name = "tail", units = 4, d = "tail", g = "bias", s = "vdd" },
]

[[switch]]
name = "k_tgate"
kind = "tgate"
l = 0.15
wn = 1.0
wp = 2.0
body = "vss"

# inside an isolated p-well, so the body follows terminal a
[[switch]]
name = "k_nswitch"
kind = "nfet"
l = 0.15
wn = 0.5
body = "a"

[[inverter]]
name = "k_inv"
wn = 0.5
wp = 1.0
l = 0.15

[[resistor_array]]
name = "k_res"
unit_l = 10.0
body = "vss"
dummies = 2
branches = [
  { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
  { name = "bot", a = "mid", b = "outn", series = 1, parallel = 1 },
]

[[mim]]
name = "k_mim"
unit_w = 5.0
unit_l = 5.0
dummies = 12
dummy_net = "vss"
groups = [
  { name = "cc", units = 2, top = "x", bottom = "outp" },
  { name = "cl", units = 1, top = "outp", bottom = "vss" },
]
