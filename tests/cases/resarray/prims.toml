# Resistor array coverage: small rows and the amplifier's arrays under their own names, judged by DRC, LVS and LEF
kit = "sky130A"

# one unit alone, for the extracted resistance of a unit
[[resistor_array]]
name = "ra_unit"
unit_l = 4.055
body = "vss"
dummies = 0
branches = [
  { name = "r", a = "a", b = "b", series = 1, parallel = 1 },
]

# two units in series, both ends at the south edge
[[resistor_array]]
name = "ra_series"
unit_l = 2.0
body = "vss"
dummies = 0
branches = [
  { name = "r", a = "a", b = "b", series = 2, parallel = 1 },
]

# three strings of one unit in parallel
[[resistor_array]]
name = "ra_parallel"
unit_l = 0.51
body = "vss"
dummies = 2
branches = [
  { name = "r", a = "a", b = "b", series = 1, parallel = 3 },
]

# four dummies, a 2 x 2 branch and a branch to the body net
[[resistor_array]]
name = "ra_dummies"
unit_l = 10.0
body = "vss"
dummies = 4
branches = [
  { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
  { name = "bot", a = "mid", b = "vss", series = 3, parallel = 1 },
]

# the amplifier's arrays
[[resistor_array]]
name = "ra_r2"
unit_l = 4.055
body = "vss"
dummies = 2
branches = [
  { name = "a", a = "voutn", b = "cm", series = 3, parallel = 3 },
  { name = "b", a = "cm", b = "voutp", series = 3, parallel = 3 },
]

[[resistor_array]]
name = "ra_vcm"
unit_l = 72.99
body = "vss"
dummies = 2
branches = [
  { name = "upper", a = "vdd", b = "vcm", series = 1, parallel = 1 },
  { name = "lower", a = "vcm", b = "vss", series = 1, parallel = 1 },
]

[[resistor_array]]
name = "ra_rloop"
unit_l = 4.055
body = "vss"
dummies = 2
branches = [
  { name = "dega", a = "vdd", b = "s3a", series = 1, parallel = 1 },
  { name = "degb", a = "vdd", b = "s3b", series = 1, parallel = 1 },
  { name = "teea", a = "teea", b = "vss", series = 3, parallel = 1 },
  { name = "teeb", a = "teeb", b = "vss", series = 3, parallel = 1 },
  { name = "sera", a = "tpa", b = "pa", series = 1, parallel = 1 },
  { name = "serb", a = "tpb", b = "pb", series = 1, parallel = 1 },
]

[[resistor_array]]
name = "ra_r1"
unit_l = 4.055
body = "vss"
dummies = 2
branches = [
  { name = "g1", a = "r1a_g1", b = "r1b_g1", series = 17, parallel = 8 },
  { name = "g1_t0", a = "r1a_g1", b = "t0_g1", series = 108, parallel = 1 },
  { name = "g1_t1", a = "r1a_g1", b = "t1_g1", series = 54, parallel = 1 },
  { name = "g1_t2", a = "r1a_g1", b = "t2_g1", series = 27, parallel = 1 },
  { name = "g10", a = "r1a_g10", b = "r1b_g10", series = 4, parallel = 19 },
  { name = "g10_t0", a = "r1a_g10", b = "t0_g10", series = 12, parallel = 1 },
  { name = "g10_t1", a = "r1a_g10", b = "t1_g10", series = 6, parallel = 1 },
  { name = "g10_t2", a = "r1a_g10", b = "t2_g10", series = 3, parallel = 1 },
  { name = "g100", a = "r1a_g100", b = "r1b_g100", series = 1, parallel = 49 },
  { name = "g100_t0", a = "r1a_g100", b = "t0_g100", series = 2, parallel = 1 },
  { name = "g100_t1", a = "r1a_g100", b = "t1_g100", series = 1, parallel = 1 },
  { name = "g100_t2", a = "r1a_g100", b = "t2_g100", series = 1, parallel = 2 },
]
