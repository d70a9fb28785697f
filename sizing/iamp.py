#!/usr/bin/env python3
"""Hand sizing of the amplifier, with its budget lines at every corner and crossing.

usage: sizing/iamp.py [--write] [--quick] [--pockets] [--jobs N] [--out build/sizing]
It sizes the conveyor, its bias, CMFB, arrays, switches and trims, writes the cells as
prims.toml, builds them with hiltile, and simulates the whole block built from them.
--write rewrites design/iamp/prims.toml and design/iamp/iamp.spice; without it both must
equal what the sizing gives. --quick runs the tt corner alone. --pockets runs the loops again
with the capacitances of the extracted quads and compensation array (signoff extract first).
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
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
import balance  # noqa: E402
import block  # noqa: E402
import budget  # noqa: E402
import gmid  # noqa: E402
import spice  # noqa: E402
import trimplan  # noqa: E402
from budget import Line  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PRIMS = os.path.join(ROOT, "design", "iamp", "prims.toml")
IAMP = os.path.join(ROOT, "design", "iamp", "iamp.spice")
HILTILE = os.path.join(ROOT, "target", "debug", "hiltile")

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
GAIN_ERROR = 0.3  # gain at code 4 against R2 over R1 at code 4, at tt, dB
THD_TARGET = -56.0
NOISE_MAX = 1.0e-3  # Vrms at G=10, 1 Hz to 10 MHz
IDD_MAX = 1.5e-3

# CMFB, VCM divider and bias block
IREF = 10e-6
CMFB_TAIL = 10e-6  # two units of the nfet bias line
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
# each half of R2 is 3 strings of 3 units: one unit's value with a ninth of its mismatch
R2_HALF = trimplan.Form(3, 3)
GAINS = (1, 10, 100)
R_TEE_UNITS = ("series", 3)  # from the T-network's middle to vss
R_SERIES_UNITS = ("series", 1)  # T-network to p
R_DEGEN_UNITS = ("series", 1)  # M3's source degeneration
# MiM units in each T-network capacitor; an even count, so that every group of the
# compensation array can share one centroid (7 gave 2 to 5 degrees less phase margin)
C_TEE_UNITS = 8
C_UNIT_SIDE = 20.0  # um, square MiM unit
# MiM units from M9's node to vss. They roll the loop off above its crossover, where the
# T-network's capacitors are shorts; without them the G=1 and common-mode loops keep only
# 3 to 8 dB of gain margin.
C_MIRROR_UNITS = 6

# Trim (design review R9): the step's design target leaves room below the 0.2 dB limit
TRIM_STEP_DESIGN = 0.17
TRIM_STEP_MAX = 0.2
TRIM_WINDOW = 0.5  # the gain rows' half width, dB
# trim switch on-resistance against its most significant bit at its worst over the swing:
# tight at G=1, where R1 carries the whole 0.8 Vpp and a moving resistance bends the gain,
# looser where R1 sees a tenth or a hundredth of it and only the drift counts
TRIM_RON_SHARE = {1: 0.01, 10: 0.05, 100: 0.05}

# Switches and their drivers
SWITCH_L = 0.15
INV_IN = (0.42, 0.84)  # wn, wp: the first inverter, a light load on the control input
INV_DRIVE = (1.0, 2.0)  # the inverter that drives a line of switch gates
GATE_TAU_MAX = 20e-9  # gate line time constant at ss, -40 C, 1.62 V: far inside a gain change
COX = 8.4e-3  # F/m2, 3.9 x 8.854e-12 F/m over the kit's 4.1 nm gate oxide
GATE_OVERLAP = 0.3e-9  # F/m of width for both overlaps together

# Bias units: the nfet line mirrors iref at M6's sink density, the pfet line at I1's
NBIAS_UNIT = 1.25  # um at L = 1 um
NBIAS_UNIT_CURRENT = 5e-6

# Area estimate of the arrays (design review R15): resistor bodies 0.35 um wide on a
# 0.7 um pitch, above the 0.21 um the kit's Magic rules ask between resistor bodies, with
# 2.16 um heads at each end; MiM units on their side plus 1.2 um, the bottom-plate spacing
RES_PITCH = 0.7
RES_HEAD = 2.16
RING_ALLOWANCE = 3.0  # um on each side of an array for its guard ring
MIM_SPACE = 1.2
AREA_STRETCH = 30000.0  # um2, the stretch row, printed only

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

    @property
    def finger(self):
        return round(self.w / self.nf, 4)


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

    def add(name, kind, w, l, role, least_fingers=1):
        nf, w_total = fingers_for(w)
        if nf < least_fingers:
            nf, w_total = fingers_for(w, finger_max=w / least_fingers + 1e-9)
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
    # two fingers a side, so that M6a and M6b can cross in their pockets, and M5 likewise
    add("m6", "nfet", w_shift, 0.5, "level shift p to l, isolated p-well, body on source", least_fingers=2)
    add("m6s", "nfet", 10.0 * I_LEVEL / BIAS_REF, 1.0, "sink of M6")
    add("m5", "nfet", devices["m6"].w, 0.5, "common source, l to q", least_fingers=2)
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
    """Widths of the hand model's bias diodes, so that BIAS_REF sets every current."""
    return devices["i1"].w * BIAS_REF / I1, devices["m6s"].w * BIAS_REF / I_LEVEL


@dataclass
class Support:
    """Unit counts of the bias lines, the vcas diode and the VCM divider's unit, W and L in um."""

    nbias_units: dict
    pbias_unit: float
    pbias_units: dict
    vcas_half_w: float
    vcm_l: float


def whole_units(current, unit_current, what):
    units = current / unit_current
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise ValueError(f"{what}: {current * 1e6:g} uA is not a whole number of {unit_current * 1e6:g} uA units")
    return int(round(units))


