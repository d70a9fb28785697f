#!/usr/bin/env python3
"""Guard-ring check: every MOS or resistor body lies inside a closed tap ring of its kind,
and every ring has its implant, contacts, li1 and met1 along its whole length. An nfet in a
deep n-well sits in a pocket: its p+ ring lies inside a closed n+ ring, the pocket's n-well
ring, as well.

usage: guardring.py CELL.gds [CELL.gds ...]
Exit status 0 when every cell passes, 1 on a miss, 2 when a cell cannot be checked.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout  # noqa: E402
from layout import db  # noqa: E402

# Every point of a ring's tap must lie within this distance of a licon and of an mcon,
# so a stretch of more than twice this without contacts is a miss. nm.
CONTACT_REACH = 1000

# Gaps in a tap ring up to twice this wide are closed to name where the ring is open. nm.
GAP_SEARCH = 500

# pieces named in one miss before the rest are counted
SHOWN = 3

PLURALS = {"diffusion": "diffusions", "body": "bodies"}

KIND_NAMES = {"p+": "a p+ tap ring in the substrate", "n+": "an n+ tap ring in an n-well"}


def places(pieces):
    boxes = sorted((polygon.bbox() for polygon in pieces.each()), key=lambda b: (b.left, b.bottom))
    text = ", ".join(layout.box_um(box) for box in boxes[:SHOWN])
    if len(boxes) > SHOWN:
        text += f" and {len(boxes) - SHOWN} more"
    return text


def well_side(shape, nwell):
    """'in' when the shape lies in an n-well, 'out' when it touches none, else 'across'."""
    if (shape - nwell).is_empty():
        return "in"
    if (shape & nwell).is_empty():
        return "out"
    return "across"


def bodies(layers):
    """(name, kind of ring it needs, region) for every MOS diffusion and resistor body."""
    gate = (layers["poly"] & layers["diff"]) - layers["poly_res"]
    found = []
    for polygon in layers["diff"].interacting(gate).each():
        shape = db.Region(polygon)
        side = well_side(shape, layers["nwell"])
        name = {"in": "pfet", "out": "nfet", "across": "MOS"}[side]
        found.append((f"{name} diffusion {layout.box_um(polygon.bbox())}", side, shape))
    for polygon in (layers["poly"] & layers["poly_res"]).each():
        shape = db.Region(polygon)
        side = well_side(shape, layers["nwell"])
        found.append((f"resistor body {layout.box_um(polygon.bbox())}", side, shape))
    found.sort(key=lambda body: (body[2].bbox().bottom, body[2].bbox().left))
    return found


def check_ring(ring, layers):
    """The ring's kind and its misses."""
    misses = []
    side = well_side(ring.region, layers["nwell"])
    if side == "across":
        edge = ring.region - layers["nwell"]
        misses.append(f"ring {ring.index} lies partly in an n-well; outside it at {places(edge)}")
        return None, misses
    kind = "n+" if side == "in" else "p+"
    implant, other = ("nsdm", "psdm") if kind == "n+" else ("psdm", "nsdm")

    bare = ring.region - layers[implant]
    if not bare.is_empty():
        misses.append(f"ring {ring.index} ({kind}) has no {implant} at {places(bare)}")
    wrong = ring.region & layers[other]
    if not wrong.is_empty():
        misses.append(f"ring {ring.index} ({kind}) has {other} over its tap at {places(wrong)}")
    for name in ("li", "met1"):
        uncovered = ring.region - layers[name]
        if not uncovered.is_empty():
            label = "li1" if name == "li" else name
            misses.append(f"ring {ring.index} ({kind}) has no {label} over its tap at {places(uncovered)}")
    for name in ("licon", "mcon"):
        cuts = layers[name] & ring.region
        if name == "mcon":
            cuts = cuts & layers["li"] & layers["met1"]
        far = ring.region - cuts.sized(CONTACT_REACH)
        if not far.is_empty():
            misses.append(
                f"ring {ring.index} ({kind}) has no {name} within {layout.um(CONTACT_REACH)} um of its tap at {places(far)}"
            )
    return kind, misses


