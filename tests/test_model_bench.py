import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def sine(amplitude, phase, count, per_period=40, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * k / per_period + phase) for k in range(count)]


# sine over whole periods

def test_phasor_amplitude_known_answer():
    values = sine(0.01, 0.3, 160, offset=1.8)
    assert abs(bench.phasor(values, 40)) == pytest.approx(0.01, rel=1e-9)


def test_phasor_rejects_partial_period():
    with pytest.raises(bench.ModelError):
        bench.phasor(sine(0.01, 0.0, 150), 40)


def test_phasor_rejects_empty_input():
    with pytest.raises(bench.ModelError):
        bench.phasor([], 40)


def test_rejection_known_answer_and_sign():
    supply = sine(0.01, 0.0, 80, offset=1.8)
    output = sine(0.0001, 1.0, 80, offset=1.4)
    assert bench.rejection_db(supply, output, 40) == pytest.approx(40.0, abs=1e-6)
    assert bench.rejection_db(output, supply, 40) == pytest.approx(-40.0, abs=1e-6)


def test_rejection_without_ripple_fails():
    with pytest.raises(bench.ModelError):
        bench.rejection_db(sine(0.01, 0.0, 80), [1.4] * 80, 40)


def test_read_samples_known_answer():
    text = "# frequency 1.000000000e+04 samples 2\n1e-4 1.8 1.4\n2e-4 1.81 1.41\n"
    frequency, per_period, supply, output = bench.read_samples(text)
    assert (frequency, per_period, supply, output) == (1e4, 2, [1.8, 1.81], [1.4, 1.41])


def test_read_samples_garbled_fails():
    with pytest.raises(bench.ModelError):
        bench.read_samples("# frequency 1e4 samples 2\n1e-4 1.8 x\n")
    with pytest.raises(bench.ModelError):
        bench.read_samples("1e-4 1.8 1.4\n")


# AC sweeps

def single_pole(pole, gain=0.9, points=81):
    frequencies = [100 * 10 ** (k / 20) for k in range(points)]
    return frequencies, [gain / (1 + 1j * f / pole) for f in frequencies]


def test_pole_frequency_known_answer():
    frequencies, values = single_pole(8e3)
    assert bench.pole_frequency(frequencies, values) == pytest.approx(8e3, rel=0.01)


def test_pole_frequency_without_pole_fails():
    frequencies = [100, 1e3, 1e4]
    with pytest.raises(bench.ModelError):
        bench.pole_frequency(frequencies, [1.0, 0.95, 0.9])


def test_at_frequency_interpolates_in_log_frequency():
    value = bench.at_frequency([1e3, 1e5], [1 + 1j, 3 - 1j], 1e4)
    assert value == pytest.approx(2 + 0j)


def test_at_frequency_outside_sweep_fails():
    with pytest.raises(bench.ModelError):
        bench.at_frequency([1e3, 1e5], [1, 2], 1e6)


def test_read_wrdata_triples():
    rows = bench.read_wrdata("100 1 2 100 3 -4\n200 5 6 200 7 8\n", 2)
    assert rows[0] == (100.0, [1 + 2j, 3 - 4j])
    assert rows[1][1][1] == 7 + 8j


def test_read_wrdata_wrong_columns_fails():
    with pytest.raises(bench.ModelError):
        bench.read_wrdata("100 1 2 100 3\n200 5 6 200 7\n", 2)


