import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "measure.py"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


# Reference responses

def sweep(start, stop, per_decade=10):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def two_pole(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def two_pole_crossover(a0, p1, p2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    return crossover, margin


def delayed_exponential(time, t0, tau, final):
    return np.where(time > t0, final * (1 - np.exp(-(time - t0) / tau)), 0.0)


# wrdata writers, in the layout ngspice 45 uses

def ngspice_row(values):
    return "".join(f"{value: .8e} " for value in values)


def write_complex(path, freq, vectors):
    with open(path, "w") as file:
        for k, f in enumerate(freq):
            row = []
            for vector in vectors:
                row += [f, vector[k].real, vector[k].imag]
            file.write(ngspice_row(row) + "\n")


def write_real(path, time, vectors):
    with open(path, "w") as file:
        for k, t in enumerate(time):
            row = []
            for vector in vectors:
                row += [t, vector[k]]
            file.write(ngspice_row(row) + "\n")


def source_to_load(freq, resistance=29e3, capacitance=1e-12, zero=20e6):
    # ladder resistance at FB with its feed-forward capacitor, against the pair's gate capacitance at INN
    return resistance / (1 + 1j * freq / zero) * 2j * math.pi * freq * capacitance


def injection_vectors(gain, ratio):
    """fb, inn and i(vinj) of the two sweeps for a loop of gain T with source-to-load ratio Zs/Zl.

    The ladder side is a Thevenin source -A v(inn) behind Zs, the amplifier side a load Zl, and
    T = A Zl/(Zs + Zl). The first sweep puts 1 V between fb and inn, the second 1 A into fb."""
    open_gain = gain * (1 + ratio)
    inn = -1 / (1 + open_gain + ratio)
    fb = 1 + inn
    current = ratio / (1 + open_gain + ratio)
    return fb, inn, current


def loop_vectors(freq, a0=1000, p1=1e3, p2=1e6, pg_pole=3e6):
    fb, inn, current = injection_vectors(two_pole(freq, a0, p1, p2), source_to_load(freq))
    ea_out = 0.5 * np.exp(-1j * freq / 1e7)
    pg = ea_out / (1 + 1j * freq / pg_pole)
    return [fb, inn, pg, ea_out, current]


def fine_margin(freq, gain):
    # reference margin from a dense sweep, without loop_margin's interpolation
    k = np.nonzero(np.abs(gain) <= 1)[0][0]
    return freq[k], 180 + math.degrees(np.unwrap(np.angle(gain))[k])


def startup_vectors(time, enable_at=10e-6, delay=20e-6, tau=10e-6, final=1.2):
    en = np.where(time >= enable_at, 1.8, 0.0)
    vout = delayed_exponential(time, enable_at + delay, tau, final)
    return [vout, en]


def run(folder, bench):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), bench], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


# Loop gain

@pytest.mark.parametrize("per_decade", [10, 50])
def test_loop_margin_two_pole(per_decade):
    freq = sweep(1, 100e6, per_decade)
    crossover, margin = measure.loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    expected_crossover, expected_margin = two_pole_crossover(1000, 1e3, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_loop_margin_low_margin():
    freq = sweep(1, 100e6)
    crossover, margin = measure.loop_margin(freq, two_pole(freq, 1e4, 100, 50e3))
    expected_crossover, expected_margin = two_pole_crossover(1e4, 100, 50e3)
    assert expected_margin < 20
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=1.0)


@pytest.mark.parametrize("gain, expected", [(4.0, 20 * math.log10(2.0)), (2.0, 20 * math.log10(4.0))])
def test_gain_margin_three_equal_poles(gain, expected):
    # K / (1 + s/p)^3 reaches -180 degrees at p sqrt(3), where |T| = K / 8
    freq = sweep(1e2, 1e8, 200)
    loop = gain / (1 + 1j * freq / 1e5) ** 3
    at, margin = measure.gain_margin(freq, loop)
    assert at == pytest.approx(1e5 * math.sqrt(3), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.02)


def test_gain_margin_two_poles_never_reach_180():
    freq = sweep(1e2, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(freq, two_pole(freq, 1000, 1e3, 1e6))


def test_loop_margin_positive_feedback():
    freq = sweep(1, 100e6)
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.loop_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))


def test_loop_margin_no_crossover():
    freq = sweep(1, 100e3)
    with pytest.raises(measure.MeasureError, match="no crossover"):
        measure.loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))


