#!/usr/bin/env python3
"""Fails a bench run whose operating point left Newton's method, or whose nodeset names a
node that the netlist lacks.

usage: benches/convergence.py [LOG ...]   (default $SIGNOFF_DIR/run.log)
"""

import os
import re
import sys

# ngspice's notes when Newton alone fails, and its warning for a nodeset that it drops
TROUBLE = (
    (re.compile(r"gmin stepping", re.I), "the operating point went through gmin stepping"),
    (re.compile(r"source stepping", re.I), "the operating point went through source stepping"),
    (re.compile(r"Transient op started", re.I), "the operating point went through a transient"),
    (re.compile(r"Nodeset on non-existent node", re.I), "a nodeset names a node that the netlist lacks"),
)
# a log that never reached the simulator proves nothing
STARTED = re.compile(r"^Circuit: ", re.M)


class LogError(Exception):
    pass


def check(path):
    try:
        with open(path, errors="replace") as log:
            text = log.read()
    except FileNotFoundError:
        raise LogError(f"{path}: no log; did the bench run?")
    if not STARTED.search(text):
        raise LogError(f"{path}: ngspice did not read a circuit")
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern, meaning in TROUBLE:
            if pattern.search(line):
                raise LogError(f"{path}:{number}: {meaning} ({line.strip()})")


def main(argv):
    paths = argv
    if not paths:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            print("convergence.py: no log given and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        paths = [os.path.join(folder, "run.log")]
    try:
        for path in paths:
            check(path)
    except LogError as error:
        print(f"convergence.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
