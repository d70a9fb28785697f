kit = "sky130A"

[[inverter]]
name = "inv"
wn = 0.42
wp = 0.84
l = 0.15

[[switch]]
name = "sw"
kind = "nfet"
l = 0.15
wn = 2.0
body = "vss"
