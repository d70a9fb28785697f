# Test input for the hiltile CLI: a resistor unit shorter than the kit's 0.5 um
kit = "sky130A"

[[resistor_array]]
name = "k_res"
unit_l = 0.495
body = "vss"
dummies = 2
branches = [
  { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
]
