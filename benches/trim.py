#!/usr/bin/env python3
"""Gain bench with a production trim, run by signoff once for each corner and sample.

The gain at 100 kHz is simulated at every trim code at 27 C and 1.8 V with the corner's
process and passives and the sample's mismatch, the code closest to the target is picked for
each gain, and the gain with that code is then read at the corner's own temperature and
supply. It prints gain_gN_db (judged), code_gN and trim_gN_db (the gain at 27 C) for N in
1, 10, 100, and exits non-zero when a simulation fails or a figure is missing.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))
import spice  # noqa: E402
import trimplan  # noqa: E402

GAINS = (1, 10, 100)
TRIM_TEMP = 27
TRIM_VDD = 1.8
VICM = 1.19
IREF = 10e-6


class TrimError(Exception):
    pass


def target_db(gain):
    return 20 * math.log10(gain)


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced, process and passives kept."""
    out, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M)
    out, vdds = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", out, flags=re.M)
    if temps != 1 or vdds != 1:
        raise TrimError("the header must set .temp and .param vdd exactly once each")
    return out


def supply_of(text):
    found = re.search(r"^\.param[ \t]+vdd[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", text, re.M)
    if not found:
        raise TrimError("the header sets no .param vdd")
    return float(found.group(1))


def deck(header, netlist, runs):
    """One deck that reads the gain at each (gain, code) of runs."""
    vdd = supply_of(header)
    lines = [
        "* trim: gain at 100 kHz at each gain and code", header, f".include {netlist}",
        "xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp",
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF:g}",
        f"vip vinp 0 dc {VICM} ac 0.5", f"vin vinn 0 dc {VICM} ac -0.5",
        "vg1 g1 0 0", "vg10 g10 0 0", "vg100 g100 0 0", "vt0 trim0 0 0", "vt1 trim1 0 0", "vt2 trim2 0 0",
        "cla voutn 0 1.5p", "clb voutp 0 1.5p",
        ".control", "set num_threads=1",
    ]
    for gain, code in runs:
        for g in GAINS:
            lines.append(f"alter vg{g} dc = {vdd if g == gain else 0:g}")
        for k in range(3):
            lines.append(f"alter vt{k} dc = {vdd if code >> k & 1 else 0:g}")
        lines += ["ac lin 1 100k 100k", f"let g{gain}c{code} = db(mag(v(voutp) - v(voutn)))", f"print g{gain}c{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gains_from(text, runs):
    try:
        found = spice.values(text, [f"g{gain}c{code}" for gain, code in runs])
    except spice.SimError as error:
        raise TrimError(str(error))
    return {(gain, code): found[f"g{gain}c{code}"] for gain, code in runs}


def pick(at27):
    """gain -> code closest to its target, from {(gain, code): dB} at 27 C."""
    chosen = {}
    for gain in GAINS:
        sweep = [at27.get((gain, code)) for code in trimplan.CODES]
        if any(value is None for value in sweep):
            raise TrimError(f"G={gain}: the sweep lacks a code")
        chosen[gain] = trimplan.best_code(sweep, target_db(gain))
    return chosen


def report(chosen, at27, own):
    """The printed figures, as they were measured."""
    lines = []
    for gain in GAINS:
        code = chosen[gain]
        lines += [f"code_g{gain} = {code}", f"trim_g{gain}_db = {at27[(gain, code)]:.4f}",
                  f"gain_g{gain}_db = {own[(gain, code)]:.4f}"]
    return lines


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"trim.py: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        with open(header_path) as source:
            header = source.read()
        sweep = [(gain, code) for gain in GAINS for code in trimplan.CODES]
        text = spice.run(deck(header_at(header, TRIM_TEMP, TRIM_VDD), netlist, sweep), folder, "trim_27c")
        at27 = gains_from(text, sweep)
        chosen = pick(at27)
        picked = [(gain, chosen[gain]) for gain in GAINS]
        own = gains_from(spice.run(deck(header, netlist, picked), folder, "trimmed"), picked)
    except (OSError, spice.SimError, TrimError, trimplan.PlanError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(chosen, at27, own)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
