"""gm/Id tables written by `make tables` (sizing/gmid.sh), read for hand sizing."""

import bisect
import math
import os
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
HEADER = ("l_um", "vgs_v", "vds_v", "id_a", "w_um", "gm_s", "gds_s", "vth_v", "vdsat_v", "cgg_f")

# Id/W at which vth(l) reads the model's threshold, in A/um
VTH_DENSITY = 1e-7


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    """Operating point of one device, in V, S and F."""

    vgs: float
    gm: float
    gds: float
    vdsat: float
    gm_id: float
    cgg: float


@dataclass
class Curve:
    """One length of a table, every list in rising |Vgs|."""

    vgs: list
    density: list
    gm_id: list
    gds_id: list
    vth: list
    vdsat: list
    cgg_per_um: list

    def rising(self):
        """Index where Id/W starts to rise steadily up to the end of the sweep."""
        start = len(self.density) - 1
        while start > 0 and self.density[start - 1] < self.density[start]:
            start -= 1
        return start


def interpolate(xs, ys, x):
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Table:
    def __init__(self, path, curves):
        self.path = path
        self.curves = curves

    @classmethod
    def load(cls, path):
        try:
            with open(path) as table:
                lines = table.read().splitlines()
        except FileNotFoundError:
            raise TableError(f"{path}: no such table, `make tables` writes it") from None
        return cls(path, parse(path, lines))

    def lengths(self):
        return sorted(self.curves)

    def curve(self, l):
        for length, curve in self.curves.items():
            if math.isclose(length, l, rel_tol=0, abs_tol=1e-6):
                return curve
        swept = ", ".join(f"{length:g}" for length in self.lengths())
        raise TableError(f"{self.path}: l = {l:g} um is no swept length ({swept})")

    def at_vgs(self, l, vgs, column):
        curve = self.curve(l)
        low, high = curve.vgs[0], curve.vgs[-1]
        if not low <= vgs <= high:
            raise TableError(
                f"{self.path}: |Vgs| = {vgs:g} V lies outside the swept {low:g} to {high:g} V at l = {l:g} um"
            )
        return interpolate(curve.vgs, getattr(curve, column), vgs)

    def id_density(self, l, vgs):
        """|Id|/W in A/um at |Vgs|."""
        return self.at_vgs(l, vgs, "density")

    def vgs_for_density(self, l, id_per_um):
        """|Vgs| that gives |Id|/W = id_per_um, on the rising part of the sweep."""
        curve = self.curve(l)
        start = curve.rising()
        densities = curve.density[start:]
        if not densities[0] <= id_per_um <= densities[-1]:
            raise TableError(
                f"{self.path}: Id/W = {id_per_um:g} A/um lies outside the swept "
                f"{densities[0]:g} to {densities[-1]:g} A/um at l = {l:g} um"
            )
        return interpolate(densities, curve.vgs[start:], id_per_um)

    def gm_id(self, l, vgs):
        return self.at_vgs(l, vgs, "gm_id")

    def gds_id(self, l, vgs):
        return self.at_vgs(l, vgs, "gds_id")

    def vth(self, l):
        """The model's threshold where Id/W = VTH_DENSITY.

        BSIM4 works vth out from Vds and Vbs, not Vgs, so it hardly moves along the sweep.
        We read it at one fixed weak-inversion density so every length is read alike.
        """
        return self.at_vgs(l, self.vgs_for_density(l, VTH_DENSITY), "vth")

    def vdsat(self, l, vgs):
        return self.at_vgs(l, vgs, "vdsat")

    def cgg_per_um(self, l, vgs):
        """Gate capacitance per width in F/um, overlap included."""
        return self.at_vgs(l, vgs, "cgg_per_um")

    def bias(self, l, w_um, id_a):
        """Operating point of a device w_um wide carrying id_a, found by its Id/W."""
        if w_um <= 0 or id_a <= 0:
            raise ValueError(f"width {w_um:g} um and current {id_a:g} A must be positive")
        vgs = self.vgs_for_density(l, id_a / w_um)
        gm_id = self.gm_id(l, vgs)
        return Bias(
            vgs=vgs,
            gm=gm_id * id_a,
            gds=self.gds_id(l, vgs) * id_a,
            vdsat=self.vdsat(l, vgs),
            gm_id=gm_id,
            cgg=self.cgg_per_um(l, vgs) * w_um,
        )


def load(device, process, temp, folder="build/tables"):
    """The table of one device, corner and temperature. A relative folder is taken from the repository root."""
    if isinstance(temp, (int, float)):
        temp = f"{temp:g}"
    return Table.load(os.path.join(ROOT, folder, f"{device}_{process}_{temp}.csv"))


def parse(path, lines):
    header = None
    rows = {}
    for number, text in enumerate(lines, start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]

        # header
        if header is None:
            if tuple(fields) != HEADER:
                raise TableError(f"{path}:{number}: header '{text}', expected '{','.join(HEADER)}'")
            header = number
            continue

        # row
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        row = {}
        for column, field in zip(HEADER, fields):
            try:
                row[column] = float(field)
            except ValueError:
                row[column] = math.nan
            if not math.isfinite(row[column]):
                raise TableError(f"{path}:{number}: {column} '{field}' is not a number")
        for column in ("id_a", "w_um"):
            if row[column] <= 0:
                raise TableError(f"{path}:{number}: {column} {row[column]:g} must be positive")
        rows.setdefault(row["l_um"], []).append((number, row))

    if header is None:
        raise TableError(f"{path}:{len(lines) + 1}: no header, expected '{','.join(HEADER)}'")
    if not rows:
        raise TableError(f"{path}:{header}: no rows after the header")
    return {length: make_curve(path, length, numbered) for length, numbered in rows.items()}


def make_curve(path, length, numbered):
    if len(numbered) < 2:
        raise TableError(f"{path}:{numbered[0][0]}: l = {length:g} um has one row, two are needed")
    for (_, before), (number, row) in zip(numbered, numbered[1:]):
        if row["vgs_v"] <= before["vgs_v"]:
            raise TableError(f"{path}:{number}: vgs_v {row['vgs_v']:g} does not rise within l = {length:g} um")

    rows = [row for _, row in numbered]
    return Curve(
        vgs=[row["vgs_v"] for row in rows],
        density=[row["id_a"] / row["w_um"] for row in rows],
        gm_id=[row["gm_s"] / row["id_a"] for row in rows],
        gds_id=[row["gds_s"] / row["id_a"] for row in rows],
        vth=[row["vth_v"] for row in rows],
        vdsat=[row["vdsat_v"] for row in rows],
        cgg_per_um=[row["cgg_f"] / row["w_um"] for row in rows],
    )
