"""Test geometry for the layout checks, drawn with klayout.db in nanometres.

The shapes carry what the checks read (wells, diffusion, implants, poly, contacts, li1
and met1 with labels) and are not meant to pass DRC.
"""

import klayout.db as db

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

CUT = 170
RING_WIDTH = 340
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 180

# finger of the test pairs: one diffusion each, so a finger can move on its own
FINGER_W = 2000
FINGER_L = 500
FINGER_PITCH = 2000
ROW_PITCH = 4000


class Sketch:
    def __init__(self, name):
        self.name = name
        self.shapes = {}
        self.labels = []
        self.order = []

    def add(self, layer, x0, y0, x1, y1):
        if layer not in self.shapes:
            self.shapes[layer] = db.Region()
            self.order.append(layer)
        self.shapes[layer].insert(db.Box(x0, y0, x1, y1))

    def cut(self, layers, x0, y0, x1, y1):
        """Removes a box from the given layers."""
        for layer in layers:
            if layer in self.shapes:
                self.shapes[layer] -= db.Region(db.Box(x0, y0, x1, y1))

    def label(self, text, x, y, layer=LI_LABEL):
        self.labels.append((text, x, y, layer))

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer in self.order:
            index = layout.layer(*layer)
            cell.shapes(index).insert(self.shapes[layer])
        for text, x, y, layer in self.labels:
            index = layout.layer(*layer)
            cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))
        layout.write(path)


def contact(sketch, net, x, y):
    """A licon with li1 over it, labelled with its net."""
    half = CUT // 2
    sketch.add(LICON, x - half, y - half, x + half, y + half)
    sketch.add(LI, x - half - 80, y - half - 80, x + half + 80, y + half + 80)
    sketch.label(net, x, y)