def test_loop_margin_no_gain():
    freq = sweep(1, 100e6)
    with pytest.raises(measure.MeasureError, match="no gain"):
        measure.loop_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


def test_loop_margin_falling_frequencies():
    freq = sweep(1, 100e6)[::-1]
    with pytest.raises(measure.MeasureError, match="must rise"):
        measure.loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))


# Double injection

def test_injection_vectors_obey_the_circuit():
    # Kirchhoff's laws of the split node, with Zl taken as 1 Ohm so that Zs is the ratio
    freq = sweep(1e3, 1e8)
    gain = two_pole(freq, 1000, 2e3, 2e6)
    ratio = source_to_load(freq)
    fb, inn, current = injection_vectors(gain, ratio)
    open_gain = gain * (1 + ratio)
    assert np.allclose(fb - inn, 1)
    assert np.allclose(fb, -open_gain * inn - ratio * inn)

    # second sweep: the node sits at i(vinj) Zl, and i(vinj) - 1 leaves the ladder
    assert np.allclose(current, -open_gain * current - ratio * (current - 1))


@pytest.mark.parametrize("ratio", [0.3 + 0.2j, 5 - 1j, 1e-4j])
def test_double_injection_recovers_the_gain(ratio):
    freq = sweep(1, 100e6)
    gain = two_pole(freq, 1000, 2e3, 2e6)
    fb, inn, current = injection_vectors(gain, ratio)
    voltage_ratio, current_ratio = measure.loop_ratios(fb, inn, current)
    assert np.allclose(voltage_ratio, gain * (1 + ratio) + ratio, rtol=1e-9)
    assert np.allclose(current_ratio, gain * (1 + 1 / ratio) + 1 / ratio, rtol=1e-9)
    assert np.allclose(measure.double_injection(voltage_ratio, current_ratio), gain, rtol=1e-9)


def test_double_injection_is_symmetric():
    # swapping the voltage and current ratios leaves T unchanged, swapping a sign does not
    tv, ti = 120 - 30j, 4 + 2j
    assert measure.double_injection(tv, ti) == pytest.approx(measure.double_injection(ti, tv))
    assert measure.double_injection(tv, -ti) != pytest.approx(measure.double_injection(tv, ti), rel=0.1)


def test_ideal_point_gives_both_ratios_as_gain():
    # a source impedance far below the load makes Tv = T, and far above it makes Ti = T
    freq = sweep(1, 100e6)
    gain = two_pole(freq, 1000, 1e3, 1e6)
    voltage_ratio, _ = measure.loop_ratios(*injection_vectors(gain, 1e-9))
    _, current_ratio = measure.loop_ratios(*injection_vectors(gain, 1e9))
    assert np.allclose(voltage_ratio, gain, rtol=1e-6)
    assert np.allclose(current_ratio, gain, rtol=1e-6)


def test_double_injection_margin_against_single():
    # 29 kOhm against 1 pF is a ratio near j0.36 at 2 MHz, so the single injection reads some 13 degrees high
    freq = sweep(1, 100e6, 40)
    dense = sweep(1e5, 1e8, 20000)
    a0, p1, p2 = 1000, 2e3, 2e6
    expected_crossover, expected_margin = two_pole_crossover(a0, p1, p2)
    _, expected_single = fine_margin(dense, two_pole(dense, a0, p1, p2) * (1 + source_to_load(dense))
                                     + source_to_load(dense))
    assert expected_single - expected_margin > 3

    voltage_ratio, current_ratio = measure.loop_ratios(*injection_vectors(two_pole(freq, a0, p1, p2),
                                                                          source_to_load(freq)))
    crossover, margin = measure.loop_margin(freq, measure.double_injection(voltage_ratio, current_ratio))
    _, single = measure.loop_margin(freq, voltage_ratio)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert single == pytest.approx(expected_single, abs=0.2)


def test_loop_ratios_without_current_fail():
    with pytest.raises(measure.MeasureError, match="divides by zero"):
        measure.loop_ratios(np.ones(3), -np.ones(3) * 1e-3, np.array([1e-3, 0, 1e-3]))


def test_double_injection_singular_fails():
    with pytest.raises(measure.MeasureError, match="is zero"):
        measure.double_injection(np.array([3.0, -1.0]), np.array([3.0, -1.0]))


# Pole

@pytest.mark.parametrize("corner", [1e3, 2.5e6])
def test_pole_3db_one_pole(corner):
    freq = sweep(1, 1e9)
    response = 3.0 / (1 + 1j * freq / corner)
    assert measure.pole_3db(freq, response) == pytest.approx(corner, rel=0.02)