def open_ring_gap(body, tap):
    """Where a nearly closed tap ring around the body is open, or None."""
    closed = tap.sized(GAP_SEARCH).sized(-GAP_SEARCH)
    for ring in layout.closed_rings(closed):
        if ring.holds(body):
            gap = ring.region - tap
            if not gap.is_empty():
                return gap
    return None


def check_cell(path):
    gds, top = layout.load(path)
    cell = top.name
    names = {
        "nwell": layout.NWELL, "diff": layout.DIFF, "tap": layout.TAP, "nsdm": layout.NSDM,
        "psdm": layout.PSDM, "poly": layout.POLY, "poly_res": layout.POLY_RES, "licon": layout.LICON,
        "li": layout.LI, "mcon": layout.MCON, "met1": layout.MET1, "dnwell": layout.DNWELL,
    }
    layers = {name: layout.region(gds, top, spec) for name, spec in names.items()}
    found = bodies(layers)
    if not found:
        raise layout.CheckError(f"{path}: cell {cell} has no MOS or resistor body to guard")

    out = []
    misses = []
    rings = layout.closed_rings(layers["tap"])
    kinds = {}
    for ring in rings:
        kind, ring_misses = check_ring(ring, layers)
        kinds[ring.index] = kind
        misses += ring_misses
        state = "whole" if not ring_misses else "incomplete"
        out.append(f"{cell}: ring {ring.index} {kind or 'of no kind'} {layout.box_um(ring.box)}: closed, {state}")

    held = {}
    problems = {}
    for name, side, shape in found:
        if side == "across":
            problems.setdefault("lies partly in an n-well", []).append(name)
            continue
        need = "n+" if side == "in" else "p+"
        holders = [ring for ring in rings if ring.holds(shape)]
        if not holders:
            gap = open_ring_gap(shape, layers["tap"])
            if gap is not None:
                problems.setdefault(f"in a tap ring that is open at {places(gap)}", []).append(name)
            else:
                problems.setdefault("inside no closed tap ring", []).append(name)
            continue
        inner = min(holders, key=lambda ring: ring.hull.area())
        if kinds[inner.index] != need:
            have = KIND_NAMES.get(kinds[inner.index], "a ring of no kind")
            problems.setdefault(f"in ring {inner.index}, {have}, where {KIND_NAMES[need]} is needed", []).append(name)
            continue
        if need == "p+" and not (shape & layers["dnwell"]).is_empty():
            # a pocket: the p+ ring itself inside a closed n+ ring
            wells = [ring for ring in holders if kinds[ring.index] == "n+" and ring.holds(inner.region)]
            if not wells:
                gap = open_ring_gap(inner.region, layers["tap"] & layers["nwell"])
                where = f"an n-well ring open at {places(gap)}" if gap is not None else "no closed n-well ring (n+ tap)"
                problems.setdefault(f"in a deep n-well pocket with {where} around its p+ ring {inner.index}", []).append(name)
                continue
        held.setdefault(inner.index, []).append(tuple(name.split()[:2]))
    for problem, names in problems.items():
        others = f" and {len(names) - 1} more" if len(names) > 1 else ""
        misses.append(f"{names[0]}{others}: {problem}")
    for index in sorted(held):
        counts = {what: held[index].count(what) for what in sorted(set(held[index]))}
        listed = ", ".join(
            f"{count} {device} {PLURALS[noun] if count != 1 else noun}" for (device, noun), count in counts.items()
        )
        out.append(f"{cell}: ring {index} holds {listed}")

    for miss in misses:
        out.append(f"{cell}: guard ring miss: {miss}")
    verdict = "pass" if not misses else f"FAIL ({len(misses)} miss{'es' if len(misses) != 1 else ''})"
    out.append(f"{cell}: guard ring {verdict}, {len(rings)} closed ring{'s' if len(rings) != 1 else ''}, {len(found)} bod{'ies' if len(found) != 1 else 'y'}")
    return out, misses


if __name__ == "__main__":
    sys.exit(layout.run("guardring", check_cell, sys.argv[1:]))