def write_core(folder, tag, load, pole=9e3, gm=50e-6, ro=1.5e6, cap=170e-12, zero=580.0, drive=0.02,
               pg_pole=4e6, track=1.4e-3, vin_out_cap=2.5e-12, out_gds=6e-4, pull=1.6e-3, out_cap=300e-12,
               coupling=4e-4):
    """Synthetic AC files of a core with known small-signal values."""
    frequencies = [100 * 10 ** (k / 20) for k in range(141)]

    def line(f, *values):
        return " ".join(f"{f:.9e} {v.real:.12e} {v.imag:.12e}" for v in values) + "\n"

    def above_pg(f):
        return 1j * f / pg_pole / (1 + 1j * f / pg_pole)

    def soft_start(f):
        return 2j * math.pi * f * 15e-6 / (1 + 2j * math.pi * f * 15e-6)

    with open(folder / f"core_supply_{tag}.dat", "w") as out:
        for f in frequencies:
            vfilt = 0.9 / (1 + 1j * f / pole)
            vref = coupling * soft_start(f) * vfilt
            out.write(line(f, 1, vfilt, vref, 5e-7 * vfilt + gm * vref,
                           7e-4 + track * above_pg(f) + 2j * math.pi * f * vin_out_cap))
    with open(folder / f"core_input_{tag}.dat", "w") as out:
        for f in frequencies:
            out.write(line(f, 1, -gm, -2j * math.pi * f * 1.5e-12))
    with open(folder / f"core_ea_{tag}.dat", "w") as out:
        for f in frequencies:
            out.write(line(f, 1, -(1 / ro + 1 / (zero + 1 / (2j * math.pi * f * cap))),
                           drive / (1 + 1j * f / pg_pole)))
    with open(folder / f"core_out_{tag}.dat", "w") as out:
        for f in frequencies:
            out.write(line(f, 1, -(load / 1.4 + out_gds + pull * above_pg(f)
                                   + 2j * math.pi * f * (out_cap + 50e-12))))


def test_core_parameters_known_answers(tmp_path):
    write_core(tmp_path, "2ma", 2e-3)
    values = bench.core_parameters(tmp_path, "2ma", 2e-3)
    assert values["filter_gain"] == pytest.approx(0.9, rel=1e-3)
    assert values["filter_pole_hz"] == pytest.approx(9e3, rel=0.01)
    assert values["filter_floor"] == pytest.approx(0.0, abs=1e-3)
    assert values["ea_gm_2ma_s"] == pytest.approx(50e-6, rel=1e-6)
    assert values["ea_ro_2ma_ohm"] == pytest.approx(1.5e6, rel=1e-3)
    assert values["ea_cap_2ma_f"] == pytest.approx(170e-12, rel=1e-3)
    assert values["ea_vfilt_gm_2ma_s"] == pytest.approx(5e-7, rel=1e-3)
    assert values["ref_vfilt_coupling"] == pytest.approx(4e-4, rel=1e-3)
    assert values["ea_vin_gm_2ma_s"] == pytest.approx(0.0, abs=1e-9)
    assert values["drive_gm_2ma_s"] == pytest.approx(0.02, rel=1e-3)
    assert values["drive_vin_gm_2ma_s"] == pytest.approx(7e-4, rel=1e-4)
    assert values["pg_pole_2ma_hz"] == pytest.approx(4e6, rel=0.01)
    assert values["pass_gds_2ma_s"] == pytest.approx(6e-4, rel=1e-3)
    assert values["pass_gds_2ma_s"] != pytest.approx(6e-4 + 2e-3 / 1.4, rel=0.1)
    assert values["out_cap_f"] == pytest.approx(300e-12, rel=1e-3)
    assert values["ea_input_cap_2ma_f"] == pytest.approx(1.5e-12, rel=1e-3)
    assert values["ea_zero_2ma_ohm"] == pytest.approx(580.0, rel=1e-3)
    assert values["pg_vin_gm_2ma_s"] == pytest.approx(1.4e-3, rel=0.01)
    assert values["vin_out_cap_f"] == pytest.approx(2.5e-12, rel=0.02)
    assert values["pg_vout_gm_2ma_s"] == pytest.approx(1.6e-3, rel=0.01)


def test_core_parameters_tell_the_paths_apart(tmp_path):
    write_core(tmp_path, "10ma", 10e-3, zero=1160.0, track=3.6e-3, vin_out_cap=5e-12, pull=-4.4e-3)
    values = bench.core_parameters(tmp_path, "10ma", 10e-3)
    assert values["ea_zero_10ma_ohm"] == pytest.approx(1160.0, rel=1e-3)
    assert values["ea_ro_10ma_ohm"] == pytest.approx(1.5e6, rel=1e-3)
    assert values["pg_vin_gm_10ma_s"] == pytest.approx(3.6e-3, rel=0.01)
    assert values["vin_out_cap_f"] == pytest.approx(5e-12, rel=0.02)
    assert values["pg_vout_gm_10ma_s"] == pytest.approx(-4.4e-3, rel=0.01)
    assert values["out_cap_f"] == pytest.approx(300e-12, rel=1e-3)


