"""Cases for checks/centroid.py and checks/guardring.py, each drawn into a GDS at test time.

A case is (name, check, expected exit, text the output must hold, drawing). Exit 0 is a
pass, 1 a miss and 2 a cell that cannot be checked.
"""

import os

import sketch as s

PAIR = ["DABBAD", "DBAABD"]


def pair_cell(name, rows=PAIR, ring_kind="p+", kind="nfet", **options):
    cell = s.Sketch(name)
    s.pattern(cell, kind, rows, **options)
    s.ring_around(cell, ring_kind, s.pattern_box(rows))
    return cell


def write(cell):
    return lambda path: cell.write(path)


# centroid check

def moved(group, dx=0, dy=0, first=None):
    return write(pair_cell("moved", moves={group: (dx, dy)}, first=first))


def pocket_row(cell, letters, x, y):
    """One pocket holding a row of fingers, with its nfet bodies on their own sources."""
    nets = {"A": ("ga", "sa", "da"), "B": ("gb", "sb", "db")}
    row = [letters]
    s.pattern(cell, "nfet", row, x=x, y=y, nets=nets, tie="vss")
    return s.pocket(cell, s.pattern_box(row, x=x, y=y))


def pockets(name, layout):
    """Pockets with one row each, placed as {(column, row): letters}, inside one outer p+ ring."""
    cell = s.Sketch(name)
    extents = []
    for (column, row), letters in layout.items():
        extents.append(pocket_row(cell, letters, column * 16000, row * 16000))
    x0 = min(e[0] for e in extents)
    y0 = min(e[1] for e in extents)
    x1 = max(e[2] for e in extents)
    y1 = max(e[3] for e in extents)
    s.ring_around(cell, "p+", (x0, y0, x1, y1), clearance=600)
    return write(cell)


def mim_grid(name, places, moved=None, first=None):
    """MiM units on a 6 um grid, group letter by place; moved shifts one group's units by
    (dx, dy) nm; first draws that group before the others."""
    def draw(path):
        cell = s.Sketch(name)
        order = sorted(places.items(), key=lambda item: (item[1] != first, item[0]))
        for (column, row), group in order:
            dx, dy = moved[1] if moved and moved[0] == group else (0, 0)
            s.mim_unit(cell, "t" + group.lower(), column * 6000 + dx, row * 6000 + dy)
        cell.write(path)
    return draw


# a 2 x 2 cross of A and B inside a ring of dummies on vss
MIM_CROSS = {(1, 1): "A", (2, 2): "A", (2, 1): "B", (1, 2): "B"}
MIM_CROSS.update({(c, r): "D" for c in range(4) for r in range(4) if (c, r) not in MIM_CROSS})


