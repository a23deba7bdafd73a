#!/usr/bin/env python3
"""Print the loop's crossover and phase margin at every load, corner, temperature and supply of a run."""
import itertools
import math
import re
import sys
from pathlib import Path

LOADS_MA = (2, 10)
FIGURES = ("crossover_khz", "phase_margin_deg")

# signoff names a run folder after its point: "tt iload=0.002 temp=-40 vdd=1.71" in a whole run,
# "tt iload=2m temp=-40.0 vdd=1.71" under signoff sim --at
FOLDER = re.compile(r"^(?P<corner>\w+?)_iload_(?P<iload>[^_]+)_temp_(?P<temp>[^_]+)_vdd_(?P<vdd>[^_]+)$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6}


class TableError(Exception):
    pass


def number(word, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(m|u)?", word.strip().lower())
    if not match:
        raise TableError(f"{what}: not a number: {word!r}")
    value = float(match[1]) * SCALE[match[2] or ""]
    if not math.isfinite(value):
        raise TableError(f"{what}: not finite: {word!r}")
    return value


def read_figures(path):
    """crossover_khz and phase_margin_deg from one run's post.log."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise TableError(f"{path}: {match[1]} is printed twice")
        found[match[1]] = number(match[2], f"{path}: {match[1]}")
    for name in FIGURES:
        if name not in found:
            raise TableError(f"{path}: no {name}")
    if found["crossover_khz"] <= 0:
        raise TableError(f"{path}: crossover_khz is not positive")
    return found["crossover_khz"], found["phase_margin_deg"]


def read_runs(spec):
    """{load in mA: {(corner, temp, vdd): (crossover, margin)}} from the loop runs under a spec folder."""
    loop = Path(spec) / "loop"
    if not loop.is_dir():
        raise TableError(f"{loop}: no such folder")
    runs = {}
    for folder in sorted(path for path in loop.iterdir() if path.is_dir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise TableError(f"{folder}: not a loop run named corner_iload_I_temp_T_vdd_V")
        load = round(number(match["iload"], f"{folder}: iload") * 1e3, 6)
        key = (match["corner"], number(match["temp"], f"{folder}: temp"), number(match["vdd"], f"{folder}: vdd"))
        if key in runs.setdefault(load, {}):
            raise TableError(f"{folder}: a second run at the same point")
        runs[load][key] = read_figures(folder / "post.log")
    if not runs:
        raise TableError(f"{loop}: no loop runs")

    # every load must hold the whole grid of corners, temperatures and supplies seen in the run
    for load in LOADS_MA:
        if load not in runs:
            raise TableError(f"{loop}: no runs at {load} mA")
    corners, temps, supplies = (sorted({key[k] for points in runs.values() for key in points}) for k in range(3))
    for load, points in sorted(runs.items()):
        missing = [key for key in itertools.product(corners, temps, supplies) if key not in points]
        if missing:
            listed = ", ".join(place(key) for key in missing)
            raise TableError(f"{loop}: at {load:g} mA there is no run at {listed}")
    return runs


def place(key):
    corner, temp, vdd = key
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def spread(points):
    """Greatest over least crossover, with where each lies, and the least margin with its place."""
    greatest = max(points, key=lambda key: points[key][0])
    least = min(points, key=lambda key: points[key][0])
    weakest = min(points, key=lambda key: points[key][1])
    return points[greatest][0] / points[least][0], greatest, least, weakest


def table(runs, source):
    lines = []
    for load, points in sorted(runs.items()):
        lines += [f"Loop crossover and phase margin at {load:g} mA ({source})", "",
                  "| Corner | Temp (C) | VDD (V) | Crossover (kHz) | Margin (deg) |", "|---|---|---|---|---|"]
        for key in sorted(points):
            corner, temp, vdd = key
            crossover, margin = points[key]
            lines.append(f"| {corner} | {temp:g} | {vdd:g} | {crossover:.4g} | {margin:.4g} |")
        ratio, greatest, least, weakest = spread(points)
        lines += ["", f"spread at {load:g} mA = {ratio:.3f} (greatest {points[greatest][0]:.4g} kHz at {place(greatest)}, "
                  f"least {points[least][0]:.4g} kHz at {place(least)})",
                  f"least margin at {load:g} mA = {points[weakest][1]:.4g} deg at {place(weakest)}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: crossover_table.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(read_runs(argv[1]), Path(argv[1]) / "loop"))
    except TableError as error:
        print(f"crossover_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
