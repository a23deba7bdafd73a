#!/usr/bin/env python3
"""Figures that ngspice's own measures don't give, read from wrdata files in the run folder."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into a (points, 2*columns) array."""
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
    data = np.array(rows)
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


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
    # interpolate log|T| against log f between the two points around unity
    lf = np.log10(freq[k - 1:k + 1])
    lm = np.log10(magnitude[k - 1:k + 1])
    crossover = 10 ** (lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = np.interp(math.log10(crossover), np.log10(freq), phase)
    return crossover, 180.0 + phase_at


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


def settle_time(time, value, start, band):
    """Time after `start` from which `value` stays within `band` (relative) of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("settle: times must rise")
    if start >= time[-1]:
        raise MeasureError("settle: the start lies after the record")
    final = value[-1]
    outside = np.nonzero((np.abs(value - final) > band * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("settle: never settles")
    return time[last + 1] - start


def complex_columns(data, index):
    """Column pair `index` of a complex wrdata table (real and imaginary parts)."""
    return data[:, 2 * index] + 0, data[:, 2 * index + 1]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) != 2 or argv[1] not in ("loop", "startup"):
        print("usage: measure.py loop|startup", file=sys.stderr)
        return 2
    try:
        if argv[1] == "loop":
            # columns: v(fb) v(inn) v(pg) v(ea_out), each as frequency, real, imag
            data = read_complex(folder / "loop.dat", 4)
            freq = data[0]
            fb, inn, pg, ea = data[1:]
            crossover, margin = loop_margin(freq, -fb / inn)
            print(f"crossover_khz = {crossover / 1e3:.4g}")
            print(f"phase_margin_deg = {margin:.4g}")
            print(f"pg_pole_mhz = {pole_3db(freq, pg / ea) / 1e6:.4g}")
        else:
            data = read_wrdata(folder / "startup.dat", 2)
            time, vout, en = data[:, 0], data[:, 1], data[:, 3]
            rising = np.nonzero(en > 0.5 * en.max())[0]
            if len(rising) == 0 or en.max() < 1.0:
                raise MeasureError("startup: enable never rose")
            start = time[rising[0]]
            print(f"startup_us = {settle_time(time, vout, start, 0.01) * 1e6:.4g}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


def read_complex(path, columns):
    """A wrdata file of complex vectors: ngspice writes frequency, real, imaginary for each."""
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
    data = np.array(rows)
    if data.shape[1] != 3 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {3 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return [freq] + vectors


if __name__ == "__main__":
    sys.exit(main(sys.argv))
