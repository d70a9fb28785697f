"""Corner headers and batch ngspice runs for the sizing code."""

import os
import re
import subprocess
from dataclasses import dataclass


class SimError(Exception):
    """A simulation that failed or printed no usable result."""


@dataclass(frozen=True)
class Point:
    """A corner or crossing: process, supply, temperature and passives."""

    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"  # typ, low or high, for resistors and capacitors together

    def describe(self):
        extra = "" if self.passives == "typ" else f", {self.passives} passives"
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C{extra}"


def library():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not root or not os.path.isfile(path):
        raise SimError(f"no model library at {path}; set PDK_ROOT")
    return path


def model_lines(point):
    """The library section of the point's process with the passives swapped in.

    The kit pairs its passive corners with typical transistors only, so the process
    section is copied with its resistor and capacitor parameter files replaced.
    """
    path = library()
    with open(path) as library_file:
        text = library_file.read()
    found = re.search(rf"^\.lib {point.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SimError(f"{path} has no section {point.process}")
    folder = os.path.dirname(path)
    body = found.group(1)
    if point.passives != "typ":
        if "res_nom" not in body or "cap_nom" not in body:
            raise SimError(f"section {point.process} of {path} names no passive files to replace")
        body = body.replace("res_nom", f"res_{point.passives}").replace("cap_nom", f"cap_{point.passives}")
        body = body.replace("res_typical__cap_typical", f"res_{point.passives}__cap_{point.passives}")
    lines = []
    for line in body.splitlines():
        match = re.match(r"^\.include\s+(\S+)", line)
        if match:
            lines.append(f".include {os.path.join(folder, match.group(1))}")
        elif line.strip():
            lines.append(line)
    return lines


def header(point):
    return "\n".join(model_lines(point) + [f".option temp={point.temp}", f".param supply={point.vdd}"])


def kit_init():
    """The kit's ngspice start-up lines (HSPICE compatibility, which the kit's models assume).
    signoff runs ngspice with them, so every sizing run does too."""
    path = os.path.join(os.path.dirname(library()), "spinit")
    if not os.path.isfile(path):
        raise SimError(f"no ngspice start-up file at {path}")
    with open(path) as init:
        return init.read()


def run(deck, folder, name):
    """Runs one deck in batch mode with one thread, under the kit's start-up file, and
    returns its output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(kit_init())
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as out:
        out.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH")
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(text)
    # ngspice exits 0 after most of these, and drops a line it cannot read with a warning
    trouble = r"^Error|error:|singular matrix|Timestep too small|no such vector|not a valid|ignored!|unknown subckt|failed!"
    bad = [line for line in text.splitlines() if re.search(trouble, line, re.I)]
    if "Compatibility modes selected: hs a" not in text:
        bad.append("ngspice did not take the kit's start-up file (no 'Compatibility modes selected: hs a')")
    if done.returncode != 0 or bad:
        first = bad[0] if bad else f"exit status {done.returncode}"
        raise SimError(f"{path}: {first.strip()}")
    return text


def values(text, names):
    """name = number lines of an ngspice output, for each name asked."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise SimError(f"the run printed no {name}")
        found[name] = float(match.group(1))
    return found
