#!/usr/bin/env python3
"""Hand sizing of the amplifier's current conveyor, with its budget lines at every corner and crossing.

usage: sizing/iamp.py [--write] [--quick] [--jobs N] [--out build/sizing]
--write rewrites design/iamp/conveyor.spice; --quick runs the tt corner alone.
The exit status is 1 when a line misses its limit and 2 when a table or a run fails.
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import gmid  # noqa: E402
import spice  # noqa: E402
from budget import Line  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCHEMATIC = os.path.join(ROOT, "design", "iamp", "conveyor.spice")

CORNERS = [
    spice.Point("tt", "tt", 1.8, 27),
    spice.Point("ss_hot", "ss", 1.62, 85, "high"),
    spice.Point("ff_cold", "ff", 1.98, -40, "low"),
]
# the crossings that the ranges allow; the passive ones swap the passives of the two extremes
CROSSINGS = [
    spice.Point("x_ss_cold", "ss", 1.62, -40),
    spice.Point("x_ff_hot", "ff", 1.62, 85),
    spice.Point("x_ss_hot_low", "ss", 1.62, 85, "low"),
    spice.Point("x_ff_cold_high", "ff", 1.98, -40, "high"),
]
POINTS = CORNERS + CROSSINGS

# Signal and headroom
SWING = 0.2  # peak input per side about VICM, V
R1_PEAK = 40e-6  # largest R1 current: 0.8 V differential over R2
HEADROOM = 0.05  # kept above every Vdsat in a stack, V
P_ROOM = 0.03  # kept between p and the top of I1's headroom at ss, -40 C, 1.62 V
CASCODE_ROOM = 0.15  # vcas above Vgs(M8) + Vdsat(M2), for M8's body effect and a margin
SWITCH_DROP = 0.030  # sense and force switch drops in the bottom stack at ss, -40 C, 1.62 V
SENSE_DROP = 0.002  # the sense switch's share of it
SENSE_TOP_DROP = 0.012  # sense switch drop allowed at the top of the swing
ZOUT_MAX = 2.0  # follower output impedance per side at 100 kHz, Ohm
PHASE_MARGIN = 60.0
GAIN_MARGIN = 10.0
PEAKING_MAX = 1.0  # closed-loop follower peaking, dB
GAIN_ERROR = 0.3  # untrimmed gain against R2/R1 at tt, dB
THD_TARGET = -56.0
NOISE_MAX = 1.0e-3  # Vrms at G=10, 1 Hz to 10 MHz
IDD_MAX = 1.5e-3
# the rest of the block: CMFB, VCM divider and the bias block's own branches
IDD_OTHERS = 0.06e-3

# CMFB, VCM divider and bias block
IREF = 10e-6
CMFB_TAIL = 14e-6
CMFB_PAIR_FINGER = 5.0  # um, four fingers a side, L = 1 um
CMFB_LOAD_FINGER = 2.0
CMFB_CAP_UNITS = 6  # MiM units from the centre tap to the I5 gate line
VCM_CURRENT = 10e-6  # through the divider at 1.8 V
CASCODE_BIAS = 10e-6  # into the vcas diode
VCAS_L = 4.0
RIPPLE_MAX = 0.005  # output common-mode ripple after power-up, V
CM_ERROR_MAX = 0.05  # settled output common mode against vdd/2, V

# Currents per side, A
I1 = 120e-6
I_LEVEL = 40e-6  # M6 and its sink
I_STAGE = 40e-6  # M5 and its load
MIRROR_K = 3
BIAS_REF = 40e-6  # into the pfet and nfet bias diodes of the benches

# Resistors: every value is a count of one res_high_po_0p35 unit
R_UNIT = 5000.0
R2_HALF_UNITS = 1
R1_UNITS = {1: ("series", 2), 10: ("parallel", 5), 100: ("parallel", 50)}
R_TEE_UNITS = ("series", 3)  # from the T-network's middle to vss
R_SERIES_UNITS = ("series", 1)  # T-network to p
R_DEGEN_UNITS = ("series", 1)  # M3's source degeneration
C_TEE_UNITS = 7  # MiM units in each T-network capacitor
C_UNIT_SIDE = 20.0  # um, square MiM unit
# MiM units from M9's node to vss. They roll the loop off above its crossover, where the
# T-network's capacitors are shorts; without them the G=1 and common-mode loops keep only
# 3 to 8 dB of gain margin.
C_MIRROR_UNITS = 4

FINGER_GRID = 0.5  # um, widths are rounded up to it per finger
M1_L = 1.0
M3_GM_ID = 16.0
MIRROR_VDSAT = 0.12  # M2, M4 and their cascodes at I1 plus the R1 current, tt
SOURCE_L = 2.0  # I1 and I5


@dataclass
class Device:
    name: str
    kind: str  # nfet or pfet
    w: float  # total, um
    l: float
    nf: int
    role: str


def fingers_for(w_total, finger_max=50.0):
    nf = max(1, math.ceil(w_total / finger_max))
    if nf > 1 and nf % 2:
        nf += 1
    finger = math.ceil(w_total / nf / FINGER_GRID) * FINGER_GRID
    return nf, finger * nf


def smallest_width(table, l, current, test, start=1.0, stop=2000.0):
    """The narrowest width on the finger grid whose bias at `current` passes `test`."""
    w = start
    while w <= stop:
        try:
            if test(table.bias(l, w, current)):
                return w
        except gmid.TableError:
            pass
        w = w * 1.05 + FINGER_GRID
    raise gmid.TableError(f"no width up to {stop} um at L = {l} um meets the target at {current * 1e6:.0f} uA")


def choose(tables):
    """Device sizes from the tt tables at 27 C."""
    n = tables[("nfet", "tt", 27)]
    p = tables[("pfet", "tt", 27)]
    devices = {}

    def add(name, kind, w, l, role):
        nf, w_total = fingers_for(w)
        devices[name] = Device(name, kind, w_total, l, nf, role)

    # M1 deep in weak inversion for gm and a low Vgs at the bottom of the swing
    add("m1", "nfet", smallest_width(n, M1_L, I1, lambda b: b.gm_id >= 20.0), M1_L, "input follower, isolated p-well, body on source")
    # I1 and I5: the top of the swing allows about 0.15 V of Vdsat
    # a long I5 keeps its output resistance far above R2/2, which would otherwise take
    # about 2 % of the copied current; I1 matches it in the common-centroid group
    w_source = smallest_width(p, SOURCE_L, I1, lambda b: b.vdsat <= 0.15)
    add("i1", "pfet", w_source, SOURCE_L, "follower bias into p")
    add("i5", "pfet", w_source, SOURCE_L, "bias return into the output node")
    # p sits at Vgs(M6) + Vgs(M5), highest at ss and -40 C, where it must leave I1 its Vdsat at 1.62 V
    n_cold = tables[("nfet", "ss", -40)]
    p_cold = tables[("pfet", "ss", -40)]
    p_top = 1.62 - p_cold.bias(1.0, devices["i1"].w, I1).vdsat - HEADROOM - P_ROOM
    w_shift = smallest_width(n_cold, 0.5, I_LEVEL, lambda b: 2 * b.vgs <= p_top)
    add("m6", "nfet", w_shift, 0.5, "level shift p to l, isolated p-well, body on source")
    add("m6s", "nfet", 10.0 * I_LEVEL / BIAS_REF, 1.0, "sink of M6")
    add("m5", "nfet", devices["m6"].w, 0.5, "common source, l to q")
    add("m5l", "pfet", devices["i1"].w * I_STAGE / I1, SOURCE_L, "load of M5")
    # M3's Vsg and its degeneration drop set q, which must leave M5 saturated at ss, -40 C
    add("m3", "pfet", smallest_width(p, 0.5, I1 / MIRROR_K, lambda b: b.gm_id >= M3_GM_ID), 0.5, "common source, q to g, degenerated")
    # M2 and M4 carry I1 plus the R1 current; a long device for flicker noise
    w_mirror = smallest_width(n, 1.0, I1 + R1_PEAK, lambda b: b.vdsat <= MIRROR_VDSAT)
    nf2, w2 = fingers_for(w_mirror, finger_max=w_mirror / (2 * MIRROR_K) + 1e-9)
    finger = w2 / nf2
    devices["m9"] = Device("m9", "nfet", finger * 2, 1.0, 2, "mirror diode at g")
    devices["m2"] = Device("m2", "nfet", finger * 2 * MIRROR_K, 1.0, 2 * MIRROR_K, "shunt, takes I1 plus the R1 current")
    devices["m4"] = Device("m4", "nfet", finger * 2 * MIRROR_K, 1.0, 2 * MIRROR_K, "Z copy into the output node")
    devices["m8"] = Device("m8", "nfet", finger * 2 * MIRROR_K, 1.0, 2 * MIRROR_K, "cascode of M2 on vcas")
    devices["m7"] = Device("m7", "nfet", finger * 2 * MIRROR_K, 1.0, 2 * MIRROR_K, "cascode of M4 on vcas")
    return devices


def reference_widths(devices):
    """Widths of the benches' bias diodes, so that BIAS_REF sets every current."""
    return devices["i1"].w * BIAS_REF / I1, devices["m6s"].w * BIAS_REF / I_LEVEL