def choose_support(tables, devices, unit_l):
    """The nfet bias line mirrors iref in units at M6's sink density, the pfet line in half
    fingers of I1 at I1's density; vcas is a diode whose Vgs at tt puts M2's drain a Vdsat
    plus CASCODE_ROOM above ground."""
    n = tables[("nfet", "tt", 27)]
    if abs(I_LEVEL / devices["m6s"].w - NBIAS_UNIT_CURRENT / NBIAS_UNIT) > 1e-3 * I_LEVEL / devices["m6s"].w:
        raise ValueError("M6's sink is not at the nfet bias line's current density")
    # counterpart groups of sides a and b at the same place in each half, so the pins mirror
    nbias = {name: whole_units(current, NBIAS_UNIT_CURRENT, name) for name, current in (
        ("m6sa", I_LEVEL), ("diode", IREF), ("m6sb", I_LEVEL), ("vbpsink", BIAS_REF), ("cmfbtail", CMFB_TAIL))}
    pbias_unit = devices["i1"].finger / 2
    unit_current = I1 * pbias_unit / devices["i1"].w
    pbias = {name: whole_units(current, unit_current, name) for name, current in (
        ("m5la", I_STAGE), ("diode", BIAS_REF), ("m5lb", I_STAGE), ("vcassrc", CASCODE_BIAS))}
    m8 = n.bias(devices["m8"].l, devices["m8"].w, I1 + R1_PEAK)
    m2 = n.bias(devices["m2"].l, devices["m2"].w, I1 + R1_PEAK)
    target = m8.vgs + m2.vdsat + CASCODE_ROOM
    vcas_half = round(CASCODE_BIAS / n.id_density(VCAS_L, target) / 2 / FINGER_GRID) * FINGER_GRID
    r_half = 1.8 / VCM_CURRENT / 2
    slope = R_UNIT / unit_l  # Ohm per um, close enough to choose a length
    return Support(
        nbias_units=nbias,
        pbias_unit=pbias_unit,
        pbias_units=pbias,
        vcas_half_w=max(vcas_half, 0.5),
        vcm_l=round(r_half / slope / 0.005) * 0.005,
    )


def value_of(units):
    mode, count = units
    return R_UNIT * count if mode == "series" else R_UNIT / count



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



NOISE_GROUPS = [
    ("M4 a and b", r"\.xnmirror\.xm4[ab]\."), ("M2 a and b", r"\.xnmirror\.xm2[ab]\."),
    ("M1 pair", r"\.xinquad\.x[ab]\."), ("I1 a and b", r"\.xpmirror\.xi1[ab]\."),
    ("I5 a and b", r"\.xpmirror\.xi5[ab]\."), ("M9 a and b", r"\.xnmirror\.xm9[ab]\."),
    ("cascodes M8 and M7", r"\.xcascode\."), ("bias lines and vcas", r"\.x(nbias|pbias|vcas)\."),
    ("CMFB", r"\.xcmfb(pair|load)\."), ("R1 and its switches", r"\.x(r1|s[sft]\w*_g\d+)\."), ("R2", r"\.xr2\."),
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

    Each row holds f, v(gda), f, v(gma), f, i(vja) as real and imaginary parts: gda is M9's
    side of the break and gma the gate line of M2 and M4 (for the CMFB, cmo and vcmfb).
    With the voltage injected, Tv = -v(gda)/v(gma). With one ampere injected into gma, the
    current returned by M9's side is -i(vja) and the gates take 1 - i(vja), so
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
        "m1_vgs": m1.vgs,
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


def hand_gain_db(zout, r1, tables, devices):
    """Untrimmed gain with R1 of r1 Ohm: R2/R1 with both followers' output impedance in
    series with R1, M1's own follower loss, and I5's output conductance across each half of R2."""
    n = tables[("nfet", "tt", 27)]
    p = tables[("pfet", "tt", 27)]
    m1 = n.bias(devices["m1"].l, devices["m1"].w, I1)
    i5 = p.bias(devices["i5"].l, devices["i5"].w, I1)
    follower = m1.gm / (m1.gm + m1.gds)
    half = 1 / (1 / (R_UNIT * R2_HALF.series / R2_HALF.parallel) + i5.gds)
    return 20 * math.log10(follower * 2 * half / (r1 + 2 * zout))


BOLTZMANN_T = 1.380649e-23 * 300.15  # J at 27 C
NOISE_BAND = (1.0, 10e6)


def device_noise(point, dev, current, vds, vgs, folder):
    """Drain current noise of one device, A rms over NOISE_BAND, flicker included, from a
    noise run of the device alone with its gate at vgs and its drain at vds."""
    model = f"sky130_fd_pr__{dev.kind}_01v8"
    if dev.kind == "nfet":
        body = [f"vsup sup 0 {vds:.4f}", "vsense sup d 0", f"vg g 0 dc {vgs:.4f} ac 1",
                f"x1 d g 0 0 {model} w={dev.w:g} l={dev.l:g} nf={dev.nf}"]
    else:
        body = [f"vdd s 0 {point.vdd:g}", f"vsup sup 0 {point.vdd - vds:.4f}", "vsense d sup 0",
                f"vg g 0 dc {point.vdd - vgs:.4f} ac 1", f"x1 d g s s {model} w={dev.w:g} l={dev.l:g} nf={dev.nf}"]
    lines = [f"* {dev.name} drain noise at {point.name}", spice.header(point), *body, "h1 out 0 vsense 1",
             ".control", "set num_threads=1", "op", "let id = abs(i(vsense))", "print id",
             f"noise v(out) vg dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1", "setplot noise2", "print onoise_total",
             ".endc", ".end", ""]
    text = spice.run("\n".join(lines), os.path.join(folder, point.name), f"noise_{dev.name}")
    found = spice.values(text, ["id", "onoise_total"])
    if abs(found["id"] - current) > 0.2 * current:
        raise spice.SimError(f"{dev.name} draws {found['id'] * 1e6:.1f} uA in its noise run, not {current * 1e6:.0f} uA")
    return found["onoise_total"]


def hand_noise(point, tables, devices, r1, folder):
    """Output noise at G=10 by the budget of design review R14: the current noise of I1, M2,
    I5 and M4 of each side reaches its output in full across half of R2, plus R2's and R1's
    thermal noise and M1's noise referred to the input. Vrms over NOISE_BAND, by part."""
    n = tables[("nfet", point.process, point.temp)]
    p = tables[("pfet", point.process, point.temp)]
    half = R_UNIT * R2_HALF.series / R2_HALF.parallel
    band = NOISE_BAND[1] - NOISE_BAND[0]
    # drain voltages at rest, from the block at tt: I1 and M1 about 0.5 V, M2 and M4 about
    # 0.27 V under their cascodes, I5 at the output's vdd/2
    bias = {"i1": (p, 0.5), "m2": (n, 0.27), "i5": (p, point.vdd / 2), "m4": (n, 0.27), "m1": (n, 0.7)}
    parts = {}
    for name, (table, vds) in bias.items():
        dev = devices[name]
        vgs = table.bias(dev.l, dev.w, I1).vgs
        current = device_noise(point, dev, I1, vds, vgs, folder)
        if name == "m1":
            gain = 2 * half / r1
            parts["M1 pair"] = math.sqrt(2) * gain * current / table.bias(dev.l, dev.w, I1).gm
        else:
            parts[f"{name.upper()} a and b"] = math.sqrt(2) * half * current
    parts["R2"] = math.sqrt(2 * 4 * BOLTZMANN_T * half * band)
    parts["R1"] = math.sqrt(4 * BOLTZMANN_T / r1 * band) * 2 * half
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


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
    """Sense and force switch widths that hold the bottom-stack drops to SWITCH_DROP at every point."""
    found = {point.name: switch_resistance(point, (10.0, 10.0), node, folder) for point in POINTS}
    _, sense_r = budget.worst({name: r[0] for name, r in found.items()}, "max")
    _, force_r = budget.worst({name: r[1] for name, r in found.items()}, "max")
    # The sense switch's drop moves with its Vgs and so with the signal, which bends the
    # gain; it gets a small share and the force switch, inside the loop, the rest.
    sense_w = math.ceil(10.0 * sense_r * I1 / SENSE_DROP)
    force_w = math.ceil(10.0 * force_r * (I1 + R1_PEAK) / (SWITCH_DROP - SENSE_DROP))
    return float(sense_w), float(force_w)


def tgate_resistance(point, wn, wp, node, folder):
    """On-resistance of a transmission gate with both terminals near `node` volts."""
    lines = [f"* transmission gate at {point.name}", spice.header(point), "vdd vdd 0 {supply}",
             f"vs s 0 {node:.4f}", "vd d s 1m",
             f"xn d vdd s 0 sky130_fd_pr__nfet_01v8 w={wn:g} l={SWITCH_L:g} nf=1",
             f"xp d 0 s vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={SWITCH_L:g} nf=1",
             ".control", "set num_threads=1", "op", "let r = 1m / abs(i(vd))", "print r", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), os.path.join(folder, point.name), f"tgate_{node:.3f}")
    return spice.values(text, ["r"])["r"]


