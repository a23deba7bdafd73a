#!/usr/bin/env python3
"""Typical curves for the datasheet, from the runs that make plots leaves in build/records.

Usage: plot_curves.py [PLOT ...]   (every plot when none is named)
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build/records"
OUT = ROOT / "doc/datasheet"
CORNERS = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LOADS = {2: "tab:blue", 10: "tab:red"}


def run_folder(bench, corner, suffix=""):
    if bench != "startup":
        folder = RECORDS / "curves" / "spec" / bench / (corner + suffix)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run (run make plots)")
        return folder

    # start-up runs at the corner's own temperature and supply, which the folder name carries after the load
    spec = RECORDS / f"startup_{corner}" / "spec" / bench
    found = sorted(spec.glob(f"{corner}{suffix}_temp_*"))
    if len(found) != 1:
        raise MeasureError(f"{spec}: {len(found)} runs named {corner}{suffix}_temp_*, expected one (run make plots)")
    return found[0]


def points(folder, kind):
    """The 'kind x y' lines that a deck echoed into its log."""
    found = [tuple(map(float, match)) for match in re.findall(rf"(?m)^{kind} (\S+) (\S+)$", (folder / "run.log").read_text())]
    if not found:
        raise MeasureError(f"{folder}: no {kind} lines")
    return list(zip(*found))


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, axes, name):
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote doc/datasheet/{name}")


def against_frequency(title, ylabel, data, name, logarithmic):
    """One curve a corner and load from the curves run's DATA files (with {load} in the name)."""
    fig, axes = figure(title, "frequency (Hz)", ylabel)
    draw = axes.loglog if logarithmic else axes.semilogx
    for corner, style in CORNERS.items():
        for load, colour in LOADS.items():
            freq, value = read_wrdata(run_folder("curves", corner) / data.format(load=load), 1)
            draw(freq, value, style, color=colour, label=f"{load} mA, {corner}")
    save(fig, axes, name)


def rejection():
    against_frequency("Supply rejection", "rejection (dB)", "rejection_{load}ma.dat", "rejection.png", False)


def impedance():
    against_frequency("Closed-loop output impedance", "|Zout| (Ohm)", "impedance_{load}ma.dat", "impedance.png", True)


def light_load():
    fig, axes = figure("Supply current less the load, 1.8 V", "load (mA)", "current (mA)")
    for corner, style in CORNERS.items():
        current, spare = points(run_folder("curves", corner), "light_point")
        axes.plot(current, spare, style, marker=".", color="k", label=corner)
    save(fig, axes, "light_load.png")


def noise():
    fig, axes = figure("Output noise density, 10 mA", "frequency (Hz)", "noise (nV/rtHz)")
    for corner, style in CORNERS.items():
        freq, value = read_wrdata(run_folder("curves", corner) / "noise_10ma.dat", 1)
        axes.loglog(freq, value * 1e9, style, color="k", label=corner)
    save(fig, axes, "noise.png")


def line():
    fig, axes = figure("Line regulation, code 16", "VIN (V)", "VOUT (V)")
    for corner, style in CORNERS.items():
        for load, colour in LOADS.items():
            vin, vout = read_wrdata(run_folder("curves", corner) / f"line_{load}ma.dat", 1)
            axes.plot(vin, vout, style, color=colour, label=f"{load} mA, {corner}")
    axes.axvspan(1.71, 1.98, color="0.9")
    save(fig, axes, "line.png")


def load():
    fig, axes = figure("Load regulation, code 16, 1.8 V", "load (mA)", "VOUT (V)")
    for corner, style in CORNERS.items():
        current, vout = points(run_folder("curves", corner), "load_point")
        axes.plot(current, vout, style, marker=".", color="k", label=corner)
    save(fig, axes, "load.png")


def code():
    fig, axes = figure("Output against code, 5 mA, 1.8 V", "code", "VOUT (V)")
    for corner, style in CORNERS.items():
        codes, vout = points(run_folder("curves", corner), "code_point")
        axes.plot(codes, vout, style, marker=".", color="k", label=corner)
    save(fig, axes, "code.png")


def load_step():
    fig, axes = figure("Load step 2 to 10 mA and back, 10 us then 1 us edges", "time (us)", "VOUT (V)")
    for corner, style in CORNERS.items():
        time, vout, _ = read_wrdata(run_folder("step_curves", corner) / "load_step.dat", 2)
        axes.plot(time * 1e6, vout, style, color="k", label=corner)
    save(fig, axes, "load_step.png")


def line_step():
    fig, (rising, falling) = plt.subplots(1, 2, figsize=(6, 3.6), dpi=100, sharey=True)
    fig.suptitle("Line step 1.71 to 1.98 V and back, 1 us edges", fontsize=10)
    for corner, style in CORNERS.items():
        for load, colour in LOADS.items():
            time, vout, vin = read_wrdata(run_folder("line_curves", corner) / f"line_step_{load}ma.dat", 2)

            # edges start where VIN has moved 1% of the step
            margin = 0.01 * (vin.max() - vin.min())
            rise = np.argmax(vin > vin.min() + margin)
            top = rise + np.argmax(vin[rise:] > vin.max() - margin)
            fall = top + np.argmax(vin[top:] < vin.max() - margin)
            for axes, start in ((rising, time[rise]), (falling, time[fall])):
                shown = (time > start - 5e-6) & (time < start + 25e-6)
                axes.plot((time[shown] - start) * 1e6, vout[shown], style, color=colour, label=f"{load} mA, {corner}")
    rising.set_title("VIN rising", fontsize=9)
    falling.set_title("VIN falling", fontsize=9)
    rising.set_ylabel("VOUT (V)")
    for axes in (rising, falling):
        axes.set_xlabel("time from the edge (us)")
        axes.grid(True, alpha=0.3)
    save(fig, falling, "line_step.png")


def startup():
    fig, axes = figure("Start-up from EN, code 22", "time from EN (us)", "VOUT (V)")
    for corner, style in CORNERS.items():
        for load, colour in LOADS.items():
            suffix = f"_iload_{load / 1000:g}"
            time, vout, _ = read_wrdata(run_folder("startup", corner, suffix) / "startup.dat", 2)
            axes.plot((time - 10e-6) * 1e6, vout, style, color=colour, label=f"{load} mA, {corner}")
    axes.set_xlim(-5, 250)
    save(fig, axes, "startup.png")


PLOTS = {plot.__name__: plot for plot in (rejection, impedance, noise, line, load, light_load, code, load_step, line_step, startup)}


def main(argv):
    unknown = [name for name in argv[1:] if name not in PLOTS]
    if unknown:
        print(f"plot_curves.py: no plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name in argv[1:] or PLOTS:
            PLOTS[name]()
    except (MeasureError, OSError) as error:
        print(f"plot_curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