def test_pole_3db_out_of_sweep():
    freq = sweep(1, 1e6)
    with pytest.raises(measure.MeasureError, match="-3 dB"):
        measure.pole_3db(freq, 1 / (1 + 1j * freq / 1e8))


# Settling and rise

def test_settle_time_exponential():
    tau = 10e-6
    time = np.linspace(0, 300e-6, 30001)
    value = delayed_exponential(time, 0, tau, 1.2)
    settled = measure.settle_time(time, value, 0, 0.01)
    assert settled == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_counts_from_start():
    tau = 10e-6
    time = np.linspace(0, 300e-6, 30001)
    value = delayed_exponential(time, 50e-6, tau, 1.2)
    settled = measure.settle_time(time, value, 20e-6, 0.01)
    assert settled == pytest.approx(30e-6 + tau * math.log(100), rel=0.01)


def test_settle_time_overshoot():
    # ramp to 10% above final, then decay back, so the band is first entered on the way up
    peak_at, tau = 10e-6, 5e-6
    time = np.linspace(0, 200e-6, 20001)
    value = np.where(time < peak_at, 1.1 * time / peak_at,
                     1 + 0.1 * np.exp(-(time - peak_at) / tau))
    settled = measure.settle_time(time, value, 0, 0.01)
    assert settled == pytest.approx(peak_at + tau * math.log(10), rel=0.01)


def test_settle_time_ringing():
    # envelope 0.5 exp(-t/tau) crosses 1% at tau ln 50, the last excursion lies just before it
    tau, period = 20e-6, 4e-6
    time = np.linspace(0, 1e-3, 100001)
    value = 1 - 0.5 * np.exp(-time / tau) * np.cos(2 * math.pi * time / period)
    settled = measure.settle_time(time, value, 0, 0.01)
    envelope = tau * math.log(50)
    assert envelope - period / 2 <= settled <= envelope


def test_settle_time_never_settles():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 + 0.1 * np.sin(2 * math.pi * time / 7e-6)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.settle_time(time, value, 0, 0.01)


def test_settle_time_record_too_short():
    tau = 10e-6
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.settle_time(time, delayed_exponential(time, 0, tau, 1.2), 0, 0.01)


def test_settle_time_start_after_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="after the record"):
        measure.settle_time(time, np.ones_like(time), 20e-6, 0.01)


def test_rise_time_exponential():
    tau = 10e-6
    time = np.linspace(0, 300e-6, 3001)
    value = delayed_exponential(time, 30e-6, tau, 1.0)
    low = measure.rise_time(time, value, 0.1, 10e-6)
    high = measure.rise_time(time, value, 0.9, 10e-6)
    assert low == pytest.approx(20e-6 + tau * math.log(10 / 9), rel=0.001)
    assert high - low == pytest.approx(tau * math.log(9), rel=0.001)


def test_rise_time_already_high():
    time = np.linspace(0, 10e-6, 101)
    assert measure.rise_time(time, np.ones_like(time), 0.5, 2e-6) == 0.0


def test_rise_time_never_reached():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.rise_time(time, 0.2 * np.ones_like(time), 0.5, 0)


def test_largest_fall_monotonic_rise():
    time = np.linspace(0, 100e-6, 1001)
    value = delayed_exponential(time, 10e-6, 10e-6, 1.4)
    assert measure.largest_fall(time, value, 10e-6) == 0.0


def test_largest_fall_dip_after_a_jump():
    # 0.9 V within 1 us, back to 0.6 V, then the rise to 1.4 V: the fall is 0.3 V
    time = np.linspace(0, 100e-6, 10001)
    value = np.interp(time, [0, 1e-6, 8e-6, 60e-6, 100e-6], [0, 0.9, 0.6, 1.4, 1.4])
    assert measure.largest_fall(time, value, 0) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_largest_fall_takes_the_deeper_of_two_dips(first, second):
    time = np.linspace(0, 100e-6, 10001)
    value = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 100e-6],
                      [0, 1.0, 1.0 - first, 1.2, 1.2 - second, 1.4, 1.4])
    assert measure.largest_fall(time, value, 0) == pytest.approx(max(first, second), abs=1e-9)


