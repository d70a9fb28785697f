# Test input for the hiltile CLI: a resistor branch of no units in series
kit = "sky130A"

[[resistor_array]]
name = "k_res"
unit_l = 10.0
body = "vss"
dummies = 0
branches = [
  { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
  { name = "bot", a = "mid", b = "outn", series = 0, parallel = 1 },
]
