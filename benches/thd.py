#!/usr/bin/env python3
"""THD of the thd bench's differential output, from the waveform it wrote: the harmonics 2
to 9 against the fundamental, by a discrete Fourier sum over the last whole periods.

usage: benches/thd.py [FOLDER]   (default $SIGNOFF_DIR); prints thd_g1_db = number
"""

import cmath
import math
import os
import sys

FUNDAMENTAL = 1e6
PERIODS = 4
HARMONICS = range(2, 10)
WAVE = "thd_g1.dat"


class WaveError(Exception):
    pass


def read_wave(path):
    times, values = [], []
    try:
        with open(path) as data:
            for number, line in enumerate(data, start=1):
                parts = line.split()
                if len(parts) < 2:
                    raise WaveError(f"{path}:{number}: expected time and value")
                try:
                    times.append(float(parts[0]))
                    values.append(float(parts[1]))
                except ValueError:
                    raise WaveError(f"{path}:{number}: not a number in '{line.strip()}'")
    except FileNotFoundError:
        raise WaveError(f"{path}: no waveform; did the bench run?")
    if len(times) < 2:
        raise WaveError(f"{path}: no waveform")
    return times, values


def harmonic(times, values, frequency, start):
    """Complex amplitude at `frequency` over the samples from `start`, on an even grid."""
    total = 0j
    count = 0
    for t, v in zip(times, values):
        if t >= start:
            total += v * cmath.exp(-2j * math.pi * frequency * t)
            count += 1
    return 2 * total / count


def thd_db(times, values, fundamental=FUNDAMENTAL, periods=PERIODS):
    stop = times[-1]
    start = stop - periods / fundamental
    if start < times[0]:
        raise WaveError(f"the waveform holds {stop - times[0]:.3g} s, less than {periods} periods")
    steps = {round((b - a) * 1e15) for a, b in zip(times, times[1:])}
    if len(steps) > 2:
        raise WaveError("the waveform is not on an even time grid; linearize it first")
    first = abs(harmonic(times, values, fundamental, start))
    if first == 0:
        raise WaveError("no fundamental in the waveform")
    rest = math.sqrt(sum(abs(harmonic(times, values, k * fundamental, start)) ** 2 for k in HARMONICS))
    return 20 * math.log10(rest / first)


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("thd.py: no folder given and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        times, values = read_wave(os.path.join(folder, WAVE))
        print(f"thd_g1_db = {thd_db(times, values):.3f}")
    except WaveError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
