#!/usr/bin/env python3
"""Plots of the bench outputs as SVG: the G=10 gain and noise spectra and the G=1 THD
spectrum, one trace per corner, from the run folders that signoff leaves.

usage: benches/plots.py [RUNS] [OUT]
RUNS defaults to build/signoff/iamp/spec and OUT to build/plots; the images stay out of the
repository. It exits non-zero when a corner's data is missing or garbled.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "#1f77b4", "ss_hot": "#d62728", "ff_cold": "#2ca02c"}
WIDTH, HEIGHT, MARGIN = 640, 400, 60


class PlotError(Exception):
    pass


def read_columns(path, columns=2):
    rows = []
    try:
        with open(path) as data:
            for number, line in enumerate(data, start=1):
                parts = line.split()
                try:
                    values = [float(x) for x in parts[:columns]]
                except ValueError:
                    raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'")
                if len(values) < columns:
                    raise PlotError(f"{path}:{number}: expected {columns} columns")
                rows.append(values)
    except FileNotFoundError:
        raise PlotError(f"{path}: missing; run signoff first")
    if not rows:
        raise PlotError(f"{path}: no data")
    return rows


def svg(title, xlabel, ylabel, traces, logx, bars=False):
    """A plot of traces {label: [(x, y)]} with axes, a grid and a legend."""
    xs = [x for points in traces.values() for x, _ in points]
    ys = [y for points in traces.values() for _, y in points]
    fx = (lambda x: math.log10(x)) if logx else (lambda x: x)
    x0, x1 = fx(min(xs)), fx(max(xs))
    y0, y1 = math.floor(min(ys) / 10) * 10, math.ceil(max(ys) / 10) * 10
    if x1 == x0 or y1 == y0:
        raise PlotError(f"{title}: nothing to scale")

    def px(x):
        return MARGIN + (fx(x) - x0) / (x1 - x0) * (WIDTH - 2 * MARGIN)

    def py(y):
        return HEIGHT - MARGIN - (y - y0) / (y1 - y0) * (HEIGHT - 2 * MARGIN)

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="11">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
           f'<text x="{WIDTH / 2}" y="20" text-anchor="middle" font-size="14">{title}</text>',
           f'<text x="{WIDTH / 2}" y="{HEIGHT - 15}" text-anchor="middle">{xlabel}</text>',
           f'<text x="15" y="{HEIGHT / 2}" text-anchor="middle" transform="rotate(-90 15 {HEIGHT / 2})">{ylabel}</text>']
    step = 10 if y1 - y0 > 40 else 5
    for y in range(int(y0), int(y1) + 1, step):
        out.append(f'<line x1="{MARGIN}" x2="{WIDTH - MARGIN}" y1="{py(y):.1f}" y2="{py(y):.1f}" stroke="#ddd"/>')
        out.append(f'<text x="{MARGIN - 5}" y="{py(y) + 4:.1f}" text-anchor="end">{y}</text>')
    if logx:
        for decade in range(math.ceil(x0), math.floor(x1) + 1):
            x = 10 ** decade
            out.append(f'<line x1="{px(x):.1f}" x2="{px(x):.1f}" y1="{MARGIN}" y2="{HEIGHT - MARGIN}" stroke="#ddd"/>')
            out.append(f'<text x="{px(x):.1f}" y="{HEIGHT - MARGIN + 15}" text-anchor="middle">1e{decade}</text>')
    else:
        for x in sorted({x for x, _ in traces[next(iter(traces))]}):
            out.append(f'<text x="{px(x):.1f}" y="{HEIGHT - MARGIN + 15}" text-anchor="middle">{x:g}</text>')
    for index, (label, points) in enumerate(traces.items()):
        colour = COLOURS.get(label, "black")
        if bars:
            offset = (index - 1) * 6
            for x, y in points:
                out.append(f'<line x1="{px(x) + offset:.1f}" x2="{px(x) + offset:.1f}" y1="{py(y0):.1f}" y2="{py(y):.1f}" '
                           f'stroke="{colour}" stroke-width="5"/>')
        else:
            path = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in points)
            out.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        out.append(f'<text x="{WIDTH - MARGIN - 70}" y="{MARGIN + 15 * index}" fill="{colour}">{label}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def gain_traces(runs):
    return {corner: [(f, g) for f, g in read_columns(os.path.join(runs, "ac", corner, "ac_g10.dat"))] for corner in CORNERS}


def noise_traces(runs):
    traces = {}
    for corner in CORNERS:
        rows = read_columns(os.path.join(runs, "noise", corner, "noise_g10.dat"))
        if any(v <= 0 for _, v in rows):
            raise PlotError(f"{corner}: a noise density that is not positive")
        traces[corner] = [(f, 20 * math.log10(v / 1e-9)) for f, v in rows]
    return traces


def thd_traces(runs):
    traces = {}
    for corner in CORNERS:
        times, values = thd.read_wave(os.path.join(runs, "thd", corner, thd.WAVE))
        start = times[-1] - thd.PERIODS / thd.FUNDAMENTAL
        first = abs(thd.harmonic(times, values, thd.FUNDAMENTAL, start))
        if first == 0:
            raise PlotError(f"{corner}: no fundamental")
        traces[corner] = [(k, 20 * math.log10(max(abs(thd.harmonic(times, values, k * thd.FUNDAMENTAL, start)) / first, 1e-9)))
                          for k in range(1, 10)]
    return traces


def main(argv):
    runs = argv[0] if argv else os.path.join("build", "signoff", "iamp", "spec")
    out = argv[1] if len(argv) > 1 else os.path.join("build", "plots")
    try:
        plots = {
            "gain_g10.svg": svg("Differential gain, G=10", "frequency (Hz)", "gain (dB)", gain_traces(runs), logx=True),
            "noise_g10.svg": svg("Output noise density, G=10", "frequency (Hz)", "dB re 1 nV/rtHz", noise_traces(runs), logx=True),
            "thd_g1.svg": svg("Harmonics at G=1, 1 MHz, 0.8 Vpp", "harmonic", "dB re the fundamental", thd_traces(runs),
                              logx=False, bars=True),
        }
    except (PlotError, thd.WaveError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)
    for name, text in plots.items():
        with open(os.path.join(out, name), "w") as image:
            image.write(text)
        print(f"wrote {os.path.join(out, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