def trim_switch_widths(trims, tgate_r10):
    """Each gain's trim transmission gate, nfet W and pfet 2 W: at most TRIM_RON_SHARE of its
    most significant bit, from the resistance of a 10/20 um gate at the worst point and the
    worst voltage over the swing; its change over the swing bends the gain."""
    widths = {}
    for gain, trim in trims.items():
        msb = R_UNIT * trim.bits[2].series / trim.bits[2].parallel
        wn = max(0.5, math.ceil(2 * 10.0 * tgate_r10 / (TRIM_RON_SHARE[gain] * msb)) / 2)
        widths[gain] = (wn, 2 * wn)
    return widths


def load_tables():
    tables = {}
    for point in POINTS:
        for kind in ("nfet", "pfet"):
            key = (kind, point.process, point.temp)
            if key not in tables:
                tables[key] = gmid.load(f"{kind}_01v8", point.process, int(point.temp))
    return tables




# Benches on the whole block --------------------------------------------------------------


@dataclass
class Build:
    """One build of the cells from prims.toml, and the top level written for it."""

    cells: str  # folder of the cells' subcircuits
    ports: dict
    iamp: str  # path of the top level
    prims_text: str
    iamp_text: str


POCKET_CELLS = ("iamp_inquad", "iamp_shiftquad", "iamp_tee_a", "iamp_tee_b", "iamp_gcap", "iamp_cmcap")


def pocket_capacitors(folder=os.path.join(ROOT, "build", "extracted")):
    """Capacitor lines for a flat deck: every capacitance between two ports of the extracted
    quads and compensation arrays, which holds the pockets' junctions to the deep n-well on
    vdd and the MiM bottom plates' capacitance to the substrate (design review R16, R8)."""
    lines = []
    for cell in POCKET_CELLS:
        path = os.path.join(folder, f"{cell}.spice")
        try:
            netlist = balance.read_netlist(path)
        except balance.CheckError as error:
            raise spice.SimError(f"{error}; run signoff extract signoff/iamp.toml {' '.join(POCKET_CELLS)}")
        ports = set(netlist.ports)
        for k, (pair, farads) in enumerate(sorted(netlist.capacitors.items(), key=lambda item: sorted(item[0]))):
            one, two = sorted(pair)
            if one in ports and two in ports and farads > 0:
                lines.append(f"cpk_{cell}_{k} {one} {two} {farads:.6g}")
    if not lines:
        raise spice.SimError("the extracted cells hold no capacitance between their ports")
    return lines


def build_block(sizes, folder):
    prims_text = block.prims_toml(sizes)
    cells = block.write_cells(prims_text, folder, HILTILE)
    ports = block.read_ports(cells)
    iamp_text = block.iamp_spice(ports)
    path = os.path.join(folder, "iamp.spice")
    with open(path, "w") as out:
        out.write(iamp_text)
    return Build(cells, ports, path, prims_text, iamp_text)


def control_sources(gain, code, ramp=False):
    """Gain select and trim code as 1.8 V logic; with ramp they follow the supply's ramp."""
    high = "pwl(0 0 1u {supply})" if ramp else "dc {supply}"
    lines = []
    for g in GAINS:
        lines.append(f"vg{g} g{g} 0 {high if g == gain else 'dc 0'}")
    for k in range(3):
        lines.append(f"vtrim{k} trim{k} 0 {high if code >> k & 1 else 'dc 0'}")
    return lines


AC_INPUTS = "vip vinp 0 dc {vicm} ac 0.5\nvin vinn 0 dc {vicm} ac -0.5"
INPUTS_DC = "vip vinp 0 dc {vicm}\nvin vinn 0 dc {vicm}"