@dataclass
class Support:
    """Sizes of the CMFB, the VCM divider and the bias block, W and L in um."""

    vbn_diode: float
    vbp_sink: float
    vbp_diode: float
    vcas_source: float
    vcas_diode: float
    cmfb_tail: float
    vcm_l: float


def choose_support(tables, devices, unit_l):
    """The bias block mirrors iref at the sinks' current density; vcas is a diode whose Vgs
    at tt puts M2's drain a Vdsat plus CASCODE_ROOM above ground."""
    n = tables[("nfet", "tt", 27)]
    density_n = I_LEVEL / devices["m6s"].w
    m8 = n.bias(devices["m8"].l, devices["m8"].w, I1 + R1_PEAK)
    m2 = n.bias(devices["m2"].l, devices["m2"].w, I1 + R1_PEAK)
    target = m8.vgs + m2.vdsat + CASCODE_ROOM
    vcas_diode = round(CASCODE_BIAS / n.id_density(VCAS_L, target) / FINGER_GRID) * FINGER_GRID
    r_half = 1.8 / VCM_CURRENT / 2
    slope = R_UNIT / unit_l  # Ohm per um, close enough to choose a length
    return Support(
        vbn_diode=IREF / density_n,
        vbp_sink=BIAS_REF / density_n,
        vbp_diode=devices["i1"].w * BIAS_REF / I1,
        vcas_source=devices["i1"].w * CASCODE_BIAS / I1,
        vcas_diode=max(vcas_diode, 0.5),
        cmfb_tail=CMFB_TAIL / density_n,
        vcm_l=round(r_half / slope / 0.005) * 0.005,
    )


def support_lines(devices, support):
    """The CMFB, its capacitor, the VCM divider and the bias block as kit devices."""
    sp = support
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8"
    pair_w = 4 * CMFB_PAIR_FINGER
    load_w = 4 * CMFB_LOAD_FINGER
    out = [
        "* CMFB: the pair compares the R2 centre tap cm with vcm; the mirror's output drives I5's gates",
        ".subckt iamp_cmfb cm vcm out vbn vdd vss",
        f"xpa da cm tail vss {nfet} w={pair_w:g} l=1 nf=4",
        f"xpb out vcm tail vss {nfet} w={pair_w:g} l=1 nf=4",
        f"xla da da vdd vdd {pfet} w={load_w:g} l=1 nf=4",
        f"xlb out da vdd vdd {pfet} w={load_w:g} l=1 nf=4",
        f"xtail tail vbn vss vss {nfet} w={sp.cmfb_tail:.4g} l=1 nf=1",
        ".ends iamp_cmfb",
        "",
        "* CMFB compensation from the centre tap to the I5 gate line, on I5's side of the loop",
        ".subckt iamp_cmfb_cap cm gate",
    ]
    out += [f"xcc_{k} gate cm sky130_fd_pr__cap_mim_m3_1 w={C_UNIT_SIDE:g} l={C_UNIT_SIDE:g}" for k in range(CMFB_CAP_UNITS)]
    out += [
        ".ends iamp_cmfb_cap",
        "",
        "* VCM at vdd/2 from a divider with a long unit of its own",
        ".subckt iamp_vcm vcm vdd vss",
        f"xru vdd vcm vss sky130_fd_pr__res_high_po_0p35 l={sp.vcm_l:.3f}",
        f"xrl vcm vss vss sky130_fd_pr__res_high_po_0p35 l={sp.vcm_l:.3f}",
        ".ends iamp_vcm",
        "",
        "* bias block: iref flows into the vbn diode, vbn sinks the pfet line's current, and vcas",
        "* is a diode on a pfet source",
        ".subckt iamp_bias vbn vbp vcas vdd vss",
        f"xbn vbn vbn vss vss {nfet} w={sp.vbn_diode:.4g} l=1 nf=1",
        f"xbs vbp vbn vss vss {nfet} w={sp.vbp_sink:.4g} l=1 nf=1",
        f"xbp vbp vbp vdd vdd {pfet} w={sp.vbp_diode:.4g} l={SOURCE_L:g} nf=1",
        f"xcs vcas vbp vdd vdd {pfet} w={sp.vcas_source:.4g} l={SOURCE_L:g} nf=1",
        f"xcd vcas vcas vss vss {nfet} w={sp.vcas_diode:.4g} l={VCAS_L:g} nf=1",
        ".ends iamp_bias",
        "",
    ]
    return out


