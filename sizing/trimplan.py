"""R1 branches and their 3-bit trims, drawn as series and parallel counts of one resistor unit,
and the hand mismatch figures that the trim's range is held against.

Every R1 branch is `series` units in a string and `parallel` strings side by side. Each gain's
trim is three binary-weighted conductances across the branch, bit k worth 2^k times bit 0,
each switched on by trim k. The nominal gain sits at the middle code 4 (architecture, Gain
settings and trim; design review R9).
"""

import math
import os
import re
from dataclasses import dataclass

CODES = range(8)
MID_CODE = 4
FORM_MAX = 64  # largest series or parallel count searched for a branch
FORM_UNITS_MAX = 400


class PlanError(Exception):
    """A trim or branch that no count of units can give, or a kit constant that is missing."""


@dataclass(frozen=True)
class Form:
    """`series` units in a string, `parallel` strings side by side."""

    series: int
    parallel: int

    def __post_init__(self):
        if self.series < 1 or self.parallel < 1:
            raise PlanError(f"a branch needs at least one unit in each direction, not {self.series} x {self.parallel}")

    @property
    def units(self):
        return self.series * self.parallel

    def conductance(self, unit):
        return self.parallel / (self.series * unit)


def bit_forms(bit0):
    """The three bits' forms from bit 0's, each worth twice the one before: a string halves
    until it is one unit, then units go in parallel. Bit 0 is a parallel group of m units or
    a string of n units, with n = 2 or a multiple of 4, so that every bit is whole."""
    if bit0.series > 1 and bit0.parallel > 1:
        raise PlanError("a trim bit is a string or a parallel group, not both")
    forms = []
    for k in range(3):
        if bit0.series > 1:
            series, parallel = bit0.series, 2 ** k
            while parallel > 1 and series % 2 == 0:
                series, parallel = series // 2, parallel // 2
            if series > 1 and parallel > 1:
                raise PlanError(f"a trim string of {bit0.series} units does not halve twice")
            forms.append(Form(series, parallel))
        else:
            forms.append(Form(1, bit0.parallel * 2 ** k))
    return forms


def code_conductance(branch_g, bits_g, code):
    if not 0 <= code <= 7:
        raise PlanError(f"trim code {code} is outside 0 to 7")
    return branch_g + sum(g for k, g in enumerate(bits_g) if code >> k & 1)


def steps_db(gains_db):
    """Step between neighbouring codes, from the gain at each of the 8 codes."""
    if len(gains_db) != 8:
        raise PlanError(f"a trim has 8 codes, not {len(gains_db)}")
    steps = [gains_db[k + 1] - gains_db[k] for k in range(7)]
    if any(step <= 0 for step in steps):
        raise PlanError("the gain does not rise with every code: " + ", ".join(f"{s:+.3f}" for s in steps) + " dB")
    return steps


def best_code(gains_db, target_db):
    """The code whose gain is closest to the target; a tie goes to the lower code."""
    if len(gains_db) != 8:
        raise PlanError(f"a trim has 8 codes, not {len(gains_db)}")
    return min(CODES, key=lambda code: (abs(gains_db[code] - target_db), code))


def choose_bit0(needed_g, unit, step_db):
    """The coarsest bit 0, and so the widest range, whose step at code 0, the largest, stays
    at or below step_db with the branch at needed_g less four bit-0 conductances. The
    candidates run from 8 parallel units down to one, then strings of 2, 4, 8, 12 ... units."""
    candidates = [Form(1, m) for m in range(8, 0, -1)] + [Form(2, 1)]
    candidates += [Form(n, 1) for n in range(4, 4 * FORM_MAX + 1, 4)]
    for form in candidates:
        g0 = form.conductance(unit)
        branch_g = needed_g - MID_CODE * g0
        if branch_g > 0 and 20 * math.log10(1 + g0 / branch_g) <= step_db:
            return form
    raise PlanError(f"no trim bit of up to {4 * FORM_MAX} units in a string gives a step of {step_db} dB")


def choose_branch(needed_g, bits_g, unit):
    """The branch form with the fewest units whose conductance at the middle code is within a
    quarter of bit 0 of needed_g, then the shorter string; where no form comes that close, the
    closest form."""
    mid = code_conductance(0.0, bits_g, MID_CODE)
    near = []
    closest = None
    for series in range(1, FORM_MAX + 1):
        for parallel in range(1, FORM_MAX + 1):
            if series * parallel > FORM_UNITS_MAX:
                break
            form = Form(series, parallel)
            error = abs(form.conductance(unit) + mid - needed_g)
            if error <= bits_g[0] / 4:
                near.append(((form.units, form.series, error), form))
            if closest is None or (error, form.units) < closest[0]:
                closest = ((error, form.units), form)
    if near:
        return min(near, key=lambda item: item[0])[1]
    if closest is None:
        raise PlanError("no branch form to choose from")
    return closest[1]


