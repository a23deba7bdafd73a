#!/usr/bin/env python3
"""Figures that ngspice's own measures don't give, read from wrdata files in the run folder."""
import fnmatch
import math
import os
import re
import sys
import tomllib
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


def step_edges(time, control):
    """Start and end times of each edge of a control that steps between 0 and 1, in order."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    check_record(time, time[0])
    state = np.where(control <= 1e-3, 0, np.where(control >= 1 - 1e-3, 1, -1))
    settled = np.nonzero(state >= 0)[0]
    if len(settled) == 0 or settled[0] != 0:
        raise MeasureError("load step: the control does not start at 0 or 1")
    edges = []
    for before, after in zip(settled[:-1], settled[1:]):
        if state[after] != state[before]:
            edges.append((time[before], time[after], int(state[after])))
    if not edges:
        raise MeasureError("load step: the control never steps")
    return edges


def level(time, value, start, stop):
    """Time-weighted mean of `value` from `start` to `stop`."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"load step: fewer than two samples from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    time, value = time[inside], value[inside]
    return np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])


def edge_windows(time, control, window):
    """Each edge of a stepped control with the span it is held for: (start, end, stop, rising)."""
    edges = step_edges(time, control)
    windows = []
    for k, (start, end, rising) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else time[-1]
        if start - (edges[k - 1][1] if k else time[0]) < window or stop - end < 2 * window:
            raise MeasureError(f"step: the edge at {start * 1e6:.4g} us is held too briefly")
        windows.append((start, end, stop, rising))
    return windows


def step_figures(time, vout, control, window=2e-6, band=0.01):
    """Dip on each rise of load and rise on each release (V), and the settling after each edge (s).

    Edges go in pairs, load on then load off, and each pair is named by its edge time (10us, 1us). Every
    excursion counts from the level held over `window` before its edge, and the settling from the start
    of the edge until VOUT stays within `band` of the level held before the next edge, which it must reach
    within half the time to that edge."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    windows = edge_windows(time, control, window)
    if len(windows) % 2 or any(rising != 1 - k % 2 for k, (*_, rising) in enumerate(windows)):
        raise MeasureError("load step: the load must step up and down in turn, starting up")
    figures = {}
    for k, (start, end, stop, rising) in enumerate(windows):
        before = level(time, vout, start - window, start)
        final = level(time, vout, stop - window, stop)
        inside = (time >= start) & (time <= stop)
        excursion = before - np.min(vout[inside]) if rising else np.max(vout[inside]) - before

        outside = np.nonzero(inside & (np.abs(vout - final) > band * abs(final)))[0]
        settled = time[outside[-1] + 1] if len(outside) else start
        # the level before the next edge counts as final only after a settled second half
        if settled > (start + stop) / 2:
            raise MeasureError(f"load step: VOUT has not settled by {(start + stop) / 2 * 1e6:.4g} us")

        first = windows[k - k % 2]
        name = f"{(first[1] - first[0]) * 1e6:.2g}".replace(".", "p") + "us"
        kind = "dip" if rising else "rise"
        figures[f"{kind}_{name}"] = max(excursion, 0.0)
        figures[f"settle_{kind}_{name}"] = settled - start
    return figures


def line_departures(time, vout, supply, window=2e-6):
    """Largest departure of VOUT either way (V, with its sign) after each edge of the supply, from the
    level held over `window` before that edge."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    supply = np.asarray(supply, dtype=float)
    low, high = supply.min(), supply.max()
    if high - low < 1e-3:
        raise MeasureError("line step: the supply never steps")
    departures = []
    for start, _, stop, _ in edge_windows(time, (supply - low) / (high - low), window):
        before = level(time, vout, start - window, start)
        inside = (time >= start) & (time <= stop)
        offset = vout[inside] - before
        departures.append(offset[np.argmax(np.abs(offset))])
    return departures


# Noise contributions

KIT_PREFIX = "sky130_fd_pr__"

