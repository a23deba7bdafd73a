import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table as sheet  # noqa: E402

CASES = ROOT / "tests/cases"
SPECS = [
    {"name": "psrr_10k_2ma", "figure": "psrr.psrr_10k_2ma_db", "min": 36, "unit": "dB"},
    {"name": "phase_margin", "figure": "loop.phase_margin_deg", "min": 50, "unit": "deg"},
    {"name": "vout_trimmed", "figure": "accuracy.trimmed_error_pct", "max": 1.5, "unit": "%"},
    {"name": "psrr_1m_10ma", "figure": "psrr.psrr_1m_10ma_db", "min": 20, "unit": "dB", "stretch": True},
]
# first lines of the cells.spice that signoff writes into a run folder
MACRO = "* The cells of bench psrr\n* ldo_analog, extracted by Magic\n.subckt ldo_analog VIN\n.ends\n"
CORE = "* The cells of bench psrr\n* ldo_bias\n.subckt ldo_bias A\n.ends\n* ldo_core, extracted by Magic\n"


def extracted(bench):
    return "ldo_analog extracted"


def source(text, parameter):
    """Source column of the first table row with this parameter."""
    lines = text.splitlines()
    return lines[lines.index(f"   * - {parameter}") + 7][7:]


def run_folders(spec, bench, texts):
    for index, text in enumerate(texts):
        folder = spec / bench / f"corner_{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)


def cells(text, parameter, condition):
    """Min, typ, max of the table row with this parameter and condition."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {parameter}" and lines[index + 1].endswith(condition):
            return [lines[index + k][7:] for k in (2, 3, 4)]
    raise AssertionError(f"no row {parameter} {condition}")


def test_min_typ_max_over_corners():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run", extracted)
    assert cells(text, "Supply rejection, 10 kHz", "2 mA") == ["39", "43", "45"]
    assert cells(text, "Output error after trim", "a corner") == ["0.9", "1", "1.3"]


def test_conditions_split_by_load():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run", extracted)
    assert cells(text, "Loop phase margin", "2 mA") == ["53", "57", "57"]
    assert cells(text, "Loop phase margin", "10 mA") == ["55", "55", "56"]


def test_sweeps_fold_into_one_row_a_load():
    specs = [{"name": "noise", "figure": "noise.noise_uvrms", "max": 60, "unit": "uV"},
             {"name": "phase_margin", "figure": "loop.phase_margin_deg", "min": 50, "unit": "deg"}]
    text = sheet.table(sheet.read_values(CASES / "datasheet_swept_values.csv"), specs, "run", extracted)
    assert cells(text, "Output noise, 100 Hz to 1 MHz", "noiseless VREF and IBIAS") == ["31", "45", "57"]
    assert cells(text, "Loop phase margin", "2 mA") == ["53", "65", "70"]
    assert cells(text, "Loop phase margin", "10 mA") == ["90", "90", "90"]
    assert text.count("   * - Loop phase margin") == 2


def test_order_of_rows_does_not_matter(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    reversed_csv = tmp_path / "values.csv"
    reversed_csv.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run", extracted)
    backward = sheet.table(sheet.read_values(reversed_csv), SPECS, "run", extracted)
    assert forward == backward


def test_unmeasured_row_and_stretch_limit():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run", extracted)
    assert "at least 20 (stretch)" in text
    assert "not measured" in text


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\npsrr_10k_2ma,tt,forty,dB,schematic\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values(bad)


def test_missing_column_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,value\npsrr_10k_2ma,40\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values(bad)


def test_unknown_row_fails():
    with pytest.raises(sheet.TableError):
        sheet.table({}, [{"name": "nokit_row", "max": 1}], "run", extracted)


def test_missing_file_fails(tmp_path):
    assert sheet.main(["datasheet_table.py", str(tmp_path / "none.csv"), str(ROOT / "signoff/ldo.limits.toml"), "run"]) == 1


def test_source_names_the_bench_netlist(tmp_path):
    run_folders(tmp_path, "psrr", [MACRO, MACRO])
    run_folders(tmp_path, "accuracy", [MACRO])
    run_folders(tmp_path, "loop", [CORE])
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run",
                       lambda bench: sheet.netlist_label(tmp_path, bench))
    assert source(text, "Supply rejection, 10 kHz") == "ldo_analog extracted"
    assert source(text, "Output error after trim") == "ldo_analog extracted"
    assert source(text, "Loop phase margin") == "ldo_core extracted, other blocks schematic"


def test_fixed_sources_ask_for_no_netlist():
    specs = [{"name": "logic_bench", "figure": "logic.failures", "max": 0}]
    groups = {("logic_bench", ""): {"unit": "", "values": [0.0], "typical": [0.0]}}

    def no_netlist(bench):
        raise AssertionError(f"asked for the netlist of {bench}")

    assert source(sheet.table(groups, specs, "run", no_netlist), "Trim-logic bench failures") == "RTL in Icarus"


def test_schematic_run_is_not_labelled_extracted(tmp_path):
    run_folders(tmp_path, "noise", ["* The cells of bench noise\n* ldo_core\n.subckt ldo_core A\n.ends\n"])
    assert sheet.netlist_label(tmp_path, "noise") == "schematic"


def test_mixed_netlists_fail_in_both_orders(tmp_path):
    run_folders(tmp_path / "a", "psrr", [MACRO, CORE])
    run_folders(tmp_path / "b", "psrr", [CORE, MACRO])
    for spec in (tmp_path / "a", tmp_path / "b"):
        with pytest.raises(sheet.TableError, match="different netlists"):
            sheet.netlist_label(spec, "psrr")


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(sheet.TableError, match="no run netlist"):
        sheet.netlist_label(tmp_path, "psrr")
    run_folders(tmp_path, "psrr", ["* The cells of bench psrr\n* ldo_bias\n"])
    with pytest.raises(sheet.TableError, match="no ldo_core"):
        sheet.netlist_label(tmp_path, "psrr")


def test_row_without_bench_figure_fails():
    groups = {("noise", ""): {"unit": "uV", "values": [50.0], "typical": [50.0]}}
    with pytest.raises(sheet.TableError, match="no bench figure"):
        sheet.table(groups, [{"name": "noise", "max": 60}], "run", extracted)