@pytest.mark.parametrize("coupling", [2e-3, -2e-3])
def test_core_parameters_take_the_reference_path_apart(tmp_path, coupling):
    # a large VREF_SS coupling must neither leak into the amplifier's own VFILT term nor lose its sign
    write_core(tmp_path, "2ma", 2e-3, coupling=coupling)
    values = bench.core_parameters(tmp_path, "2ma", 2e-3)
    assert values["ref_vfilt_coupling"] == pytest.approx(coupling, rel=1e-3)
    assert values["ea_vfilt_gm_2ma_s"] == pytest.approx(5e-7, rel=1e-3)
    assert values["ea_vin_gm_2ma_s"] == pytest.approx(0.0, abs=1e-9)


def test_core_parameters_missing_file_fails(tmp_path):
    write_core(tmp_path, "2ma", 2e-3)
    (tmp_path / "core_out_2ma.dat").unlink()
    with pytest.raises(OSError):
        bench.core_parameters(tmp_path, "2ma", 2e-3)


def test_pole_shape_known_answer():
    assert bench.pole_shape(1.0) == pytest.approx(0.5 + 0.5j)
    assert bench.pole_shape(3.0) == pytest.approx(0.9 + 0.3j)
    with pytest.raises(bench.ModelError):
        bench.pole_shape(0.0)
    with pytest.raises(bench.ModelError):
        bench.pole_shape(float("nan"))


def test_above_pole_fit_known_answer_and_order():
    omega = 2 * math.pi * 1e8
    point = 7e-4 + 1.4e-3 * bench.pole_shape(25.0) + 1j * omega * 2.5e-12
    assert bench.above_pole_fit(point, 7e-4, 25.0, omega) == (pytest.approx(1.4e-3), pytest.approx(2.5e-12))
    point = 7e-4 - 2.5e-3 * bench.pole_shape(25.0) + 1j * omega * 1.4e-12
    assert bench.above_pole_fit(point, 7e-4, 25.0, omega) == (pytest.approx(-2.5e-3), pytest.approx(1.4e-12))
    with pytest.raises(bench.ModelError):
        bench.above_pole_fit(point, 7e-4, -25.0, omega)
    with pytest.raises(bench.ModelError):
        bench.above_pole_fit(point, 7e-4, 25.0, 0.0)


def test_series_resistance_known_answer():
    omega = 2 * math.pi * 1e6
    point = 1e-6 + 1 / (580.0 + 1 / (1j * omega * 170e-12))
    assert bench.series_resistance(point, 1e-6) == pytest.approx(580.0, rel=1e-9)
    assert bench.series_resistance(point, 1e-6) != pytest.approx(1 / point.real, rel=0.1)


def test_series_resistance_without_a_resistor_fails():
    with pytest.raises(bench.ModelError):
        bench.series_resistance(1e-6 + 1j * 1e-3, 1e-6)
    with pytest.raises(bench.ModelError):
        bench.series_resistance(1e-6 - 1e-3 + 1e-3j, 1e-6)
    with pytest.raises(bench.ModelError):
        bench.series_resistance(1e-6 + 0j, 1e-6)


def test_filter_fit_known_answer():
    pole, floor, gain = 8e3, 0.1, 0.9
    response = floor + (gain - floor) / (1 + 1j * 1e4 / pole)
    ratio, fitted_floor = bench.filter_fit(gain, response)
    assert 1e4 / ratio == pytest.approx(pole, rel=1e-9)
    assert fitted_floor == pytest.approx(floor, rel=1e-9)


def test_filter_fit_refuses_a_lead():
    with pytest.raises(bench.ModelError):
        bench.filter_fit(0.9, 0.5 + 0.3j)


def test_split_supply_known_answer_and_order():
    vfilt, vin = 0.4 - 0.45j, 1.0 + 0.001j
    a, b = bench.split_supply(5e-7 * vfilt + 3e-8 * vin, vfilt, vin)
    assert (a, b) == (pytest.approx(5e-7, rel=1e-6), pytest.approx(3e-8, rel=1e-4))
    a, b = bench.split_supply(3e-8 * vfilt - 5e-7 * vin, vfilt, vin)
    assert (a, b) == (pytest.approx(3e-8, rel=1e-4), pytest.approx(-5e-7, rel=1e-6))


def test_split_supply_in_phase_fails():
    with pytest.raises(bench.ModelError):
        bench.split_supply(1e-7, 0.5, 1.0)