@dataclass(frozen=True)
class Trim:
    """One gain's R1: the branch and its three trim bits."""

    gain: int
    branch: Form
    bits: tuple

    def conductances(self, unit):
        return self.branch.conductance(unit), [bit.conductance(unit) for bit in self.bits]

    @property
    def units(self):
        return self.branch.units + sum(bit.units for bit in self.bits)


def plan(gain, needed_g, unit, step_db, bit0=None):
    """A branch and trim for one gain: bit 0 from the step held at the branch's own value,
    then the branch that puts needed_g at the middle code."""
    first = bit0 or choose_bit0(needed_g, unit, step_db)
    bits = tuple(bit_forms(first))
    branch = choose_branch(needed_g, [bit.conductance(unit) for bit in bits], unit)
    return Trim(gain, branch, bits)


# Hand mismatch from the kit's own constants -------------------------------------------


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", *parts)
    if not root or not os.path.isfile(path):
        raise PlanError(f"no kit file {path}; set PDK_ROOT")
    return path


def kit_constant(path, name):
    with open(path) as source:
        text = source.read()
    found = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not found:
        raise PlanError(f"{path} has no value for {name}")
    return float(found.group(1))


@dataclass(frozen=True)
class ResistorMismatch:
    """Relative sigma of one res_high_po_0p35 unit: the body's sheet term over W x L and the
    single head's term over W, weighted by their shares of the unit's resistance."""

    body_share: float
    body_sigma: float
    head_sigma: float

    @property
    def unit_sigma(self):
        return math.hypot(self.body_share * self.body_sigma, (1 - self.body_share) * self.head_sigma)


def resistor_mismatch(unit_l, w=0.35):
    """From the combined library's scalable model at its nominal corner: weff and leff as the
    model draws them, rhead over (weff + 0.1558) squares, and the two mismatch slopes."""
    models = kit_file("continuous", "models_resistors.spice")
    global_file = kit_file("continuous", "models_global.spice")
    nominal = kit_file("continuous", "parameters_res_nom.spice")
    head_ps = kit_constant(models, "rhead_ps")
    sheet = kit_constant(nominal, "sw_sky130_fd_pr__res_high_po_rs")
    body_slope = kit_constant(global_file, "sw_mm_sky130_fd_pr__res_high_po")
    head_slope = kit_constant(global_file, "sw_mm_sky130_fd_pr__res_generic_po_head")
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    body = sheet * (unit_l + 0.247) / weff
    head = head_ps / (weff + 0.1558)
    return ResistorMismatch(body / (body + head), body_slope / math.sqrt(w * unit_l), head_slope / math.sqrt(w))


def vth_slope(device):
    """Pelgrom slope of the threshold in V um from the combined library."""
    return kit_constant(kit_file("continuous", "models_global.spice"), f"sw_mm_vth0_sky130_fd_pr__{device}")


def copy_sigma(gm_id, w, l, slope):
    """Relative sigma of one mirror copy (M4 against M2): the threshold term of each device,
    in quadrature, times gm/Id."""
    return gm_id * math.sqrt(2) * slope / math.sqrt(w * l)


def gain_sigma(unit_sigma, r1, r2_half, copy):
    """Relative sigma of the gain R2/R1 times the current copy. R2's two halves add, and the
    two sides' copies average."""
    r2 = unit_sigma / math.sqrt(2 * r2_half.units)
    return math.sqrt(r2 ** 2 + (unit_sigma / math.sqrt(r1.units)) ** 2 + copy ** 2 / 2)


def largest_step_sigma(trim, unit, unit_sigma):
    """Sigma of the step from code 3 to code 4, the one where every bit changes, relative to
    the branch at code 4: bit 2 on against bits 1 and 0 off, each bit's units independent."""
    branch_g, bits_g = trim.conductances(unit)
    total = code_conductance(branch_g, bits_g, MID_CODE)
    parts = [g * unit_sigma / math.sqrt(bit.units) for g, bit in zip(bits_g, trim.bits)]
    return math.sqrt(sum(part ** 2 for part in parts)) / total


def db(ratio):
    return 20 * math.log10(ratio)


def dropped_unit(trim, unit, offset_db=0.0):
    """One R1 unit dropped from a branch, as its string opened and as the unit bridged:
    for each form, the gain change at code 4 and the error left after the best code, in dB.
    offset_db is the point's gain at code 4 against the target before the fault."""
    branch_g, bits_g = trim.conductances(unit)
    series, parallel = trim.branch.series, trim.branch.parallel
    string_g = 1 / (series * unit)
    forms = {"opened": branch_g - string_g}
    forms["bridged"] = float("inf") if series == 1 else branch_g - string_g + 1 / ((series - 1) * unit)
    nominal = code_conductance(branch_g, bits_g, MID_CODE)
    found = {}
    for form, faulty in forms.items():
        if faulty == float("inf"):
            found[form] = (float("inf"), float("inf"))
            continue
        change = db(code_conductance(faulty, bits_g, MID_CODE) / nominal)
        left = min(abs(db(code_conductance(faulty, bits_g, code) / nominal) + offset_db) for code in CODES)
        found[form] = (change, left)
    return found
