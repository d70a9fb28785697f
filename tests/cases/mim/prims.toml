# MIM capacitor arrays: small grids and the amplifier's compensation array with even
# counts, judged by DRC, LVS and LEF
kit = "sky130A"

# one unit in its ring of dummies, for the extracted plate capacitance of a unit
[[mim]]
name = "m_unit"
unit_w = 20.0
unit_l = 20.0
dummies = 8
dummy_net = "vss"
groups = [
  { name = "c", units = 1, top = "top", bottom = "bot" },
]

# a 1 : 1 pair, two units each
[[mim]]
name = "m_pair"
unit_w = 10.0
unit_l = 10.0
dummies = 12
dummy_net = "vss"
groups = [
  { name = "ca", units = 2, top = "ta", bottom = "ba" },
  { name = "cb", units = 2, top = "tb", bottom = "bb" },
]

# binary-weighted set with a common bottom plate
[[mim]]
name = "m_binary"
unit_w = 6.0
unit_l = 6.0
dummies = 21
dummy_net = "vss"
groups = [
  { name = "c1", units = 2, top = "b0", bottom = "com" },
  { name = "c2", units = 4, top = "b1", bottom = "com" },
  { name = "c4", units = 8, top = "b2", bottom = "com" },
]

# the amplifier's compensation array with even counts
[[mim]]
name = "m_comp8"
unit_w = 20.0
unit_l = 20.0
dummies = 34
dummy_net = "vss"
groups = [
  { name = "cqa", units = 8, top = "qa", bottom = "teea" },
  { name = "cpa", units = 8, top = "teea", bottom = "tpa" },
  { name = "cga", units = 4, top = "gda", bottom = "vss" },
  { name = "cqb", units = 8, top = "qb", bottom = "teeb" },
  { name = "cpb", units = 8, top = "teeb", bottom = "tpb" },
  { name = "cgb", units = 4, top = "gdb", bottom = "vss" },
  { name = "ccm", units = 6, top = "vcmfb", bottom = "cm" },
]
