#!/usr/bin/env python3
"""Gain of the extracted block with and without wire resistance, at tt and one trim code.

usage: wire_resistance.py C_NETLIST RC_NETLIST FOLDER [CODE]

signoff simulates the block's capacitance extraction; this reads the same gains on Magic's
resistance extraction as well, which ngspice solves only with its KLU solver in useful time.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))
sys.path.insert(0, HERE)
import spice  # noqa: E402
import trim  # noqa: E402

TT = spice.Point("tt", "tt", 1.8, 27)


def header(resistive):
    lines = spice.model_lines(TT) + [".temp 27", ".param vdd=1.8"]
    if resistive:
        lines.append(".option klu")
    return "\n".join(lines)


def differences(plain, resistive):
    """(gain, dB without wire R, dB with it, difference) for each gain, both runs complete."""
    rows = []
    for key in sorted(plain):
        if key not in resistive:
            raise trim.TrimError(f"G={key[0]}: no figure with wire resistance")
        rows.append((key[0], plain[key], resistive[key], resistive[key] - plain[key]))
    if set(resistive) - set(plain):
        raise trim.TrimError("a gain read with wire resistance only")
    return rows


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    plain_path, resistive_path, folder = argv[:3]
    try:
        code = int(argv[3]) if len(argv) == 4 else 3
        runs = [(gain, code) for gain in trim.GAINS]
        for path in (plain_path, resistive_path):
            if not os.path.isfile(path):
                raise trim.TrimError(f"{path}: no such netlist")
        plain = trim.gains_from(spice.run(trim.deck(header(False), os.path.abspath(plain_path), runs), folder, "plain"), runs)
        resistive = trim.gains_from(
            spice.run(trim.deck(header(True), os.path.abspath(resistive_path), runs), folder, "resistive"), runs)
        rows = differences(plain, resistive)
    except (ValueError, OSError, spice.SimError, trim.TrimError) as error:
        print(f"wire_resistance.py: {error}", file=sys.stderr)
        return 2
    print(f"tt, 27 C, 1.8 V, code {code}")
    print("gain  without_dB  with_dB  difference_dB")
    for gain, without, with_r, delta in rows:
        print(f"{gain:>4}  {without:10.4f}  {with_r:7.4f}  {delta:13.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