def resistor_lines(name, a, b, units, unit_l, body, prefix):
    mode, count = units
    lines = []
    if mode == "series":
        nodes = [a] + [f"{prefix}{k}" for k in range(1, count)] + [b]
        for k in range(count):
            lines.append(f"x{name}_{k} {nodes[k]} {nodes[k + 1]} {body} sky130_fd_pr__res_high_po_0p35 l={unit_l:.3f}")
    else:
        for k in range(count):
            lines.append(f"x{name}_{k} {a} {b} {body} sky130_fd_pr__res_high_po_0p35 l={unit_l:.3f}")
    return lines


def schematic(devices, unit_l, switches, support):
    """The conveyor's subcircuits, with its CMFB, VCM divider and bias block, kit devices only."""
    d = devices

    def mos(name, drain, gate, source, body):
        dev = d[name]
        model = "sky130_fd_pr__nfet_01v8" if dev.kind == "nfet" else "sky130_fd_pr__pfet_01v8"
        return f"x{name} {drain} {gate} {source} {body} {model} w={dev.w:g} l={dev.l:g} nf={dev.nf}"

    out = [
        "* generated by sizing/iamp.py: the amplifier's current conveyor with its CMFB and bias, kit devices only",
        "* one side of the conveyor; gd is M9's diode and gm the gates of M2 and M4",
        ".subckt conveyor_side vin xs xf out gd gm vbp vbn vcas vcmfb vdd vss",
        mos("m1", "p", "vin", "xs", "xs"),
        mos("i1", "p", "vbp", "vdd", "vdd"),
        mos("m6", "vdd", "p", "l", "l"),
        mos("m6s", "l", "vbn", "vss", "vss"),
        mos("m5", "q", "l", "vss", "vss"),
        mos("m5l", "q", "vbp", "vdd", "vdd"),
        mos("m3", "gd", "q", "s3", "vdd"),
    ]
    out += resistor_lines("rdeg", "vdd", "s3", R_DEGEN_UNITS, unit_l, "vss", "s3_")
    out += [
        mos("m9", "gd", "gd", "vss", "vss"),
        mos("m2", "d2", "gm", "vss", "vss"),
        mos("m8", "xf", "vcas", "d2", "vss"),
        mos("m4", "d4", "gm", "vss", "vss"),
        mos("m7", "out", "vcas", "d4", "vss"),
        mos("i5", "out", "vcmfb", "vdd", "vdd"),
        "* T-network from q to p: two MiM capacitors, a resistor to vss from the middle, a series resistor to p",
    ]
    for k in range(C_TEE_UNITS):
        out.append(f"xcq_{k} q tee sky130_fd_pr__cap_mim_m3_1 w={C_UNIT_SIDE:g} l={C_UNIT_SIDE:g}")
    for k in range(C_TEE_UNITS):
        out.append(f"xcp_{k} tee tp sky130_fd_pr__cap_mim_m3_1 w={C_UNIT_SIDE:g} l={C_UNIT_SIDE:g}")
    out += resistor_lines("rtee", "tee", "vss", R_TEE_UNITS, unit_l, "vss", "tee_")
    out.append("* roll-off at M9's node")
    for k in range(C_MIRROR_UNITS):
        out.append(f"xcg_{k} gd vss sky130_fd_pr__cap_mim_m3_1 w={C_UNIT_SIDE:g} l={C_UNIT_SIDE:g}")
    out += resistor_lines("rser", "tp", "p", R_SERIES_UNITS, unit_l, "vss", "tp_")
    out += [".ends conveyor_side", ""]

    out += [
        "* both sides; side a follows vinp and drives voutn, side b follows vinn and drives voutp",
        ".subckt iamp_conveyor vinp vinn xsa xfa xsb xfb voutp voutn vbp vbn vcas vcmfb vdd vss",
        "xa vinp xsa xfa voutn ga ga vbp vbn vcas vcmfb vdd vss conveyor_side",
        "xb vinn xsb xfb voutp gb gb vbp vbn vcas vcmfb vdd vss conveyor_side",
        ".ends iamp_conveyor",
        "",
    ]

    sense_w, force_w = switches
    for gain, units in R1_UNITS.items():
        out += [
            f"* R1 for G={gain} with its sense and force switches on each side; ra and rb are its terminals",
            f".subckt conveyor_r1_g{gain} xsa xfa xsb xfb ra rb on vss",
            f"xssa xsa on ra xsa sky130_fd_pr__nfet_01v8 w={sense_w:g} l=0.15 nf={fingers_for(sense_w, 10)[0]}",
            f"xsfa xfa on ra vss sky130_fd_pr__nfet_01v8 w={force_w:g} l=0.15 nf={fingers_for(force_w, 10)[0]}",
            f"xssb xsb on rb xsb sky130_fd_pr__nfet_01v8 w={sense_w:g} l=0.15 nf={fingers_for(sense_w, 10)[0]}",
            f"xsfb xfb on rb vss sky130_fd_pr__nfet_01v8 w={force_w:g} l=0.15 nf={fingers_for(force_w, 10)[0]}",
        ]
        out += resistor_lines("r1", "ra", "rb", units, unit_l, "vss", "r1_")
        out += [f".ends conveyor_r1_g{gain}", ""]

    out += ["* R2 as two halves with a centre tap", ".subckt conveyor_r2 outa cm outb vss"]
    out += resistor_lines("r2a", "outa", "cm", ("series", R2_HALF_UNITS), unit_l, "vss", "r2a_")
    out += resistor_lines("r2b", "cm", "outb", ("series", R2_HALF_UNITS), unit_l, "vss", "r2b_")
    out += [".ends conveyor_r2", ""]
    out += support_lines(devices, support)
    return "\n".join(out)


def value_of(units):
    mode, count = units
    return R_UNIT * count if mode == "series" else R_UNIT / count


# Benches on the schematic ------------------------------------------------------------


