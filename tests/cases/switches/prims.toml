# Switch and inverter coverage: the amplifier's seven cells under their own names, and the
# smallest and largest case of each kind, judged by DRC, LVS and LEF
kit = "sky130A"

# the amplifier's cells
[[switch]]
name = "s_sense"
kind = "nfet"
l = 0.15
wn = 95.0
body = "a"

[[switch]]
name = "s_force"
kind = "nfet"
l = 0.15
wn = 11.0
body = "vss"

[[switch]]
name = "s_tgate_g1"
kind = "tgate"
l = 0.15
wn = 13.0
wp = 26.0
body = "vss"

[[switch]]
name = "s_tgate_g10"
kind = "tgate"
l = 0.15
wn = 23.5
wp = 47.0
body = "vss"

[[switch]]
name = "s_tgate_g100"
kind = "tgate"
l = 0.15
wn = 138.5
wp = 277.0
body = "vss"

[[inverter]]
name = "s_invin"
wn = 0.42
wp = 0.84
l = 0.15

[[inverter]]
name = "s_invdrive"
wn = 1.0
wp = 2.0
l = 0.15

# smallest of each kind
[[switch]]
name = "s_nfet_min"
kind = "nfet"
l = 0.15
wn = 0.42
body = "vss"

[[switch]]
name = "s_pocket_min"
kind = "nfet"
l = 0.15
wn = 0.42
body = "a"

[[switch]]
name = "s_tgate_min"
kind = "tgate"
l = 0.15
wn = 0.42
wp = 0.42
body = "vss"

[[inverter]]
name = "s_inv_min"
wn = 0.42
wp = 0.42
l = 0.15

# largest of each kind, long gates with a length an odd number of grid steps
[[switch]]
name = "s_nfet_max"
kind = "nfet"
l = 1.155
wn = 500.0
body = "vss"

[[switch]]
name = "s_pocket_max"
kind = "nfet"
l = 0.5
wn = 300.0
body = "a"

[[switch]]
name = "s_tgate_max"
kind = "tgate"
l = 0.155
wn = 400.0
wp = 1000.0
body = "vss"

[[inverter]]
name = "s_inv_max"
wn = 20.0
wp = 40.0
l = 2.005