def empty_cell(path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(path)


def empty_file(path):
    open(path, "wb").close()


def garbled(path):
    with open(path, "wb") as out:
        out.write(bytes((i * 97 + 13) % 256 for i in range(4096)))


def truncated(path):
    pair_cell("truncated").write(path)
    with open(path, "rb") as full:
        data = full.read()
    with open(path, "wb") as out:
        out.write(data[: len(data) // 2])


def no_devices(path):
    cell = s.Sketch("wires")
    cell.add(s.LI, 0, 0, 5000, 340)
    cell.add(s.MET1, 0, 0, 5000, 340)
    cell.write(path)


def missing(path):
    if os.path.exists(path):
        os.remove(path)


CENTROID = [
    ("pair_common_centroid", 0, "centroid pass", write(pair_cell("pair"))),
    ("pair_adjacent_swap", 1, "have centroids 1.0000 um apart in x",
     write(pair_cell("swap", rows=["DBABAD", "DBAABD"]))),
    # swapping a whole row keeps both centroids; the check cannot see it
    ("pair_whole_row_swap", 0, "centroid pass", write(pair_cell("row_swap", rows=["DBAABD", "DBAABD"]))),
    ("pfet_pair", 0, "2 groups", write(pair_cell("pfet", kind="pfet", ring_kind="n+"))),
    ("offset_x_5nm_a", 0, "centroid pass", moved("A", dx=5)),
    ("offset_x_5nm_b", 0, "centroid pass", moved("B", dx=5)),
    ("offset_x_6nm_a", 1, "0.0060 um apart in x", moved("A", dx=6)),
    ("offset_x_6nm_b", 1, "0.0060 um apart in x", moved("B", dx=6)),
    ("offset_x_6nm_b_drawn_first", 1, "0.0060 um apart in x", moved("B", dx=6, first="B")),
    ("offset_x_6nm_a_drawn_first", 1, "0.0060 um apart in x", moved("A", dx=-6, first="A")),
    ("offset_y_5nm_b", 0, "centroid pass", moved("B", dy=-5)),
    ("offset_y_6nm_a", 1, "0.0060 um apart in y", moved("A", dy=6)),
    ("offset_y_6nm_b", 1, "0.0060 um apart in y", moved("B", dy=-6, first="B")),
    ("no_end_dummies", 1, "as its first device, not a dummy", write(pair_cell("no_dummy", rows=["ABBA", "BAAB"]))),
    # a switch's single device has nothing to match, so its row needs no dummies
    ("one_device_without_dummies", 0, "one device, nothing to match", write(pair_cell("single", rows=["AAAA"]))),
    ("one_row_end_without_dummy", 1, "as its last device, not a dummy",
     write(pair_cell("short_row", rows=["DABBA", "DBAABD"]))),
    # A and B in pockets of their own inside one outer ring: one set, compared and apart
    ("two_pockets_one_set", 1, "set 1: groups gate ga, source/drain da sa and gate gb, source/drain db sb",
     pockets("two_pockets", {(0, 0): "DAD", (1, 0): "DBD"})),
    ("quad_pockets", 0, "2 groups, 2 rows", pockets("quad", {(0, 0): "DAD", (1, 0): "DBD", (0, 1): "DBD", (1, 1): "DAD"})),
    ("mim_cross", 0, "3 groups by top plate", mim_grid("mim", MIM_CROSS)),
    ("mim_cross_b_first", 0, "centroid pass", mim_grid("mim", MIM_CROSS, first="B")),
    ("mim_b_5nm", 0, "centroid pass", mim_grid("mim", MIM_CROSS, moved=("B", (5, 0)))),
    ("mim_b_6nm", 1, "MiM groups top ta and top tb have centroids 0.0060 um apart in x", mim_grid("mim", MIM_CROSS, moved=("B", (6, 0)))),
    ("mim_a_6nm_a_first", 1, "MiM groups top ta and top tb have centroids 0.0060 um apart in y",
     mim_grid("mim", MIM_CROSS, moved=("A", (0, -6)), first="A")),
    ("missing_gds", 2, "no such file", missing),
    ("empty_file", 2, "empty file", empty_file),
    ("empty_cell", 2, "has no shapes", empty_cell),
    ("garbled_gds", 2, "cannot read it as GDS", garbled),
    ("truncated_gds", 2, "cannot read it as GDS", truncated),
    ("no_devices", 2, "has no MOS devices or MiM units", no_devices),
]


# guard-ring check

def guarded(name, ring_kind="p+", kind="nfet", drop=(), well=True):
    cell = s.Sketch(name)
    s.pattern(cell, kind, PAIR)
    s.ring_around(cell, ring_kind, s.pattern_box(PAIR), drop=drop, well=well)
    return cell


def ring_with_gap(width):
    def draw(path):
        cell = guarded("gap")
        x0, y0, x1, y1 = s.pattern_box(PAIR)
        middle = (x0 + x1) // 2
        cell.cut([s.TAP, s.PSDM, s.LI, s.MET1, s.LICON, s.MCON], middle, y1, middle + width, y1 + 5000)
        cell.write(path)
    return draw


def unguarded(path):
    cell = s.Sketch("bare")
    s.pattern(cell, "nfet", PAIR)
    cell.write(path)


def metal_ring_only(path):
    drop = [(layer, side) for layer in ("tap", "implant", "licon", "mcon") for side in ("north", "south", "east", "west")]
    guarded("metal_only", drop=drop).write(path)


def pocket_pair(path):
    cell = s.Sketch("pocket")
    s.pattern(cell, "nfet", PAIR)
    s.pocket(cell, s.pattern_box(PAIR))
    cell.write(path)


def pocket_without(inner_ring=True, well_ring=True, well_gap=0):
    """A pocket with its p+ ring or its n-well ring left out, or its n+ ring cut open."""
    def draw(path):
        cell = s.Sketch("pocket_fault")
        s.pattern(cell, "nfet", PAIR)
        box = s.pattern_box(PAIR)
        outer = s.pocket(cell, box, inner_ring=inner_ring, well_ring=well_ring)
        if well_gap:
            middle = (box[0] + box[2]) // 2
            # through the n+ tap and everything over it on the north side, n-well left in place
            cell.cut([s.TAP, s.NSDM, s.LI, s.MET1, s.LICON, s.MCON], middle, outer[3] - 1400, middle + well_gap, outer[3])
        s.ring_around(cell, "p+", outer, clearance=800)
        cell.write(path)
    return draw


def licon_gap(gap):
    """The north side's licons with one stretch of `gap` nm between two cuts' edges."""
    def draw(path):
        cell = guarded("licon_gap", drop=[("licon", "north")])
        x0, y0, x1, y1 = s.pattern_box(PAIR)
        margin = 800 + s.RING_WIDTH
        left, right = x0 - margin, x1 + margin
        top = y1 + margin
        middle = top - s.RING_WIDTH // 2
        split = (left + right) // 2
        cuts = list(range(left + 250, split - s.CUT + 1, 340))
        cuts += list(range(cuts[-1] + s.CUT + gap, right - 250 - s.CUT + 1, 340))
        for x in cuts:
            cell.add(s.LICON, x, middle - s.CUT // 2, x + s.CUT, middle + s.CUT // 2)
        cell.write(path)
    return draw


def n_ring_inside_p_ring(path):
    cell = guarded("nested", ring_kind="n+", well="ring")
    s.ring_around(cell, "p+", s.pattern_box(PAIR), clearance=2500)
    cell.write(path)


def resistor_cell(ringed):
    def draw(path):
        cell = s.Sketch("resistor")
        s.resistor(cell, 0, 0)
        if ringed:
            s.ring_around(cell, "p+", (-300, -1300, 650, 5300))
        cell.write(path)
    return draw


GUARDRING = [
    ("nfet_in_p_ring", 0, "ring 1 holds 12 nfet diffusions", write(guarded("nfet"))),
    ("pfet_in_n_ring", 0, "ring 1 holds 12 pfet diffusions", write(guarded("pfet", ring_kind="n+", kind="pfet"))),
    ("pocket_nfet", 0, "ring 2 holds 12 nfet diffusions", pocket_pair),
    ("pocket_in_substrate_ring", 0, "guard ring pass", pocket_without()),
    ("pocket_without_well_ring", 1, "in a deep n-well pocket with no closed n-well ring (n+ tap) around its p+ ring",
     pocket_without(well_ring=False)),
    ("pocket_well_ring_open", 1, "in a deep n-well pocket with an n-well ring open at", pocket_without(well_gap=300)),
    ("pocket_without_p_ring", 1, "in ring 2, an n+ tap ring in an n-well, where a p+ tap ring in the substrate is needed",
     pocket_without(inner_ring=False)),
    ("resistor_in_p_ring", 0, "1 resistor body", resistor_cell(True)),
    ("ring_gap_one_step", 1, "and 11 more: in a tap ring that is open at (5.250 7.200 5.255 7.540) um", ring_with_gap(5)),
    ("nfet_in_n_ring", 1, "in ring 1, an n+ tap ring in an n-well, where a p+ tap ring in the substrate is needed",
     write(guarded("wrong", ring_kind="n+", well="ring"))),
    ("pfet_in_p_ring", 1, "in ring 1, a p+ tap ring in the substrate, where an n+ tap ring in an n-well is needed",
     write(guarded("wrong", kind="pfet"))),
    # the innermost ring decides, whichever way round the two rings are nested
    ("nfet_in_n_ring_inside_p_ring", 1, "in ring 2, an n+ tap ring in an n-well", n_ring_inside_p_ring),
    ("implant_missing_east", 1, "has no psdm at", write(guarded("implant", drop=[("implant", "east")]))),
    # every point of the tap within 1 um of a licon: a 2 um stretch without one passes
    ("licon_gap_2000nm", 0, "guard ring pass", licon_gap(2000)),
    ("licon_gap_2010nm", 1, "has no licon within 1.000 um of its tap", licon_gap(2010)),
    ("licon_missing_west", 1, "has no licon within 1.000 um", write(guarded("licon", drop=[("licon", "west")]))),
    ("mcon_missing_north", 1, "has no mcon within 1.000 um", write(guarded("mcon", drop=[("mcon", "north")]))),
    ("li_missing_south", 1, "has no li1 over its tap", write(guarded("li", drop=[("li", "south")]))),
    ("met1_missing_east", 1, "has no met1 over its tap", write(guarded("met1", drop=[("met1", "east")]))),
    ("no_ring", 1, "and 11 more: inside no closed tap ring", unguarded),
    ("metal_ring_only", 1, "and 11 more: inside no closed tap ring", metal_ring_only),
    ("resistor_unguarded", 1, "resistor body (0.000 0.000 0.350 4.000) um: inside no closed tap ring", resistor_cell(False)),
    ("missing_gds", 2, "no such file", missing),
    ("empty_file", 2, "empty file", empty_file),
    ("empty_cell", 2, "has no shapes", empty_cell),
    ("garbled_gds", 2, "cannot read it as GDS", garbled),
    ("no_bodies", 2, "has no MOS or resistor body", no_devices),
]

CASES = [("centroid", *case) for case in CENTROID] + [("guardring", *case) for case in GUARDRING]
