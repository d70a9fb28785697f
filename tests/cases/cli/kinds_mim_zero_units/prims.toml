# Test input for the hiltile CLI: a capacitor group of no units
kit = "sky130A"

[[mim]]
name = "k_mim"
unit_w = 5.0
unit_l = 5.0
dummies = 1
dummy_net = "vss"
groups = [
  { name = "cc", units = 0, top = "x", bottom = "outp" },
]