def coupling_text(tau, pole):
    lines = []
    for k in range(121):
        f = 100 * 10 ** (k / 20)
        s = 2j * math.pi * f
        value = tau * s / (1 + s / (2 * math.pi * pole))
        lines.append(f"{f} 1 0 {f} {value.real} {value.imag}")
    return "\n".join(lines) + "\n"


def test_ladder_coupling_known_answer():
    tau, pole = bench.ladder_coupling(coupling_text(3.6e-8, 2e5))
    assert tau == pytest.approx(3.6e-8, rel=1e-3)
    assert pole == pytest.approx(2e5, rel=0.02)


def test_ladder_coupling_wrong_sign_fails():
    with pytest.raises(bench.ModelError):
        bench.ladder_coupling(coupling_text(-3.6e-8, 2e5))


# worst of the two loads

def test_worst_error_in_both_orders():
    assert bench.worst_error({"2ma": 40.0, "10ma": 43.0}, {"2ma": 41.0, "10ma": 40.5}) == pytest.approx(2.5)
    assert bench.worst_error({"2ma": 43.0, "10ma": 40.0}, {"2ma": 40.5, "10ma": 41.0}) == pytest.approx(2.5)


def test_worst_error_needs_both_sides():
    with pytest.raises(bench.ModelError):
        bench.worst_error({"2ma": 40.0, "10ma": 43.0}, {"2ma": 41.0})
    with pytest.raises(bench.ModelError):
        bench.worst_error({}, {})


# parameter file

def full_parameters():
    values = {name: float(index + 1) for index, name in enumerate(bench.PARAMETERS)}
    values["ea_offset_2ma_v"] = -5.5e-3
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    bench.write_parameters(path, full_parameters(), "generated for a test\nsecond line")
    text = path.read_text()
    assert text.startswith("# generated for a test\n# second line\n")
    assert bench.read_parameters(text) == full_parameters()


def test_parameter_writer_refuses_missing_or_nan(tmp_path):
    values = full_parameters()
    del values["ladder_c31_h1"]
    with pytest.raises(bench.ModelError):
        bench.write_parameters(tmp_path / "p.txt", values, "x")
    values = full_parameters()
    values["ea_cap_2ma_f"] = float("nan")
    with pytest.raises(bench.ModelError):
        bench.write_parameters(tmp_path / "p.txt", values, "x")


def test_parameter_reader_refuses_unknown_missing_and_garbled():
    good = "\n".join(f"{name} 1.0  # note" for name in bench.PARAMETERS)
    assert bench.read_parameters(good)["cmp_trip_v"] == 1.0
    with pytest.raises(bench.ModelError):
        bench.read_parameters(good + "\nnokit_gain 2.0")
    with pytest.raises(bench.ModelError):
        bench.read_parameters(good.replace("cmp_trip_v 1.0", ""))
    with pytest.raises(bench.ModelError):
        bench.read_parameters(good.replace("cmp_trip_v 1.0", "cmp_trip_v one"))
    with pytest.raises(bench.ModelError):
        bench.read_parameters(good.replace("cmp_trip_v 1.0", "cmp_trip_v 1.0 2.0"))


# ladder and comparator

def ladder_figures(step=0.00132):
    values = {}
    for code in range(32):
        values[f"ladder_half0_code{code}"] = 0.7367 - step * code
        values[f"ladder_half1_code{code}"] = 0.7367 - step * code + step / 2
    return values


def test_ladder_parameters_known_answer():
    ratios = bench.ladder_parameters(ladder_figures())
    assert ratios["ladder_c16_h0"] == pytest.approx(0.7367 - 16 * 0.00132)
    assert ratios["ladder_c16_h1"] - ratios["ladder_c16_h0"] == pytest.approx(0.00066)


def test_ladder_parameters_refuse_reversed_or_missing():
    with pytest.raises(bench.ModelError):
        bench.ladder_parameters(ladder_figures(step=-0.00132))
    values = ladder_figures()
    del values["ladder_half1_code7"]
    with pytest.raises(bench.ModelError):
        bench.ladder_parameters(values)


