import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "accuracy.py"
spec = importlib.util.spec_from_file_location("accuracy", SCRIPT)
accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(accuracy)


def sweep_text(outputs, check=1.4):
    lines = [f"check 27.0 1.8 5 {check}"]
    for index, vout in enumerate(outputs):
        lines.append(f"point {index} 1.8 2 {vout}")
    return "\n".join(["Doing analysis", *lines, "Note: done"])


def test_trim_header_sets_trim_conditions():
    text = "* corner\n.option seed=3\n.temp -40\n.param vdd=1.71\n.param other=1\n"
    out = accuracy.trim_header(text)
    assert ".temp 27\n" in out
    assert ".param vdd=1.8\n" in out
    assert ".temp -40" not in out and "vdd=1.71" not in out
    assert ".param other=1" in out


def test_trim_header_without_temperature_fails():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.trim_header(".param vdd=1.71\n")


def test_figures_read_print_and_meas_lines():
    values = accuracy.figures("code = 1.300000e+01\nvout_mid            =  1.401e+00 from= 1.5e-05 to= 1.9e-05\nnoise line\n")
    assert values == {"code": 13.0, "vout_mid": 1.401}


def test_worst_error_known_answer():
    outputs = [1.400] * 16 + [1.421, 1.386]
    # 21 mV high is 1.5 %, 14 mV low is 1.0 %
    assert accuracy.worst_error_pct(accuracy.sweep_points(sweep_text(outputs))) == pytest.approx(1.5)


def test_worst_error_either_order():
    high_first = [1.386, 1.421] + [1.400] * 16
    low_first = [1.421, 1.386] + [1.400] * 16
    for outputs in (high_first, low_first):
        assert accuracy.worst_error_pct(accuracy.sweep_points(sweep_text(outputs))) == pytest.approx(1.5)
    assert accuracy.worst_error_pct(accuracy.sweep_points(sweep_text([1.379] + [1.4] * 17))) == pytest.approx(1.5)


def test_missing_points_fail():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.worst_error_pct(accuracy.sweep_points(sweep_text([1.4] * 17)))


def test_garbled_point_fails():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.sweep_points("point 27 1.8 2 1.4x\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.sweep_points("point 27 1.8 1.4\n")


def test_check_point():
    assert accuracy.check_output(accuracy.sweep_points(sweep_text([1.4] * 18, check=1.4012))) == pytest.approx(1.4012)
    with pytest.raises(accuracy.AccuracyError):
        accuracy.check_output(accuracy.sweep_points("point 27 1.8 2 1.4\n"))


def test_trimmed_code_known_answer():
    trim = {"code": 12.0, "error_mv": 0.25, "vout_mid": 1.41, "done_us": 120.5}
    assert accuracy.trimmed_code(trim) == 12


def test_trimmed_code_needs_done_before_the_window():
    base = {"code": 12.0, "error_mv": 0.25, "vout_mid": 1.41}
    with pytest.raises(accuracy.AccuracyError):
        accuracy.trimmed_code(base)
    for late in (122.5, 130.5, 220.0, -120.5):
        with pytest.raises(accuracy.AccuracyError):
            accuracy.trimmed_code({**base, "done_us": late})


def test_done_limit_matches_the_trim_deck():
    deck = (SCRIPT.parent.parent / "benches" / "trim.sp").read_text()
    limits = re.findall(r"(?m)^if done_us < (\S+)$", deck)
    read_from = re.findall(r"(?m)^meas tran vout_trimmed avg v\(vout\) from=(\S+)u", deck)
    assert limits == [f"{accuracy.DONE_BY_US:g}"]
    assert len(read_from) == 1 and accuracy.DONE_BY_US < float(read_from[0])


def test_trimmed_code_rejects_a_garbled_code():
    for code in (12.5, 32.0, -1.0):
        with pytest.raises(accuracy.AccuracyError):
            accuracy.trimmed_code({"code": code, "error_mv": 0.25, "vout_mid": 1.41, "done_us": 120.5})


def test_command_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert accuracy.main() == 2


def test_deck_leaves_out_the_macro_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ldo_analog, extracted by Magic\n.subckt ldo_analog VIN VSS\n.ends\n")
    body = ".include design/ldo_analog.spice\n.include benches/fixture.spice\n.tran 1n 1u\n"
    lines = accuracy.deck("title", "/h.spice", netlist, body).splitlines()
    assert lines[:3] == ["title", ".include /h.spice", f".include {netlist}"]
    assert ".include design/ldo_analog.spice" not in lines
    assert ".include benches/fixture.spice" in lines and ".tran 1n 1u" in lines


def test_deck_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ldo_core\n.subckt ldo_core VIN VSS\n.ends\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.deck("title", "/h.spice", netlist, ".include design/ldo_analog.spice\n")
    with pytest.raises(OSError):
        accuracy.deck("title", "/h.spice", tmp_path / "missing.spice", "")


def test_both_codes_runs_the_block_again_at_code_16():
    body = "Xdut a b dut\n.control\nop\necho \"point 1\"\n.endc\n.end\n"
    out = accuracy.both_codes(body)
    assert out.count('echo "point 1"') == 2
    first, second = out.split(f'echo "{accuracy.SECOND_SWEEP}"')
    assert first.rstrip().endswith("alterparam code = 16\nreset")
    assert second.rstrip().endswith(".endc\n.end")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.both_codes("Xdut a b dut\nop\n.end\n")


def test_split_sweeps_keeps_each_code_apart():
    trimmed = sweep_text([1.401] * 18, check=1.402)
    untrimmed = sweep_text([1.410] * 17 + [1.379], check=1.409)
    first, second = accuracy.split_sweeps(f"{trimmed}\n{accuracy.SECOND_SWEEP}\n{untrimmed}\n")
    assert accuracy.check_output(first) == pytest.approx(1.402)
    assert accuracy.check_output(second) == pytest.approx(1.409)
    assert accuracy.worst_error_pct(first) == pytest.approx(0.0714, abs=1e-3)
    assert accuracy.worst_error_pct(second) == pytest.approx(1.5)


def test_split_sweeps_needs_one_marker():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.split_sweeps(sweep_text([1.4] * 18))
    twice = f"{accuracy.SECOND_SWEEP}\n{sweep_text([1.4] * 18)}\n{accuracy.SECOND_SWEEP}\n"
    with pytest.raises(accuracy.AccuracyError):
        accuracy.split_sweeps(twice)