def finger(sketch, kind, x, y, gate, source, drain, w=FINGER_W, l=FINGER_L):
    """One MOS finger with its gate's left edge at x and its diffusion from y to y + w."""
    side = 600
    sketch.add(DIFF, x - side, y, x + l + side, y + w)
    implant = NSDM if kind == "nfet" else PSDM
    sketch.add(implant, x - side - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
               x + l + side + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)
    if kind == "pfet":
        sketch.add(NWELL, x - side - NWELL_ENCLOSURE, y - NWELL_ENCLOSURE,
                   x + l + side + NWELL_ENCLOSURE, y + w + NWELL_ENCLOSURE)
    sketch.add(POLY, x, y - 900, x + l, y + w + 130)
    contact(sketch, gate, x + l // 2, y - 650)
    contact(sketch, source, x - 300, y + w // 2)
    contact(sketch, drain, x + l + 300, y + w // 2)


def pattern(sketch, kind, rows, x=0, y=0, moves=None, first=None, nets=None, tie="vss"):
    """Fingers from a pattern grid such as ["DABBAD", "DBAABD"]; row 0 is the lowest.

    moves shifts every finger of a group, as {"B": (dx, dy)}; first draws that group's
    fingers before the others; nets gives each group's (gate, source, drain).
    """
    moves = moves or {}
    nets = nets or {"A": ("ga", "s", "da"), "B": ("gb", "s", "db")}
    places = []
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            places.append((letter, x + c * FINGER_PITCH, y + r * ROW_PITCH))
    if first:
        places.sort(key=lambda place: place[0] != first)
    for letter, fx, fy in places:
        dx, dy = moves.get(letter, (0, 0))
        gate, source, drain = (tie, tie, tie) if letter == "D" else nets[letter]
        finger(sketch, kind, fx + dx, fy + dy, gate, source, drain)


def pattern_box(rows, x=0, y=0):
    """Extent of the fingers that pattern() draws, before any move."""
    columns = max(len(row) for row in rows)
    return (x - 900, y - 1200, x + (columns - 1) * FINGER_PITCH + FINGER_L + 900, y + (len(rows) - 1) * ROW_PITCH + FINGER_W + 400)


def ring(sketch, kind, x0, y0, x1, y1, drop=(), width=RING_WIDTH, well=True):
    """A tap ring whose outer edge is (x0, y0, x1, y1), drawn the way the generator draws it.

    kind is "p+" or "n+"; drop names (layer, side) pairs to leave out, sides being north,
    south, east and west, and layer one of tap, implant, licon, li, mcon, met1. An n+ ring
    sits in an n-well over everything inside it, or with well="ring" in an n-well ring
    under its tap only.
    """
    sides = {
        "south": (x0, y0, x1, y0 + width),
        "north": (x0, y1 - width, x1, y1),
        "west": (x0, y0 + width, x0 + width, y1 - width),
        "east": (x1 - width, y0 + width, x1, y1 - width),
    }
    implant = PSDM if kind == "p+" else NSDM
    layers = {"tap": TAP, "li": LI, "met1": MET1}
    for name, box in sides.items():
        for layer_name, layer in layers.items():
            if (layer_name, name) not in drop:
                sketch.add(layer, *box)
        if ("implant", name) not in drop:
            grown = {
                "south": (x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y0 + width + IMPLANT_ENCLOSURE),
                "north": (x0 - IMPLANT_ENCLOSURE, y1 - width - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE),
                "west": (x0 - IMPLANT_ENCLOSURE, y0, x0 + width + IMPLANT_ENCLOSURE, y1),
                "east": (x1 - width - IMPLANT_ENCLOSURE, y0, x1 + IMPLANT_ENCLOSURE, y1),
            }[name]
            sketch.add(implant, *grown)
        for layer_name, layer, pitch in (("licon", LICON, 340), ("mcon", MCON, 360)):
            if (layer_name, name) in drop:
                continue
            bx0, by0, bx1, by1 = box
            horizontal = name in ("south", "north")
            start, stop = (bx0, bx1) if horizontal else (by0, by1)
            middle = (by0 + by1) // 2 if horizontal else (bx0 + bx1) // 2
            position = start + 250
            while position + CUT + 250 <= stop:
                if horizontal:
                    sketch.add(layer, position, middle - CUT // 2, position + CUT, middle + CUT // 2)
                else:
                    sketch.add(layer, middle - CUT // 2, position, middle + CUT // 2, position + CUT)
                position += pitch
    if kind == "n+" and well == "ring":
        for bx0, by0, bx1, by1 in sides.values():
            sketch.add(NWELL, bx0 - NWELL_ENCLOSURE, by0 - NWELL_ENCLOSURE, bx1 + NWELL_ENCLOSURE, by1 + NWELL_ENCLOSURE)
    elif kind == "n+" and well:
        sketch.add(NWELL, x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, y1 + NWELL_ENCLOSURE)


def ring_around(sketch, kind, box, clearance=800, drop=(), well=True):
    x0, y0, x1, y1 = box
    margin = clearance + RING_WIDTH
    ring(sketch, kind, x0 - margin, y0 - margin, x1 + margin, y1 + margin, drop=drop, well=well)
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def pocket(sketch, box, inner_ring=True, well_ring=True):
    """An isolated p-well pocket around box: a p+ ring inside, an n-well ring over the
    deep n-well's edge with its n+ tap ring. Returns the pocket's outer extent."""
    x0, y0, x1, y1 = box
    margin = 600 + RING_WIDTH
    inner = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if inner_ring:
        ring_around(sketch, "p+", box, clearance=600)
    x0, y0, x1, y1 = inner
    deep = (x0 - 1500, y0 - 1500, x1 + 1500, y1 + 1500)
    sketch.add(DNWELL, *deep)
    dx0, dy0, dx1, dy1 = deep
    # n-well ring 1.03 um inside and 0.4 um outside the deep n-well's edge
    sketch.add(NWELL, dx0 - 400, dy0 - 400, dx1 + 400, dy0 + 1030)
    sketch.add(NWELL, dx0 - 400, dy1 - 1030, dx1 + 400, dy1 + 400)
    sketch.add(NWELL, dx0 - 400, dy0 - 400, dx0 + 1030, dy1 + 400)
    sketch.add(NWELL, dx1 - 1030, dy0 - 400, dx1 + 400, dy1 + 400)
    if well_ring:
        ring(sketch, "n+", dx0 + 200, dy0 + 200, dx1 - 200, dy1 - 200, well=False)
    return (dx0 - 400, dy0 - 400, dx1 + 400, dy1 + 400)


def resistor(sketch, x, y, length=4000, width=350):
    """A res_high_po_0p35 body from (x, y), running along y, with contact heads."""
    sketch.add(POLY, x, y - 1000, x + width, y + length + 1000)
    sketch.add(POLY_RES, x, y, x + width, y + length)
    sketch.add(RPM, x - 200, y - 1200, x + width + 200, y + length + 1200)
    sketch.add(PSDM, x - 200, y - 1200, x + width + 200, y + length + 1200)
    contact(sketch, "ra", x + width // 2, y - 500)
    contact(sketch, "rb", x + width // 2, y + length + 500)


def mim_unit(sketch, top, x, y, side=4000):
    """A cap_mim_m3_1 unit with its lower left corner at (x, y): a met3 bottom plate, capm,
    via3 on the capm and a met4 top plate labelled with its net."""
    sketch.add(MET3, x - 400, y - 400, x + side + 400, y + side + 400)
    sketch.add(CAPM, x, y, x + side, y + side)
    middle = side // 2
    sketch.add(VIA3, x + middle - 100, y + middle - 100, x + middle + 100, y + middle + 100)
    sketch.add(MET4, x + 200, y + 200, x + side - 200, y + side - 200)
    sketch.label(top, x + middle, y + middle, MET4_LABEL)