def bench(point, vicm, vcas, gain, body, control, break_loop=None, references=(1.0, 1.0)):
    """A deck with the conveyor, R1 at `gain`, R2, bias from ideal currents and an ideal CMFB."""
    ref_p, ref_n = references
    ga, gb = ("ga", "gb") if break_loop is None else ("gda", "gdb")
    lines = [
        f"* conveyor sizing bench at {point.name}, G={gain}",
        spice.header(point),
        f".include {SCHEMATIC}",
        "vdd vdd 0 {supply}",
        f"xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ref_p:.4g} l={SOURCE_L:g} nf=1",
        f"ibp vbp 0 {BIAS_REF:g}",
        f"xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={ref_n:.4g} l=1 nf=1",
        f"ibn vdd vbn {BIAS_REF:g}",
        f"vcas vcas 0 {vcas:.4f}",
        f"xa vinp xsa xfa voutn {ga} ga vbp vbn vcas vcmfb vdd 0 conveyor_side",
        f"xb vinn xsb xfb voutp {gb} gb vbp vbn vcas vcmfb vdd 0 conveyor_side",
        f"xr1 xsa xfa xsb xfb ra rb vdd 0 conveyor_r1_g{gain}",
        "xr2 voutn cm voutp 0 conveyor_r2",
        "cla voutn 0 1.5p",
        "clb voutp 0 1.5p",
        "* Ideal CMFB: the I5 gate line starts from the bias line that gives I1 and follows the centre",
        "* tap's error from vdd/2. A gain much above 5 makes this loop ring in the transient.",
        "bcmfb vcmfb 0 v = v(vbp) + 5 * (v(cm) - v(vdd) / 2)",
    ]
    if break_loop is not None:
        kind, injection = break_loop
        sign_b = "1" if kind == "cm" else "-1"
        volts, amps = ("1", "0") if injection == "voltage" else ("0", "1")
        lines += [
            f"vja ga gda dc 0 ac {volts}", f"vjb gb gdb dc 0 ac {sign_b if volts == '1' else '0'}",
            f"ija 0 ga dc 0 ac {amps}", f"ijb 0 gb dc 0 ac {sign_b if amps == '1' else '0'}",
        ]
    lines += [body.format(vicm=vicm), ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


INPUTS_DC = "vip vinp 0 dc {vicm}\nvin vinn 0 dc {vicm}"


def bench_full(point, gain, body, control, vicm, cmfb_break=None, supply=None):
    """A deck with the conveyor fed by its own bias block, CMFB and VCM divider from an ideal iref."""
    out = "cmo" if cmfb_break else "vcmfb"
    lines = [
        f"* amplifier sizing bench at {point.name}, G={gain}, own bias and CMFB",
        spice.header(point),
        f".include {SCHEMATIC}",
        supply or "vdd vdd 0 {supply}",
        f"iref vdd vbn {IREF:g}" if supply is None else f"iref vdd vbn pwl(0 0 1u {IREF:g})",
        "xbias vbn vbp vcas vdd 0 iamp_bias",
        "xvcm vcm vdd 0 iamp_vcm",
        f"xcmfb cm vcm {out} vbn vdd 0 iamp_cmfb",
        "xcc cm vcmfb iamp_cmfb_cap",
        "xa vinp xsa xfa voutn ga ga vbp vbn vcas vcmfb vdd 0 conveyor_side",
        "xb vinn xsb xfb voutp gb gb vbp vbn vcas vcmfb vdd 0 conveyor_side",
        f"xr1 xsa xfa xsb xfb ra rb vdd 0 conveyor_r1_g{gain}",
        "xr2 voutn cm voutp 0 conveyor_r2",
        "cla voutn 0 1.5p",
        "clb voutp 0 1.5p",
    ]
    if cmfb_break:
        volts, amps = ("1", "0") if cmfb_break == "voltage" else ("0", "1")
        lines += [f"vj vcmfb cmo dc 0 ac {volts}", f"ij 0 vcmfb dc 0 ac {amps}"]
    lines += [body.format(vicm=vicm), ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def sim_full_point(point, vicm, folder, power_up):
    """CMFB loop margins, the block's supply current at each gain and, where asked, power-up."""
    here = os.path.join(folder, point.name)
    figures = {}
    runs = {}
    for injection in ("voltage", "current"):
        name = f"cmfb_{injection}"
        control = f"ac dec 40 10 1g\nwrdata {name}.dat v(cmo) v(vcmfb) i(vj)"
        spice.run(bench_full(point, 10, INPUTS_DC, control, vicm, cmfb_break=injection), here, name)
        runs[injection] = read_rows(os.path.join(here, f"{name}.dat"))
    figures["cmfb"] = budget.loop_margins(double_injection(runs["voltage"], runs["current"]))
    for gain in R1_UNITS:
        control = "op\nlet idd = -i(vdd)\nlet cm_error = v(cm) - v(vdd) / 2\nprint idd cm_error"
        found = spice.values(spice.run(bench_full(point, gain, INPUTS_DC, control, vicm), here, f"block_g{gain}"),
                             ["idd", "cm_error"])
        figures[f"block_idd_g{gain}"] = found["idd"]
        figures[f"cm_error_g{gain}"] = found["cm_error"]
    if power_up:
        control = (
            "option method=gear\ntran 2n 10u 0 2n\nlet idd = -i(vdd)\n"
            "meas tran cm_high max v(cm) from=6u to=10u\nmeas tran cm_low min v(cm) from=6u to=10u\n"
            "meas tran idd_mean avg idd from=6u to=10u\nmeas tran cm_end find v(cm) at=10u\n"
            f"let ripple = cm_high - cm_low\nlet settled = cm_end - {point.vdd / 2:g}\nprint ripple idd_mean settled"
        )
        supply = "vdd vdd 0 pwl(0 0 1u {supply})"
        text = spice.run(bench_full(point, 10, INPUTS_DC, control, vicm, supply=supply), here, "power_up")
        found = spice.values(text, ["ripple", "idd_mean", "settled"])
        figures["ripple"] = found["ripple"]
        figures["power_up_idd"] = found["idd_mean"]
        figures["power_up_settled"] = found["settled"]
    return point.name, figures


def read_rows(path):
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, start=1):
            parts = line.split()
            try:
                numbers = [float(x) for x in parts]
            except ValueError:
                raise spice.SimError(f"{path}:{number}: not a number in '{line.strip()}'")
            rows.append(numbers)
    if not rows:
        raise spice.SimError(f"{path}: no data")
    return rows


def sim_point(point, vicm, vcas, folder, references):
    """Every simulated figure of one point."""
    here = os.path.join(folder, point.name)
    figures = {}

    # untrimmed gain at 100 kHz and the supply current, at each gain
    for gain in R1_UNITS:
        body = "vip vinp 0 dc {vicm} ac 0.5\nvin vinn 0 dc {vicm} ac -0.5"
        control = "op\nprint i(vdd)\nac lin 1 100k 100k\nlet g = vdb(voutp) - vdb(voutn)\nlet gdb = db(mag(v(voutp) - v(voutn)))\nprint gdb"
        text = spice.run(bench(point, vicm, vcas, gain, body, control, references=references), here, f"gain_g{gain}")
        found = spice.values(text, ["i(vdd)", "gdb"])
        figures[f"gain_g{gain}_db"] = found["gdb"]
        figures[f"idd_g{gain}"] = -found["i(vdd)"] - 2 * BIAS_REF

    # Loop gain with the break at the gates of M2 and M4, by Middlebrook's double injection:
    # above about 20 MHz the gate line's capacitance is no longer a light load on M9's
    # diode, and a voltage injection alone reads a loop gain that is not there.
    for mode, gain in (("g1", 1), ("g100", 100), ("cm", 10)):
        kind = "cm" if mode == "cm" else "dm"
        runs = {}
        for injection in ("voltage", "current"):
            name = f"loop_{mode}_{injection}"
            control = f"ac dec 40 1k 1g\nwrdata {name}.dat v(gda) v(ga) i(vja)"
            deck = bench(point, vicm, vcas, gain, INPUTS_DC, control, break_loop=(kind, injection), references=references)
            spice.run(deck, here, name)
            runs[injection] = read_rows(os.path.join(here, f"{name}.dat"))
        figures[f"loop_{mode}"] = budget.loop_margins(double_injection(runs["voltage"], runs["current"]))

    # closed-loop follower transfer, vin to the R1 terminals, as a second look at the margins
    for gain in (1, 100):
        body = "vip vinp 0 dc {vicm} ac 0.5\nvin vinn 0 dc {vicm} ac -0.5"
        control = (
            "ac dec 40 1k 1g\nlet h = db(mag(v(ra) - v(rb)))\nlet low = h[0]\n"
            "let peak = maximum(h) - low\nprint peak"
        )
        text = spice.run(bench(point, vicm, vcas, gain, body, control, references=references), here, f"follower_g{gain}")
        figures[f"peaking_g{gain}"] = spice.values(text, ["peak"])["peak"]

    # follower output impedance per side at 100 kHz, at the R1 terminal, G=100
    body = INPUTS_DC + "\niz 0 ra dc 0 ac 1"
    control = "ac lin 1 100k 100k\nlet z = mag(v(ra))\nprint z"
    text = spice.run(bench(point, vicm, vcas, 100, body, control, references=references), here, "zout")
    figures["zout"] = spice.values(text, ["z"])["z"]

    # differential output noise at G=10, 1 Hz to 10 MHz
    body = "vd dm 0 dc 0 ac 1\nvic ic 0 dc {vicm}\nep vinp ic dm 0 0.5\nen vinn ic dm 0 -0.5"
    control = "noise v(voutp, voutn) vd dec 20 1 10meg 1\nsetplot noise2\nprint all"
    text = spice.run(bench(point, vicm, vcas, 10, body, control, references=references), here, "noise")
    figures["noise"] = spice.values(text, ["onoise_total"])["onoise_total"]
    figures["noise_parts"] = noise_parts(text)

    # G=1 transient: 1 MHz, 0.8 Vpp differential about VICM
    body = "vip vinp 0 dc {vicm} sin({vicm} 0.2 1meg)\nvin vinn 0 dc {vicm} sin({vicm} -0.2 1meg)"
    control = (
        "option method=gear\ntran 2n 6u 0 2n\nlet vd = v(voutp) - v(voutn)\nlinearize vd\nfourier 1meg vd"
    )
    text = spice.run(bench(point, vicm, vcas, 1, body, control, references=references), here, "thd")
    figures["thd_db"] = fourier_thd(text)
    return point.name, figures


NOISE_GROUPS = [
    ("M4 a and b", r"\.x[ab]\.xm4\."), ("M2 a and b", r"\.x[ab]\.xm2\."), ("M1 pair", r"\.x[ab]\.xm1\."),
    ("I1 a and b", r"\.x[ab]\.xi1\."), ("I5 a and b", r"\.x[ab]\.xi5\."), ("M9 a and b", r"\.x[ab]\.xm9\."),
    ("cascodes M8 and M7", r"\.x[ab]\.xm[78]\."), ("R1 and its switches", r"\.xr1\."), ("R2", r"\.xr2\."),
]


def noise_parts(text):
    """Integrated output noise of each device group, in Vrms, from ngspice's per-device totals."""
    device = re.compile(r"^onoise_total[._](\S+?) = (\S+)$")
    totals = {}
    for line in text.splitlines():
        match = device.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        # a device's own total, not its separate generators (1overf, id, rd, ...)
        if name.startswith("m.") and re.search(r"\.(1overf|id|ig[bds]|rb\w*|rd|rg|rs)$", name):
            continue
        if name.startswith("r.") and re.search(r"_(1overf|thermal)$", name):
            continue
        totals[name] = float(match.group(2))
    if not totals:
        raise spice.SimError("the noise run printed no device totals")
    parts = {}
    for label, pattern in NOISE_GROUPS:
        squares = sum(v * v for k, v in totals.items() if re.search(pattern, "." + k))
        parts[label] = math.sqrt(squares)
    grouped = {k for k in totals for _, pattern in NOISE_GROUPS if re.search(pattern, "." + k)}
    parts["the rest"] = math.sqrt(sum(v * v for k, v in totals.items() if k not in grouped))
    return parts


def double_injection(voltage_rows, current_rows):
    """T(f) from a voltage and a current injection at one break, as (f, complex T) rows.

    Each row holds f, v(gda), f, v(ga), f, i(vja) as real and imaginary parts. With the
    voltage injected, Tv = -v(gda)/v(ga). With one ampere injected into ga, the current
    returned by M9's side is -i(vja) and the gates take 1 - i(vja), so
    Ti = i(vja)/(1 - i(vja)).
    """
    if len(voltage_rows) != len(current_rows):
        raise spice.SimError("the two injections were swept at different frequencies")
    rows = []
    for v, i in zip(voltage_rows, current_rows):
        if len(v) < 9 or len(i) < 9 or v[0] != i[0]:
            raise spice.SimError("a loop sweep row is short or its frequencies differ")
        tv = -complex(v[1], v[2]) / complex(v[4], v[5])
        back = complex(i[7], i[8])
        ti = back / (1 - back)
        rows.append((v[0], (tv * ti - 1) / (tv + ti + 2)))
    return rows


def fourier_thd(text):
    for line in text.splitlines():
        if "THD:" in line:
            percent = float(line.split("THD:")[1].split("%")[0])
            return 20 * math.log10(percent / 100)
    raise spice.SimError("the transient printed no THD")


# Hand lines from the tables ------------------------------------------------------------


def hand_point(point, tables, devices, switch_ron, ceiling):
    """Headroom figures of one point from its own tables."""
    n = tables[("nfet", point.process, point.temp)]
    p = tables[("pfet", point.process, point.temp)]
    d = devices
    m1 = n.bias(d["m1"].l, d["m1"].w, I1)
    m6 = n.bias(d["m6"].l, d["m6"].w, I_LEVEL)
    m5 = n.bias(d["m5"].l, d["m5"].w, I_STAGE)
    i1 = p.bias(d["i1"].l, d["i1"].w, I1)
    i5 = p.bias(d["i5"].l, d["i5"].w, I1)
    m2 = n.bias(d["m2"].l, d["m2"].w, I1 + R1_PEAK)
    m8 = n.bias(d["m8"].l, d["m8"].w, I1 + R1_PEAK)
    m4 = n.bias(d["m4"].l, d["m4"].w, I1 + R1_PEAK)
    m7 = n.bias(d["m7"].l, d["m7"].w, I1 + R1_PEAK)
    sense, force = switch_ron[point.name]
    drops = sense * I1 + force * (I1 + R1_PEAK)
    m3 = p.bias(d["m3"].l, d["m3"].w, I1 / MIRROR_K)
    q_node = point.vdd - m3.vgs - I1 / MIRROR_K * value_of(R_DEGEN_UNITS)
    p_node = m6.vgs + m5.vgs
    # highest VICM at which the top of the swing keeps M1 saturated and the sense switch on
    vicm_high_m1 = p_node - m1.vdsat - HEADROOM + m1.vgs - SWING
    vicm_high_switch = ceiling[point.name] + m1.vgs - SWING
    return {
        "vicm_high_m1": vicm_high_m1,
        "vicm_high_switch": vicm_high_switch,
        "vicm_high": min(vicm_high_m1, vicm_high_switch),
        "i1_room": point.vdd - p_node - (i1.vdsat + HEADROOM),
        # lowest VICM at which the bottom of the swing keeps M8 and M2 saturated
        "vicm_low": SWING + m1.vgs + drops + m2.vdsat + m8.vdsat + HEADROOM,
        "drops": drops,
        "q_room": q_node - (m5.vdsat + HEADROOM),
        "out_low_room": point.vdd / 2 - SWING - (m4.vdsat + m7.vdsat + HEADROOM),
        "out_high_room": point.vdd - (point.vdd / 2 + SWING) - (i5.vdsat + HEADROOM),
        "vcas": m8.vgs + m2.vdsat + CASCODE_ROOM,
    }


def solve(matrix, rhs):
    """Gaussian elimination with partial pivoting on complex values."""
    size = len(rhs)
    a = [row[:] + [rhs[i]] for i, row in enumerate(matrix)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) == 0:
            raise ValueError("the small-signal model is singular")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, size):
            factor = a[r][col] / a[col][col]
            for c in range(col, size + 1):
                a[r][c] -= factor * a[col][c]
    x = [0j] * size
    for r in range(size - 1, -1, -1):
        x[r] = (a[r][size] - sum(a[r][c] * x[c] for c in range(r + 1, size))) / a[r][r]
    return x


