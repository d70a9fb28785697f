#!/usr/bin/env python3
"""Balance check: each net of a matched cell couples to the rest of the cell as its counterpart does.

usage: balance.py [--config checks/balance.toml] NETLIST [NETLIST ...]
Exit status 0 when every cell passes, 1 on a miss, 2 when a cell cannot be checked.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import combinations

CONFIG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "balance.toml")

# a comparison passes within 10 % of the larger value or 0.1 fF, whichever is larger
RELATIVE = 0.10
FLOOR = 0.1e-15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)


class CheckError(Exception):
    """A cell that cannot be checked at all."""


def farads(word):
    """A SPICE value in farads, or None. A scale letter is read the SPICE way, so 1F is 1 fF."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    number, scale, _unit = match.groups()
    value = float(number) * (SCALES[scale.lower()] if scale else 1.0)
    return value if math.isfinite(value) else None


def femtofarads(value):
    return f"{value * 1e15:.3f} fF"


@dataclass
class Netlist:
    cell: str
    ports: list
    capacitors: dict = field(default_factory=dict)  # frozenset of two nets: farads

    def capacitance(self, one, two):
        return self.capacitors.get(frozenset((one, two)), 0.0)

    @property
    def nets(self):
        found = set(self.ports)
        for key in self.capacitors:
            found |= key
        return found


def whole_net(node):
    """The net of an rc piece: signoff names the pieces of NET as NET__SUFFIX, and NET__a__b is still NET."""
    net, split, _piece = node.partition("__")
    return net if split and net else node


def logical_lines(path, text):
    """(line number, words) for each card, with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # ngspice reads a $ after a blank as an inline comment; Magic writes them
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def read_netlist(path):
    """The one subcircuit of an extracted netlist, with its capacitors summed per pair of nets."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as source:
            text = source.read()
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text netlist")
    if not text.strip():
        raise CheckError(f"{path}: empty file, no netlist in it")

    netlist = None
    closed = False
    values = {}
    for number, words in logical_lines(path, text):
        where = f"{path}:{number}"
        first = words[0]
        card = first.lower()
        if card == ".end":
            break
        if card == ".global":
            continue
        if card == ".subckt":
            if netlist is not None:
                raise CheckError(f"{where}: a second .subckt; the check reads one flat cell")
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(whole_net(word))
            netlist = Netlist(words[1], list(dict.fromkeys(ports)))
            continue
        if card == ".ends":
            if netlist is None or closed:
                raise CheckError(f"{where}: .ends without an open .subckt")
            if len(words) > 1 and words[1] != netlist.cell:
                raise CheckError(f"{where}: .ends {words[1]} closes .subckt {netlist.cell}")
            closed = True
            continue
        if first.startswith("."):
            raise CheckError(f"{where}: unknown card {first}")
        if not (first[0].isascii() and first[0].isalpha()):
            raise CheckError(f"{where}: cannot parse '{' '.join(words)[:60]}'")
        if netlist is None or closed:
            raise CheckError(f"{where}: element {first} outside the subcircuit")
        if len(words) < 3:
            raise CheckError(f"{where}: element {first} needs two nodes at least")
        if first[0].upper() != "C":
            continue

        if len(words) != 4:
            raise CheckError(f"{where}: capacitor {first} is not 'name net net value'")
        value = farads(words[3])
        if value is None:
            raise CheckError(f"{where}: capacitor {first} has no value in farads: '{words[3]}'")
        if value < 0:
            raise CheckError(f"{where}: capacitor {first} is negative ({words[3]})")
        # a capacitor between two pieces of one net is dropped, as one from a net to itself is
        one, two = whole_net(words[1]), whole_net(words[2])
        if one != two:
            values.setdefault(frozenset((one, two)), []).append(value)

    if netlist is None:
        raise CheckError(f"{path}: no .subckt in it")
    if not closed:
        raise CheckError(f"{path}: .subckt {netlist.cell} has no .ends; the file may be cut short")
    if not values:
        raise CheckError(f"{path}: cell {netlist.cell} has no capacitors between nets; it was extracted without them")
    # fsum, so the total does not depend on the order of the lines
    netlist.capacitors = {key: math.fsum(parts) for key, parts in values.items()}
    return netlist


