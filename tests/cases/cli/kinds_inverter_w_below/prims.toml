# Test input for the hiltile CLI: an inverter nfet narrower than the width bins
kit = "sky130A"

[[inverter]]
name = "k_inv"
wn = 0.415
wp = 1.0
l = 0.15
