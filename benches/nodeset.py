#!/usr/bin/env python3
"""Writes the initial guesses that the benches give the extracted block: a .nodeset of the
analog nets of design/iamp/iamp.spice from operating points of the schematic at tt, G=10
and code 4, each as its value at 1.8 V and its slope with the supply, and of its logic nets
at 0 or the supply after the setting that the deck's parameters select.

usage: benches/nodeset.py [OUT]   (default benches/iamp.nodeset)
"""

import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import balance  # noqa: E402
import spice  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "design", "iamp", "iamp.spice")
VIEWS = os.path.join(ROOT, "views", "spice")
OUT = os.path.join(HERE, "iamp.nodeset")
TOP = "iamp"
TT = spice.Point("tt", "tt", 1.8, 27)
# The analog guesses follow the deck's supply along the slope between the ends of the
# specification's range. Several nets ride on vdd: with M3's source s3 guessed at its 1.8 V
# level, the operating point at ff_cold, 1.98 V, went through gmin stepping, and with s3
# 0.18 V higher it did not.
SUPPLY_RANGE = (1.62, 1.98)

# ports that every bench drives from a source
DRIVEN = {"vinp", "vinn", "g1", "g10", "g100", "trim0", "trim1", "trim2", "vdd", "vss"}
# An R1 tap sits at the level of the sense lines when its branch is selected and floats to
# another, set by the off switches' leakage, when it is not. Either guess alone left the
# operating point at ff_cold to gmin stepping.
TAPS = re.compile(r"^(?:r1[ab]|t\d)_g(\d+)$")
# Each logic net is a control input or its complement, as the inverters of the schematic
# drive them; the decks select a setting with these parameters, one a control input.
LOGIC = (
    (re.compile(r"^sel_g(\d+)$"), "select_g{}", False),
    (re.compile(r"^g(\d+)_b$"), "select_g{}", True),
    (re.compile(r"^trm(\d)$"), "bit{}", False),
    (re.compile(r"^trm(\d)b$"), "bit{}", True),
    (re.compile(r"^trim(\d)_b$"), "bit{}", True),
)
GAINS = (1, 10, 100)
BITS = 3
# the setting of the analog guesses, then two more that flip every control input
SETTINGS = ((10, 4), (1, 3), (100, 0))
# a logic net within this of its guess at every setting
LOGIC_TOLERANCE = 0.01
# the bench's instance of the block, with its ports on nodes of the same names
BENCH = """xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vip vinp 0 1.19
vin vinn 0 1.19
vg1 g1 0 {vdd*select_g1}
vg10 g10 0 {vdd*select_g10}
vg100 g100 0 {vdd*select_g100}
vt0 trim0 0 {vdd*bit0}
vt1 trim1 0 {vdd*bit1}
vt2 trim2 0 {vdd*bit2}
cla voutn 0 1.5p
clb voutp 0 1.5p"""


class NodesetError(Exception):
    pass


def cards(path):
    """(line number, words) of a SPICE file, continuation lines joined and comments dropped,
    read as the balance check reads its netlists."""
    try:
        with open(path) as source:
            text = source.read()
    except FileNotFoundError:
        raise NodesetError(f"{path}: no schematic")
    try:
        return balance.logical_lines(path, text)
    except balance.CheckError as error:
        raise NodesetError(str(error))


