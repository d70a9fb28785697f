top = "blk"
margin = 4
mirrored = [["ina", "inb"], ["outa", "outb"]]

[[row]]
gap = 2
cells = [
  { instance = "xinv1" },
  { instance = "xinv2", space = 4 },
]

[[row]]
gap = 6
cells = [
  { instance = "xswa" },
  { instance = "xswb", orient = "MY", space = 10 },
]

[[port]]
net = "in"
edge = "bottom"
track = -6

[[port]]
net = "ina"
edge = "top"
track = -12

[[port]]
net = "inb"
edge = "top"
track = 12

[[port]]
net = "outa"
edge = "top"
track = -4

[[port]]
net = "outb"
edge = "top"
track = 4

[[strap]]
net = "vdd"
edge = "top"
track = -12
width = 6
rows = 1

[[strap]]
net = "vss"
edge = "bottom"
track = 12
width = 6
rows = 1

[[port]]
net = "vdd"
edge = "bottom"
track = -14
