import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "psrr_table.py"
CASE = ROOT / "tests" / "cases" / "psrr_run"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("psrr_table", SCRIPT)
psrr_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(psrr_table)


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "spec")
    return tmp_path / "spec"


def run(spec_folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec_folder)], capture_output=True, text=True)


def summary(text):
    return {(m[1], int(m[2])): (float(m[3]), m[4])
            for m in re.finditer(r"^(greatest own path|least rejection at 100 Hz) (?:and )?at (\d+) mA = (\S+) dB "
                                 r"at (.+)$", text.replace("100 Hz and", "100 Hz at"), re.M)}


# Known answer

def test_known_answer():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    found = summary(result.stdout)
    assert found[("greatest own path", 2)] == (-65.1, "ss_cold temp=125 vdd=1.71")
    assert found[("greatest own path", 10)] == (-61.5, "ss_cold temp=-40 vdd=1.71")
    assert found[("least rejection at 100 Hz", 2)] == (64.2, "ss_cold temp=125 vdd=1.71")
    assert found[("least rejection at 100 Hz", 10)] == (57.2, "ss_cold temp=-40 vdd=1.71")
    assert "| tt | -40 | 1.71 | -66 / -73 | 65.5 / 60.5 | 49 / 56.9 |" in result.stdout


def test_own_path_keeps_its_sign():
    # the own path is negative in dB, so the greatest is the one nearest zero, never the largest magnitude
    runs = psrr_table.read_runs(CASE)
    key, value = psrr_table.worst(runs, "own_10k", 10, True)
    assert value == -61.5 and key[0] == "ss_cold"


@pytest.mark.parametrize("first, second", [(-70.0, -55.0), (-55.0, -70.0)])
def test_worst_in_both_orders(first, second):
    runs = {("a", -40.0, 1.71): {("own_10k", 2): first}, ("b", 125.0, 1.71): {("own_10k", 2): second}}
    key, value = psrr_table.worst(runs, "own_10k", 2, True)
    assert value == -55.0
    assert key[0] == ("a" if first == -55.0 else "b")
    key, value = psrr_table.worst(runs, "own_10k", 2, False)
    assert value == -70.0


# Missing or garbled input

def test_missing_folder(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and "no such folder" in result.stderr


def test_missing_figure(tmp_path):
    spec = copy_case(tmp_path)
    log = spec / "psrr" / "tt_temp_125_vdd_1.71" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("own_10k_10ma")))
    result = run(spec)
    assert result.returncode == 1 and "no own_10k_10ma_db" in result.stderr


def test_garbled_figure(tmp_path):
    spec = copy_case(tmp_path)
    log = spec / "psrr" / "tt_temp_125_vdd_1.71" / "run.log"
    log.write_text(log.read_text().replace("psrr_100_2ma_db     =  6.44", "psrr_100_2ma_db     =  x6.44"))
    result = run(spec)
    assert result.returncode == 1 and "not a number" in result.stderr


def test_figure_printed_twice(tmp_path):
    spec = copy_case(tmp_path)
    log = spec / "psrr" / "tt_temp_125_vdd_1.71" / "run.log"
    log.write_text(log.read_text() + "own_10k_2ma_db = -60\n")
    result = run(spec)
    assert result.returncode == 1 and "printed twice" in result.stderr


def test_folder_not_a_point(tmp_path):
    spec = copy_case(tmp_path)
    (spec / "psrr" / "stray").mkdir()
    result = run(spec)
    assert result.returncode == 1 and "not a psrr run" in result.stderr


def test_no_runs(tmp_path):
    (tmp_path / "psrr").mkdir()
    result = run(tmp_path)
    assert result.returncode == 1 and "no psrr runs" in result.stderr
