#!/usr/bin/env python3
"""Gain bench with a production trim, run by signoff once for each corner and sample.

The gain at 100 kHz is simulated at every trim code at 27 C and 1.8 V with the corner's
process and passives and the sample's mismatch, the code closest to the target is picked for
each gain, and the gain with that code is then read at the corner's own temperature and
supply, from initial guesses that the schematic's operating point at the corner gives. It
prints gain_gN_db (judged), code_gN and trim_gN_db (the gain at 27 C) for N in 1, 10, 100,
and exits non-zero when a simulation fails, an operating point of the extracted block leaves
Newton's method, or a figure is missing.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))
import convergence  # noqa: E402
import corner  # noqa: E402
import nodeset  # noqa: E402
import spice  # noqa: E402
import trimplan  # noqa: E402

GAINS = (1, 10, 100)
TRIM_TEMP = 27
TRIM_VDD = 1.8
VICM = 1.19
IREF = 10e-6
# made at 27 C and 1.8 V, where the search runs
NODESET = nodeset.OUT
# The search is bounded by its simulations: every code of every gain at 27 C, then for each
# gain the schematic's operating point at the corner and the gain there. The bench's minutes
# in signoff/iamp.toml guard the time.
SEARCH_RUNS = len(GAINS) * len(trimplan.CODES)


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


def sources(setting):
    """The setting's parameters, and the block with its sources and loads."""
    return [
        ".param " + " ".join(f"{name}={value}" for name, value in setting.items()),
        "xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp",
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF:g}",
        f"vip vinp 0 dc {VICM} ac 0.5", f"vin vinn 0 dc {VICM} ac -0.5",
        *[f"vg{g} g{g} 0 {{vdd*select_g{g}}}" for g in GAINS],
        *[f"vt{k} trim{k} 0 {{vdd*bit{k}}}" for k in range(nodeset.BITS)],
        "cla voutn 0 1.5p", "clb voutp 0 1.5p",
    ]


def preamble(header, netlist, setting, guesses):
    """The deck up to its control section: the block and its sources at one setting, with
    the committed nodeset or, given guesses (node: volts), those."""
    supply_of(header)
    nodesets = [f".nodeset v({node})={value:.6g}" for node, value in guesses.items()] if guesses else \
        [f".include {NODESET}"]
    parameters, *circuit = sources(setting)
    return ["* trim: gain at 100 kHz at each gain and code", header, f".include {netlist}", parameters, *nodesets, *circuit,
            ".control", "set num_threads=1"]


def settings_of(runs, limit):
    if not runs:
        raise TrimError("no simulations asked for")
    if len(runs) > limit:
        raise TrimError(f"{len(runs)} simulations asked for, more than the {limit} of the search")
    try:
        return [nodeset.parameters(gain, code) for gain, code in runs]
    except nodeset.NodesetError as error:
        raise TrimError(str(error))


def deck(header, netlist, runs, limit, guesses=None):
    """One deck that reads the gain at each (gain, code) of runs, at most `limit` of them.
    Each setting after the first is taken into the sources and the nodeset by a reset."""
    settings = settings_of(runs, limit)
    lines = preamble(header, netlist, settings[0], guesses)
    for index, ((gain, code), setting) in enumerate(zip(runs, settings)):
        if index:
            lines += [f"alterparam {name}={value}" for name, value in setting.items()]
            lines.append("reset")
        lines += ["ac lin 1 100k 100k", f"let g{gain}c{code} = db(mag(v(voutp) - v(voutn)))", f"print g{gain}c{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def at_corner(header, netlist, gain, code, folder):
    """The gain with one code at the header's corner, from the schematic's operating point at
    the corner and setting."""
    setting = settings_of([(gain, code)], 1)[0]
    parameters, *circuit = sources(setting)
    body = [parameters, f".include {NODESET}", *circuit]
    guesses = corner.schematic_guesses(f"* trim: the schematic at G={gain}, code {code}", header, body,
                                       corner.guessed_nodes(NODESET), folder, f"schematic_g{gain}")
    run = [(gain, code)]
    return gains_from(simulate(deck(header, netlist, run, 1, guesses), folder, f"trimmed_g{gain}"), run)


def simulate(text, folder, name):
    """Runs a deck and fails when one of its operating points needed more than Newton."""
    output = spice.run(text, folder, name)
    convergence.check(os.path.join(folder, f"{name}.log"))
    return output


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
        header_path, netlist, folder = corner.signoff_paths()
    except corner.DeckError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2
    try:
        with open(header_path) as source:
            header = source.read()
        sweep = [(gain, code) for gain in GAINS for code in trimplan.CODES]
        at27 = gains_from(simulate(deck(header_at(header, TRIM_TEMP, TRIM_VDD), netlist, sweep, SEARCH_RUNS),
                                   folder, "trim_27c"), sweep)
        chosen = pick(at27)
        # Each picked code runs in a session of its own: at ff_cold an operating point after a
        # reset into another gain went through gmin stepping where a fresh one did not.
        own = {}
        for gain in GAINS:
            own.update(at_corner(header, netlist, gain, chosen[gain], folder))
    except (OSError, spice.SimError, TrimError, corner.DeckError, trimplan.PlanError, convergence.LogError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(chosen, at27, own)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
