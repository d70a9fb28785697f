#!/usr/bin/env python3
"""Runs checks/centroid.py and checks/guardring.py on the cases of tests/cases/checks.

A case that does not give its expected exit and text fails the run unless it stands in
tests/cases/checks/misses, where it is reported as a listed miss. A listed case that
now behaves as expected fails the run, so the list is kept short.
"""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "checks")
sys.path.insert(0, CASES)
import cases  # noqa: E402


def listed_misses():
    listed = {}
    with open(os.path.join(CASES, "misses")) as misses:
        for number, line in enumerate(misses, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) != 2 or "/" not in parts[0]:
                sys.exit(f"tests/cases/checks/misses:{number}: expected 'check/case reason', got '{line}'")
            listed[parts[0]] = parts[1]
    return listed


def main():
    listed = listed_misses()
    known = {f"{check}/{name}" for check, name, *_ in cases.CASES}
    failures = [f"{key} is listed as a miss but is no case" for key in listed if key not in known]
    with tempfile.TemporaryDirectory() as work:
        for check, name, expected, says, draw in cases.CASES:
            key = f"{check}/{name}"
            path = os.path.join(work, f"{check}_{name}.gds")
            draw(path)
            run = subprocess.run(
                [sys.executable, os.path.join(ROOT, "checks", f"{check}.py"), path],
                capture_output=True, text=True,
            )
            output = run.stdout + run.stderr
            last = output.strip().splitlines()[-1] if output.strip() else "(no output)"
            problem = None
            if run.returncode != expected:
                problem = f"exited {run.returncode}, expected {expected}"
            elif says not in output:
                problem = f"output lacks '{says}'"
            if problem and key in listed:
                print(f"listed miss {key}: {problem} ({listed[key]})")
            elif problem:
                print(f"FAIL {key}: {problem}")
                print("    " + "\n    ".join(output.strip().splitlines()))
                failures.append(key)
            elif key in listed:
                print(f"FAIL {key}: passes now, remove it from tests/cases/checks/misses")
                failures.append(key)
            else:
                print(f"pass {key}: {last}")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
