"""Reading a cell's GDS for the layout checks: devices, nets named from labels, tap rings."""

import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# sky130A layers, as the kit's KLayout LVS deck reads them
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# pin and label purposes of the routing layers that can name a net
PINS = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}


class CheckError(Exception):
    """A cell that cannot be checked at all."""


def um(value):
    return f"{value / 1000:.3f}"


def box_um(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}) um"


def load(path):
    """The layout and its one top cell, or a CheckError saying why not."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: empty file, no GDS in it")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"{path}: cannot read it as GDS: {first}")
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); a cell's GDS has one")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} has no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


@dataclass
class Mos:
    kind: str  # nfet or pfet
    w: int  # nm
    l: int
    gate: db.Box
    nets: tuple  # (gate, first source/drain, second source/drain) names
    along_x: bool  # whether the diffusion runs along x, so a row of fingers does

    @property
    def centre(self):
        return ((self.gate.left + self.gate.right) / 2, (self.gate.bottom + self.gate.top) / 2)

    @property
    def dummy(self):
        return len(set(self.nets)) == 1

    @property
    def group(self):
        gate, one, two = self.nets
        return (gate,) + tuple(sorted((one, two)))


def _layer(layout, l2n, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        index = layout.layer(*layer)
    return l2n.make_layer(index, name)


def _text_layer(layout, l2n, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        index = layout.layer(*layer)
    return l2n.make_text_layer(index, name)


def mos_devices(layout, top):
    """Every MOS finger of the cell, with its nets named from the top cell's labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    nwell = _layer(layout, l2n, NWELL, "nwell")
    diff = _layer(layout, l2n, DIFF, "diff")
    poly = _layer(layout, l2n, POLY, "poly")
    poly_res = _layer(layout, l2n, POLY_RES, "poly_res")
    conductors = [
        ("licon", LICON),
        ("li", LI),
        ("mcon", MCON),
        ("met1", MET1),
        ("via1", VIA1),
        ("met2", MET2),
        ("via2", VIA2),
        ("met3", MET3),
    ]
    layers = {name: _layer(layout, l2n, spec, name) for name, spec in conductors}

    gate = (poly & diff) - poly_res
    source_drain = diff - poly
    ngate = gate - nwell
    pgate = gate & nwell
    nsd = source_drain - nwell
    psd = source_drain & nwell
    poly_wire = poly - poly_res
    for name, item in [("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd), ("poly_wire", poly_wire)]:
        l2n.register(item, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"), {"SD": nsd, "G": ngate, "P": poly_wire})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"), {"SD": psd, "G": pgate, "P": poly_wire})

    stack = [poly_wire, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via1"],
             layers["met2"], layers["via2"], layers["met3"]]
    for item in stack + [nsd, psd]:
        l2n.connect(item)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(nsd, layers["licon"])
    l2n.connect(psd, layers["licon"])
    for metal in (LI, MET1, MET2, MET3):
        name = {LI: "li", MET1: "met1", MET2: "met2", MET3: "met3"}[metal]
        pin = _layer(layout, l2n, PINS[metal], name + "_pin")
        text = _text_layer(layout, l2n, LABELS[metal], name + "_label")
        l2n.connect(pin)
        l2n.connect(layers[name], pin)
        l2n.connect(layers[name], text)
        l2n.connect(pin, text)
    l2n.extract_netlist()

    devices = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            nets = [device.net_for_terminal(t) for t in range(3)]
            names = tuple(n.expanded_name() if n is not None else f"floating{device.id()}" for n in nets)
            gate_box = _terminal_box(l2n, device, 1)
            diffusion = _terminal_box(l2n, device, 0)
            if gate_box is None or diffusion is None:
                raise CheckError(f"cell {top.name}: device {device.id()} has no gate or diffusion geometry")
            centre_x = (gate_box.left + gate_box.right) / 2
            centre_y = (gate_box.bottom + gate_box.top) / 2
            along_x = abs((diffusion.left + diffusion.right) / 2 - centre_x) >= abs(
                (diffusion.bottom + diffusion.top) / 2 - centre_y
            )
            devices.append(
                Mos(
                    kind=device.device_class().name,
                    w=round(device.parameter("W") * 1000),
                    l=round(device.parameter("L") * 1000),
                    gate=gate_box,
                    nets=(names[1], names[0], names[2]),
                    along_x=along_x,
                )
            )
    return devices


def _terminal_box(l2n, device, terminal):
    net = device.net_for_terminal(terminal)
    if net is None:
        return None
    for ref in net.each_terminal():
        if ref.device().id() == device.id() and ref.terminal_id() == terminal:
            box = db.Box()
            for shapes in l2n.shapes_of_terminal(ref).values():
                box += shapes.bbox()
            return None if box.empty() else box
    return None


@dataclass
class Ring:
    """A closed tap ring: one merged tap polygon with a hole."""

    index: int
    polygon: db.Polygon
    region: db.Region = field(repr=False)
    hull: db.Region = field(repr=False)
    inside: db.Region = field(repr=False)

    @property
    def box(self):
        return self.polygon.bbox()

    def holds(self, shape):
        """Whether a region lies wholly within the ring's opening."""
        return (shape - self.inside).is_empty()


def closed_rings(tap):
    """Closed rings numbered from the largest, so an outer ring comes before those inside it."""
    found = []
    for polygon in tap.merged().each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        found.append((polygon, hull))
    found.sort(key=lambda item: (-item[1].area(), item[0].bbox().left, item[0].bbox().bottom))
    rings = []
    for polygon, hull in found:
        ring_region = db.Region(polygon)
        rings.append(Ring(len(rings) + 1, polygon, ring_region, hull, hull - ring_region))
    return rings


def run(check, check_cell, paths):
    """Checks every GDS file: exit 0 when all pass, 1 on a miss, 2 when a file cannot be checked."""
    if not paths:
        print(f"usage: {check}.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            out, misses = check_cell(path)
        except CheckError as error:
            print(f"{check} cannot check {error}")
            status = 2
            continue
        print("\n".join(out))
        if misses and status == 0:
            status = 1
    return status


def texts(layout, top, layer):
    """(text, point) of every label on a layer, flattened."""
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.position()))
        iterator.next()
    return found


