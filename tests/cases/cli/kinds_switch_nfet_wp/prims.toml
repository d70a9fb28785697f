# Test input for the hiltile CLI: a pfet width on an nfet switch
kit = "sky130A"

[[switch]]
name = "k_switch"
kind = "nfet"
l = 0.15
wn = 1.0
wp = 2.0
body = "a"