# Blocks of ldo_analog by instance path, and the devices that carry most of the noise
NOISE_BLOCKS = {
    "xcore.xfilt": "filter",
    "xcore.xamp": "amplifier",
    "xcore.xdrive": "drive",
    "xcore.xpass": "pass",
    "xcore.xcout": "output_cap",
    "xbias": "bias",
    "xladder": "ladder",
    "xcmp": "comparator",
}
NOISE_DEVICES = {
    "diode": ["xcore.xdrive.xd"],
    "sink": ["xcore.xdrive.xs"],
    "limiter": ["xcore.xdrive.xl"],
    "sink_enable": ["xcore.xdrive.xe"],
    "pair": ["xcore.xamp.xm1", "xcore.xamp.xm2"],
    "pmos_mirror": ["xcore.xamp.xm3", "xcore.xamp.xm4", "xcore.xamp.xm5", "xcore.xamp.xm6"],
    "nmos_mirror": ["xcore.xamp.xm7", "xcore.xamp.xm8", "xcore.xamp.xd7", "xcore.xamp.xd8"],
    "nbias_diode": ["xbias.xd"],
    "select": ["xladder.xg*s[np]"],
}


class Device:
    def __init__(self, model, nets, length):
        self.model = model
        self.nets = nets
        self.length = length


def spice_lines(text):
    """Lower-case words of each SPICE line, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation without a line")
            lines[-1] += ([words[0][1:]] if len(words[0]) > 1 else []) + words[1:]
        else:
            lines.append(words)
    return lines


def subcircuits(text):
    """Ports and instance lines of each subcircuit in a SPICE text."""
    found = {}
    current = None
    for words in spice_lines(text):
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError("netlist: .subckt without a name")
            current = found[words[1]] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(words)
    return found


def instance(words):
    """Nets, called cell and channel or body length of an instance line."""
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise MeasureError(f"netlist: no cell on {' '.join(words)}")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    try:
        length = float(parameters["l"]) if "l" in parameters else None
    except ValueError:
        length = None
    return positional[:-1], positional[-1], length


def flatten(cells, top):
    """The kit devices under `top` by instance path (xcore.xdrive.xd), nets named as an extraction names them."""
    devices = {}

    def visit(cell, path, ports):
        if cell not in cells:
            raise MeasureError(f"netlist: no subcircuit {cell}")
        for words in cells[cell][1]:
            nets, called, length = instance(words)
            nets = [ports.get(net, "_".join(path + [net])) for net in nets]
            name = ".".join(path + [words[0]])
            if called.startswith(KIT_PREFIX):
                devices[name] = Device(called.removeprefix(KIT_PREFIX), nets, length)
                continue
            formal = cells.get(called, ([], []))[0]
            if called in cells and len(formal) != len(nets):
                raise MeasureError(f"netlist: {name} gives {len(nets)} nets to {called} of {len(formal)} ports")
            visit(called, path + [words[0]], dict(zip(formal, nets)))

    visit(top, [], {})
    return devices


def orientations(count):
    """Terminal orders under which a device is unchanged: drain and source swap, as do a resistor's ends."""
    same = list(range(count))
    if count == 4:
        return [same, [2, 1, 0, 3]]
    if count in (2, 3):
        return [same, [1, 0] + same[2:]]
    return [same]


