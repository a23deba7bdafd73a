import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table as sheet  # noqa: E402

CASES = ROOT / "tests/cases"
SPECS = [
    {"name": "psrr_10k_2ma", "min": 36, "unit": "dB"},
    {"name": "phase_margin", "min": 50, "unit": "deg"},
    {"name": "vout_trimmed", "max": 1.5, "unit": "%"},
    {"name": "psrr_1m_10ma", "min": 20, "unit": "dB", "stretch": True},
]


def cells(text, parameter, condition):
    """Min, typ, max of the table row with this parameter and condition."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {parameter}" and lines[index + 1].endswith(condition):
            return [lines[index + k][7:] for k in (2, 3, 4)]
    raise AssertionError(f"no row {parameter} {condition}")


def test_min_typ_max_over_corners():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run")
    assert cells(text, "Supply rejection, 10 kHz", "2 mA") == ["39", "43", "45"]
    assert cells(text, "Output error after trim", "a corner") == ["0.9", "1", "1.3"]


def test_conditions_split_by_load():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run")
    assert cells(text, "Loop phase margin", "2 mA") == ["53", "57", "57"]
    assert cells(text, "Loop phase margin", "10 mA") == ["55", "55", "56"]


def test_sweeps_fold_into_one_row_a_load():
    specs = [{"name": "noise", "max": 60, "unit": "uV"}, {"name": "phase_margin", "min": 50, "unit": "deg"}]
    text = sheet.table(sheet.read_values(CASES / "datasheet_swept_values.csv"), specs, "run")
    assert cells(text, "Output noise, 100 Hz to 1 MHz", "noiseless VREF and IBIAS") == ["31", "45", "57"]
    assert cells(text, "Loop phase margin", "2 mA") == ["53", "65", "70"]
    assert cells(text, "Loop phase margin", "10 mA") == ["90", "90", "90"]
    assert text.count("   * - Loop phase margin") == 2


def test_order_of_rows_does_not_matter(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    reversed_csv = tmp_path / "values.csv"
    reversed_csv.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run")
    backward = sheet.table(sheet.read_values(reversed_csv), SPECS, "run")
    assert forward == backward


def test_unmeasured_row_and_stretch_limit():
    text = sheet.table(sheet.read_values(CASES / "datasheet_values.csv"), SPECS, "run")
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
        sheet.table({}, [{"name": "nokit_row", "max": 1}], "run")


def test_missing_file_fails(tmp_path):
    assert sheet.main(["datasheet_table.py", str(tmp_path / "none.csv"), str(ROOT / "signoff/ldo.limits.toml"), "run"]) == 1