@dataclass
class MimUnit:
    box: db.Box
    top: str  # name of the met4 net over the unit's capm

    @property
    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def mim_units(layout, top):
    """Every cap_mim_m3_1 unit (a capm shape) with the net of its top plate, traced through
    via3 over the capm to met4 and down the metal stack, and named by the top cell's labels."""
    capm_region = region(layout, top, CAPM)
    if capm_region.is_empty():
        return []
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = {"li": LI, "mcon": MCON, "met1": MET1, "via1": VIA1, "met2": MET2, "via2": VIA2, "met3": MET3, "met4": MET4}
    layers = {name: _layer(layout, l2n, spec, name) for name, spec in names.items()}
    capm = _layer(layout, l2n, CAPM, "capm")
    via3 = _layer(layout, l2n, VIA3, "via3")
    # via3 lands on the top plate over capm and on met3 elsewhere
    via3_top = via3 & capm
    via3_bottom = via3 - capm
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_bottom, "via3_bottom")
    stack = [layers[n] for n in ("li", "mcon", "met1", "via1", "met2", "via2", "met3")]
    for item in stack + [layers["met4"], capm, via3_top, via3_bottom]:
        l2n.connect(item)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["met3"], via3_bottom)
    l2n.connect(via3_bottom, layers["met4"])
    l2n.connect(capm, via3_top)
    l2n.connect(via3_top, layers["met4"])
    for metal, name in ((LI, "li"), (MET1, "met1"), (MET2, "met2"), (MET3, "met3"), (MET4, "met4")):
        pin = _layer(layout, l2n, PINS[metal], name + "_pin")
        text = _text_layer(layout, l2n, LABELS[metal], name + "_label")
        l2n.connect(pin)
        l2n.connect(layers[name], pin)
        l2n.connect(layers[name], text)
        l2n.connect(pin, text)
    l2n.extract_netlist()

    units = []
    for polygon in capm_region.each():
        box = polygon.bbox()
        net = l2n.probe_net(capm, db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))
        if net is None:
            raise CheckError(f"capm unit {box_um(box)}: no net found at its centre")
        units.append(MimUnit(box, net.expanded_name()))
    return units
