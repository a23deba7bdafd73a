#!/usr/bin/env python3
"""Print the amplifier's own supply path and the rejection at 100 Hz and 10 kHz at every point of a psrr run."""
import re
import sys
from pathlib import Path

from crossover_table import TableError, number

LOADS_MA = (2, 10)
FIGURES = ("own_10k", "psrr_100", "psrr_10k")

FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[^_]+)_vdd_(?P<vdd>[^_]+)$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """{(figure, load): value} from one run's ngspice log."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    wanted = {f"{figure}_{load}ma_db": (figure, load) for figure in FIGURES for load in LOADS_MA}
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in wanted:
            continue
        if wanted[match[1]] in found:
            raise TableError(f"{path}: {match[1]} is printed twice")
        found[wanted[match[1]]] = number(match[2], f"{path}: {match[1]}")
    missing = [name for name, key in wanted.items() if key not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def read_runs(spec):
    """{(corner, temp, vdd): {(figure, load): value}} from the psrr runs under a spec folder."""
    psrr = Path(spec) / "psrr"
    if not psrr.is_dir():
        raise TableError(f"{psrr}: no such folder")
    runs = {}
    for folder in sorted(path for path in psrr.iterdir() if path.is_dir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise TableError(f"{folder}: not a psrr run named corner_temp_T_vdd_V")
        key = (match["corner"], number(match["temp"], f"{folder}: temp"), number(match["vdd"], f"{folder}: vdd"))
        if key in runs:
            raise TableError(f"{folder}: a second run at the same point")
        runs[key] = read_figures(folder / "run.log")
    if not runs:
        raise TableError(f"{psrr}: no psrr runs")
    return runs


def place(key):
    corner, temp, vdd = key
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def worst(runs, figure, load, highest):
    """The point with the highest (or lowest) value of a figure at a load."""
    pick = max if highest else min
    key = pick(runs, key=lambda point: runs[point][(figure, load)])
    return key, runs[key][(figure, load)]


def table(runs, source):
    lines = [f"Amplifier supply path and rejection ({source})", "",
             "| Corner | Temp (C) | VDD (V) | VOUT/VFILT 10 kHz, 2 / 10 mA (dB) | Rejection 100 Hz, 2 / 10 mA (dB) "
             "| Rejection 10 kHz, 2 / 10 mA (dB) |", "|---|---|---|---|---|---|"]
    for key in sorted(runs):
        corner, temp, vdd = key
        cells = [" / ".join(f"{runs[key][(figure, load)]:.4g}" for load in LOADS_MA) for figure in FIGURES]
        lines.append(f"| {corner} | {temp:g} | {vdd:g} | " + " | ".join(cells) + " |")
    lines.append("")
    for load in LOADS_MA:
        key, value = worst(runs, "own_10k", load, True)
        lines.append(f"greatest own path at {load} mA = {value:.4g} dB at {place(key)}")
        key, value = worst(runs, "psrr_100", load, False)
        lines.append(f"least rejection at 100 Hz and {load} mA = {value:.4g} dB at {place(key)}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: psrr_table.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(read_runs(argv[1]), Path(argv[1]) / "psrr"))
    except TableError as error:
        print(f"psrr_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