def test_largest_fall_ignores_before_start():
    time = np.linspace(0, 100e-6, 10001)
    value = np.interp(time, [0, 5e-6, 10e-6, 60e-6, 100e-6], [0, 0.8, 0.0, 1.4, 1.4])
    assert measure.largest_fall(time, value, 10e-6) == 0.0


def test_largest_fall_start_after_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="after the record"):
        measure.largest_fall(time, np.ones_like(time), 20e-6)


# Command line

def test_cli_loop(tmp_path):
    freq = sweep(1, 100e6, 40)
    a0, p1, p2 = 1000, 2e3, 2e6
    write_complex(tmp_path / "loop.dat", freq, loop_vectors(freq, a0, p1, p2))
    result, figures = run(tmp_path, "loop")
    assert result.returncode == 0, result.stderr
    expected_crossover, expected_margin = two_pole_crossover(a0, p1, p2)
    assert figures["crossover_khz"] == pytest.approx(expected_crossover / 1e3, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.2)
    assert figures["phase_margin_single_deg"] - figures["phase_margin_deg"] > 3
    assert figures["pg_pole_mhz"] == pytest.approx(3.0, rel=0.02)


def test_cli_loop_current_column_missing(tmp_path):
    # a file from the single-injection bench has one vector less
    freq = sweep(1, 100e6)
    write_complex(tmp_path / "loop.dat", freq, loop_vectors(freq)[:4])
    result, _ = run(tmp_path, "loop")
    assert result.returncode == 1
    assert "columns, expected 15" in result.stderr


def test_cli_startup(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    write_real(tmp_path / "startup.dat", time, startup_vectors(time))
    result, figures = run(tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    tau = 10e-6
    assert figures["startup_us"] == pytest.approx(20 + 1e6 * tau * math.log(100), rel=0.01)
    assert figures["fall_mv"] == 0.0
    assert figures["dead_us"] == pytest.approx(20 + 1e6 * tau * math.log(10 / 9), rel=0.01)
    assert figures["slew_us"] == pytest.approx(1e6 * tau * math.log(9), rel=0.01)


def test_cli_startup_without_enable(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    vout, en = startup_vectors(time)
    write_real(tmp_path / "startup.dat", time, [vout, 0 * en])
    result, _ = run(tmp_path, "startup")
    assert result.returncode == 1
    assert "enable never rose" in result.stderr


@pytest.mark.parametrize("bench", ["loop", "startup"])
def test_cli_missing_file(tmp_path, bench):
    result, _ = run(tmp_path, bench)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_cli_garbled_line(tmp_path):
    freq = sweep(1, 100e6)
    write_complex(tmp_path / "loop.dat", freq, loop_vectors(freq))
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[20] = lines[20].replace("e+", "x+", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path, "loop")
    assert result.returncode == 1
    assert "loop.dat:21: not a number row" in result.stderr


@pytest.mark.parametrize("vectors", [3, 6])
def test_cli_wrong_column_count(tmp_path, vectors):
    freq = sweep(1, 100e6)
    write_complex(tmp_path / "loop.dat", freq, (loop_vectors(freq) * 2)[:vectors])
    result, _ = run(tmp_path, "loop")
    assert result.returncode == 1
    assert "columns, expected 15" in result.stderr


def test_cli_short_row(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    write_real(tmp_path / "startup.dat", time, startup_vectors(time))
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path, "startup")
    assert result.returncode == 1
    assert "row 101 has 3 columns" in result.stderr


def test_cli_shifted_scale(tmp_path):
    # the current sweep's frequencies must be those of the voltage sweep
    freq = sweep(1, 100e6)
    write_complex(tmp_path / "loop.dat", freq, loop_vectors(freq))
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    words = lines[30].split()
    words[12] = f"{float(words[12]) * 1.01:.8e}"
    lines[30] = " ".join(words)
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path, "loop")
    assert result.returncode == 1
    assert "scale column of vector 5" in result.stderr


def test_cli_empty_file(tmp_path):
    (tmp_path / "loop.dat").write_text("\n")
    result, _ = run(tmp_path, "loop")
    assert result.returncode == 1
    assert "empty" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["ripple"], ["loop", "startup"]])
def test_cli_usage(tmp_path, arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)] + arguments, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr


# Load and line steps

