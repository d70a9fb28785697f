"""Budget lines with limits and margins, worst-case picks, and loop margins from a broken-loop sweep."""

import cmath
import math
from dataclasses import dataclass


@dataclass
class Line:
    """One printed figure against its limit. sense is 'min' (the value must reach the limit) or 'max'."""

    name: str
    point: str
    value: float
    limit: float
    sense: str
    unit: str
    note: str = ""

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise ValueError(f"line {self.name}: sense must be min or max, not {self.sense}")
        if self.value is None or not math.isfinite(self.value):
            raise ValueError(f"line {self.name} at {self.point}: no figure")

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.margin >= 0

    def text(self):
        relation = ">=" if self.sense == "min" else "<="
        verdict = "ok" if self.met else "MISS"
        note = f"  {self.note}" if self.note else ""
        return (
            f"{self.name:<34} {self.point:<15} {self.value:>10.4g} {self.unit:<5} {relation} {self.limit:<8.4g}"
            f" margin {self.margin:>+9.3g}  {verdict}{note}"
        )


def worst(values, sense):
    """The (key, value) that is worst for a 'min' or 'max' bound, from a dict of point to value.
    Ties go to the first point in sorted order, so the pick does not follow the dict's order."""
    if not values:
        raise ValueError("no values to pick the worst from")
    ordered = sorted(values.items())
    if sense == "min":
        return min(ordered, key=lambda item: item[1])
    if sense == "max":
        return max(ordered, key=lambda item: item[1])
    raise ValueError(f"sense must be min or max, not {sense}")


@dataclass
class Margins:
    phase_deg: float  # at the lowest unity-gain crossing
    gain_db: float  # at the lowest -180 degree crossing, inf where the phase never gets there
    crossover_hz: float
    dc_db: float


def loop_margins(rows):
    """Phase and gain margin of a loop gain T(f), given as (f, complex T) rows in rising f.

    T is the returned over the injected signal with the loop's sign removed, so T is real
    and positive at low frequency for negative feedback. Every unity crossing counts for
    the phase margin and every -180 degree crossing for the gain margin; the worst of each
    is returned.
    """
    if len(rows) < 2:
        raise ValueError("a loop sweep needs at least two frequencies")
    if abs(cmath.phase(rows[0][1])) > math.pi / 2:
        raise ValueError("the loop gain is not positive at the lowest frequency: positive feedback or a wrong sign")
    unwrapped = []
    offset = 0.0
    previous = None
    for f, t in rows:
        if t == 0:
            raise ValueError(f"the loop gain is zero at {f:g} Hz")
        phase = math.degrees(cmath.phase(t)) + offset
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
                offset -= 360
            while phase - previous < -180:
                phase += 360
                offset += 360
        unwrapped.append((f, 20 * math.log10(abs(t)), phase))
        previous = phase
    if unwrapped[0][1] <= 0:
        raise ValueError("the loop gain is below one at the lowest frequency")

    phase_margins = []
    gain_margins = []
    crossover = None
    for (f0, m0, p0), (f1, m1, p1) in zip(unwrapped, unwrapped[1:]):
        if (m0 > 0) != (m1 > 0):
            x = m0 / (m0 - m1)
            phase = p0 + x * (p1 - p0)
            phase_margins.append(180 + phase)
            if crossover is None:
                crossover = f0 * (f1 / f0) ** x
        for level in (-180, -540):
            if (p0 > level) != (p1 > level):
                x = (p0 - level) / (p0 - p1)
                gain_margins.append(-(m0 + x * (m1 - m0)))
    if crossover is None:
        raise ValueError("the loop gain never falls below one in the sweep")
    return Margins(
        phase_deg=min(phase_margins),
        gain_db=min(gain_margins) if gain_margins else math.inf,
        crossover_hz=crossover,
        dc_db=unwrapped[0][1],
    )