def hand_zout(point, tables, devices, frequency=1e5):
    """Follower output impedance of one side from a small-signal model of the loop.

    The model takes gm, gds and gate capacitance from the tables at the point's nominal
    currents, the T-network and degeneration at their nominal values, and treats the
    cascoded M2 as an ideal transconductor into xs. Switches, wiring and junction
    capacitances are left out.
    """
    n = tables[("nfet", point.process, point.temp)]
    p = tables[("pfet", point.process, point.temp)]
    d = devices
    m1 = n.bias(d["m1"].l, d["m1"].w, I1)
    i1 = p.bias(d["i1"].l, d["i1"].w, I1)
    m6 = n.bias(d["m6"].l, d["m6"].w, I_LEVEL)
    m6s = n.bias(d["m6s"].l, d["m6s"].w, I_LEVEL)
    m5 = n.bias(d["m5"].l, d["m5"].w, I_STAGE)
    m5l = p.bias(d["m5l"].l, d["m5l"].w, I_STAGE)
    m3 = p.bias(d["m3"].l, d["m3"].w, I1 / MIRROR_K)
    m9 = n.bias(d["m9"].l, d["m9"].w, I1 / MIRROR_K)
    m2 = n.bias(d["m2"].l, d["m2"].w, I1)
    m4 = n.bias(d["m4"].l, d["m4"].w, I1)
    s = 2j * math.pi * frequency
    c_tee = C_TEE_UNITS * 2e-15 * C_UNIT_SIDE ** 2

    nodes = ["xs", "p", "l", "q", "tee", "tp", "s3", "gd"]
    index = {name: k for k, name in enumerate(nodes)}
    y = [[0j] * len(nodes) for _ in nodes]

    def admittance(a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                y[index[one]][index[one]] += value
                if other is not None:
                    y[index[one]][index[other]] -= value

    def transconductance(out_from, out_to, control_plus, control_minus, gm):
        # a current gm * (v(control_plus) - v(control_minus)) from node out_from to out_to
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                if control is not None:
                    y[index[node]][index[control]] += sign * polarity * gm

    # M1: gate on the AC-grounded input, source xs, drain p
    transconductance("p", "xs", None, "xs", m1.gm)
    admittance("p", "xs", m1.gds)
    admittance("p", None, i1.gds)
    # M6 follows p onto l, with its sink
    transconductance(None, "l", "p", "l", m6.gm)
    admittance("l", None, m6.gds + m6s.gds)
    admittance("p", None, s * m6.cgg)
    # M5 and its load at q
    transconductance("q", None, "l", None, m5.gm)
    admittance("q", None, m5.gds + m5l.gds)
    admittance("l", None, s * m5.cgg)
    # T-network from q to p
    admittance("q", "tee", s * c_tee)
    admittance("tee", "tp", s * c_tee)
    admittance("tee", None, 1 / value_of(R_TEE_UNITS))
    admittance("tp", "p", 1 / value_of(R_SERIES_UNITS))
    # M3 with its degeneration into M9's diode
    transconductance("s3", "gd", "s3", "q", m3.gm)
    admittance("s3", "gd", m3.gds)
    admittance("s3", None, 1 / value_of(R_DEGEN_UNITS))
    admittance("q", None, s * m3.cgg)
    c_mirror = C_MIRROR_UNITS * 2e-15 * C_UNIT_SIDE ** 2
    admittance("gd", None, m9.gm + m9.gds + s * (m9.cgg + m2.cgg + m4.cgg + c_mirror))
    # M2 pulls from xs through its cascode
    transconductance("xs", None, "gd", None, m2.gm)

    rhs = [0j] * len(nodes)
    rhs[index["xs"]] = 1.0
    return abs(solve(y, rhs)[index["xs"]])


def hand_gain_db(zout, gain, tables, devices):
    """Untrimmed gain: R2/R1 with both followers' output impedance in series with R1, M1's
    own follower loss, and I5's output conductance across each half of R2."""
    n = tables[("nfet", "tt", 27)]
    p = tables[("pfet", "tt", 27)]
    m1 = n.bias(devices["m1"].l, devices["m1"].w, I1)
    i5 = p.bias(devices["i5"].l, devices["i5"].w, I1)
    follower = m1.gm / (m1.gm + m1.gds)
    half = 1 / (1 / (R2_HALF_UNITS * R_UNIT) + i5.gds)
    r1 = value_of(R1_UNITS[gain])
    return 20 * math.log10(follower * 2 * half / (r1 + 2 * zout))


def switch_resistance(point, widths, node, folder):
    """On-resistance of the sense and force switches with their source at `node` volts."""
    lines = [f"* switch resistance at {point.name}", spice.header(point), "vdd on 0 {supply}"]
    for name, w in zip(("sense", "force"), widths):
        lines += [
            f"vs{name} s{name} 0 {node:.4f}",
            f"vd{name} d{name} s{name} 1m",
            f"x{name} d{name} on s{name} {'s' + name if name == 'sense' else '0'} sky130_fd_pr__nfet_01v8 w={w:g} l=0.15 nf={fingers_for(w, 10)[0]}",
        ]
    lines += [".control", "set num_threads=1", "op", "let rsense = 1m / i(vdsense)", "let rforce = 1m / i(vdforce)",
              "print rsense rforce", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), os.path.join(folder, point.name), "switches")
    found = spice.values(text, ["rsense", "rforce"])
    return abs(found["rsense"]), abs(found["rforce"])