def top_nets(path, top=TOP):
    """The ports and the inner nets of subcircuit `top`, each in order of first use."""
    ports, nets, inside, found = [], [], False, False
    for number, words in cards(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == top
            if inside:
                if found:
                    raise NodesetError(f"{path}:{number}: a second subcircuit {top}")
                found = True
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword[0] != "x" or len(words) < 3:
                card = " ".join(words)
                raise NodesetError(f"{path}:{number}: expected an X instance with its nodes and cell, not '{card}'")
            for node in words[1:-1]:
                if node not in ports and node not in nets:
                    nets.append(node)
    if not found:
        raise NodesetError(f"{path}: no subcircuit {top}")
    if inside:
        raise NodesetError(f"{path}: subcircuit {top} has no .ends")
    return ports, nets


def logic_term(net):
    """(parameter, complemented) of a logic net, or None for any other net."""
    for pattern, parameter, complemented in LOGIC:
        found = pattern.match(net)
        if found:
            return parameter.format(found.group(1)), complemented
    return None


def guessed(ports, nets):
    """The nodes to guess, as the bench names them (ports on their own names, inner nets under
    xdut): the analog ones, the logic ones with their terms, and the R1 taps with the
    parameter that selects their branch."""
    analog = [port for port in ports if port not in DRIVEN and not TAPS.match(port) and not logic_term(port)]
    analog += [f"xdut.{net}" for net in nets if not TAPS.match(net) and not logic_term(net)]
    logic = [(f"xdut.{net}", logic_term(net)) for net in nets if logic_term(net)]
    taps = [(f"xdut.{net}", f"select_g{TAPS.match(net).group(1)}") for net in nets if TAPS.match(net)]
    return analog, logic, taps


def parameters(gain, code):
    """The deck parameters of a setting."""
    if gain not in GAINS or not 0 <= code < 1 << BITS:
        raise NodesetError(f"no setting G={gain}, code {code}")
    values = {f"select_g{g}": int(g == gain) for g in GAINS}
    values.update({f"bit{k}": code >> k & 1 for k in range(BITS)})
    return values


def logic_level(term, setting, vdd):
    parameter, complemented = term
    if parameter not in setting:
        raise NodesetError(f"no deck parameter {parameter}")
    return vdd * (1 - setting[parameter] if complemented else setting[parameter])


def expression(term):
    parameter, complemented = term
    return f"{{vdd*(1-{parameter})}}" if complemented else f"{{vdd*{parameter}}}"


def schematic_includes():
    """The cells' subcircuits and the block's schematic, as .include lines."""
    views = sorted(glob.glob(os.path.join(VIEWS, "*.spice")))
    if not views:
        raise NodesetError(f"{VIEWS}: no cell subcircuits")
    return [f".include {os.path.abspath(path)}" for path in views + [SCHEMATIC]]


def op_deck(nodes, setting, vdd=TT.vdd):
    lines = ["* nodeset: operating point of the schematic", *spice.model_lines(TT), f".temp {TT.temp:g}",
             f".param vdd={vdd:g}", ".param " + " ".join(f"{name}={value}" for name, value in setting.items())]
    lines += [*schematic_includes(), BENCH, ".control", "set num_threads=1", "op"]
    lines += [f"print v({node})" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(nodes, setting, folder, name, vdd=TT.vdd):
    text = spice.run(op_deck(nodes, setting, vdd), folder, name)
    try:
        found = spice.values(text, [f"v({node})" for node in nodes])
    except spice.SimError as error:
        raise NodesetError(str(error))
    return {node: found[f"v({node})"] for node in nodes}


def check_logic(logic, setting, found, vdd):
    """Fails when a logic net's level at a setting is not the one its term gives."""
    for node, term in logic:
        expected = logic_level(term, setting, vdd)
        if abs(found[node] - expected) > LOGIC_TOLERANCE:
            raise NodesetError(f"{node} reads {found[node]:.4g} V at {setting}, not the {expected:.4g} V of "
                               f"{expression(term)}")


def supply_slopes(nodes, low, high):
    """(node, value at 1.8 V, slope in V/V) from the operating points at the ends of the
    supply range; low and high are (vdd, values) pairs."""
    (vdd_low, at_low), (vdd_high, at_high) = low, high
    if vdd_high <= vdd_low:
        raise NodesetError(f"the supply range {vdd_low:g} to {vdd_high:g} V is empty")
    out = []
    for node, value in nodes:
        if node not in at_low or node not in at_high:
            raise NodesetError(f"{node}: no value at {vdd_low:g} or {vdd_high:g} V")
        out.append((node, value, (at_high[node] - at_low[node]) / (vdd_high - vdd_low)))
    return out


def analog_expression(value, slope):
    return f"{{{value:.6g}{slope:+.4g}*(vdd-{TT.vdd:g})}}"


def tap_expression(parameter, selected, floating):
    return f"{{{selected:.6g}*{parameter}+{floating:.6g}*(1-{parameter})}}"


def nodeset_text(analog, logic, taps):
    """The include file: analog nodes with their values at 1.8 V and slopes with the supply,
    logic nodes with their terms, and R1 taps with (parameter, selected level, floating level)."""
    lines = ["* generated by benches/nodeset.py from operating points of the schematic at tt; do not edit",
             "* analog nets at G=10 and code 4, along the supply"]
    lines += [f".nodeset v({node})={analog_expression(value, slope)}" for node, value, slope in analog]
    lines += ["* logic nets after the deck's parameters select_g1, select_g10, select_g100 and bit0 to bit2"]
    lines += [f".nodeset v({node})={expression(term)}" for node, term in logic]
    lines += ["* R1 taps, at the level of their branch selected or not"]
    lines += [f".nodeset v({node})={tap_expression(*levels)}" for node, levels in taps]
    return "\n".join(lines) + "\n"


def tap_levels(taps, points):
    """(node, (parameter, selected level, floating level)) from the first operating point of
    each kind; points are (setting, values) pairs."""
    out = []
    for node, parameter in taps:
        selected = [found[node] for setting, found in points if setting[parameter]]
        floating = [found[node] for setting, found in points if not setting[parameter]]
        if not selected or not floating:
            raise NodesetError(f"{node}: the settings do not both select and leave {parameter}")
        out.append((node, (parameter, selected[0], floating[0])))
    return out


def generate(folder):
    ports, nets = top_nets(SCHEMATIC)
    analog, logic, taps = guessed(ports, nets)
    nodes = analog + [node for node, _ in logic] + [node for node, _ in taps]
    points = []
    for gain, code in SETTINGS:
        setting = parameters(gain, code)
        found = operating_point(nodes, setting, folder, f"op_g{gain}_code{code}")
        check_logic(logic, setting, found, TT.vdd)
        points.append((setting, found))
    values = [(node, points[0][1][node]) for node in analog]
    ends = []
    for vdd in SUPPLY_RANGE:
        setting = parameters(*SETTINGS[0])
        found = operating_point(nodes, setting, folder, f"op_g{SETTINGS[0][0]}_code{SETTINGS[0][1]}_{vdd:g}v", vdd)
        check_logic(logic, setting, found, vdd)
        ends.append((vdd, found))
    return nodeset_text(supply_slopes(values, *ends), logic, tap_levels(taps, points))


def main(argv):
    out = argv[0] if argv else OUT
    folder = os.path.join(ROOT, "build", "nodeset")
    try:
        text = generate(folder)
    except (OSError, spice.SimError, NodesetError) as error:
        print(f"nodeset.py: {error}", file=sys.stderr)
        return 2
    with open(out, "w") as file:
        file.write(text)
    print(f"nodeset.py: {text.count('.nodeset')} nodes written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
