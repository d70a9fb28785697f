"""The amplifier as hiltile primitives: the cells of design/iamp/prims.toml and the top level
of design/iamp/iamp.spice, which instantiates them by name.

A cell's ports are named after the top-level nets they join, so the top level maps each port
to the net of its own name. Switches and inverters are used many times, so their instances
map their generic ports (a, b, on, in, out) to nets one by one.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass

GAINS = (1, 10, 100)
CONTROLS = ("g1", "g10", "g100", "trim0", "trim1", "trim2")
PORTS = ["vinp", "vinn", "voutp", "voutn", "iref", *CONTROLS, "vdd", "vss"]
# nets that the block joins; a loop bench breaks one of them by leaving it out
JOINS = {"gma": "gda", "gmb": "gdb", "cmo": "vcmfb", "cmg": "cmd"}
# R1's branches west to east. The G=100 branch sits in the middle of the row, on the block's
# axis, so that its sense lines to the two sides' switches are alike in length: at G=100 the
# sense current through their difference is an input offset that the output sees a hundred
# times. The G=1 branch keeps its place at the west end.
R1_ORDER = ("g1", "g1_t1", "g1_t2", "g100", "g100_t0", "g100_t1", "g100_t2", "g1_t0", "g10", "g10_t0", "g10_t1", "g10_t2")


class BlockError(Exception):
    """A cell that hiltile refuses, or a netlist without a cell the top level needs."""


@dataclass
class Mos:
    w: float  # total, um
    l: float
    nf: int

    @property
    def finger(self):
        return round(self.w / self.nf, 4)


@dataclass
class Sizes:
    """Every size the block needs; iamp.py fills it from its sizing."""

    devices: dict  # conveyor devices by name: m1, i1, i5, m6, m5, m3, m9, m2, m4, m8, m7
    unit_l: float  # the 5 kOhm res_high_po_0p35 unit of R1, its trim, R2 and the loop
    vcm_l: float  # the VCM divider's own unit
    r2_half: tuple  # (series, parallel)
    trims: dict  # gain -> trimplan.Trim
    loop_units: dict  # rdeg, rtee, rser -> series count
    sense_w: float
    force_w: float
    trim_w: dict  # gain -> (wn, wp) of its trim transmission gates
    inv_in: tuple  # (wn, wp) of the first inverter
    inv_drive: tuple  # (wn, wp) of the inverter that drives the switch gates
    switch_l: float
    nbias_unit: float
    nbias_units: dict  # group -> units
    pbias_unit: float
    pbias_units: dict
    vcas_half_w: float
    vcas_l: float
    cmfb_pair_finger: float
    cmfb_load_finger: float
    mim_side: float
    mim_units: dict  # cq, cp, cg, cc -> units


def fmt(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def inline(table):
    return "{ " + ", ".join(f'{key} = "{value}"' for key, value in table.items()) + " }"


def dgs(d, g, s):
    return {"d": d, "g": g, "s": s}


def group_letter(index):
    """A, B, C, then E onwards: D marks a dummy (as hiltile reads a mirror's pattern)."""
    return chr(ord("A") + index + (1 if index >= 3 else 0))


def centroid_row(counts):
    """One row with a dummy at each end whose groups (letters A, B, C, E, ...) share one centroid:
    each group's units mirror about the middle, so at most one group may have an odd count,
    and that group takes the middle place. Within the half row the groups are spread evenly."""
    odd = [k for k, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise BlockError(f"counts {counts}: more than one odd group cannot share one centroid in one row")
    need = [count // 2 for count in counts]
    placed = [0] * len(counts)
    half = []
    for _ in range(sum(need)):
        k = min((k for k in range(len(counts)) if placed[k] < need[k]), key=lambda k: ((placed[k] + 0.5) / need[k], k))
        placed[k] += 1
        half.append(group_letter(k))
    middle = [group_letter(odd[0])] if odd else []
    return "D" + "".join(half + middle + half[::-1]) + "D"


def mirror(name, device, w, l, ring, groups, note):
    row = centroid_row([units for _, units, _ in groups])
    lines = [f"# {note}", "[[mirror]]", f'name = "{name}"', f'device = "{device}"', f"w = {fmt(w)}", f"l = {fmt(l)}",
             f'ring = "{ring}"', "dummies = 2", f'pattern = ["{row}"]', "groups = ["]
    for group, units, nets in groups:
        lines.append(f'  {{ name = "{group}", units = {units}, d = "{nets["d"]}", g = "{nets["g"]}", s = "{nets["s"]}" }},')
    return lines + ["]", ""]


def pair(name, device, well, w, l, fingers, pattern, ring, a, b, note):
    rows = ", ".join(f'"{row}"' for row in pattern)
    return [f"# {note}", "[[pair]]", f'name = "{name}"', f'device = "{device}"', f'well = "{well}"', f"w = {fmt(w)}",
            f"l = {fmt(l)}", f"fingers = {fingers}", f"pattern = [{rows}]", f'ring = "{ring}"', f"a = {inline(a)}",
            f"b = {inline(b)}", ""]


def quad(name, w, l, fingers, a, b, note):
    return [f"# {note}", "[[quad]]", f'name = "{name}"', 'device = "nfet_01v8"', f"w = {fmt(w)}", f"l = {fmt(l)}",
            f"fingers = {fingers}", "dummies = 2", f"a = {inline(a)}", f"b = {inline(b)}", 'well = "vdd"', 'ring = "vss"', ""]


def resistors(name, unit_l, branches, note):
    lines = [f"# {note}", "[[resistor_array]]", f'name = "{name}"', f"unit_l = {fmt(unit_l)}", 'body = "vss"',
             "dummies = 2", "branches = ["]
    for branch, a, b, series, parallel in branches:
        lines.append(f'  {{ name = "{branch}", a = "{a}", b = "{b}", series = {series}, parallel = {parallel} }},')
    return lines + ["]", ""]


def mim_grid_shape(units, odd_group):
    """Inner rows and columns of a MiM array as hiltile draws it: the smallest array with its
    ring of dummies, then the squarest, then the wider; odd sides when a group is odd."""
    best = None
    for columns in range(1, units + 1):
        if odd_group and columns % 2 == 0:
            continue
        rows = -(-units // columns)
        if odd_group and rows % 2 == 0:
            rows += 1
        key = ((rows + 2) * (columns + 2), abs(rows - columns), rows > columns)
        if best is None or key < best[0]:
            best = (key, (rows, columns))
    return best[1]


def mim_dummies(counts):
    """Dummy units of a MiM array: its ring and the inner cells the groups leave."""
    if sum(1 for count in counts if count % 2) > 1:
        raise BlockError(f"MiM counts {counts}: more than one odd group cannot share one centroid")
    units = sum(counts)
    rows, columns = mim_grid_shape(units, any(count % 2 for count in counts))
    return 2 * (rows + columns) + 4 + rows * columns - units


def mim_cell(name, side, groups, note):
    dummies = mim_dummies([units for _, units, _, _ in groups])
    lines = [f"# {note}", "[[mim]]", f'name = "{name}"', f"unit_w = {fmt(side)}", f"unit_l = {fmt(side)}", f"dummies = {dummies}",
             'dummy_net = "vss"', "groups = ["]
    for group, units, top, bottom in groups:
        lines.append(f'  {{ name = "{group}", units = {units}, top = "{top}", bottom = "{bottom}" }},')
    return lines + ["]", ""]


def switch(name, w, l, body, note):
    return [f"# {note}", "[[switch]]", f'name = "{name}"', 'kind = "nfet"', f"l = {fmt(l)}", f"wn = {fmt(w)}",
            f'body = "{body}"', ""]


def tgate(name, wn, wp, l, note):
    return [f"# {note}", "[[switch]]", f'name = "{name}"', 'kind = "tgate"', f"l = {fmt(l)}", f"wn = {fmt(wn)}",
            f"wp = {fmt(wp)}", 'body = "vss"', ""]


def inverter(name, wn, wp, l, note):
    return [f"# {note}", "[[inverter]]", f'name = "{name}"', f"wn = {fmt(wn)}", f"wp = {fmt(wp)}", f"l = {fmt(l)}", ""]


def mirror_units(device, unit_w):
    """Units of unit_w in a device that the sizing drew as whole fingers of that width."""
    units = device.w / unit_w
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise BlockError(f"a device of W {device.w:g} um is not a whole number of {unit_w:g} um units")
    return int(round(units))


def prims_toml(sizes):
    """The text of design/iamp/prims.toml."""
    d = sizes.devices
    out = [
        "# generated by sizing/iamp.py from its hand sizing; do not edit, run sizing/iamp.py --write",
        "# The amplifier's primitive cells. Each cell's ports are named after the top-level nets of",
        "# design/iamp/iamp.spice; a and b are the two sides, side a following vinp and driving voutn.",
        'kit = "sky130A"',
        "",
    ]
    out += pair("iamp_cmfbpair", "nfet_01v8", "substrate", sizes.cmfb_pair_finger, 1.0, 4, ["DABBAD", "DBAABD"], "vss",
                dgs("cmd", "cm", "cmt"), dgs("cmo", "vcm", "cmt"),
                "CMFB input pair: the R2 centre tap cm against vcm")
    out += pair("iamp_cmfbload", "pfet_01v8", "nwell", sizes.cmfb_load_finger, 1.0, 4, ["DABBAD", "DBAABD"], "vdd",
                dgs("cmd", "cmd", "vdd"), dgs("cmo", "cmg", "vdd"),
                "CMFB mirror load, its gates cmd and cmg joined at the top level; its output cmo drives the I5 gate line vcmfb")
    m1 = d["m1"]
    out += quad("iamp_inquad", m1.finger, m1.l, m1.nf, dgs("pa", "vinp", "xsa"), dgs("pb", "vinn", "xsb"),
                "M1a and M1b: input followers in isolated p-well pockets, body on source")
    m6 = d["m6"]
    out += quad("iamp_shiftquad", m6.finger, m6.l, m6.nf, dgs("vdd", "pa", "la"), dgs("vdd", "pb", "lb"),
                "M6a and M6b: level shift from p to l, in isolated p-well pockets, body on source")
    m5 = d["m5"]
    out += pair("iamp_m5pair", "nfet_01v8", "substrate", m5.finger, m5.l, m5.nf, ["DABBAD"] if m5.nf == 2 else ["DABBAD", "DBAABD"],
                "vss", dgs("qa", "la", "vss"), dgs("qb", "lb", "vss"), "M5a and M5b: common source from l to q")
    m3 = d["m3"]
    out += pair("iamp_m3pair", "pfet_01v8", "nwell", m3.finger, m3.l, m3.nf, ["DABBAD", "DBAABD"], "vdd",
                dgs("gda", "qa", "s3a"), dgs("gdb", "qb", "s3b"), "M3a and M3b: degenerated common source from q into M9")
    unit = d["m9"].finger
    groups = []
    for side, gd, gm, d2, d4 in (("a", "gda", "gma", "d2a", "d4a"), ("b", "gdb", "gmb", "d2b", "d4b")):
        groups += [
            (f"m9{side}", mirror_units(d["m9"], unit), dgs(gd, gd, "vss")),
            (f"m2{side}", mirror_units(d["m2"], unit), dgs(d2, gm, "vss")),
            (f"m4{side}", mirror_units(d["m4"], unit), dgs(d4, gm, "vss")),
        ]
    out += mirror("iamp_nmirror", "nfet_01v8", unit, d["m2"].l, "vss", groups,
                  "M9 : M2 : M4 of both sides, 1 : k : k drawn as whole units, the diode in two")
    groups = []
    for side, xf, out_net, d2, d4 in (("a", "xfa", "voutn", "d2a", "d4a"), ("b", "xfb", "voutp", "d2b", "d4b")):
        groups += [
            (f"m8{side}", mirror_units(d["m8"], unit), dgs(xf, "vcas", d2)),
            (f"m7{side}", mirror_units(d["m7"], unit), dgs(out_net, "vcas", d4)),
        ]
    out += mirror("iamp_cascode", "nfet_01v8", unit, d["m8"].l, "vss", groups, "cascodes M8 and M7 of both sides on vcas")
    # half fingers of I1: a whole 47 um finger leaves the middle of the pfet diffusion more
    # than 15 um from the ring's n+ tap (LU.3)
    punit = d["i1"].finger / 2
    # side a's groups first, then side b's in the same order, so that the pins mirror
    groups = [
        ("i1a", mirror_units(d["i1"], punit), dgs("pa", "vbp", "vdd")),
        ("i5a", mirror_units(d["i5"], punit), dgs("voutn", "vcmfb", "vdd")),
        ("i1b", mirror_units(d["i1"], punit), dgs("pb", "vbp", "vdd")),
        ("i5b", mirror_units(d["i5"], punit), dgs("voutp", "vcmfb", "vdd")),
    ]
    out += mirror("iamp_pmirror", "pfet_01v8", punit, d["i1"].l, "vdd", groups,
                  "I1 feeds p, I5 returns the bias into the output node; I5's gates are the CMFB's")
    nets = {"diode": dgs("iref", "iref", "vss"), "vbpsink": dgs("vbp", "iref", "vss"), "m6sa": dgs("la", "iref", "vss"),
            "m6sb": dgs("lb", "iref", "vss"), "cmfbtail": dgs("cmt", "iref", "vss")}
    out += mirror("iamp_nbias", "nfet_01v8", sizes.nbias_unit, 1.0, "vss",
                  [(name, units, nets[name]) for name, units in sizes.nbias_units.items()],
                  "nfet bias line from iref: the pfet line's sink, M6's sinks and the CMFB tail")
    nets = {"diode": dgs("vbp", "vbp", "vdd"), "m5la": dgs("qa", "vbp", "vdd"), "m5lb": dgs("qb", "vbp", "vdd"),
            "vcassrc": dgs("vcas", "vbp", "vdd")}
    out += mirror("iamp_pbias", "pfet_01v8", sizes.pbias_unit, d["i1"].l, "vdd",
                  [(name, units, nets[name]) for name, units in sizes.pbias_units.items()],
                  "pfet bias line: M5's loads and the current into the vcas diode")
    out += mirror("iamp_vcas", "nfet_01v8", sizes.vcas_half_w / 2, sizes.vcas_l, "vss",
                  [("half1", 2, dgs("vcas", "vcas", "vss")), ("half2", 2, dgs("vcas", "vcas", "vss"))],
                  "the vcas diode, drawn as two matched halves in parallel, two units each")

    branches = {}
    for gain in GAINS:
        trim = sizes.trims[gain]
        branches[f"g{gain}"] = (f"g{gain}", f"r1a_g{gain}", f"r1b_g{gain}", trim.branch.series, trim.branch.parallel)
        for k, bit in enumerate(trim.bits):
            branches[f"g{gain}_t{k}"] = (f"g{gain}_t{k}", f"r1a_g{gain}", f"t{k}_g{gain}", bit.series, bit.parallel)
    if sorted(branches) != sorted(R1_ORDER):
        raise BlockError(f"R1's row order {R1_ORDER} does not list the branches {sorted(branches)}")
    out += resistors("iamp_r1", sizes.unit_l, [branches[name] for name in R1_ORDER],
                     "R1 of each gain with its three trim bits; each branch's ends are its force and sense taps")
    s2, p2 = sizes.r2_half
    out += resistors("iamp_r2", sizes.unit_l, [("a", "voutn", "cm", s2, p2), ("b", "cm", "voutp", s2, p2)],
                     "R2 as two halves with the centre tap cm")
    out += resistors("iamp_vcm", sizes.vcm_l, [("upper", "vdd", "vcm", 1, 1), ("lower", "vcm", "vss", 1, 1)],
                     "VCM divider at vdd/2, with a long unit of its own")
    lu = sizes.loop_units
    out += resistors("iamp_rloop", sizes.unit_l, [
        ("dega", "vdd", "s3a", lu["rdeg"], 1), ("degb", "vdd", "s3b", lu["rdeg"], 1),
        ("teea", "teea", "vss", lu["rtee"], 1), ("teeb", "teeb", "vss", lu["rtee"], 1),
        ("sera", "tpa", "pa", lu["rser"], 1), ("serb", "tpb", "pb", lu["rser"], 1),
    ], "M3's degeneration and the T-networks' resistors of both sides")
    mu = sizes.mim_units
    # one array per function: in one array for all, the routing coupled M9's node to the
    # T-network's middle and the two sides to each other, and cost 4 dB of gain margin
    # both bottom plates, with their capacitance to the substrate, on the T-network's middle,
    # which its resistor to vss holds low; the tp node sees only a top plate, since its
    # 5 kOhm to p made a pole of the bottom plate's 130 fF and cost gain margin
    for side in ("a", "b"):
        out += mim_cell(f"iamp_tee_{side}", sizes.mim_side, [
            (f"cq{side}", mu["cq"], f"q{side}", f"tee{side}"), (f"cp{side}", mu["cp"], f"tp{side}", f"tee{side}"),
        ], f"T-network capacitors of side {side}, both bottom plates on the middle")
    out += mim_cell("iamp_gcap", sizes.mim_side, [
        ("cga", mu["cg"], "gda", "vss"), ("cgb", mu["cg"], "gdb", "vss"),
    ], "M9's roll-off capacitors of both sides")
    out += mim_cell("iamp_cmcap", sizes.mim_side, [("ccm", mu["cc"], "vcmfb", "cm")],
                    "CMFB capacitor from the centre tap to the I5 gate line, on I5's side")
    out += switch("iamp_sense", sizes.sense_w, sizes.switch_l, "a", "R1 sense switch, in M1's pocket: body on xs (terminal a)")
    out += switch("iamp_force", sizes.force_w, sizes.switch_l, "vss", "R1 force switch, inside the follower loop")
    for gain in GAINS:
        wn, wp = sizes.trim_w[gain]
        out += tgate(f"iamp_trimsw_g{gain}", wn, wp, sizes.switch_l,
                     f"trim bit switch of the G={gain} branch, a transmission gate: it passes the top of the swing at 1.62 V")
    out += inverter("iamp_invin", *sizes.inv_in, sizes.switch_l, "first inverter of each control input")
    out += inverter("iamp_invdrive", *sizes.inv_drive, sizes.switch_l, "inverter that drives a line of switch gates")
    return "\n".join(out).rstrip("\n") + "\n"


def write_cells(text, folder, hiltile):
    """Writes prims.toml into folder/design and builds its cells into folder/cells; returns
    the folder of the cells' subcircuits."""
    design = os.path.join(folder, "design")
    os.makedirs(design, exist_ok=True)
    with open(os.path.join(design, "prims.toml"), "w") as out:
        out.write(text)
    if not os.path.isfile(hiltile):
        raise BlockError(f"no {hiltile}; run cargo build")
    cells = os.path.join(folder, "cells")
    done = subprocess.run([hiltile, "build", design, "--out", cells], capture_output=True, text=True)
    if done.returncode != 0:
        raise BlockError(f"hiltile build refused the sizes:\n{done.stdout}{done.stderr}")
    return os.path.join(cells, "spice")


def read_ports(spice_folder):
    """Cell name -> port list, from each cell's .subckt line."""
    ports = {}
    for name in sorted(os.listdir(spice_folder)):
        if not name.endswith(".spice"):
            continue
        with open(os.path.join(spice_folder, name)) as source:
            for line in source:
                match = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line.strip(), re.I)
                if match:
                    ports[match.group(1)] = match.group(2).split()
                    break
            else:
                raise BlockError(f"{name} holds no .subckt line")
    if not ports:
        raise BlockError(f"no cell subcircuits in {spice_folder}")
    return ports


NAMED_CELLS = ["iamp_inquad", "iamp_shiftquad", "iamp_m5pair", "iamp_m3pair", "iamp_nmirror", "iamp_cascode",
               "iamp_pmirror", "iamp_nbias", "iamp_pbias", "iamp_vcas", "iamp_cmfbpair", "iamp_cmfbload",
               "iamp_r1", "iamp_r2", "iamp_vcm", "iamp_rloop", "iamp_tee_a", "iamp_tee_b", "iamp_gcap", "iamp_cmcap"]


def instance(name, cell, ports, nets, joins):
    if cell not in ports:
        raise BlockError(f"no subcircuit for cell {cell}")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BlockError(f"instance {name} of {cell} leaves ports {', '.join(missing)} unconnected")
    return f"x{name} " + " ".join(joins.get(nets[port], nets[port]) for port in ports[cell]) + f" {cell}"


def block_lines(ports, joins=None):
    """The block's instances. joins maps a net to the net it is joined with (JOINS); a loop
    bench passes fewer joins to break a loop there."""
    joins = JOINS if joins is None else joins
    lines = ["* matched devices, bias, CMFB, resistor and capacitor arrays"]
    for cell in NAMED_CELLS:
        if cell not in ports:
            raise BlockError(f"no subcircuit for cell {cell}")
        lines.append(instance(cell[len("iamp_"):], cell, ports, {port: port for port in ports[cell]}, joins))
    lines.append("* R1 select switches of each gain: sense and force on each side, and the trim bits")
    for gain in GAINS:
        sel = f"sel_g{gain}"
        for side in ("a", "b"):
            end = f"r1{side}_g{gain}"
            lines.append(instance(f"ss{side}_g{gain}", "iamp_sense", ports, {"a": f"xs{side}", "b": end, "on": sel, "vss": "vss"}, joins))
            lines.append(instance(f"sf{side}_g{gain}", "iamp_force", ports, {"a": f"xf{side}", "b": end, "on": sel, "vss": "vss"}, joins))
        for k in range(3):
            lines.append(instance(f"st{k}_g{gain}", f"iamp_trimsw_g{gain}", ports,
                                  {"a": f"t{k}_g{gain}", "b": f"r1b_g{gain}", "on": f"trm{k}", "onb": f"trm{k}b",
                                   "vdd": "vdd", "vss": "vss"}, joins))
    lines.append("* each control input drives its switch gates through two inverters; a third gives the trim gates' complement")
    for control in CONTROLS:
        line = f"sel_{control}" if control.startswith("g") else f"trm{control[-1]}"
        lines.append(instance(f"i1_{control}", "iamp_invin", ports, {"in": control, "out": f"{control}_b", "vdd": "vdd", "vss": "vss"}, joins))
        lines.append(instance(f"i2_{control}", "iamp_invdrive", ports, {"in": f"{control}_b", "out": line, "vdd": "vdd", "vss": "vss"}, joins))
        if control.startswith("trim"):
            lines.append(instance(f"i3_{control}", "iamp_invdrive", ports, {"in": line, "out": f"{line}b", "vdd": "vdd", "vss": "vss"}, joins))
    return lines


def iamp_spice(ports):
    """The text of design/iamp/iamp.spice."""
    head = [
        "* generated by sizing/iamp.py: the amplifier's top level, instantiating hiltile's primitive cells",
        "* of design/iamp/prims.toml by name; their subcircuits are views/spice/<cell>.spice",
        ".subckt iamp " + " ".join(PORTS),
    ]
    return "\n".join(head + block_lines(ports) + [".ends iamp", ""])


def includes(spice_folder, ports):
    return [f".include {os.path.join(spice_folder, cell + '.spice')}" for cell in sorted(ports)]