def match_devices(extracted, schematic):
    """The schematic path of each extracted device, from its model, length and nets.

    A net the schematic does not name (a resistor string's inner node) fits any net, until a device that
    fits exactly one schematic device ties it to that device's net. A device that fits several is named by
    the block they share, and one that fits none by None."""
    named = {net for device in schematic.values() for net in device.nets}
    unnamed = named - {net for device in extracted.values() for net in device.nets}
    by_model = {}
    for path, device in sorted(schematic.items()):
        by_model.setdefault(device.model, []).append((path, device))
    bound = {}
    names = {}
    unresolved = dict(sorted(extracted.items()))
    progress = True
    while progress:
        progress = False
        for name, device in list(unresolved.items()):
            fits = device_fits(device, by_model.get(device.model, []), named, unnamed, bound, True)
            # a piece of a resistor drawn in series sections has its own length
            same_length = bool(fits)
            if not fits:
                fits = device_fits(device, by_model.get(device.model, []), named, unnamed, bound, False)
            paths = sorted({path for path, _ in fits})
            if len(paths) != 1:
                names[name] = common_block(paths)
                continue
            names[name] = paths[0]
            del unresolved[name]
            progress = True
            if same_length and all(wanted == fits[0][1] for _, wanted in fits):
                for net, want in zip(device.nets, fits[0][1]):
                    if net not in named:
                        bound.setdefault(net, want)
    return names


def device_fits(device, candidates, named, unnamed, bound, same_length):
    """Schematic devices that an extracted device fits, each with its nets in the extracted order.

    An extracted net that the schematic does not name fits only a net that the extraction left unnamed."""
    fits = []
    for path, candidate in candidates:
        if len(candidate.nets) != len(device.nets):
            continue
        if same_length and device.length and candidate.length and abs(device.length / candidate.length - 1) > 0.01:
            continue
        for order in orientations(len(device.nets)):
            wanted = [candidate.nets[k] for k in order]
            if all(net == want if net in named else bound.get(net, want) == want and want in unnamed
                   for net, want in zip(device.nets, wanted)):
                fits.append((path, wanted))
    return fits


def common_block(paths):
    """The instance path that holds every one of `paths`, or None."""
    if not paths:
        return None
    parts = [path.split(".")[:-1] for path in paths]
    common = []
    for level in zip(*parts):
        if len(set(level)) != 1:
            break
        common.append(level[0])
    return ".".join(common) or None


MOS_SOURCE = re.compile(r"^m\.(?P<device>\S+)\.m" + KIT_PREFIX + r"\w+(\.(?P<part>\w+))?$")
RESISTOR_SOURCE = re.compile(r"^r\.(?P<device>\S+?)\.(?P<source>x\w+\.r\w+?)(?P<part>_thermal|_1overf)?$")
BENCH_SOURCE = re.compile(r"^(?P<device>\S+?)(?P<part>_thermal|_1overf)?$")


def noise_sources(text):
    """Output noise power of each device of ldo_analog and its thermal part, the bench's, and the total.

    Devices are keyed by their path under xanalog; every noise source outside the macro counts as the bench's."""
    devices = {}
    bench = 0.0
    total = None
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"noise: not a number: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise: not a noise figure: {line.strip()}")
        if name == "onoise_total":
            total = value
            continue
        source = name[len("onoise_total") + 1:]
        mos = MOS_SOURCE.match(source)
        match = mos or RESISTOR_SOURCE.match(source)
        if match and match["device"].startswith("xanalog."):
            key = match["device"].removeprefix("xanalog.")
            power, thermal = devices.get(key, (0.0, 0.0))
            if match["part"] is None:
                power += value ** 2
            elif match["part"] in ("id", "_thermal"):
                thermal += value ** 2
            devices[key] = (power, thermal)
        elif "xanalog" in source:
            raise MeasureError(f"noise: unknown noise source {name}")
        elif (mos or BENCH_SOURCE.match(source))["part"] is None:
            bench += value ** 2
    if total is None:
        raise MeasureError("noise: no onoise_total")
    if not devices:
        raise MeasureError("noise: no device totals found")
    found = bench + sum(power for power, _ in devices.values())
    if abs(math.sqrt(found) / total - 1) > 0.005:
        raise MeasureError(f"noise: the sources add up to {math.sqrt(found) * 1e6:.4g} uV, "
                           f"not the total {total * 1e6:.4g} uV")
    return devices, bench, total