def comparator_text(trip, start=-4e-3, stop=4e-3):
    """A strobed comparator with a clean ramp: OUT follows the ramp's sign against trip at each rising edge."""
    lines = []
    out = 0.0
    step = 1e-8
    for k in range(int(20e-6 / step)):
        time = k * step
        difference = start + (stop - start) * time / 20e-6
        clock = 1.8 if (time % 1e-6) >= 0.5e-6 else 0.0
        if k and clock > 0 and ((time - step) % 1e-6) < 0.5e-6:
            out = 1.8 if difference - 20e-9 * (stop - start) / 20e-6 > trip else 0.0
        lines.append(f"{time:.9e} {1.4 + difference:.9e} {time:.9e} 1.4 {time:.9e} {clock} {time:.9e} {out}")
    return "\n".join(lines) + "\n"


def test_comparator_trip_known_answer_both_signs():
    assert bench.comparator_trip(comparator_text(1.0e-3), 0.9) == pytest.approx(1.0e-3, abs=0.25e-3)
    assert bench.comparator_trip(comparator_text(-1.0e-3), 0.9) == pytest.approx(-1.0e-3, abs=0.25e-3)


def test_comparator_never_set_fails():
    with pytest.raises(bench.ModelError):
        bench.comparator_trip(comparator_text(9e-3), 0.9)


def test_comparator_garbled_fails():
    with pytest.raises(bench.ModelError):
        bench.comparator_trip("0 1.4 0 1.4 0 0\n", 0.9)


# decks and header

