#!/usr/bin/env python3
"""Two labelled parallel met1 tracks, the geometry of the balance check's hand cross-check.

usage: tracks.py OUT.gds  (with a Python that has KLayout's module, such as $PYTHON_EXE)
"""

import sys

# um
LENGTH = 20.0
WIDTH = 0.14
SPACING = 0.28

MET1 = (68, 20)
MET1_LABEL = (68, 5)


def draw(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tracks")
    metal = layout.layer(*MET1)
    label = layout.layer(*MET1_LABEL)
    length, width, spacing = (round(value / layout.dbu) for value in (LENGTH, WIDTH, SPACING))
    for index, net in enumerate(("a", "b")):
        bottom = index * (width + spacing)
        top.shapes(metal).insert(db.Box(0, bottom, length, bottom + width))
        top.shapes(label).insert(db.Text(net, db.Trans(db.Point(length // 2, bottom + width // 2))))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tracks.py OUT.gds")
    draw(sys.argv[1])