def noise_block(path):
    """The block of a schematic path, by the longest matching instance path."""
    if path is None:
        return "other"
    for prefix in sorted(NOISE_BLOCKS, key=len, reverse=True):
        if path == prefix or path.startswith(prefix + "."):
            return NOISE_BLOCKS[prefix]
    parts = path.split(".")
    return "_".join(parts[:2] if parts[0] == "xcore" and len(parts) > 2 else parts[:1])


def noise_report(text, netlist=None, schematic=None):
    """Output noise (V rms) of each block and main device, and the thermal part of each main device.

    On an extracted netlist (flat ldo_analog, devices x0, x1, ...) every device is named from the
    schematic ldo_analog by match_devices; on a schematic netlist the noise names are the paths."""
    devices, bench, _ = noise_sources(text)
    names = {key: key for key in devices}
    if netlist is not None:
        cells = subcircuits(netlist)
        if "ldo_analog" not in cells:
            raise MeasureError("noise: the netlist holds no ldo_analog")
        flat = all(instance(words)[1].startswith(KIT_PREFIX) for words in cells["ldo_analog"][1])
        if flat:
            if schematic is None:
                raise MeasureError("noise: an extracted netlist needs the schematic to name its devices")
            names = match_devices(flatten(cells, "ldo_analog"), flatten(subcircuits(schematic), "ldo_analog"))
    report = {"bench": (bench, 0.0)} if bench else {}

    def add(name, power, thermal):
        old_power, old_thermal = report.get(name, (0.0, 0.0))
        report[name] = (old_power + power, old_thermal + thermal)

    for key, (power, thermal) in devices.items():
        if key not in names:
            raise MeasureError(f"noise: {key} is not a device of the netlist")
        path = names[key]
        add(noise_block(path), power, thermal)
        for device, patterns in NOISE_DEVICES.items():
            if path is not None and any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
                add("device " + device, power, thermal)
    return {name: (math.sqrt(power), math.sqrt(thermal)) for name, (power, thermal) in report.items()}


def schematic_text(config="signoff/ldo.toml", cell="ldo_analog"):
    """The schematic files of `cell` in a signoff configuration, joined."""
    with open(config, "rb") as file:
        cells = tomllib.load(file).get("cell", [])
    for entry in cells:
        if entry.get("name") == cell:
            files = entry.get("schematic", [])
            files = [files] if isinstance(files, str) else files
            return "\n".join(Path(name).read_text() for name in files)
    raise MeasureError(f"{config}: no cell {cell}")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) != 2 or argv[1] not in ("loop", "startup", "noise", "load_step", "line_step"):
        print("usage: measure.py loop|startup|noise|load_step|line_step", file=sys.stderr)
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
            report = noise_report(path.read_text(), netlist, schematic_text() if netlist else None)
            for name, (value, _) in sorted(report.items()):
                if not name.startswith("device "):
                    print(f"noise_{name}_uv = {value * 1e6:.4g}")
            for device in NOISE_DEVICES:
                if "device " + device in report:
                    value, thermal = report["device " + device]
                    print(f"noise_{device}_uv = {value * 1e6:.4g}")
                    print(f"noise_{device}_thermal_uv = {thermal * 1e6:.4g}")
        elif argv[1] == "line_step":
            time, vout, supply = read_wrdata(folder / "line_step.dat", 2)
            departures = line_departures(time, vout, supply)
            for number, departure in enumerate(departures, 1):
                print(f"line_edge{number}_mv = {departure * 1e3:.4g}")
            print(f"line_step_mv = {max(abs(departure) for departure in departures) * 1e3:.4g}")
        elif argv[1] == "load_step":
            time, vout, control = read_wrdata(folder / "load_step.dat", 2)
            for name, value in step_figures(time, vout, control).items():
                if name.startswith("settle"):
                    print(f"{name}_us = {value * 1e6:.4g}")
                else:
                    print(f"{name}_mv = {value * 1e3:.4g}")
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