def stepped_record(edges, levels, excursions, tau=2e-6, stop=205e-6, step=20e-9):
    """Time, VOUT and control of a stepped load: each edge (start, duration, up) moves VOUT by its
    excursion at the end of the edge and back to the next level with time constant tau."""
    time = np.arange(0, stop + step / 2, step)
    control = np.zeros_like(time)
    vout = np.full_like(time, levels[0])
    for (start, duration, up), level, excursion in zip(edges, levels[1:], excursions):
        ramp = np.clip((time - start) / duration, 0, 1)
        control = np.where(time >= start, ramp if up else 1 - ramp, control)
        after = time >= start + duration
        during = (time >= start) & ~after
        previous = vout[np.argmax(time >= start) - 1]
        peak = previous + excursion
        vout = np.where(during, previous + (peak - previous) * ramp, vout)
        vout = np.where(after, level + (peak - level) * np.exp(-(time - start - duration) / tau), vout)
    return time, vout, control


STEP_EDGES = [(5e-6, 10e-6, True), (55e-6, 10e-6, False), (105e-6, 1e-6, True), (145e-6, 1e-6, False)]
STEP_LEVELS = [1.400, 1.396, 1.400, 1.396, 1.400]


def test_step_figures_known_answer():
    excursions = [-0.100, 0.080, -0.300, 0.200]
    time, vout, control = stepped_record(STEP_EDGES, STEP_LEVELS, excursions)
    figures = measure.step_figures(time, vout, control)
    assert figures["dip_10us"] == pytest.approx(0.100, abs=1e-4)
    assert figures["rise_10us"] == pytest.approx(0.080, abs=1e-4)
    assert figures["dip_1us"] == pytest.approx(0.300, abs=1e-4)
    assert figures["rise_1us"] == pytest.approx(0.200, abs=1e-4)

    # within 1% of the new level once the excursion past it has decayed to 1% of that level
    kinds = ["dip_10us", "rise_10us", "dip_1us", "rise_1us"]
    for k, (kind, (_, duration, _), excursion) in enumerate(zip(kinds, STEP_EDGES, excursions)):
        before, after = STEP_LEVELS[k], STEP_LEVELS[k + 1]
        expected = duration + 2e-6 * math.log(abs(before + excursion - after) / (0.01 * after))
        assert figures["settle_" + kind] == pytest.approx(expected, abs=0.05e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_step_figures_take_the_deeper_of_two_dips(first, second):
    # a second dip 5 us after the edge ends, either deeper or shallower than the first
    time, vout, control = stepped_record(STEP_EDGES, STEP_LEVELS, [-first, 0.05, -0.1, 0.05])
    vout = np.where((time > 20e-6) & (time < 21e-6), 1.4 - second, vout)
    figures = measure.step_figures(time, vout, control)
    assert figures["dip_10us"] == pytest.approx(max(first, second), abs=1e-4)


def test_step_figures_never_settle():
    time, vout, control = stepped_record(STEP_EDGES, STEP_LEVELS, [-0.1, 0.08, -0.3, 0.2], tau=30e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.step_figures(time, vout, control)


def test_step_figures_release_first_fails():
    edges = [(5e-6, 10e-6, True), (55e-6, 10e-6, False)]
    time, vout, control = stepped_record(edges, [1.4, 1.396, 1.4], [-0.1, 0.08], stop=100e-6)
    with pytest.raises(measure.MeasureError, match="up and down in turn"):
        measure.step_figures(time, 1 - control * 0 + vout - 1, 1 - control)


def test_step_edges_without_a_step_fail():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError, match="never steps"):
        measure.step_edges(time, np.zeros_like(time))


@pytest.mark.parametrize("rise, fall", [(0.020, -0.008), (0.008, -0.020)])
def test_line_departures_both_edges(rise, fall):
    edges = [(5e-6, 1e-6, True), (56e-6, 1e-6, False)]
    time, vout, supply = stepped_record(edges, [1.4, 1.4003, 1.4], [rise, fall], stop=107e-6)
    departures = measure.line_departures(time, vout, 1.71 + 0.27 * supply)
    assert departures == pytest.approx([rise, fall], abs=1e-4)


def test_line_departures_flat_supply_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError, match="never steps"):
        measure.line_departures(time, np.full_like(time, 1.4), np.full_like(time, 1.71))


def test_cli_load_step(tmp_path):
    time, vout, control = stepped_record(STEP_EDGES, STEP_LEVELS, [-0.1, 0.08, -0.3, 0.2])
    write_real(tmp_path / "load_step.dat", time, [vout, control])
    result, figures = run(tmp_path, "load_step")
    assert result.returncode == 0, result.stderr
    assert figures["dip_10us_mv"] == pytest.approx(100, abs=0.1)
    assert figures["rise_1us_mv"] == pytest.approx(200, abs=0.1)
    assert figures["settle_dip_1us_us"] == pytest.approx(1 + 2 * math.log(0.304 / 0.01396), abs=0.05)


