#!/usr/bin/env python3
"""Common-centroid check: every finger group of a matched set shares one centroid, and rows end in dummies.

usage: centroid.py CELL.gds [CELL.gds ...]
Exit status 0 when every cell passes, 1 on a miss, 2 when a cell cannot be checked.
"""

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout  # noqa: E402

# largest distance between two groups' centroids, in either axis, in nm
TOLERANCE = 5.0


def describe(group):
    gate, one, two = group
    return f"gate {gate}, source/drain {one} {two}"


def matched_sets(devices, rings):
    """Devices keyed by (outermost ring, kind, W, L). A pocket's own ring lies inside the
    outer ring, so it counts as part of its device."""
    sets = defaultdict(list)
    for device in devices:
        shape = layout.db.Region(device.gate)
        holders = [ring for ring in rings if ring.holds(shape)]
        outer = max(holders, key=lambda ring: ring.hull.area(), default=None)
        sets[(outer.index if outer else 0, device.kind, device.w, device.l)].append(device)
    return sets


def rows_of(devices):
    """Rows as lists of devices ordered along the row. Fingers whose gates overlap across
    the row direction share a row."""
    rows = []
    for along_x in (True, False):
        members = [d for d in devices if d.along_x == along_x]
        across = (lambda d: (d.gate.bottom, d.gate.top)) if along_x else (lambda d: (d.gate.left, d.gate.right))
        along = (lambda d: d.centre[0]) if along_x else (lambda d: d.centre[1])
        members.sort(key=across)
        current, reach = [], None
        for device in members:
            low, high = across(device)
            if current and low < reach:
                current.append(device)
                reach = max(reach, high)
            else:
                if current:
                    rows.append((along_x, sorted(current, key=along)))
                current, reach = [device], high
        if current:
            rows.append((along_x, sorted(current, key=along)))
    return rows


def check_set(cell, number, key, devices, rings, out):
    ring_index, kind, w, l = key
    misses = []
    where = "outside any closed tap ring"
    if ring_index:
        where = f"in ring {ring_index} {layout.box_um(rings[ring_index - 1].box)}"
    groups = defaultdict(list)
    for device in devices:
        if not device.dummy:
            groups[device.group].append(device)
    rows = rows_of(devices)
    out.append(
        f"{cell}: set {number}: {len(devices)} {kind} W {layout.um(w)} L {layout.um(l)} um {where}, "
        f"{len(groups)} group{'s' if len(groups) != 1 else ''}, {len(rows)} row{'s' if len(rows) != 1 else ''}"
    )

    centroids = {}
    for group in sorted(groups):
        fingers = groups[group]
        x = sum(d.centre[0] for d in fingers) / len(fingers)
        y = sum(d.centre[1] for d in fingers) / len(fingers)
        centroids[group] = (x, y)
        out.append(f"{cell}:   group {describe(group)}: {len(fingers)} finger{'s' if len(fingers) != 1 else ''}, centroid ({x / 1000:.4f}, {y / 1000:.4f}) um")

    names = sorted(centroids)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for axis, label in ((0, "x"), (1, "y")):
                apart = abs(centroids[first][axis] - centroids[second][axis])
                if apart > TOLERANCE:
                    misses.append(
                        f"set {number}: groups {describe(first)} and {describe(second)} have centroids "
                        f"{apart / 1000:.4f} um apart in {label}, more than {TOLERANCE / 1000:.4f} um"
                    )

    # one group is a single device, not a matched set, and needs no end dummies
    if len(groups) == 1:
        out.append(f"{cell}:   one device, nothing to match")
    if len(groups) > 1:
        for along_x, row in rows:
            place = f"y {layout.um(row[0].centre[1])}" if along_x else f"x {layout.um(row[0].centre[0])}"
            for end, device in (("first", row[0]), ("last", row[-1])):
                if not device.dummy:
                    misses.append(
                        f"set {number}: the row at {place} um has a finger of group {describe(device.group)} "
                        f"as its {end} device, not a dummy"
                    )
    return misses


def check_mim(cell, number, units, out):
    """The MiM units of an array, grouped by their top-plate nets, share one centroid."""
    groups = defaultdict(list)
    for unit in units:
        groups[unit.top].append(unit)
    out.append(f"{cell}: set {number}: {len(units)} cap_mim_m3_1 units, {len(groups)} group{'s' if len(groups) != 1 else ''} by top plate")
    centroids = {}
    for name in sorted(groups):
        members = groups[name]
        x = sum(u.centre[0] for u in members) / len(members)
        y = sum(u.centre[1] for u in members) / len(members)
        centroids[name] = (x, y)
        out.append(f"{cell}:   group top {name}: {len(members)} unit{'s' if len(members) != 1 else ''}, centroid ({x / 1000:.4f}, {y / 1000:.4f}) um")
    misses = []
    names = sorted(centroids)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for axis, label in ((0, "x"), (1, "y")):
                apart = abs(centroids[first][axis] - centroids[second][axis])
                if apart > TOLERANCE:
                    misses.append(
                        f"set {number}: MiM groups top {first} and top {second} have centroids "
                        f"{apart / 1000:.4f} um apart in {label}, more than {TOLERANCE / 1000:.4f} um"
                    )
    return misses


def check_cell(path):
    """Report lines and misses for one GDS file."""
    gds, top = layout.load(path)
    cell = top.name
    devices = layout.mos_devices(gds, top)
    units = layout.mim_units(gds, top)
    if not devices and not units:
        raise layout.CheckError(f"{path}: cell {cell} has no MOS devices or MiM units to check")
    rings = layout.closed_rings(layout.region(gds, top, layout.TAP))
    out = []
    misses = []
    sets = matched_sets(devices, rings) if devices else {}
    for number, key in enumerate(sorted(sets), start=1):
        misses += check_set(cell, number, key, sets[key], rings, out)
    if units:
        misses += check_mim(cell, len(sets) + 1, units, out)
        sets = dict(sets, mim=units)
    for miss in misses:
        out.append(f"{cell}: centroid miss: {miss}")
    verdict = "pass" if not misses else f"FAIL ({len(misses)} miss{'es' if len(misses) != 1 else ''})"
    out.append(f"{cell}: centroid {verdict}, {len(sets)} set{'s' if len(sets) != 1 else ''}")
    return out, misses


if __name__ == "__main__":
    sys.exit(layout.run("centroid", check_cell, sys.argv[1:]))