def sense_ceiling(point, width, folder):
    """Highest source voltage at which the sense switch still drops at most SENSE_TOP_DROP at I1."""
    lines = [
        f"* sense switch ceiling at {point.name}", spice.header(point), "vdd on 0 {supply}",
        "vs s 0 0.3", "vd d s 1m",
    ]
    lines += [
        f"x1 d on s s sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 nf={fingers_for(width, 10)[0]}",
        ".control", "set num_threads=1", "dc vs 0.2 1.4 0.005", "let drop = 1m / abs(i(vd)) * " + f"{I1:g}",
        "wrdata ceiling.dat drop", ".endc", ".end", "",
    ]
    here = os.path.join(folder, point.name)
    spice.run("\n".join(lines), here, "ceiling")
    highest = None
    for row in read_rows(os.path.join(here, "ceiling.dat")):
        if row[1] <= SENSE_TOP_DROP:
            highest = row[0]
        else:
            break
    if highest is None:
        raise spice.SimError(f"the sense switch drops more than {SENSE_TOP_DROP * 1e3:.0f} mV at every voltage at {point.name}")
    return highest


def unit_length(folder):
    """Length of a res_high_po_0p35 unit of R_UNIT at tt, 27 C, from two lengths."""
    point = CORNERS[0]
    lines = [f"* resistor unit length", spice.header(point)]
    for k, l in enumerate((2.0, 10.0)):
        lines += [f"v{k} a{k} 0 1", f"x{k} a{k} 0 0 sky130_fd_pr__res_high_po_0p35 l={l}"]
    lines += [".control", "set num_threads=1", "op", "let r0 = -1 / i(v0)", "let r1 = -1 / i(v1)", "print r0 r1",
              ".endc", ".end", ""]
    found = spice.values(spice.run("\n".join(lines), folder, "unit"), ["r0", "r1"])
    slope = (found["r1"] - found["r0"]) / 8.0
    length = 2.0 + (R_UNIT - found["r0"]) / slope
    return round(length / 0.005) * 0.005