def test_cli_line_step(tmp_path):
    edges = [(5e-6, 1e-6, True), (56e-6, 1e-6, False)]
    time, vout, supply = stepped_record(edges, [1.4, 1.4003, 1.4], [0.012, -0.021], stop=107e-6)
    write_real(tmp_path / "line_step.dat", time, [vout, 1.71 + 0.27 * supply])
    result, figures = run(tmp_path, "line_step")
    assert result.returncode == 0, result.stderr
    assert figures["line_edge1_mv"] == pytest.approx(12, abs=0.1)
    assert figures["line_edge2_mv"] == pytest.approx(-21, abs=0.1)
    assert figures["line_step_mv"] == pytest.approx(21, abs=0.1)


@pytest.mark.parametrize("bench", ["load_step", "line_step"])
def test_cli_step_missing_file(tmp_path, bench):
    result, _ = run(tmp_path, bench)
    assert result.returncode == 1
    assert "no such file" in result.stderr


# Noise by block and main device

NOISE_SCHEMATIC = """* cut-down macro
.subckt ldo_gate_drive VIN VSS EA_OUT PG NBIAS
XD PG PG VIN VIN sky130_fd_pr__pfet_01v8 W=22.5 L=0.35
XS PG EA_OUT limit VSS sky130_fd_pr__nfet_01v8 W=16 L=4
XE limit NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
.ends
.subckt ldo_error_amp VSS INP INN OUT NBIAS
XM1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2
XM2 OUT INN tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2
XT1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XT2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
.ends
.subckt ldo_pass VIN PG VOUT
XP VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 W=22.5 L=0.35 mult=200 m=200
.ends
.subckt ldo_core VIN VSS VOUT NBIAS INN
Xamp VSS VREF INN EA_OUT NBIAS ldo_error_amp
Xdrive VIN VSS EA_OUT PG NBIAS ldo_gate_drive
Xpass VIN PG VOUT ldo_pass
.ends
.subckt ldo_bias VSS NBIAS LIM
XD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XR1 NBIAS r1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR3 r2 LIM
+ VSS sky130_fd_pr__res_high_po_0p35 l=100
.ends
.subckt ldo_analog VIN VSS VOUT INN
Xbias VSS NBIAS LIM ldo_bias
Xcore VIN VSS VOUT NBIAS INN ldo_core
.ends
"""

# one device a finger or unit, renumbered, some drawn source first, the resistor string's inner nets unnamed
NOISE_EXTRACTED = [
    "X0 xcore_pg xcore_pg VIN VIN sky130_fd_pr__pfet_01v8 w=22.5 l=0.35",
    "X1 xcore_xdrive_limit xcore_ea_out xcore_pg VSS sky130_fd_pr__nfet_01v8 w=8 l=4",
    "X2 xcore_pg xcore_ea_out xcore_xdrive_limit VSS sky130_fd_pr__nfet_01v8 w=8 l=4",
    "X3 xcore_xamp_d1 xcore_vref xcore_xamp_tail VSS sky130_fd_pr__nfet_01v8 w=80 l=2",
    "X4 xcore_xamp_tail INN xcore_ea_out VSS sky130_fd_pr__nfet_01v8 w=80 l=2",
    "X5 xcore_xamp_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2",
    "X6 net_7 nbias VSS sky130_fd_pr__res_high_po_0p35 l=100",
    "X7 net_7 net_9 VSS sky130_fd_pr__res_high_po_0p35 l=100",
    "X8 lim net_9 VSS sky130_fd_pr__res_high_po_0p35 l=100",
    "X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2",
    "X10 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2",
    "X11 VOUT xcore_pg VIN VIN sky130_fd_pr__pfet_01v8 w=22.5 l=0.35",
    "X12 xcore_xdrive_limit nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
]
NOISE_EXPECTED_NAMES = {
    "x0": "xcore.xdrive.xd", "x1": "xcore.xdrive.xs", "x2": "xcore.xdrive.xs", "x3": "xcore.xamp.xm1",
    "x4": "xcore.xamp.xm2", "x5": "xcore.xamp", "x6": "xbias.xr1", "x7": "xbias.xr2", "x8": "xbias.xr3",
    "x9": None, "x10": "xbias.xd", "x11": "xcore.xpass.xp", "x12": "xcore.xdrive.xe",
}
# each device's total and thermal part (uV)
NOISE_VALUES = {"x0": (30, 24), "x1": (12, 9), "x2": (9, 7), "x3": (8, 6), "x4": (6, 4), "x5": (3, 2),
                "x6": (2, 2), "x7": (2, 2), "x8": (1, 1), "x9": (0, 0), "x10": (10, 7), "x11": (2, 1),
                "x12": (7, 6)}
