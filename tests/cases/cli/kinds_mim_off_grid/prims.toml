# Test input for the hiltile CLI: a capacitor unit length off the 5 nm grid
kit = "sky130A"

[[mim]]
name = "k_mim"
unit_w = 5.0
unit_l = 5.002
dummies = 0
dummy_net = "vss"
groups = [
  { name = "cc", units = 2, top = "x", bottom = "outp" },
]