def test_deck_text_makes_includes_absolute(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("* ldo_core\n.subckt ldo_core A\n.ends\n")
    text = bench.deck_text("title", "/h.spice", netlist, ".include benches/fixture.spice\n.include /abs/x.sp\nR1 a 0 1\n")
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", f".include {netlist}"]
    assert lines[3] == f".include {bench.ROOT / 'benches/fixture.spice'}"
    assert lines[4] == ".include /abs/x.sp"


def test_deck_text_leaves_out_the_macro_schematic_only_beside_the_extracted_macro(tmp_path):
    body = ".include design/ldo_analog.spice\n.include benches/fixture.spice\nR1 a 0 1\n"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* ldo_analog, extracted by Magic\n.subckt ldo_analog VIN VSS\n.ends\n")
    lines = bench.deck_text("title", "/h.spice", extracted, body).splitlines()
    assert not any("design/ldo_analog.spice" in line for line in lines)
    assert f".include {bench.ROOT / 'benches/fixture.spice'}" in lines and "R1 a 0 1" in lines
    blocks = tmp_path / "blocks.spice"
    blocks.write_text("* ldo_core\n.subckt ldo_core A\n.ends\n")
    lines = bench.deck_text("title", "/h.spice", blocks, body).splitlines()
    assert f".include {bench.ROOT / 'design/ldo_analog.spice'}" in lines


def test_netlist_kind():
    extracted = "* The cells of bench model\n* ldo_bias\n.subckt ldo_bias A\n.ends\n* ldo_core, extracted by Magic\n"
    schematic = "* The cells of bench model\n* ldo_core\n.subckt ldo_core A\n.ends\n"
    assert bench.netlist_kind(extracted) == "the extracted ldo_core with schematic bias, ladder and comparator"
    assert bench.netlist_kind(schematic) == "every block as its schematic"
    macro = extracted + "* ldo_analog, extracted by Magic\n.subckt ldo_analog VIN\n.ends\n"
    assert bench.netlist_kind(macro) == "the extracted macro, and each block from its own extraction"
    with pytest.raises(bench.ModelError):
        bench.netlist_kind("* The cells of bench model\n* ldo_bias\n")


def test_corner_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.71\n")
    assert bench.corner_vdd(header) == pytest.approx(1.71)
    header.write_text(".temp 27\n")
    with pytest.raises(bench.ModelError):
        bench.corner_vdd(header)


def test_figures_read_echo_and_meas_lines():
    values = bench.figures("vout_2ma_v = 1.40641\ntransistor_psrr_10k_2ma_db=  4.216282e+01\nnote: done\n")
    assert values == {"vout_2ma_v": 1.40641, "transistor_psrr_10k_2ma_db": 42.16282}


# the model itself, in Icarus

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def static_program(tmp_path_factory):
    program = tmp_path_factory.mktemp("model") / "static.vvp"
    done = bench.subprocess.run(
        ["iverilog", "-g2012", "-s", "model_static_tb", "-o", str(program),
         str(CASES / "model_static_tb.sv"), str(bench.ROOT / "model/ldo_model.sv")],
        capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return program


def example_parameters(**changes):
    """Round values: a loop whose reference sets 1.5 V against a 1.4 V operating point, no supply paths."""
    values = {name: 0.0 for name in bench.NAMED_PARAMETERS}
    values.update(vin_nominal_v=1.8, filter_pole_hz=8e3, filter_gain=0.9, ea_cap_2ma_f=170e-12,
                  ea_cap_10ma_f=170e-12, ea_gm_2ma_s=1e-4, ea_gm_10ma_s=1e-4, ea_ro_2ma_ohm=1e6,
                  ea_ro_10ma_ohm=1e6, ea_out_2ma_v=0.8, ea_out_10ma_v=0.8, drive_gm_2ma_s=0.02,
                  drive_gm_10ma_s=0.02, pg_pole_2ma_hz=4e6, pg_pole_10ma_hz=4e6, vout_2ma_v=1.4, vout_10ma_v=1.4,
                  out_cap_f=300e-12, ladder_vin_tau_s=1e-8, ladder_vin_pole_hz=2e5)
    for code in range(32):
        values[f"ladder_c{code:02d}_h0"] = 1 / (1.5 + 0.003 * (code - 16))
        values[f"ladder_c{code:02d}_h1"] = 1 / (1.5 + 0.003 * (code - 16) - 0.0015)
    values.update(changes)
    return values


def run_static(program, folder, text):
    path = folder / "params.txt"
    path.write_text(text)
    return bench.subprocess.run(["vvp", "-n", str(program), f"+ldo_params={path}"], capture_output=True, text=True)


def expected_static(values, half):
    # amplifier: gm (1 - beta v) = go (ea - ea_op); output: iload + gd (ea - ea_op) = v / R at 5 mA
    beta = values["ladder_c16_h1" if half else "ladder_c16_h0"]
    gm, go, gd = values["ea_gm_2ma_s"], 1 / values["ea_ro_2ma_ohm"], values["drive_gm_2ma_s"]
    load_g = 5e-3 / 1.4
    # ea - ea_op = load_g (v - 1.4) / gd
    return (gm + go / gd * load_g * 1.4) / (gm * beta + go / gd * load_g)


def test_model_static_known_answer(static_program, tmp_path):
    values = example_parameters()
    done = run_static(static_program, tmp_path, "\n".join(f"{k} {v:.12g}" for k, v in values.items()))
    assert done.returncode == 0, done.stdout
    lines = dict(line.split() for line in done.stdout.splitlines() if line.startswith("static"))
    assert float(lines["static"]) == pytest.approx(expected_static(values, False), abs=1e-7)
    assert float(lines["static_half"]) == pytest.approx(expected_static(values, True), abs=1e-7)
    # finite gain pulls the output from 1.5 V toward the 1.4 V operating point, and half lowers it
    assert 1.49 < float(lines["static"]) < 1.5
    assert float(lines["static_half"]) < float(lines["static"])


@pytest.mark.parametrize("mutation", ["unknown", "missing", "missing_zero", "missing_tracking", "missing_pull",
                                      "missing_cap", "garbled", "bad_tap"])
def test_model_refuses_bad_parameter_files(static_program, tmp_path, mutation):
    lines = [f"{k} {v:.12g}" for k, v in example_parameters().items()]
    gone = {"missing": "ea_gm_10ma_s", "missing_zero": "ea_zero_ohm", "missing_tracking": "pg_vin_gm_10ma_s",
            "missing_pull": "pg_vout_gm_2ma_s", "missing_cap": "vin_out_cap_f"}
    if mutation == "unknown":
        lines.append("nokit_gain 1.0")
    elif mutation in gone:
        lines = [line for line in lines if not line.startswith(gone[mutation] + " ")]
    elif mutation == "garbled":
        lines[3] = lines[3] + " 7"
    else:
        lines.append("ladder_c32_h0 0.7")
    done = run_static(static_program, tmp_path, "\n".join(lines))
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def expected_rejection(values, frequency):
    """VIN/VOUT of the model's small-signal equations at 2 mA, solved in the frequency domain."""
    s = 2j * math.pi * frequency
    pg_pole = 2 * math.pi * values["pg_pole_2ma_hz"]
    above_pg = s / pg_pole / (1 + s / pg_pole)
    coupling = values["ladder_vin_tau_s"] * s / (1 + s / (2 * math.pi * values["ladder_vin_pole_hz"]))
    ea_impedance = 1 / (1 / values["ea_ro_2ma_ohm"] + 1 / (values["ea_zero_ohm"] + 1 / (s * values["ea_cap_2ma_f"])))
    forward = values["drive_gm_2ma_s"] / (1 + s / pg_pole) * ea_impedance * values["ea_gm_2ma_s"]
    supply = (values["drive_vin_gm_2ma_s"] + values["pg_vin_gm_2ma_s"] * above_pg + s * values["vin_out_cap_f"]
              - forward * coupling)
    output = (2e-3 / 1.4 + values["pass_gds_2ma_s"] + values["pg_vout_gm_2ma_s"] * above_pg
              + s * (values["out_cap_f"] + 50e-12) + forward * values["ladder_c16_h0"])
    return 20 * math.log10(abs(output / supply))


def test_model_rejection_known_answer(tmp_path):
    # at 5 MHz each of the four paths above the PG pole moves the answer by 0.5 dB or more when doubled, halved
    # or reversed
    values = example_parameters(ea_gm_2ma_s=2e-4, ea_gm_10ma_s=2e-4, ea_zero_ohm=2000.0, drive_vin_gm_2ma_s=1e-3,
                                drive_vin_gm_10ma_s=1e-3, pg_vin_gm_2ma_s=2e-3, pg_vin_gm_10ma_s=2e-3,
                                pg_vout_gm_2ma_s=3e-3, pg_vout_gm_10ma_s=3e-3, pass_gds_2ma_s=5e-4,
                                pass_gds_10ma_s=5e-4, vin_out_cap_f=20e-12)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(f"{k} {v:.12g}" for k, v in values.items()))
    program = bench.compile_model(tmp_path, 0.1)
    rejection = bench.model_rejection(tmp_path, program, path, 1.8, 2e-3, 5e6, "5m", settle=100, periods=4)
    assert rejection == pytest.approx(expected_rejection(values, 5e6), abs=0.15)
    assert rejection != pytest.approx(expected_rejection(dict(values, pg_vin_gm_2ma_s=-2e-3), 5e6), abs=0.5)


def test_model_refuses_missing_file(static_program, tmp_path):
    done = bench.subprocess.run(["vvp", "-n", str(static_program), f"+ldo_params={tmp_path / 'none.txt'}"],
                                capture_output=True, text=True)
    assert done.returncode != 0


# records

RECORDS = Path(__file__).resolve().parent.parent / "tools" / "model_records.py"
records_spec = importlib.util.spec_from_file_location("model_records", RECORDS)
records = importlib.util.module_from_spec(records_spec)
records_spec.loader.exec_module(records)


def sweep_text(skip=None):
    lines = []
    for code in range(32):
        for half in (0, 1):
            if (code, half) != skip:
                lines.append(f"code {code} half {half} vout {1.36 + 0.0026 * code - 0.0013 * half:.9f} "
                             f"static {1.36 + 0.0026 * code - 0.0013 * half:.9f}")
    return "\n".join(lines) + "\n"


def test_code_sweep_known_answer():
    sweep = records.code_sweep(sweep_text())
    assert sweep[(16, 0)] == (pytest.approx(1.4016), pytest.approx(1.4016))
    assert sweep[(16, 1)][0] == pytest.approx(1.4003)


def test_code_sweep_missing_point_fails():
    with pytest.raises(records.bench.ModelError):
        records.code_sweep(sweep_text(skip=(7, 1)))


def test_regulated_output_passes_and_a_dead_one_fails():
    bench.check_regulated({"transistor_vout_2ma_v": 1.405, "transistor_vout_10ma_v": 1.397})
    with pytest.raises(bench.ModelError):
        bench.check_regulated({"transistor_vout_2ma_v": 1.405, "transistor_vout_10ma_v": 0.9})
    with pytest.raises(bench.ModelError):
        bench.check_regulated({"transistor_vout_2ma_v": 1.5, "transistor_vout_10ma_v": 1.397})
    with pytest.raises(bench.ModelError):
        bench.check_regulated({"transistor_vout_2ma_v": 1.405})