def deck(point, build, vicm, body, control, gain=10, code=trimplan.MID_CODE, joins=None, power_up=False, extra=()):
    """A deck of the whole block with an ideal iref. Without joins it instantiates the top
    level; with joins it writes the block's instances flat, so that a bench can reach an
    inner net or break a loop where a join is left out."""
    lines = [f"* sizing bench at {point.name}: {point.describe()}, G={gain}, trim code {code}", spice.header(point)]
    lines += block.includes(build.cells, build.ports)
    if power_up:
        lines += ["vdd vdd 0 pwl(0 0 1u {supply})", f"iref vdd iref pwl(0 0 1u {IREF:g})"]
    else:
        lines += ["vdd vdd 0 {supply}", f"iref vdd iref {IREF:g}"]
    lines.append("vgnd vss 0 0")
    lines += control_sources(gain, code, ramp=power_up)
    if joins is None:
        lines += [f".include {build.iamp}", "xiamp " + " ".join(block.PORTS) + " iamp"]
    else:
        lines += block.block_lines(build.ports, joins)
        lines += list(extra)
    lines += ["cla voutn 0 1.5p", "clb voutp 0 1.5p", body.format(vicm=vicm),
              ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def levels(gain, code, vdd):
    """alter lines that set the gain select and the trim code."""
    lines = []
    for g in GAINS:
        lines.append(f"alter vg{g} dc = {vdd if g == gain else 0:g}")
    for k in range(3):
        lines.append(f"alter vtrim{k} dc = {vdd if code >> k & 1 else 0:g}")
    return lines


def sweep_codes(point, build, vicm, folder, name):
    """Gain at 100 kHz at every gain and trim code, and the supply current and the output
    common mode at each gain with code 4."""
    control = []
    for gain in GAINS:
        for code in trimplan.CODES:
            control += levels(gain, code, point.vdd)
            control += ["ac lin 1 100k 100k", f"let g{gain}c{code} = db(mag(v(voutp) - v(voutn)))", f"print g{gain}c{code}"]
        control += levels(gain, trimplan.MID_CODE, point.vdd)
        control += ["op", f"let idd{gain} = -i(vdd)", f"let cme{gain} = v(xiamp.cm) - {point.vdd / 2:g}", f"print idd{gain} cme{gain}"]
    text = spice.run(deck(point, build, vicm, AC_INPUTS, "\n".join(control)), folder, name)
    names = [f"g{gain}c{code}" for gain in GAINS for code in trimplan.CODES]
    names += [f"idd{gain}" for gain in GAINS] + [f"cme{gain}" for gain in GAINS]
    found = spice.values(text, names)
    gains = {gain: [found[f"g{gain}c{code}"] for code in trimplan.CODES] for gain in GAINS}
    return gains, {gain: found[f"idd{gain}"] for gain in GAINS}, {gain: found[f"cme{gain}"] for gain in GAINS}


def trim_point(point):
    """The point's process and passives at 27 C and 1.8 V, where the trim is done."""
    return spice.Point(point.name, point.process, 1.8, 27, point.passives)


def loop_sweep(point, build, vicm, folder, mode, gain, extra=()):
    """Double injection at the break of the follower loops (dm or cm) or of the CMFB loop."""
    runs = {}
    for injection in ("voltage", "current"):
        volts, amps = ("1", "0") if injection == "voltage" else ("0", "1")
        name = f"loop_{mode}_g{gain}_{injection}"
        if mode == "cmfb":
            joins = {key: value for key, value in block.JOINS.items() if key != "cmo"}
            body = INPUTS_DC + f"\nvj vcmfb cmo dc 0 ac {volts}\nij 0 vcmfb dc 0 ac {amps}"
            probe = "v(cmo) v(vcmfb) i(vj)"
        else:
            joins = {key: value for key, value in block.JOINS.items() if key not in ("gma", "gmb")}
            sign = "1" if mode == "cm" else "-1"
            body = INPUTS_DC + (
                f"\nvja gma gda dc 0 ac {volts}\nvjb gmb gdb dc 0 ac {sign if volts == '1' else '0'}"
                f"\nija 0 gma dc 0 ac {amps}\nijb 0 gmb dc 0 ac {sign if amps == '1' else '0'}"
            )
            probe = "v(gda) v(gma) i(vja)"
        control = f"ac dec 40 1k 1g\nwrdata {name}.dat {probe}"
        spice.run(deck(point, build, vicm, body, control, gain=gain, joins=joins, extra=extra), folder, name)
        runs[injection] = read_rows(os.path.join(folder, f"{name}.dat"))
    return budget.loop_margins(double_injection(runs["voltage"], runs["current"]))


def sim_point(point, vicm, build, root, power_up, pockets=()):
    """Every simulated figure of one point, on the whole block; with pockets, the follower
    loops once more with the extracted pocket capacitances."""
    folder = os.path.join(root, point.name)
    f = {}
    if pockets:
        for mode, gain in (("g1", 1), ("g100", 100), ("cm", 10), ("cmfb", 10)):
            kind = "dm" if mode in ("g1", "g100") else mode
            f[f"pocket_loop_{mode}"] = loop_sweep(point, build, vicm, os.path.join(folder, "pockets"), kind, gain, extra=pockets)
    f["gains"], f["idd"], f["cm_error"] = sweep_codes(point, build, vicm, folder, "codes")
    f["gains27"], _, _ = sweep_codes(trim_point(point), build, vicm, folder, "codes_27c")
    for mode, gain in (("g1", 1), ("g100", 100), ("cm", 10), ("cmfb", 10)):
        f[f"loop_{mode}"] = loop_sweep(point, build, vicm, folder, "dm" if mode in ("g1", "g100") else mode, gain)

    # closed-loop follower transfer, vin to the R1 terminals, as a second look at the margins
    for gain in (1, 100):
        control = (
            f"ac dec 40 1k 1g\nlet h = db(mag(v(r1a_g{gain}) - v(r1b_g{gain})))\nlet low = h[0]\n"
            "let peak = maximum(h) - low\nprint peak"
        )
        text = spice.run(deck(point, build, vicm, AC_INPUTS, control, gain=gain, joins=block.JOINS), folder, f"follower_g{gain}")
        f[f"peaking_g{gain}"] = spice.values(text, ["peak"])["peak"]

    # follower output impedance per side at 100 kHz, at the R1 terminal, G=100
    body = INPUTS_DC + "\niz 0 r1a_g100 dc 0 ac 1"
    control = "ac lin 1 100k 100k\nlet z = mag(v(r1a_g100))\nprint z"
    text = spice.run(deck(point, build, vicm, body, control, gain=100, joins=block.JOINS), folder, "zout")
    f["zout"] = spice.values(text, ["z"])["z"]

    # differential output noise at G=10, 1 Hz to 10 MHz
    body = "vd dm 0 dc 0 ac 1\nvic ic 0 dc {vicm}\nep vinp ic dm 0 0.5\nen vinn ic dm 0 -0.5"
    control = "noise v(voutp, voutn) vd dec 20 1 10meg 1\nsetplot noise2\nprint all"
    text = spice.run(deck(point, build, vicm, body, control, gain=10), folder, "noise")
    f["noise"] = spice.values(text, ["onoise_total"])["onoise_total"]
    f["noise_parts"] = noise_parts(text)

    # G=1 transient: 1 MHz, 0.8 Vpp differential about VICM
    body = "vip vinp 0 dc {vicm} sin({vicm} 0.2 1meg)\nvin vinn 0 dc {vicm} sin({vicm} -0.2 1meg)"
    control = "option method=gear\ntran 2n 6u 0 2n\nlet vd = v(voutp) - v(voutn)\nlinearize vd\nfourier 1meg vd"
    text = spice.run(deck(point, build, vicm, body, control, gain=1), folder, "thd")
    f["thd_db"] = fourier_thd(text)

    if power_up:
        control = (
            "option method=gear\ntran 2n 10u 0 2n\nlet idd = -i(vdd)\n"
            "meas tran cm_high max v(xiamp.cm) from=6u to=10u\nmeas tran cm_low min v(xiamp.cm) from=6u to=10u\n"
            "meas tran idd_mean avg idd from=6u to=10u\nmeas tran cm_end find v(xiamp.cm) at=10u\n"
            f"let ripple = cm_high - cm_low\nlet settled = cm_end - {point.vdd / 2:g}\nprint ripple idd_mean settled"
        )
        text = spice.run(deck(point, build, vicm, INPUTS_DC, control, gain=10, power_up=True), folder, "power_up")
        found = spice.values(text, ["ripple", "idd_mean", "settled"])
        f["ripple"], f["power_up_idd"], f["power_up_settled"] = found["ripple"], found["idd_mean"], found["settled"]
    return point.name, f


# Sizes of the block ---------------------------------------------------------------------


def r2_total():
    return 2 * R_UNIT * R2_HALF.series / R2_HALF.parallel


def make_sizes(devices, unit_l, switches, support, trims, trim_w):
    return block.Sizes(
        devices=devices, unit_l=unit_l, vcm_l=support.vcm_l, r2_half=(R2_HALF.series, R2_HALF.parallel), trims=trims,
        loop_units={"rdeg": R_DEGEN_UNITS[1], "rtee": R_TEE_UNITS[1], "rser": R_SERIES_UNITS[1]},
        sense_w=switches[0], force_w=switches[1], trim_w=trim_w, inv_in=INV_IN, inv_drive=INV_DRIVE, switch_l=SWITCH_L,
        nbias_unit=NBIAS_UNIT, nbias_units=support.nbias_units, pbias_unit=support.pbias_unit,
        pbias_units=support.pbias_units, vcas_half_w=support.vcas_half_w, vcas_l=VCAS_L,
        cmfb_pair_finger=CMFB_PAIR_FINGER, cmfb_load_finger=CMFB_LOAD_FINGER, mim_side=C_UNIT_SIDE,
        mim_units={"cq": C_TEE_UNITS, "cp": C_TEE_UNITS, "cg": C_MIRROR_UNITS, "cc": CMFB_CAP_UNITS},
    )


def draw_trims(devices, unit_l, switches, support, vicm, folder, passes=2):
    """Each R1 branch drawn from the block's simulated transfer at tt (design review R9):
    the first plan takes R2/R1 as exact; each pass simulates the gain at code 4 and scales
    the conductance that code 4 must give by what is missing."""
    tt = CORNERS[0]
    needed = {gain: gain / r2_total() for gain in GAINS}
    history = []
    for attempt in range(passes):
        trims = {gain: trimplan.plan(gain, needed[gain], R_UNIT, TRIM_STEP_DESIGN) for gain in GAINS}
        sizes = make_sizes(devices, unit_l, switches, support, trims, trim_switch_widths(trims, switches[2]))
        here = os.path.join(folder, f"trim_pass{attempt}")
        build = build_block(sizes, here)
        gains, _, _ = sweep_codes(tt, build, vicm, os.path.join(here, "tt"), "codes")
        for gain in GAINS:
            branch_g, bits_g = trims[gain].conductances(R_UNIT)
            mid = trimplan.code_conductance(branch_g, bits_g, trimplan.MID_CODE)
            history.append((attempt, gain, gains[gain][trimplan.MID_CODE]))
            needed[gain] = mid * 10 ** ((20 * math.log10(gain) - gains[gain][trimplan.MID_CODE]) / 20)
    trims = {gain: trimplan.plan(gain, needed[gain], R_UNIT, TRIM_STEP_DESIGN) for gain in GAINS}
    return trims, history


def driver_resistance(point, wp, folder):
    """On-resistance of the driving inverter's pfet, gate low and drain near vdd."""
    lines = [f"* driver resistance at {point.name}", spice.header(point), "vdd vdd 0 {supply}", "vg g 0 0",
             "vd d vdd -1m", f"xp d g vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={SWITCH_L:g} nf=1",
             ".control", "set num_threads=1", "op", "let r = 1m / abs(i(vd))", "print r", ".endc", ".end", ""]
    return spice.values(spice.run("\n".join(lines), os.path.join(folder, point.name), "driver"), ["r"])["r"]


def gate_lines(sizes):
    """Width of switch gates on each driven line: a gain line drives two sense and two force
    switches, a trim line one trim switch of every gain."""
    lines = {f"g{gain}": 2 * (sizes.sense_w + sizes.force_w) for gain in GAINS}
    for k in range(3):
        lines[f"trim{k}"] = sum(wn for wn, _ in sizes.trim_w.values())
        lines[f"trim{k} complement"] = sum(wp for _, wp in sizes.trim_w.values())
    return lines


def resistor_area(units, unit_l):
    width = (units + 2) * RES_PITCH + 2 * RING_ALLOWANCE
    height = unit_l + 2 * RES_HEAD + 2 * RING_ALLOWANCE
    return width, height


def mim_area(units):
    side = math.ceil(math.sqrt(units)) + 2  # with the ring of dummies
    pitch = C_UNIT_SIDE + MIM_SPACE
    return side * pitch + 2 * RING_ALLOWANCE


def trim_lines(name, gain, at27, own, three_sigma, step_mismatch):
    """The trim's lines at one point and gain, from the gain at the 8 codes at 27 C and 1.8 V
    with the point's process and passives (at27) and at its own temperature and supply (own).
    The code is the one closest to the target at 27 C, as a production trim picks it."""
    target = 20 * math.log10(gain)
    steps = trimplan.steps_db(at27)
    if len(own) != 8:
        raise trimplan.PlanError(f"a trim has 8 codes, not {len(own)}")
    step = max(steps)
    code = trimplan.best_code(at27, target)
    drift = own[code] - at27[code]
    mid = trimplan.MID_CODE
    offset = at27[mid] - target
    note = f"3 sigma {three_sigma:.3f} dB plus offset {offset:+.3f} dB"
    value = step / 2 + abs(drift) + step_mismatch
    lines = [
        Line(f"trim step G={gain}", name, step, TRIM_STEP_MAX, "max", "dB", "largest of the 7, at 27 C"),
        Line(f"trim reach below code 4 G={gain}", name, at27[mid] - at27[0], three_sigma + max(offset, 0.0), "min", "dB", note),
        Line(f"trim reach above code 4 G={gain}", name, at27[7] - at27[mid], three_sigma + max(-offset, 0.0), "min", "dB", note),
        Line(f"trim: step/2 + drift + mismatch G={gain}", name, value, TRIM_WINDOW, "max", "dB",
             f"step/2 {step / 2:.3f}, drift {drift:+.3f} at code {code}, mismatch {step_mismatch:.4f}"),
        Line(f"gain after trim G={gain}", name, abs(own[code] - target), TRIM_WINDOW, "max", "dB",
             f"{own[code]:.3f} dB at code {code}, no mismatch"),
    ]
    if name == "tt":
        local = steps[mid - 1] if offset > 0 else steps[mid]
        lines.append(Line(f"nominal gain at code 4 G={gain}", name, abs(offset), local / 2, "max", "dB",
                          "within half a step of the target, so code 4 is the tt code"))
    return lines


def size_block(tables, folder):
    """Every size, from the tables and the sizing runs, and the block built from them. The
    headroom figures and VICM come from every point, so a run at tt alone draws the same block."""
    points = POINTS
    devices = choose(tables)
    unit_l = unit_length(folder)
    # the bottom of the swing puts the switches' sources near 0.4 V
    switches = size_switches(folder, 0.4)
    support = choose_support(tables, devices, unit_l)
    ron = {point.name: switch_resistance(point, switches[:2], 0.4, folder) for point in points}
    ceiling = {point.name: sense_ceiling(point, switches[0], folder) for point in points}
    hand = {point.name: hand_point(point, tables, devices, ron, ceiling) for point in points}
    # VICM: the middle of the window that every point allows
    low = budget.worst({name: h["vicm_low"] for name, h in hand.items()}, "max")
    high = budget.worst({name: h["vicm_high"] for name, h in hand.items()}, "min")
    vicm = round((low[1] + high[1]) / 2, 2)
    # the trim switches sit at the R1 terminals, which span VICM -+ SWING - Vgs(M1) at each point
    tgate_r = {}
    for point in points:
        middle = vicm - hand[point.name]["m1_vgs"]
        for k in range(5):
            node = middle - SWING + SWING * k / 2
            tgate_r[f"{point.name} {node:.3f} V"] = tgate_resistance(point, 10.0, 20.0, node, folder)
    top_r10 = budget.worst(tgate_r, "max")
    xs_bottom = vicm - SWING - max(h["m1_vgs"] for h in hand.values())
    xs_top = vicm + SWING - min(h["m1_vgs"] for h in hand.values())
    switches = (switches[0], switches[1], top_r10[1])
    trims, history = draw_trims(devices, unit_l, switches, support, vicm, folder)
    sizes = make_sizes(devices, unit_l, switches, support, trims, trim_switch_widths(trims, switches[2]))
    build = build_block(sizes, os.path.join(folder, "block"))
    return {"devices": devices, "unit_l": unit_l, "support": support, "hand": hand, "low": low, "high": high,
            "vicm": vicm, "xs_range": (xs_bottom, xs_top), "top_r10": top_r10, "trims": trims, "history": history, "sizes": sizes, "build": build}


def main(argv):
    parser = argparse.ArgumentParser(description="Hand sizing of the amplifier")
    parser.add_argument("--write", action="store_true", help="rewrite design/iamp/prims.toml and design/iamp/iamp.spice")
    parser.add_argument("--quick", action="store_true", help="tt alone")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SIZING_JOBS", "2")))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sizing"))
    parser.add_argument("--pockets", action="store_true",
                        help="also run the loops with the capacitances of the extracted quads and compensation array in build/extracted")
    args = parser.parse_args(argv)
    points = POINTS[:1] if args.quick else POINTS

    try:
        tables = load_tables()
    except gmid.TableError as error:
        print(f"sizing: {error}")
        return 2
    try:
        pockets = pocket_capacitors() if args.pockets else ()
        block_sizes = size_block(tables, args.out)
        driver = {point.name: driver_resistance(point, INV_DRIVE[1], args.out) for point in points}
        mismatch = trimplan.resistor_mismatch(block_sizes["unit_l"])
        slope = trimplan.vth_slope("nfet_01v8")
    except (gmid.TableError, spice.SimError, block.BlockError, trimplan.PlanError, ValueError) as error:
        print(f"sizing: {error}")
        return 2
    devices, unit_l, support, hand, vicm, trims, history, sizes, build = (
        block_sizes[key] for key in ("devices", "unit_l", "support", "hand", "vicm", "trims", "history", "sizes", "build"))
    (low_point, low), (high_point, high) = block_sizes["low"], block_sizes["high"]
    for path, text in ((PRIMS, build.prims_text), (IAMP, build.iamp_text)):
        if args.write:
            with open(path, "w") as out:
                out.write(text)
        elif not os.path.isfile(path) or open(path).read() != text:
            print(f"sizing: {os.path.relpath(path, ROOT)} differs from the sizes chosen here; run sizing/iamp.py --write")
            return 2

    print("Devices per side (W and L in um)")
    for dev in devices.values():
        print(f"  {dev.name:<4} {dev.kind} W {dev.w:7.2f} L {dev.l:4.2f} nf {dev.nf:<3} {dev.role}")
    print(f"  resistor unit res_high_po_0p35 l = {unit_l:.3f} um for {R_UNIT:.0f} Ohm at tt")
    print(f"  R2: two halves of {R2_HALF.series} x {R2_HALF.parallel} units, {r2_total():.0f} Ohm")
    print(f"  M9's node: {C_MIRROR_UNITS} MiM units to vss")
    print(f"  T-network: {C_TEE_UNITS} MiM units of {C_UNIT_SIDE:g} x {C_UNIT_SIDE:g} um per capacitor, "
          f"{value_of(R_TEE_UNITS):.0f} Ohm to vss, {value_of(R_SERIES_UNITS):.0f} Ohm to p; "
          f"M3 degeneration {value_of(R_DEGEN_UNITS):.0f} Ohm")
    print(f"  switches, nfet, L {SWITCH_L:g} um: sense W {sizes.sense_w:g} um (body on xs), force W {sizes.force_w:g} um, "
          "trim transmission gates " + ", ".join(f"G={g} Wn/Wp {w[0]:g}/{w[1]:g} um" for g, w in sizes.trim_w.items())
          + ", each at most " + "/".join(f"{100 * v:g}" for v in TRIM_RON_SHARE.values()) + f" % of its largest bit from {block_sizes['xs_range'][0]:.3f} to "
          f"{block_sizes['xs_range'][1]:.3f} V; a 10/20 um gate is {block_sizes['top_r10'][1]:.0f} Ohm at worst ({block_sizes['top_r10'][0]})")
    print(f"  inverters, L {SWITCH_L:g} um: first Wn/Wp {INV_IN[0]:g}/{INV_IN[1]:g} um, driver {INV_DRIVE[0]:g}/{INV_DRIVE[1]:g} um; "
          "R2 is fixed in this release and has no switch")
    print(f"  nfet bias line, units of {NBIAS_UNIT:g}/1 um at {NBIAS_UNIT_CURRENT * 1e6:g} uA: "
          + ", ".join(f"{k} {v}" for k, v in support.nbias_units.items()))
    print(f"  pfet bias line, units of {support.pbias_unit:g}/{SOURCE_L:g} um: "
          + ", ".join(f"{k} {v}" for k, v in support.pbias_units.items())
          + f"; vcas diode two halves of {support.vcas_half_w:g}/{VCAS_L:g} um")
    print(f"  CMFB: pair 4 x {CMFB_PAIR_FINGER:g}/1 um, load 4 x {CMFB_LOAD_FINGER:g}/1 um, tail {CMFB_TAIL * 1e6:g} uA, "
          f"{CMFB_CAP_UNITS} MiM units; VCM divider two units of l = {support.vcm_l:.3f} um")
    print(f"VICM window {low:.3f} V ({low_point}) to {high:.3f} V ({high_point}); VICM = {vicm:.2f} V")
    zout_hand = hand_zout(CORNERS[0], tables, devices)
    print(f"hand model at tt: follower output impedance {zout_hand:.3f} Ohm at 100 kHz, "
          f"gain at G=10 with R1 = 1 kOhm {hand_gain_db(zout_hand, 1000.0, tables, devices):.3f} dB")

    print("R1 and its trim, each a count of the unit; bit k is switched by trim k")
    for gain in GAINS:
        t = trims[gain]
        bits = ", ".join(f"{b.series} x {b.parallel}" for b in t.bits)
        print(f"  G={gain:<3} branch {t.branch.series} x {t.branch.parallel} (series x parallel), bits {bits}, {t.units} units")
    for attempt, gain, value in history:
        print(f"  drawing pass {attempt}: G={gain} gain at code 4, tt, {value:.3f} dB")
    n_tt = tables[("nfet", "tt", 27)]
    m2_tt = n_tt.bias(devices["m2"].l, devices["m2"].w, I1)
    copy = trimplan.copy_sigma(m2_tt.gm_id, devices["m2"].w, devices["m2"].l, slope)
    print(f"hand mismatch: resistor unit sigma {100 * mismatch.unit_sigma:.2f} % (body {100 * mismatch.body_sigma:.2f} %, "
          f"head {100 * mismatch.head_sigma:.2f} %, body share {100 * mismatch.body_share:.1f} %); "
          f"M4 against M2 {100 * copy:.2f} % per side")
    three_sigma = {}
    step_mismatch = {}
    for gain in GAINS:
        sigma = trimplan.gain_sigma(mismatch.unit_sigma, trims[gain].branch, R2_HALF, copy)
        three_sigma[gain] = trimplan.db(1 + 3 * sigma)
        step_mismatch[gain] = trimplan.db(1 + 3 * trimplan.largest_step_sigma(trims[gain], R_UNIT, mismatch.unit_sigma)) / 2
        print(f"  G={gain}: gain sigma {100 * sigma:.2f} %, 3 sigma {three_sigma[gain]:.3f} dB; "
              f"3 sigma of the code 3 to 4 step, halved, {step_mismatch[gain]:.4f} dB")

    print("Array areas, estimated from unit counts (design review R15)")
    area_total = 0.0
    for name, units, length in (("iamp_r1", sum(t.units for t in trims.values()), unit_l),
                                ("iamp_r2", 2 * R2_HALF.units, unit_l),
                                ("iamp_rloop", 2 * (R_DEGEN_UNITS[1] + R_TEE_UNITS[1] + R_SERIES_UNITS[1]), unit_l),
                                ("iamp_vcm", 2, support.vcm_l)):
        width, height = resistor_area(units, length)
        area_total += width * height
        print(f"  {name:<11} {units:4d} units in one row: {width:6.1f} x {height:5.1f} um, {width * height:8.0f} um2")
    for gain in GAINS:
        t = trims[gain]
        print(f"    of which G={gain}: branch {t.branch.units} units, trim {t.units - t.branch.units} units")
    mim_units = 2 * (2 * C_TEE_UNITS + C_MIRROR_UNITS) + CMFB_CAP_UNITS
    side = mim_area(mim_units)
    area_total += side * side
    print(f"  MiM arrays  {mim_units:4d} MiM units, estimated as one array with a ring of dummies: {side:6.1f} x {side:5.1f} um, {side * side:8.0f} um2")
    print(f"  arrays alone {area_total:.0f} um2 against the stretch area of {AREA_STRETCH:.0f} um2 for the whole block (printed only)")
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
        for line_name, width in gate_lines(sizes).items():
            tau = driver[name] * width * 1e-6 * (SWITCH_L * 1e-6 * COX + GATE_OVERLAP)
            lines.append(Line(f"switch gate line {line_name}: R x C", name, tau * 1e9, GATE_TAU_MAX * 1e9, "max", "ns",
                              f"driver pfet {driver[name]:.0f} Ohm, {width:g} um of gates"))

    results = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(sim_point, point, vicm, build, os.path.join(args.out, "points"), point in CORNERS, pockets)
                       for point in points]
            for future in futures:
                name, figures = future.result()
                results[name] = figures
    except (spice.SimError, ValueError) as error:
        print(f"sizing: {error}")
        return 2

    for point in points:
        f = results[point.name]
        name = point.name
        for mode, label in (("g1", "G=1"), ("g100", "G=100"), ("cm", "common mode"), ("cmfb", "CMFB")):
            m = f[f"loop_{mode}"]
            note = f"crossover {m.crossover_hz / 1e6:.1f} MHz, loop gain {m.dc_db:.0f} dB"
            loop = "CMFB loop" if mode == "cmfb" else f"follower loop {label}"
            lines.append(Line(f"{loop}: phase margin", name, m.phase_deg, PHASE_MARGIN, "min", "deg", note))
            lines.append(Line(f"{loop}: gain margin", name, min(m.gain_db, 99.0), GAIN_MARGIN, "min", "dB"))
        if pockets:
            for mode, label in (("g1", "G=1"), ("g100", "G=100"), ("cm", "common mode"), ("cmfb", "CMFB")):
                m = f[f"pocket_loop_{mode}"]
                note = f"with the extracted pockets and MiM plates, crossover {m.crossover_hz / 1e6:.1f} MHz"
                lines.append(Line(f"extracted-cap loop {label}: phase margin", name, m.phase_deg, PHASE_MARGIN, "min", "deg", note))
                lines.append(Line(f"extracted-cap loop {label}: gain margin", name, min(m.gain_db, 99.0), GAIN_MARGIN, "min", "dB"))
        lines.append(Line("follower output impedance 100 kHz", name, f["zout"], ZOUT_MAX, "max", "Ohm"))
        for gain in (1, 100):
            # a second-order loop with 60 degrees of phase margin peaks by about 0.3 dB when closed
            lines.append(Line(f"closed-loop follower peaking G={gain}", name, f[f"peaking_g{gain}"], PEAKING_MAX, "max", "dB",
                              "vin to the R1 terminals, 1 kHz to 1 GHz"))
        for gain in GAINS:
            lines.append(Line(f"block supply current G={gain}", name, f["idd"][gain] * 1e3, IDD_MAX * 1e3, "max", "mA",
                              "with iref, trim code 4"))
        worst_cm = max(abs(f["cm_error"][gain]) for gain in GAINS)
        lines.append(Line("output common mode against vdd/2", name, worst_cm * 1e3, CM_ERROR_MAX * 1e3, "max", "mV", "worst gain"))
        if "ripple" in f:
            lines.append(Line("power-up: output common-mode ripple", name, f["ripple"] * 1e3, RIPPLE_MAX * 1e3, "max", "mV",
                              f"6 to 10 us after a 1 us ramp, {f['power_up_idd'] * 1e3:.3f} mA"))
            lines.append(Line("power-up: settled common mode error", name, abs(f["power_up_settled"]) * 1e3,
                              CM_ERROR_MAX * 1e3, "max", "mV"))
        lines.append(Line("output noise G=10, 1 Hz-10 MHz", name, f["noise"] * 1e3, NOISE_MAX * 1e3, "max", "mVrms"))
        if name == "tt":
            print("output noise at G=10, tt, by device group (1 Hz to 10 MHz, flicker included):")
            for label, value in f["noise_parts"].items():
                print(f"  {label:<22} {value * 1e3:7.4f} mVrms, {100 * value ** 2 / f['noise'] ** 2:5.1f} % of the power")
            branch_g, bits_g = trims[10].conductances(R_UNIT)
            r1 = 1 / trimplan.code_conductance(branch_g, bits_g, trimplan.MID_CODE)
            try:
                hand_parts = hand_noise(point, tables, devices, r1, args.out)
            except (spice.SimError, gmid.TableError) as error:
                print(f"sizing: {error}")
                return 2
            print("hand noise budget at G=10, tt (design review R14), each device's noise from a run of it alone:")
            for label, value in hand_parts.items():
                print(f"  {label:<22} {value * 1e3:7.4f} mVrms")
            print(f"  against the block's {f['noise'] * 1e3:.4f} mVrms: hand / simulated = {hand_parts['total'] / f['noise']:.3f}")
        lines.append(Line("THD G=1, 1 MHz, 0.8 Vpp", name, f["thd_db"], THD_TARGET, "max", "dB"))

        # the trim at 27 C and 1.8 V with the point's process and passives, then the gain at
        # the point's own temperature and supply with that code
        for gain in GAINS:
            try:
                lines += trim_lines(name, gain, f["gains27"][gain], f["gains"][gain], three_sigma[gain], step_mismatch[gain])
            except trimplan.PlanError as error:
                print(f"sizing: G={gain} at {name}: {error}")
                return 2
            if name == "tt":
                branch_g, bits_g = trims[gain].conductances(R_UNIT)
                mid = trimplan.code_conductance(branch_g, bits_g, trimplan.MID_CODE)
                ideal = 20 * math.log10(r2_total() * mid)
                own = f["gains"][gain][trimplan.MID_CODE]
                lines.append(Line(f"gain at code 4 against R2/R1 G={gain}", name, abs(own - ideal), GAIN_ERROR,
                                  "max", "dB", f"{own:.3f} dB against {ideal:.3f}"))

    # design review R23: a dropped R1 unit is caught only where the trim cannot pull the
    # gain back inside the window
    print()
    print("one R1 unit dropped: gain change at code 4, and the error left after the trim's best code (caught above 0.5 dB)")
    for point in points:
        for gain in GAINS:
            offset = results[point.name]["gains27"][gain][trimplan.MID_CODE] - 20 * math.log10(gain)
            found = trimplan.dropped_unit(trims[gain], R_UNIT, offset)
            text = ", ".join(
                f"{form} {change:+.3f} dB, left {left:.3f} dB {'caught' if left > TRIM_WINDOW else 'trimmed back'}"
                for form, (change, left) in found.items()
            )
            print(f"  {point.name:<15} G={gain:<3} {text}")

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
