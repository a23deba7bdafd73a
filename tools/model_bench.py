#!/usr/bin/env python3
"""Model bench: block extraction at one corner, the real-number model's supply rejection in Icarus, and the
whole regulator's rejection on transistors, compared at 10 kHz and 2 and 10 mA."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import SpiceError, figures, has_macro, run, signoff_paths, without_macro_schematic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOADS = {"2ma": 2e-3, "10ma": 10e-3}
LOAD_CAP = 50e-12
FIT_FREQUENCY = 1e4
ZERO_FREQUENCY = 1e7
HIGH_FREQUENCY = 1e8
LOAD_VOLTAGE = 1.4
SOFT_START_TAU = 15e-6  # as in model/ldo_model.sv
REGULATED = 0.05
RIPPLE = 0.01
SAMPLES_PER_PERIOD = 200

NAMED_PARAMETERS = [
    "vin_nominal_v", "filter_pole_hz", "filter_gain", "filter_floor", "ea_cap_2ma_f", "ea_cap_10ma_f", "ea_zero_ohm",
    "ea_gm_2ma_s", "ea_gm_10ma_s", "ea_ro_2ma_ohm", "ea_ro_10ma_ohm",
    "ea_vfilt_gm_2ma_s", "ea_vfilt_gm_10ma_s", "ea_vin_gm_2ma_s", "ea_vin_gm_10ma_s",
    "ea_offset_2ma_v", "ea_offset_10ma_v",
    "ea_out_2ma_v", "ea_out_10ma_v", "drive_gm_2ma_s", "drive_gm_10ma_s",
    "drive_vin_gm_2ma_s", "drive_vin_gm_10ma_s", "pg_pole_2ma_hz", "pg_pole_10ma_hz",
    "pg_vin_gm_2ma_s", "pg_vin_gm_10ma_s", "pg_vout_gm_2ma_s", "pg_vout_gm_10ma_s",
    "pass_gds_2ma_s", "pass_gds_10ma_s", "vout_2ma_v", "vout_10ma_v",
    "out_cap_f", "vin_out_cap_f", "ladder_vin_tau_s", "ladder_vin_pole_hz", "cmp_trip_v", "ref_vfilt_coupling",
]
LADDER_PARAMETERS = [f"ladder_c{code:02d}_h{half}" for code in range(32) for half in (0, 1)]
PARAMETERS = NAMED_PARAMETERS + LADDER_PARAMETERS


class ModelError(Exception):
    pass


# text of the simulators

def require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what}: no {', '.join(missing)} printed")
    return [values[name] for name in names]


def read_wrdata(text, columns):
    """Rows of an AC wrdata file: (frequency, [complex of each vector]); each vector is a (f, re, im) triple."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * columns:
            raise ModelError(f"wrdata: expected {3 * columns} columns, got {len(words)}: {line}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"wrdata: garbled line: {line}") from None
        rows.append((numbers[0], [complex(numbers[3 * k + 1], numbers[3 * k + 2]) for k in range(columns)]))
    if len(rows) < 2:
        raise ModelError("wrdata: fewer than two points")
    return rows


def at_frequency(frequencies, values, frequency):
    """A complex response at one frequency, interpolated linearly in log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:g} Hz is outside the sweep")
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            weight = math.log(frequency / low) / math.log(high / low) if high > low else 0.0
            return values[index - 1] + weight * (values[index] - values[index - 1])
    raise ModelError(f"{frequency:g} Hz is outside the sweep")


def pole_frequency(frequencies, values):
    """Where |H| first falls 3 dB below its value at the lowest frequency."""
    edge = abs(values[0]) / math.sqrt(2.0)
    for index in range(1, len(frequencies)):
        before, after = abs(values[index - 1]), abs(values[index])
        if before >= edge > after:
            weight = math.log(before / edge) / math.log(before / after)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** weight
    raise ModelError("the response never falls 3 dB")


def phasor(values, samples_per_period):
    """Complex amplitude of the fundamental over whole periods of evenly spaced samples."""
    if samples_per_period < 4 or not values or len(values) % samples_per_period:
        raise ModelError(f"{len(values)} samples are not whole periods of {samples_per_period}")
    total = 0j
    for index, value in enumerate(values):
        total += value * cmath.exp(-2j * math.pi * index / samples_per_period)
    return 2.0 * total / len(values)


def read_samples(text):
    """Header and (vin, vout) columns of the model's supply-rejection run."""
    header = re.search(r"(?m)^# frequency (\S+) samples (\d+)$", text)
    if not header:
        raise ModelError("model run: no header line")
    supply, output = [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            supply.append(float(words[1]))
            output.append(float(words[2]))
        except ValueError:
            raise ModelError(f"model run: garbled line: {line}") from None
    return float(header[1]), int(header[2]), supply, output


def rejection_db(supply, output, samples_per_period):
    """Supply rejection, 20 log10 |VIN/VOUT| at the fundamental."""
    ripple_in = abs(phasor(supply, samples_per_period))
    ripple_out = abs(phasor(output, samples_per_period))
    # below 1e-9 of the input ripple is rounding, not a response
    if ripple_in <= 0.0 or ripple_out <= 1e-9 * ripple_in:
        raise ModelError("model run: no ripple")
    return 20.0 * math.log10(ripple_in / ripple_out)


def worst_error(model, transistor):
    """Worst |model - transistor| over the same keys; each side must have every key."""
    if not model or set(model) != set(transistor):
        raise ModelError(f"rejection: model has {sorted(model)}, transistors have {sorted(transistor)}")
    return max(abs(model[key] - transistor[key]) for key in model)


# parameter file

def write_parameters(path, values, first_line):
    missing = [name for name in PARAMETERS if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"parameters not extracted: {', '.join(missing)}")
    lines = [f"# {line}" for line in first_line.splitlines()]
    lines += [f"{name} {values[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(text):
    """The model's parameter file, read with the model's own rules."""
    values = {}
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"parameters: garbled line: {line}")
        name, value = words
        if name not in PARAMETERS:
            raise ModelError(f"parameters: unknown name {name}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"parameters: garbled line: {line}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"parameters: missing {', '.join(missing)}")
    return values


# extraction

def filter_fit(dc_gain, response):
    """Single pole with a real high-frequency floor, H = floor + (dc_gain - floor)/(1 + j x), through one complex
    point of the response; x is f/f_pole at that point."""
    u, v = response.real, response.imag
    if v >= 0 or u >= dc_gain:
        raise ModelError(f"filter: response {response:.4g} is not below its DC gain {dc_gain:.4g} with a lag")
    x = (u - dc_gain) / v
    return x, u + v / x


def split_supply(current, vfilt, vin):
    """Real a and b with current = a vfilt + b vin, from one complex point."""
    determinant = vfilt.real * vin.imag - vfilt.imag * vin.real
    if abs(determinant) < 1e-12 * abs(vfilt) * abs(vin):
        raise ModelError("amplifier supply split: VFILT and VIN are in phase")
    a = (current.real * vin.imag - current.imag * vin.real) / determinant
    b = (vfilt.real * current.imag - vfilt.imag * current.real) / determinant
    return a, b


def pole_shape(ratio):
    """jx/(1 + jx), the part of a single pole's input that the pole has not caught up with, at x = f/f_pole."""
    if not ratio > 0:
        raise ModelError(f"pole shape: frequency ratio {ratio:g} is not positive")
    return 1j * ratio / (1 + 1j * ratio)


def above_pole_fit(admittance, flat, ratio, omega):
    """Conductance g and capacitance c of Y = flat + g jx/(1 + jx) + j omega c through one complex point, where x
    is the point's frequency over the pole's."""
    shape = pole_shape(ratio)
    if not omega > 0:
        raise ModelError(f"above-pole fit: angular frequency {omega:g} is not positive")
    conductance = (admittance.real - flat) / shape.real
    return conductance, (admittance.imag - conductance * shape.imag) / omega


def series_resistance(admittance, conductance):
    """R of a series RC beside a conductance, from Y = conductance + 1/(R + 1/(j omega C)) at one point."""
    branch = admittance - conductance
    if abs(branch) == 0 or not (1 / branch).real > 0:
        raise ModelError(f"zero resistor: branch admittance {branch:.4g} has no positive series resistance")
    return (1 / branch).real


def core_parameters(folder, tag, load):
    """Small-signal values of one load from the opened-loop core deck's AC files, taken at 10 kHz; the zero
    resistor is read at 10 MHz and the paths above the PG pole at 100 MHz."""
    def rows(name, columns):
        data = read_wrdata((folder / f"core_{name}_{tag}.dat").read_text(), columns)
        return [row[0] for row in data], [row[1] for row in data]

    omega = 2 * math.pi * FIT_FREQUENCY
    high_omega = 2 * math.pi * HIGH_FREQUENCY
    values = {}

    # EA_OUT driven: amplifier output admittance, zero resistor and the drive with its PG pole
    frequencies, (ea_out, ea_current, out_current) = transpose(*rows("ea", 3))
    ea_admittance = [-i / v for i, v in zip(ea_current, ea_out)]
    admittance = at_frequency(frequencies, ea_admittance, FIT_FREQUENCY)
    cap = values[f"ea_cap_{tag}_f"] = admittance.imag / omega
    zero = values[f"ea_zero_{tag}_ohm"] = series_resistance(
        at_frequency(frequencies, ea_admittance, ZERO_FREQUENCY), admittance.real)
    # The zero resistor's own loss at 10 kHz is about a tenth of 1/ro at 2 mA, so it is taken out of ro.
    values[f"ea_ro_{tag}_ohm"] = 1.0 / (admittance.real - (1 / (zero + 1 / (1j * omega * cap))).real)
    drive = [i / v for i, v in zip(out_current, ea_out)]
    values[f"drive_gm_{tag}_s"] = at_frequency(frequencies, drive, FIT_FREQUENCY).real
    pole = values[f"pg_pole_{tag}_hz"] = pole_frequency(frequencies, drive)

    # amplifier input
    frequencies, (inn, ea_current, inn_current) = transpose(*rows("input", 3))
    gm = values[f"ea_gm_{tag}_s"] = -at_frequency(
        frequencies, [i / v for i, v in zip(ea_current, inn)], FIT_FREQUENCY).real
    input_admittance = at_frequency(frequencies, [-i / v for i, v in zip(inn_current, inn)], FIT_FREQUENCY)
    values[f"ea_input_cap_{tag}_f"] = input_admittance.imag / omega

    # supply: filter, the amplifier's supply currents, the drive's feed-through and PG's tracking
    frequencies, (vin, vfilt, vref, ea_current, out_current) = transpose(*rows("supply", 5))
    filter_response = [filt / supply for filt, supply in zip(vfilt, vin)]
    values["filter_gain"] = abs(filter_response[0])
    ratio, values["filter_floor"] = filter_fit(values["filter_gain"],
                                               at_frequency(frequencies, filter_response, FIT_FREQUENCY))
    values["filter_pole_hz"] = FIT_FREQUENCY / ratio

    # VFILT reaches VREF_SS through the pair's Cgd, a high-pass at the soft-start constant. The amplifier's
    # answer to it goes with VREF_SS, so it is taken out of its supply currents before they are split.
    coupling = at_frequency(frequencies, [ref / filt for ref, filt in zip(vref, vfilt)], FIT_FREQUENCY)
    values["ref_vfilt_coupling"] = (coupling * (1 + 1j * omega * SOFT_START_TAU) / (1j * omega * SOFT_START_TAU)).real
    supply_current = [current - gm * ref for current, ref in zip(ea_current, vref)]
    values[f"ea_vfilt_gm_{tag}_s"], values[f"ea_vin_gm_{tag}_s"] = split_supply(
        *(at_frequency(frequencies, column, FIT_FREQUENCY) for column in (supply_current, vfilt, vin)))
    supply_admittance = [i / v for i, v in zip(out_current, vin)]
    feed = values[f"drive_vin_gm_{tag}_s"] = at_frequency(frequencies, supply_admittance, FIT_FREQUENCY).real
    values[f"pg_vin_gm_{tag}_s"], values["vin_out_cap_f"] = above_pole_fit(
        at_frequency(frequencies, supply_admittance, HIGH_FREQUENCY), feed, HIGH_FREQUENCY / pole, high_omega)

    # VOUT driven: gds, PG's pull through Cgd above its pole, and the capacitance left once PG has let go
    frequencies, (vout, out_current) = transpose(*rows("out", 2))
    admittance = [-i / v for i, v in zip(out_current, vout)]
    flat = at_frequency(frequencies, admittance, FIT_FREQUENCY).real
    values[f"pass_gds_{tag}_s"] = flat - load / LOAD_VOLTAGE
    pull = values[f"pg_vout_gm_{tag}_s"] = above_pole_fit(
        at_frequency(frequencies, admittance, HIGH_FREQUENCY), flat, HIGH_FREQUENCY / pole, high_omega)[0]
    values["out_cap_f"] = ((at_frequency(frequencies, admittance, 1e5).imag - pull * pole_shape(1e5 / pole).imag)
                           / (2 * math.pi * 1e5) - LOAD_CAP)
    return values


def transpose(frequencies, rows):
    return frequencies, [list(column) for column in zip(*rows)]


def ladder_parameters(values):
    ratios = {}
    for code in range(32):
        for half in (0, 1):
            name = f"ladder_half{half}_code{code}"
            if name not in values:
                raise ModelError(f"ladder: no {name} printed")
            ratios[f"ladder_c{code:02d}_h{half}"] = values[name]
    # a raised code raises VOUT, so FB/VOUT falls with the code, and the half step lies above its tap
    for code in range(32):
        if not ratios[f"ladder_c{code:02d}_h0"] < ratios[f"ladder_c{code:02d}_h1"]:
            raise ModelError(f"ladder: code {code} half step is not above its tap")
        if code and not ratios[f"ladder_c{code:02d}_h0"] < ratios[f"ladder_c{code - 1:02d}_h0"]:
            raise ModelError(f"ladder: code {code} does not raise the output")
    return ratios


def ladder_coupling(text):
    """VIN's capacitive coupling into FB as a first-order high-pass: the slope tau of FB/VIN at low frequency
    (taken at 1 kHz) and the pole where |FB/VIN| falls 3 dB below 2 pi f tau."""
    data = read_wrdata(text, 2)
    frequencies = [row[0] for row in data]
    coupling = [row[1][1] / row[1][0] for row in data]
    tau = at_frequency(frequencies, coupling, 1e3).imag / (2 * math.pi * 1e3)
    if not tau > 0:
        raise ModelError(f"ladder coupling: slope {tau:g} s is not positive")
    flattened = [value / (2j * math.pi * f * tau) for value, f in zip(coupling, frequencies)]
    return tau, pole_frequency(frequencies, flattened)


def comparator_trip(text, threshold):
    """INP - INN at the strobe that first sets OUT, midway from the strobe before; samples 20 ns before each edge."""
    times, difference, clock, output = [], [], [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise ModelError(f"comparator: garbled line: {line}")
        numbers = [float(word) for word in words]
        times.append(numbers[0])
        difference.append(numbers[1] - numbers[3])
        clock.append(numbers[5])
        output.append(numbers[7])
    edges = [times[k] for k in range(1, len(times)) if clock[k - 1] < threshold <= clock[k]]
    if len(edges) < 3:
        raise ModelError("comparator: fewer than three strobes")

    def level(time):
        return at_time(times, difference, time - 20e-9)

    def out_after(edge, next_edge):
        return at_time(times, output, next_edge - 50e-9) > threshold

    # the first strobe only clears the latch's power-up state
    for index in range(1, len(edges) - 1):
        if out_after(edges[index], edges[index + 1]) and not out_after(edges[index - 1], edges[index]):
            if index < 2:
                raise ModelError("comparator: OUT set at the first strobes, the ramp starts too high")
            return 0.5 * (level(edges[index]) + level(edges[index - 1]))
    raise ModelError("comparator: OUT never set")


def at_time(times, values, time):
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            span = times[index] - times[index - 1]
            weight = (time - times[index - 1]) / span if span > 0 else 0.0
            return values[index - 1] + weight * (values[index] - values[index - 1])
    raise ModelError(f"no sample at {time:g} s")


# runs

def deck_text(title, header, netlist, body):
    """A deck with the corner's header and cells; the body's relative includes point into the project.
    Where the netlist brings the extracted macro, the body's include of its schematic is left out."""
    if has_macro(netlist):
        body = without_macro_schematic(body)

    def absolute(match):
        path = match[1]
        return f".include {path if os.path.isabs(path) else ROOT / path}"
    body = re.sub(r"(?m)^\.include\s+(\S+)", absolute, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, source, header, netlist, parameters=""):
    lines = (ROOT / source).read_text().split("\n", 1)
    return run(folder, name, deck_text(lines[0], header, netlist, parameters + lines[1]))


def compile_model(folder, step_ns=1.0):
    target = folder / f"ldo_model_psrr_{step_ns:g}ns.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", f"-Pldo_model_psrr_tb.STEP_NS={step_ns}", "-s", "ldo_model_psrr_tb",
         "-o", str(target), str(ROOT / "model/ldo_model.sv"), str(ROOT / "model/ldo_model_psrr_tb.sv")],
        capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return target


def model_rejection(folder, program, parameters, vin, load, frequency, tag, settle=2, periods=4):
    samples = folder / f"model_psrr_{tag}.txt"
    done = subprocess.run(
        ["vvp", "-n", str(program), f"+ldo_params={parameters}", f"+vin={vin}", f"+amplitude={RIPPLE}",
         f"+frequency={frequency}", f"+iload={load}", f"+settle={settle}", f"+periods={periods}",
         f"+samples={SAMPLES_PER_PERIOD}", f"+out={samples}"],
        cwd=folder, capture_output=True, text=True)
    (folder / f"model_psrr_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"model run {tag} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    _, per_period, supply, output = read_samples(samples.read_text())
    return rejection_db(supply, output, per_period)


def extract(folder, header, netlist, vdd):
    values = {"vin_nominal_v": vdd}

    core = figures(run_deck(folder, "core", "benches/model/core_open.sp", header, netlist))
    for tag, load in LOADS.items():
        for name in (f"vout_{tag}_v", f"ea_out_{tag}_v", f"ea_offset_{tag}_v"):
            values[name] = require(core, [name], "core")[0]
        extracted = core_parameters(folder, tag, load)
        # filter and capacitors are load-independent; the 10 mA values are kept
        values.update(extracted)
    # the zero resistor is read at 2 mA, where the amplifier's tail does not follow EA_OUT through the replica
    values["ea_zero_ohm"] = values["ea_zero_2ma_ohm"]

    # the coupling copy of the ladder carries the amplifier's input capacitance on FB
    fb_load = f".param fb_load={values['ea_input_cap_10ma_f']:.6e}\n"
    ladder = run_deck(folder, "ladder", "benches/model/ladder.sp", header, netlist, fb_load)
    values.update(ladder_parameters(figures(ladder)))
    values["ladder_vin_tau_s"], values["ladder_vin_pole_hz"] = ladder_coupling(
        (folder / "ladder_supply.dat").read_text())

    coarse = None
    for name, centre, span in (("comparator_coarse", 0.0, 128e-3), ("comparator", None, 4.8e-3)):
        centre = coarse if centre is None else centre
        ramp = f".param ramp_start={centre - span / 2:.6e} ramp_stop={centre + span / 2:.6e}\n"
        run_deck(folder, name, "benches/model/comparator.sp", header, netlist, ramp)
        coarse = comparator_trip((folder / "comparator.dat").read_text(), vdd / 2)
    values["cmp_trip_v"] = coarse
    return values


def check_regulated(reference):
    """A regulator that does not regulate rejects nothing that the model describes, so both loads must hold VOUT
    within 50 mV of 1.40 V."""
    for tag in LOADS:
        vout = require(reference, [f"transistor_vout_{tag}_v"], "transistor rejection")[0]
        if abs(vout - LOAD_VOLTAGE) > REGULATED:
            raise ModelError(f"transistor rejection: VOUT is {vout:.4f} V at {tag}, not regulated")


def transistor_rejection(folder, header, netlist):
    reference = figures(run_deck(folder, "psrr_reference", "benches/model/psrr_reference.sp", header, netlist))
    check_regulated(reference)
    return reference


def netlist_kind(text):
    """How signoff's netlist gives ldo_core, for the parameter file's first lines."""
    if re.search(r"(?m)^\* ldo_analog, extracted by Magic$", text):
        return "the extracted macro, and each block from its own extraction"
    if re.search(r"(?m)^\* ldo_core, extracted by Magic$", text):
        return "the extracted ldo_core with schematic bias, ladder and comparator"
    if re.search(r"(?m)^\* ldo_core$", text):
        return "every block as its schematic"
    raise ModelError("netlist: no ldo_core")


def corner_vdd(header):
    found = re.findall(r"(?m)^\.param vdd=(\S+)$", Path(header).read_text())
    if len(found) != 1:
        raise ModelError("header: expected one .param vdd line")
    return float(found[0])


def main():
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"model_bench.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        vdd = corner_vdd(header)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        values = extract(folder, header, netlist, vdd)
        parameters = folder / "ldo_params.txt"
        write_parameters(parameters, values,
                         "generated by tools/model_bench.py (make model-params copies the tt run); do not edit\n"
                         f"corner {corner}, VIN {vdd:g} V, {netlist_kind(Path(netlist).read_text())}")
        read_parameters(parameters.read_text())

        program = compile_model(folder)
        model = {tag: model_rejection(folder, program, parameters, vdd, load, 1e4, f"10k_{tag}")
                 for tag, load in LOADS.items()}
        reference = transistor_rejection(folder, header, netlist)
        transistor = {tag: require(reference, [f"transistor_psrr_10k_{tag}_db"], "transistor rejection")[0]
                      for tag in LOADS}

        print(f"psrr_10k_error_db = {worst_error(model, transistor):.4g}")
        for tag in LOADS:
            print(f"model_psrr_10k_{tag}_db = {model[tag]:.4g}")
            print(f"transistor_psrr_10k_{tag}_db = {transistor[tag]:.4g}")
        kinds = (("ea_input_cap", "f"), ("ea_zero", "ohm"))
        references = [f"{kind}_{tag}_{unit}" for kind, unit in kinds for tag in LOADS]
        for name in NAMED_PARAMETERS + references:
            print(f"{name} = {values[name]:.6g}")
        print(f"ladder_step_16_v = {1.0 / values['ladder_c17_h0'] - 1.0 / values['ladder_c16_h0']:.6g}")
    except (ModelError, SpiceError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
