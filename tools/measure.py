#!/usr/bin/env python3
"""Figures that ngspice's own measures don't give, read from wrdata files in the run folder."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, vectors, width):
    """Rows of an ngspice wrdata file with `width` columns for each of `vectors` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    expected = width * vectors
    for number, row in enumerate(rows, 1):
        if len(row) != expected:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, expected {expected}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    # ngspice repeats the scale before every vector, so a mismatch means a shifted file
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, width * k], scale):
            raise MeasureError(f"{path}: scale column of vector {k + 1} differs from the first")
    return data


def read_wrdata(path, vectors):
    """Time and one column per real vector (ngspice writes time, value for each)."""
    data = read_table(path, vectors, 2)
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(vectors)]


def read_complex(path, vectors):
    """Frequency and one column per complex vector (ngspice writes frequency, real, imaginary for each)."""
    data = read_table(path, vectors, 3)
    return [data[:, 0]] + [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def loop_margin(freq, gain):
    """Crossover frequency and phase margin of a complex loop gain T (negative feedback: T > 0 at DC)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain: no gain at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain: positive feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain: no crossover in the sweep")
    k = below[0]

    # log |T| against log f between the points either side of unity
    lf = np.log10(freq[k - 1:k + 1])
    lm = np.log10(magnitude[k - 1:k + 1])
    crossover = 10 ** (lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = np.interp(math.log10(crossover), np.log10(freq), phase)
    return crossover, 180.0 + phase_at


def double_injection(voltage_ratio, current_ratio):
    """Loop gain T from Middlebrook's voltage and current loop ratios taken at one point."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("loop gain: Tv + Ti + 2 is zero")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_ratios(fb, inn, current):
    """Tv and Ti of the loop bench, both +T for an ideal point in a negative-feedback loop.

    Tv is -v(fb)/v(inn) under the voltage injection. Under the 1 A current injection into FB,
    i(vinj) flows into the amplifier and i(vinj) - 1 out of the ladder, so Ti = (1 - i(vinj))/i(vinj)."""
    fb, inn, current = (np.asarray(vector, dtype=complex) for vector in (fb, inn, current))
    if np.any(inn == 0) or np.any(current == 0):
        raise MeasureError("loop gain: a loop ratio divides by zero")
    return -fb / inn, (1 - current) / current


def gain_margin(freq, gain):
    """Frequency and gain margin (dB) where the phase of T first falls through -180 degrees after the crossover."""
    crossover, _ = loop_margin(freq, gain)
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    after = np.nonzero((freq > crossover) & (phase <= -180.0))[0]
    if len(after) == 0:
        raise MeasureError("loop gain: the phase never reaches -180 degrees after the crossover")
    k = after[0]
    # interpolate in log f between the points either side of -180 degrees
    lf = np.log10(freq[k - 1:k + 1])
    at = lf[0] + (-180.0 - phase[k - 1]) * (lf[1] - lf[0]) / (phase[k] - phase[k - 1])
    magnitude = np.interp(at, lf, np.log10(np.abs(gain[k - 1:k + 1])))
    return 10 ** at, -20.0 * magnitude


def pole_3db(freq, response):
    """First frequency where |response| falls 3 dB below its lowest-frequency value."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    limit = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude <= limit)[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB point in the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own -3 dB point")
    lf = np.log10(freq[k - 1:k + 1])
    lm = magnitude[k - 1:k + 1]
    return 10 ** (lf[0] + (limit - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))


def check_record(time, start):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("transient: times must rise")
    if start >= time[-1]:
        raise MeasureError("transient: the start lies after the record")


def settle_time(time, value, start, band, hold=0.1):
    """Time after `start` from which `value` stays within `band` (relative) of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_record(time, start)
    final = value[-1]
    outside = np.nonzero((np.abs(value - final) > band * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    settled = time[outside[-1] + 1]

    # The last sample is always inside its own band, so we also ask for a settled tail
    # (`hold` of the record after start) before trusting the final value.
    if time[-1] - settled < hold * (time[-1] - start):
        raise MeasureError("settle: never settles within the record")
    return settled - start


def rise_time(time, value, level, start):
    """Time after `start` at which `value` first reaches `level` from below."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_record(time, start)
    reached = np.nonzero((value >= level) & (time >= start))[0]
    if len(reached) == 0:
        raise MeasureError(f"rise: never reaches {level:.4g}")
    k = reached[0]
    if k == 0 or value[k - 1] >= level:
        return 0.0
    crossing = time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1])
    return max(crossing, start) - start


def largest_fall(time, value, start):
    """Largest drop of `value` below its own running maximum after `start` (0 for a monotonic rise)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_record(time, start)
    after = value[time >= start]
    return float(np.max(np.maximum.accumulate(after) - after))


NOISE_GROUPS = {
    "xdrive.xd": "diode",
    "xdrive.xs": "sink",
    "xdrive": "drive_other",
    "xamp": "amplifier",
    "xladder": "ladder",
    "xbias": "bias",
    "xfilt": "filter",
    "xpass": "pass",
    "xcmp": "comparator",
}
MOS_TOTAL = re.compile(r"onoise_total\.m\.xanalog\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)$")
RES_TOTAL = re.compile(r"onoise_total_r\.xanalog\.(\S+?)\.rbody\s*=\s*(\S+)$")


EXTRACTED_DEVICE = re.compile(r"^xcore\.(x\d+)(\..*)?$")


def core_devices(netlist):
    """Terminal nets and model of each device of the extracted ldo_core, by lower-case instance name."""
    devices = {}
    inside = False
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    subcircuits = {words[1] for words in (line.lower().split() for line in lines)
                   if len(words) > 1 and words[0] == ".subckt"}
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "ldo_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            # a schematic core calls its blocks, whose devices keep their block names
            if model is None and words[-1] in subcircuits:
                continue
            if model is None:
                raise MeasureError(f"noise: no model on {line.strip()}")
            devices[words[0]] = (words[1:words.index(model)], model.removeprefix("sky130_fd_pr__"))
    return devices


def core_group(nets, model):
    """The block that an extracted core device belongs to, from its nets."""
    if model.startswith("pfet") and len(nets) == 4 and nets[1] == "pg":
        channel = {nets[0], nets[2]}
        if "vout" in channel:
            return "pass"
        if "ntrack" in channel:
            return "drive_other"
        if "pg" in channel:
            return "diode"
    if model.startswith("nfet") and len(nets) == 4 and nets[1] == "ea_out" and "pg" in (nets[0], nets[2]):
        return "sink"
    # series resistors are merged in extraction, so their inner nets carry no names
    if model.startswith("res_xhigh_po"):
        return "filter"
    if model.startswith("res_high_po"):
        return "drive_other"
    if "lvt" in model or "ntrack" in nets or any(net.startswith("xamp_") for net in nets):
        return "amplifier"
    if "vfilt" in nets or any(net.startswith("xfilt_") for net in nets):
        return "filter"
    if "pg" in nets or any(net.startswith("xdrive_") for net in nets):
        return "drive_other"
    return "other"


def noise_groups(text, netlist=None):
    """Integrated output noise of each block (V rms), from ngspice's per-device totals of a .noise run.

    Devices of an extracted core (xcore.x12) are grouped by their nets in netlist."""
    devices = core_devices(netlist) if netlist is not None else {}
    groups = {}
    for line in text.splitlines():
        match = MOS_TOTAL.match(line.strip()) or RES_TOTAL.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"noise: not a number: {line.strip()}") from None
        extracted = EXTRACTED_DEVICE.match(match[1])
        if extracted:
            if extracted[1] not in devices:
                raise MeasureError(f"noise: {match[1]} is not a device of the extracted core")
            name = core_group(*devices[extracted[1]])
        else:
            path = match[1].removeprefix("xcore.")
            name = next((group for prefix, group in NOISE_GROUPS.items()
                         if path == prefix or path.startswith(prefix + ".")), "other")
        groups[name] = groups.get(name, 0.0) + value ** 2
    if not groups:
        raise MeasureError("noise: no device totals found")
    return {name: math.sqrt(power) for name, power in groups.items()}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) != 2 or argv[1] not in ("loop", "startup", "noise"):
        print("usage: measure.py loop|startup|noise", file=sys.stderr)
        return 2
    try:
        if argv[1] == "loop":
            freq, fb, inn, pg, ea, current = read_complex(folder / "loop.dat", 5)
            voltage_ratio, current_ratio = loop_ratios(fb, inn, current)
            crossover, margin = loop_margin(freq, double_injection(voltage_ratio, current_ratio))
            _, single = loop_margin(freq, voltage_ratio)
            print(f"crossover_khz = {crossover / 1e3:.4g}")
            print(f"phase_margin_deg = {margin:.4g}")
            print(f"phase_margin_single_deg = {single:.4g}")
            try:
                _, margin_db = gain_margin(freq, double_injection(voltage_ratio, current_ratio))
                print(f"gain_margin_db = {margin_db:.4g}")
            except MeasureError:
                print("measure.py: no -180 degree point in the sweep, so no gain margin", file=sys.stderr)
            print(f"pg_pole_mhz = {pole_3db(freq, pg / ea) / 1e6:.4g}")
        elif argv[1] == "noise":
            path = folder / "noise.txt"
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            cells = folder / "cells.spice"
            netlist = cells.read_text() if cells.is_file() else None
            for name, value in sorted(noise_groups(path.read_text(), netlist).items()):
                print(f"noise_{name}_uv = {value * 1e6:.4g}")
        else:
            time, vout, en = read_wrdata(folder / "startup.dat", 2)
            rising = np.nonzero(en > 0.5 * en.max())[0]
            if len(rising) == 0 or en.max() < 1.0:
                raise MeasureError("startup: enable never rose")
            start = time[rising[0]]
            final = vout[-1]
            if final <= 0:
                raise MeasureError("startup: output ends at or below zero")
            low = rise_time(time, vout, 0.1 * final, start)
            high = rise_time(time, vout, 0.9 * final, start)
            print(f"startup_us = {settle_time(time, vout, start, 0.01) * 1e6:.4g}")
            print(f"dead_us = {low * 1e6:.4g}")
            print(f"slew_us = {(high - low) * 1e6:.4g}")
            print(f"fall_mv = {largest_fall(time, vout, start) * 1e3:.4g}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
