#!/usr/bin/env python3
"""Runs a bench deck on the extracted block at signoff's corner and sample, with initial
guesses from the schematic's operating point at the same corner and setting, and prints the
figures that the deck prints. It fails when the extracted block's operating point needs more
than Newton's method, as benches/convergence.py judges it.

usage: benches/corner.py DECK   (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, HERE)
import convergence  # noqa: E402
import nodeset  # noqa: E402
import spice  # noqa: E402

# the deck's line that the guesses replace
GUESS_LINE = re.compile(r"^\.include\s+\$ROOT/benches/iamp\.nodeset\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DeckError(Exception):
    pass


def split_deck(text, path="deck"):
    """(title, lines before the control section, control section) of a bench deck that has one
    nodeset include and one .control ... .endc section."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{path}: a deck starts with its title line")
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckError(f"{path}: expected one .control ... .endc section")
    body = lines[1:starts[0]]
    if sum(1 for line in body if GUESS_LINE.match(line)) != 1:
        raise DeckError(f"{path}: expected one '.include $ROOT/benches/iamp.nodeset' line for the guesses")
    return lines[0], body, lines[starts[0]:ends[0] + 1]


def guessed_nodes(path=nodeset.OUT):
    """The nodes that the committed nodeset guesses, as the benches name them."""
    try:
        with open(path) as source:
            nodes = re.findall(r"^\.nodeset v\((\S+?)\)=", source.read(), re.M)
    except FileNotFoundError:
        raise DeckError(f"{path}: no nodeset")
    if not nodes:
        raise DeckError(f"{path}: no .nodeset lines")
    return nodes


def with_root(lines):
    return [line.replace("$ROOT", ROOT) for line in lines]


def schematic_guesses(title, header, body, nodes, folder, name="schematic_op"):
    """{node: volts} of the schematic's operating point under the run's header and the deck's
    sources. The committed nodeset starts it, and it may take gmin stepping, which costs
    seconds on the schematic."""
    try:
        includes = nodeset.schematic_includes()
    except nodeset.NodesetError as error:
        raise DeckError(str(error))
    deck = [title, header, *includes, *with_root(body), ".control", "set num_threads=1", "op",
            *[f"print v({node})" for node in nodes], ".endc", ".end", ""]
    text = spice.run("\n".join(deck), folder, name)
    try:
        found = spice.values(text, [f"v({node})" for node in nodes])
    except spice.SimError as error:
        raise DeckError(f"the schematic's operating point: {error}")
    return {node: found[f"v({node})"] for node in nodes}


def extracted_deck(title, header, netlist, body, control, guesses):
    lines = [title, header, f".include {netlist}"]
    for line in with_root(body):
        if GUESS_LINE.match(line.replace(ROOT, "$ROOT")):
            lines += [f".nodeset v({node})={value:.6g}" for node, value in guesses.items()]
        else:
            lines.append(line)
    return "\n".join(lines + control + [".end", ""])


def figures(text):
    """The name = number lines of a run's output, in order."""
    return [f"{m.group(1)} = {m.group(2)}" for m in map(FIGURE.match, text.splitlines()) if m]


def signoff_paths():
    """(header, netlist, run folder) that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set; signoff runs this bench")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        header_path, netlist, folder = signoff_paths()
    except DeckError as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            title, body, control = split_deck(source.read(), argv[0])
        with open(header_path) as source:
            header = source.read()
        guesses = schematic_guesses(title, header, body, guessed_nodes(), folder)
        text = spice.run(extracted_deck(title, header, netlist, body, control, guesses), folder, "run")
        convergence.check(os.path.join(folder, "run.log"))
    except (OSError, spice.SimError, DeckError, convergence.LogError) as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 2
    # a deck whose figures a later script reads from its files, as thd's, prints none itself
    print("\n".join(figures(text)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