def read_config(path):
    """{cell: [(net, net), ...]}; every net lies in one pair at most, so swapping the pairs undoes itself."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, "rb") as source:
            data = tomllib.load(source)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not TOML: {error}")
    cells = {}
    for cell, table in data.items():
        if not isinstance(table, dict):
            raise CheckError(f"{path}: key '{cell}': a table of the cell's pairs is expected")
        unknown = sorted(set(table) - {"pairs"})
        if unknown:
            raise CheckError(f"{path}: key '{cell}.{unknown[0]}': unknown key")
        pairs = table.get("pairs")
        if not isinstance(pairs, list) or not pairs:
            raise CheckError(f"{path}: key '{cell}.pairs': a list of net pairs is expected")
        taken = {}
        for index, pair in enumerate(pairs):
            key = f"{cell}.pairs[{index}]"
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)):
                raise CheckError(f"{path}: key '{key}': two net names are expected")
            if pair[0] == pair[1]:
                raise CheckError(f"{path}: key '{key}': net {pair[0]} is paired with itself")
            for net in pair:
                if net in taken:
                    raise CheckError(f"{path}: key '{key}': net {net} is already in pair {taken[net]}; a net has one counterpart")
                taken[net] = index
        cells[cell] = [tuple(pair) for pair in pairs]
    return cells


@dataclass
class Comparison:
    first: tuple  # nets, ordered so that the pick does not follow the netlist's order
    second: tuple
    one: float  # farads
    two: float

    @property
    def bound(self):
        return max(RELATIVE * max(self.one, self.two), FLOOR)

    @property
    def excess(self):
        return abs(self.one - self.two) - self.bound

    @property
    def met(self):
        return abs(self.one - self.two) <= self.bound

    def text(self):
        return (f"{'-'.join(self.first)} {femtofarads(self.one)} against {'-'.join(self.second)} {femtofarads(self.two)}, "
                f"bound {femtofarads(self.bound)}")


def comparisons(netlist, pairs):
    """Each net pair against its image under the swap, once, leaving out pairs that map to themselves."""
    swap = {}
    for one, two in pairs:
        swap[one], swap[two] = two, one

    found = {}
    for one, two in combinations(sorted(netlist.nets), 2):
        image = tuple(sorted((swap.get(one, one), swap.get(two, two))))
        if image == (one, two):
            continue
        first = min((one, two), image)
        if first in found:
            continue
        second = (swap.get(first[0], first[0]), swap.get(first[1], first[1]))
        found[first] = Comparison(first, second, netlist.capacitance(*first), netlist.capacitance(*second))
    return list(found.values())


def rank(item):
    """Largest excess first; a tie goes to the first net names, not to the first line."""
    return (-item.excess, item.first, item.second)


def worst(found):
    if not found:
        raise ValueError("no comparisons to pick from")
    return min(found, key=rank)


def check_cell(path, counterparts, config):
    netlist = read_netlist(path)
    cell = netlist.cell
    if cell not in counterparts:
        raise CheckError(f"{path}: cell {cell} has no entry in {config}")
    pairs = counterparts[cell]
    # a block's counterparts are mostly inner nets, so any net of the netlist will do
    missing = sorted({net for pair in pairs for net in pair} - netlist.nets)
    if missing:
        raise CheckError(f"{path}: {config} pairs {', '.join(missing)}, not {'nets' if len(missing) > 1 else 'a net'} of cell {cell}")
    found = comparisons(netlist, pairs)
    if not found:
        raise CheckError(f"{path}: cell {cell}: the swap maps every net pair to itself, so there is nothing to compare")

    misses = sorted((item for item in found if not item.met), key=rank)
    listed = " ".join(f"{one}/{two}" for one, two in pairs)
    count = f"{len(found)} comparison{'s' if len(found) != 1 else ''}"
    out = [f"{cell}: counterparts {listed}, {len(netlist.nets)} nets, {count}"]
    for miss in misses:
        out.append(f"{cell}:   miss {miss.text()}")
    pick = worst(found)
    out.append(f"{cell}: balance {'pass' if pick.met else 'miss'}, worst {pick.text()}")
    verdict = "pass" if not misses else f"FAIL ({len(misses)} miss{'es' if len(misses) != 1 else ''})"
    out.append(f"{cell}: balance {verdict}, {count}")
    return out, misses


def listed_cells(path):
    """Cells whose balance miss stands in the open list as a checks:balance:CELL row."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    cells = set()
    for line in lines:
        key = line.split()[0] if line.strip() else ""
        if key.startswith("checks:balance:"):
            cell = key[len("checks:balance:"):]
            if not cell or len(line.split()) < 2:
                raise CheckError(f"{path}: the row '{line.strip()}' names no cell or gives no reason")
            cells.add(cell)
    return cells


def main(argv):
    parser = argparse.ArgumentParser(prog="balance.py", description="Balanced wiring of matched cells.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", help="open list; a miss of a cell listed there as checks:balance:CELL does not fail")
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    arguments = parser.parse_args(argv)

    try:
        counterparts = read_config(arguments.config)
        listed = listed_cells(arguments.pending) if arguments.pending else set()
    except CheckError as error:
        print(f"balance cannot check {error}")
        return 2
    status = 0
    for path in arguments.netlists:
        try:
            out, misses = check_cell(path, counterparts, arguments.config)
        except CheckError as error:
            print(f"balance cannot check {error}")
            status = 2
            continue
        print("\n".join(out))
        cell = out[0].split(":")[0]
        if misses and cell in listed:
            print(f"{cell}: listed miss (checks:balance:{cell} in {arguments.pending})")
        elif misses and status == 0:
            status = 1
        elif not misses and cell in listed:
            print(f"{cell}: passes, so its checks:balance:{cell} row can leave {arguments.pending}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
