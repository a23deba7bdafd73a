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


# noise groups

NOISE_TEXT = """onoise_total = 1e-5
onoise_total.m.xanalog.xdrive.xd.msky130_fd_pr__pfet_01v8 = 3e-6
onoise_total.m.xanalog.xdrive.xd.msky130_fd_pr__pfet_01v8.id = 2.9e-6
onoise_total.m.xanalog.xdrive.xs.msky130_fd_pr__nfet_01v8 = 1e-6
onoise_total.m.xanalog.xamp.xm1.msky130_fd_pr__nfet_01v8 = 4e-6
onoise_total.m.xanalog.xcore.xamp.xm2.msky130_fd_pr__nfet_01v8 = 3e-6
onoise_total_r.xanalog.xladder.xrb1.x0.rbody = 2e-6
onoise_total_r.xanalog.xladder.xrb1.x0.rbody_thermal = 2e-6
"""


def test_noise_groups_add_power_and_skip_generators():
    groups = measure.noise_groups(NOISE_TEXT)
    assert groups["amplifier"] == pytest.approx(5e-6, rel=1e-9)
    assert groups["diode"] == pytest.approx(3e-6, rel=1e-9)
    assert groups["sink"] == pytest.approx(1e-6, rel=1e-9)
    assert groups["ladder"] == pytest.approx(2e-6, rel=1e-9)
    assert "drive_other" not in groups


def test_noise_groups_without_devices_fail():
    with pytest.raises(measure.MeasureError):
        measure.noise_groups("onoise_total = 1e-5\n")


def test_noise_groups_garbled_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_groups("onoise_total.m.xanalog.xamp.xm1.msky130_fd_pr__nfet_01v8 = 4e-6x\n")


def test_noise_cli(tmp_path):
    (tmp_path / "noise.txt").write_text(NOISE_TEXT)
    result, figures = run(tmp_path, "noise")
    assert result.returncode == 0
    assert figures["noise_amplifier_uv"] == pytest.approx(5.0)
    assert figures["noise_diode_uv"] == pytest.approx(3.0)


def test_noise_cli_missing_file(tmp_path):
    result, _ = run(tmp_path, "noise")
    assert result.returncode == 1


# extracted core: devices grouped by their nets

CORE_NETLIST = """* extracted core, cut down
.subckt ldo_core VIN VSS VOUT EN NBIAS VREF_SS INN
X0 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8 ad=3.2 pd=22.8 as=3.2 ps=22.8 w=22.5 l=0.35
X1 VIN pg VOUT VIN sky130_fd_pr__pfet_01v8 ad=3.2 pd=22.8 as=3.2 ps=22.8 w=22.5 l=0.35
X2 pg pg VIN VIN sky130_fd_pr__pfet_01v8 w=22.5 l=0.35
X3 ntrack pg VIN VIN sky130_fd_pr__pfet_01v8 w=9 l=0.35
X4 pg ea_out xdrive_limit VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X5 ea_out INN xamp_tail VSS sky130_fd_pr__nfet_01v8 w=20 l=2
X6 VIN net_1 VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=120
X7 net_2 NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=300
X8 VIN xfilt_gate vfilt VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6
C0 pg VSS 1e-15
.ends
"""

CORE_NOISE = """onoise_total.m.xanalog.xcore.x0.msky130_fd_pr__pfet_01v8 = 3e-6
onoise_total.m.xanalog.xcore.x1.msky130_fd_pr__pfet_01v8 = 4e-6
onoise_total.m.xanalog.xcore.x2.msky130_fd_pr__pfet_01v8 = 7e-6
onoise_total.m.xanalog.xcore.x3.msky130_fd_pr__pfet_01v8 = 1e-6
onoise_total.m.xanalog.xcore.x4.msky130_fd_pr__nfet_01v8 = 6e-6
onoise_total.m.xanalog.xcore.x5.msky130_fd_pr__nfet_01v8 = 2e-6
onoise_total_r.xanalog.xcore.x6.x0.rbody = 1e-7
onoise_total_r.xanalog.xcore.x7.x0.rbody = 2e-6
onoise_total.m.xanalog.xcore.x8.msky130_fd_pr__nfet_03v3_nvt = 5e-7
onoise_total.m.xanalog.xladder.xg0sn.msky130_fd_pr__nfet_01v8_lvt = 8e-6
"""


def test_core_noise_groups_by_nets():
    groups = measure.noise_groups(CORE_NOISE, CORE_NETLIST)
    assert groups["pass"] == pytest.approx(5e-6, rel=1e-9)
    assert groups["diode"] == pytest.approx(7e-6, rel=1e-9)
    assert groups["sink"] == pytest.approx(6e-6, rel=1e-9)
    assert groups["amplifier"] == pytest.approx(2e-6, rel=1e-9)
    assert groups["drive_other"] == pytest.approx(math.sqrt(1e-12 + 4e-12), rel=1e-9)
    assert groups["filter"] == pytest.approx(math.sqrt(1e-14 + 2.5e-13), rel=1e-9)
    assert groups["ladder"] == pytest.approx(8e-6, rel=1e-9)


def test_core_noise_device_not_in_netlist_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_groups("onoise_total.m.xanalog.xcore.x99.msky130_fd_pr__nfet_01v8 = 1e-6\n", CORE_NETLIST)


def test_core_noise_without_netlist_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_groups(CORE_NOISE)


def test_core_netlist_line_without_model_fails():
    with pytest.raises(measure.MeasureError):
        measure.core_devices(".subckt ldo_core A B\nX0 a b c d nfet w=1\n.ends\n")


SCHEMATIC_CORE = """.subckt ldo_supply_filter VIN VSS VFILT
XF VIN gate VFILT VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.6
.ends
.subckt ldo_core VIN VSS VOUT EN NBIAS VREF_SS INN
Xfilt VIN VSS VFILT ldo_supply_filter
.ends
"""


def test_schematic_core_groups_by_block_names():
    noise = ("onoise_total.m.xanalog.xcore.xfilt.xf.msky130_fd_pr__nfet_03v3_nvt = 3e-6\n"
             "onoise_total.m.xanalog.xcore.xdrive.xd.msky130_fd_pr__pfet_01v8 = 5e-6\n")
    groups = measure.noise_groups(noise, SCHEMATIC_CORE)
    assert groups == pytest.approx({"filter": 3e-6, "diode": 5e-6}, rel=1e-9)


def test_core_call_of_an_undefined_block_fails():
    with pytest.raises(measure.MeasureError):
        measure.core_devices(".subckt ldo_core A B\nXfilt a b ldo_nofilter\n.ends\n")


def test_noise_cli_reads_the_extracted_netlist(tmp_path):
    (tmp_path / "noise.txt").write_text(CORE_NOISE)
    (tmp_path / "cells.spice").write_text(CORE_NETLIST)
    result, figures = run(tmp_path, "noise")
    assert result.returncode == 0
    assert figures["noise_diode_uv"] == pytest.approx(7.0)
    assert figures["noise_sink_uv"] == pytest.approx(6.0)