BENCH_NOISE = {"rsup": 0.5, "r.xcode.rhalf": 0.2}


def extracted_netlist(lines):
    return ".subckt ldo_analog VIN VSS VOUT INN\n" + "\n".join(lines) + "\n.ends\n"


def noise_text(values=NOISE_VALUES, names=None):
    """Noise lines as ngspice prints them, for devices under xanalog named by key or by names[key]."""
    lines = []
    power = sum(value ** 2 for value in BENCH_NOISE.values())
    for key, (total, thermal) in values.items():
        device = (names or {}).get(key, key)
        power += total ** 2
        if key in ("x6", "x7", "x8"):
            # a kit resistor gives its body and head, each with its thermal part
            for source, share in (("rbody", 0.8), ("rhead", 0.6)):
                lines.append(f"onoise_total_r.xanalog.{device}.x0.{source} = {total * share * 1e-6:.10e}")
                lines.append(f"onoise_total_r.xanalog.{device}.x0.{source}_thermal = {thermal * share * 1e-6:.10e}")
                lines.append(f"onoise_total_r.xanalog.{device}.x0.{source}_1overf = 0.0000000000e+00")
            continue
        model = "pfet_01v8" if key in ("x0", "x11") else "nfet_01v8"
        lines.append(f"onoise_total.m.xanalog.{device}.msky130_fd_pr__{model} = {total * 1e-6:.10e}")
        lines.append(f"onoise_total.m.xanalog.{device}.msky130_fd_pr__{model}.id = {thermal * 1e-6:.10e}")
        flicker = math.sqrt(max(total ** 2 - thermal ** 2, 0))
        lines.append(f"onoise_total.m.xanalog.{device}.msky130_fd_pr__{model}.1overf = {flicker * 1e-6:.10e}")
    lines.append(f"onoise_total_rsup = {BENCH_NOISE['rsup'] * 1e-6:.10e}")
    lines.append(f"onoise_total_rsup_thermal = {BENCH_NOISE['rsup'] * 1e-6:.10e}")
    lines.append(f"onoise_total_r.xcode.rhalf = {BENCH_NOISE['r.xcode.rhalf'] * 1e-6:.10e}")
    lines.append(f"onoise_total = {math.sqrt(power) * 1e-6:.10e}")
    return "\n".join(lines) + "\n"


def rms(*values):
    return math.sqrt(sum(value ** 2 for value in values)) * 1e-6


def test_match_devices_known_answer():
    extracted = measure.flatten(measure.subcircuits(extracted_netlist(NOISE_EXTRACTED)), "ldo_analog")
    schematic = measure.flatten(measure.subcircuits(NOISE_SCHEMATIC), "ldo_analog")
    assert measure.match_devices(extracted, schematic) == NOISE_EXPECTED_NAMES


def test_match_devices_in_reverse_order():
    # the resistor string resolves from either end whatever order the lines come in
    extracted = measure.flatten(measure.subcircuits(extracted_netlist(NOISE_EXTRACTED[::-1])), "ldo_analog")
    schematic = measure.flatten(measure.subcircuits(NOISE_SCHEMATIC), "ldo_analog")
    assert measure.match_devices(extracted, schematic) == NOISE_EXPECTED_NAMES


def test_noise_report_extracted_known_answer():
    report = measure.noise_report(noise_text(), extracted_netlist(NOISE_EXTRACTED), NOISE_SCHEMATIC)
    assert report["device diode"] == pytest.approx((rms(30), rms(24)), rel=1e-6)
    assert report["device sink"] == pytest.approx((rms(12, 9), rms(9, 7)), rel=1e-6)
    assert report["device pair"] == pytest.approx((rms(8, 6), rms(6, 4)), rel=1e-6)
    assert report["device sink_enable"] == pytest.approx((rms(7), rms(6)), rel=1e-6)
    assert report["device nbias_diode"] == pytest.approx((rms(10), rms(7)), rel=1e-6)
    assert report["drive"][0] == pytest.approx(rms(30, 12, 9, 7), rel=1e-6)
    assert report["amplifier"][0] == pytest.approx(rms(8, 6, 3), rel=1e-6)
    assert report["bias"][0] == pytest.approx(rms(10, 2, 2, 1), rel=1e-6)
    assert report["pass"][0] == pytest.approx(rms(2), rel=1e-6)
    assert report["bench"][0] == pytest.approx(rms(0.5, 0.2), rel=1e-6)
    assert report["other"][0] == 0