def size_switches(folder, node):
    """Switch widths that hold the bottom-stack drops to SWITCH_DROP at every point."""
    found = {point.name: switch_resistance(point, (10.0, 10.0), node, folder) for point in POINTS}
    _, sense_r = budget.worst({name: r[0] for name, r in found.items()}, "max")
    _, force_r = budget.worst({name: r[1] for name, r in found.items()}, "max")
    # The sense switch's drop moves with its Vgs and so with the signal, which bends the
    # gain; it gets a small share and the force switch, inside the loop, the rest.
    sense_w = math.ceil(10.0 * sense_r * I1 / SENSE_DROP)
    force_w = math.ceil(10.0 * force_r * (I1 + R1_PEAK) / (SWITCH_DROP - SENSE_DROP))
    return float(sense_w), float(force_w)


def load_tables():
    tables = {}
    for point in POINTS:
        for kind in ("nfet", "pfet"):
            key = (kind, point.process, point.temp)
            if key not in tables:
                tables[key] = gmid.load(f"{kind}_01v8", point.process, int(point.temp))
    return tables


def main(argv):
    parser = argparse.ArgumentParser(description="Hand sizing of the conveyor")
    parser.add_argument("--write", action="store_true", help="rewrite design/iamp/conveyor.spice")
    parser.add_argument("--quick", action="store_true", help="tt alone")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SIZING_JOBS", "2")))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sizing"))
    args = parser.parse_args(argv)
    points = POINTS[:1] if args.quick else POINTS

    try:
        tables = load_tables()
    except gmid.TableError as error:
        print(f"sizing: {error}")
        return 2
    try:
        devices = choose(tables)
        unit_l = unit_length(args.out)
        # the bottom of the swing puts the switches' sources near 0.4 V
        switches = size_switches(args.out, 0.4)
        support = choose_support(tables, devices, unit_l)
        text = schematic(devices, unit_l, switches, support)
        if args.write:
            with open(SCHEMATIC, "w") as out:
                out.write(text)
        elif not os.path.isfile(SCHEMATIC) or open(SCHEMATIC).read() != text:
            print(f"sizing: {os.path.relpath(SCHEMATIC, ROOT)} differs from the sizes chosen here; run sizing/iamp.py --write")
            return 2

        ron = {point.name: switch_resistance(point, switches, 0.4, args.out) for point in points}
        ceiling = {point.name: sense_ceiling(point, switches[0], args.out) for point in points}
        hand = {point.name: hand_point(point, tables, devices, ron, ceiling) for point in points}
    except (gmid.TableError, spice.SimError) as error:
        print(f"sizing: {error}")
        return 2

    # VICM: the middle of the window that every point allows
    low_point, low = budget.worst({name: h["vicm_low"] for name, h in hand.items()}, "max")
    high_point, high = budget.worst({name: h["vicm_high"] for name, h in hand.items()}, "min")
    vicm = round((low + high) / 2, 2)

    print("Devices per side (W and L in um)")
    for dev in devices.values():
        print(f"  {dev.name:<4} {dev.kind} W {dev.w:7.2f} L {dev.l:4.2f} nf {dev.nf:<3} {dev.role}")
    print(f"  resistor unit res_high_po_0p35 l = {unit_l:.3f} um for {R_UNIT:.0f} Ohm at tt")
    for gain, units in R1_UNITS.items():
        print(f"  R1 at G={gain}: {units[1]} units in {units[0]}, {value_of(units):.0f} Ohm")
    print(f"  R2: two halves of {R2_HALF_UNITS} unit, {2 * R2_HALF_UNITS * R_UNIT:.0f} Ohm")
    print(f"  M9's node: {C_MIRROR_UNITS} MiM units to vss")
    print(f"  T-network: {C_TEE_UNITS} MiM units of {C_UNIT_SIDE:g} x {C_UNIT_SIDE:g} um per capacitor, "
          f"{value_of(R_TEE_UNITS):.0f} Ohm to vss, {value_of(R_SERIES_UNITS):.0f} Ohm to p; "
          f"M3 degeneration {value_of(R_DEGEN_UNITS):.0f} Ohm")
    print(f"  switches: sense W {switches[0]:g} um, force W {switches[1]:g} um, L 0.15 um, nfet, gate on vdd")
    print(f"VICM window {low:.3f} V ({low_point}) to {high:.3f} V ({high_point}); VICM = {vicm:.2f} V")
    zout_hand = hand_zout(CORNERS[0], tables, devices)
    print(f"hand model at tt: follower output impedance {zout_hand:.3f} Ohm at 100 kHz, "
          f"untrimmed gain at G=10 {hand_gain_db(zout_hand, 10, tables, devices):.3f} dB")
    print()

    lines = []
    for point in points:
        h = hand[point.name]
        name = point.name
        lines += [
            Line("top of swing: M1 saturated", name, h["vicm_high_m1"] - vicm, 0.0, "min", "V", "VICM up to the limit"),
            Line("top of swing: sense switch on", name, h["vicm_high_switch"] - vicm, 0.0, "min", "V",
                 f"VICM up to the limit, at most {SENSE_TOP_DROP * 1e3:.0f} mV across it"),
            Line("top of swing: vdd - p - Vdsat(I1)", name, h["i1_room"], 0.0, "min", "V"),
            Line("bottom of swing: VICM window", name, vicm - h["vicm_low"], 0.0, "min", "V", "VICM down to the bottom limit"),
            Line("switch drops in the bottom stack", name, h["drops"], SWITCH_DROP, "max", "V"),
            Line("q node: room for M5", name, h["q_room"], 0.0, "min", "V", "vdd - Vsg(M3) - degeneration drop"),
            Line("output node: room below", name, h["out_low_room"], 0.0, "min", "V"),
            Line("output node: room above", name, h["out_high_room"], 0.0, "min", "V"),
        ]

    vcas = {point.name: hand[point.name]["vcas"] for point in points}
    results = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(sim_point, point, vicm, vcas[point.name], args.out, reference_widths(devices)) for point in points]
            for future in futures:
                name, figures = future.result()
                results[name] = figures
    except (spice.SimError, ValueError) as error:
        print(f"sizing: {error}")
        return 2

    full = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(sim_full_point, point, vicm, args.out, point in CORNERS) for point in points]
            for future in futures:
                name, figures = future.result()
                full[name] = figures
    except (spice.SimError, ValueError) as error:
        print(f"sizing: {error}")
        return 2

    for point in points:
        f = results[point.name]
        name = point.name
        for mode, label in (("g1", "G=1"), ("g100", "G=100"), ("cm", "common mode")):
            m = f[f"loop_{mode}"]
            note = f"crossover {m.crossover_hz / 1e6:.1f} MHz, loop gain {m.dc_db:.0f} dB"
            lines.append(Line(f"follower loop {label}: phase margin", name, m.phase_deg, PHASE_MARGIN, "min", "deg", note))
            lines.append(Line(f"follower loop {label}: gain margin", name, min(m.gain_db, 99.0), GAIN_MARGIN, "min", "dB"))
        lines.append(Line("follower output impedance 100 kHz", name, f["zout"], ZOUT_MAX, "max", "Ohm"))
        for gain in (1, 100):
            # a second-order loop with 60 degrees of phase margin peaks by about 0.3 dB when closed
            lines.append(Line(f"closed-loop follower peaking G={gain}", name, f[f"peaking_g{gain}"], PEAKING_MAX, "max", "dB",
                              "vin to the R1 terminals, 1 kHz to 1 GHz"))
        worst_idd = max(f[f"idd_g{g}"] for g in R1_UNITS)
        lines.append(Line("conveyor supply current", name, worst_idd * 1e3, (IDD_MAX - IDD_OTHERS) * 1e3, "max", "mA",
                          "worst gain; the limit keeps 0.06 mA for the rest of the block"))
        g = full[name]
        m = g["cmfb"]
        note = f"crossover {m.crossover_hz / 1e6:.1f} MHz, loop gain {m.dc_db:.0f} dB"
        lines.append(Line("CMFB loop: phase margin", name, m.phase_deg, PHASE_MARGIN, "min", "deg", note))
        lines.append(Line("CMFB loop: gain margin", name, min(m.gain_db, 99.0), GAIN_MARGIN, "min", "dB"))
        worst_cm = max(abs(g[f"cm_error_g{gain}"]) for gain in R1_UNITS)
        lines.append(Line("output common mode against vdd/2", name, worst_cm * 1e3, CM_ERROR_MAX * 1e3, "max", "mV",
                          "own bias and CMFB, worst gain"))
        block = max(g[f"block_idd_g{gain}"] for gain in R1_UNITS)
        lines.append(Line("block supply current with iref", name, block * 1e3, IDD_MAX * 1e3, "max", "mA",
                          "G=" + "/".join(f"{g[f'block_idd_g{gain}'] * 1e3:.3f}" for gain in R1_UNITS) + " mA"))
        if "ripple" in g:
            lines.append(Line("power-up: output common-mode ripple", name, g["ripple"] * 1e3, RIPPLE_MAX * 1e3, "max", "mV",
                              f"6 to 10 us after a 1 us ramp, {g['power_up_idd'] * 1e3:.3f} mA"))
            lines.append(Line("power-up: settled common mode error", name, abs(g["power_up_settled"]) * 1e3,
                              CM_ERROR_MAX * 1e3, "max", "mV"))
        lines.append(Line("output noise G=10, 1 Hz-10 MHz", name, f["noise"] * 1e3, NOISE_MAX * 1e3, "max", "mVrms"))
        if name == "tt":
            print("output noise at G=10, tt, by device group (1 Hz to 10 MHz, flicker included):")
            for label, value in f["noise_parts"].items():
                print(f"  {label:<22} {value * 1e3:7.4f} mVrms, {100 * value ** 2 / f['noise'] ** 2:5.1f} % of the power")
        lines.append(Line("THD G=1, 1 MHz, 0.8 Vpp", name, f["thd_db"], THD_TARGET, "max", "dB"))
        if name == "tt":
            for gain in R1_UNITS:
                ideal = 20 * math.log10(2 * R2_HALF_UNITS * R_UNIT / value_of(R1_UNITS[gain]))
                error = f[f"gain_g{gain}_db"] - ideal
                lines.append(Line(f"untrimmed gain error G={gain}", name, abs(error), GAIN_ERROR, "max", "dB",
                                  f"gain {f[f'gain_g{gain}_db']:.3f} dB against {ideal:.1f}"))
        else:
            for gain in R1_UNITS:
                print(f"  untrimmed gain G={gain} at {name}: {f[f'gain_g{gain}_db']:.3f} dB")

    print()
    for line in lines:
        print(line.text())
    misses = [line for line in lines if not line.met]
    print()
    if misses:
        for line in misses:
            print(f"sizing miss: {line.name} at {line.point}: {line.value:.4g} {line.unit} against {line.limit:.4g}")
        return 1
    print(f"sizing: every line met at {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