def test_noise_report_schematic_uses_the_paths():
    names = {key: path for key, path in NOISE_EXPECTED_NAMES.items() if path and key not in ("x2", "x5")}
    values = {key: value for key, value in NOISE_VALUES.items() if key in names}
    report = measure.noise_report(noise_text(values, names), NOISE_SCHEMATIC)
    assert report["device sink"] == pytest.approx((rms(12), rms(9)), rel=1e-6)
    assert report["device diode"] == pytest.approx((rms(30), rms(24)), rel=1e-6)
    assert report["bias"][0] == pytest.approx(rms(10, 2, 2, 1), rel=1e-6)


def test_noise_report_extracted_without_schematic_fails():
    with pytest.raises(measure.MeasureError, match="needs the schematic"):
        measure.noise_report(noise_text(), extracted_netlist(NOISE_EXTRACTED))


def test_noise_report_device_missing_from_netlist_fails():
    with pytest.raises(measure.MeasureError, match="not a device"):
        measure.noise_report(noise_text(), extracted_netlist(NOISE_EXTRACTED[:-1]), NOISE_SCHEMATIC)


def test_noise_sources_garbled_value_fails():
    text = noise_text().replace("e-05\n", "e-05x\n", 1)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.noise_sources(text)


def test_noise_sources_missing_line_fails():
    # a source the parser does not count leaves the sum short of the total
    lines = noise_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("onoise_total.m.xanalog.x0.msky130_fd_pr__pfet_01v8 "))
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_sources(text)


def test_noise_sources_unknown_form_fails():
    with pytest.raises(measure.MeasureError, match="unknown noise source"):
        measure.noise_sources(noise_text() + "onoise_total_d.xanalog.x40 = 1e-6\n")


def test_noise_sources_without_total_fails():
    lines = [line for line in noise_text().splitlines() if not line.startswith("onoise_total =")]
    with pytest.raises(measure.MeasureError, match="no onoise_total"):
        measure.noise_sources("\n".join(lines))


def test_netlist_without_macro_fails():
    with pytest.raises(measure.MeasureError, match="no ldo_analog"):
        measure.noise_report(noise_text(), ".subckt other A\n.ends\n", NOISE_SCHEMATIC)


def test_schematic_text_reads_the_configuration(tmp_path):
    (tmp_path / "a.spice").write_text("* a\n")
    (tmp_path / "b.spice").write_text("* b\n")
    config = tmp_path / "config.toml"
    config.write_text(f'[[cell]]\nname = "ldo_core"\nschematic = "x"\n\n[[cell]]\nname = "ldo_analog"\n'
                      f'schematic = ["{tmp_path}/a.spice", "{tmp_path}/b.spice"]\n')
    assert measure.schematic_text(config) == "* a\n\n* b\n"
    with pytest.raises(measure.MeasureError, match="no cell"):
        measure.schematic_text(config, "ldo_top")


def test_noise_cli_on_a_schematic_run(tmp_path):
    names = {key: path for key, path in NOISE_EXPECTED_NAMES.items() if path and key not in ("x2", "x5")}
    values = {key: value for key, value in NOISE_VALUES.items() if key in names}
    (tmp_path / "noise.txt").write_text(noise_text(values, names))
    (tmp_path / "cells.spice").write_text(NOISE_SCHEMATIC)
    result, figures = run(tmp_path, "noise")
    assert result.returncode == 0, result.stderr
    assert figures["noise_diode_uv"] == pytest.approx(30, rel=1e-3)
    assert figures["noise_diode_thermal_uv"] == pytest.approx(24, rel=1e-3)
    assert figures["noise_drive_uv"] == pytest.approx(rms(30, 12, 7) * 1e6, rel=1e-3)


def test_noise_cli_missing_file(tmp_path):
    result, _ = run(tmp_path, "noise")
    assert result.returncode == 1
    assert "no such file" in result.stderr
