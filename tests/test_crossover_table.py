import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "crossover_table.py"
CASE = ROOT / "tests" / "cases" / "crossover_run"

spec = importlib.util.spec_from_file_location("crossover_table", SCRIPT)
crossover_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossover_table)

ROW = re.compile(r"^\| (\w+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|$")


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "spec")
    return tmp_path / "spec"


def run(spec_folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec_folder)], capture_output=True, text=True)


def sections(text):
    """Rows, spread line and margin line of each load, by load in mA."""
    found = {}
    for block in text.split("Loop crossover and phase margin at ")[1:]:
        load = float(block.split()[0])
        rows = {(m[1], float(m[2]), float(m[3])): (float(m[4]), float(m[5]))
                for m in map(ROW.match, block.splitlines()) if m and m[1] != "Corner"}
        spread = re.search(r"^spread at .* = (\S+) \(greatest (\S+) kHz at (.+?), least (\S+) kHz at (.+)\)$",
                           block, re.M)
        margin = re.search(r"^least margin at .* = (\S+) deg at (.+)$", block, re.M)
        found[load] = rows, spread, margin
    return found


def swap_logs(loop, first, second):
    a, b = loop / first / "post.log", loop / second / "post.log"
    text = a.read_text()
    a.write_text(b.read_text())
    b.write_text(text)


# Known answer

def test_known_answer():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    found = sections(result.stdout)
    assert sorted(found) == [2, 10]

    rows, spread, margin = found[2]
    assert len(rows) == 4
    assert rows[("tt", -40, 1.71)] == (500, 44.45)
    assert rows[("ss_cold", 125, 1.71)] == (200, 66.0)
    assert float(spread[1]) == pytest.approx(2.5, abs=1e-3)
    assert spread[3] == "tt temp=-40 vdd=1.71"
    assert spread[5] == "ss_cold temp=125 vdd=1.71"
    assert float(margin[1]) == pytest.approx(44.45)
    assert margin[2] == "tt temp=-40 vdd=1.71"

    rows, spread, margin = found[10]
    assert rows[("tt", 125, 1.71)] == (1000, 57.14)
    assert float(spread[1]) == pytest.approx(2.0, abs=1e-3)
    assert spread[3] == "tt temp=-40 vdd=1.71"
    assert spread[5] == "tt temp=125 vdd=1.71"
    assert float(margin[1]) == pytest.approx(37.72)


def test_single_injection_margin_is_not_read():
    assert crossover_table.read_figures(CASE / "loop" / "tt_iload_0.002_temp_-40_vdd_1.71" / "post.log") == (500, 44.45)


def test_sim_folder_names(tmp_path):
    # signoff sim --at names the same points "tt_iload_2m_temp_-40.0_vdd_1.71"
    spec_folder = copy_case(tmp_path)
    for folder in list((spec_folder / "loop").iterdir()):
        name = folder.name.replace("iload_0.002", "iload_2m").replace("iload_0.01", "iload_10m")
        name = re.sub(r"temp_(-?\d+)_", r"temp_\1.0_", name)
        folder.rename(folder.parent / name)
    result = run(spec_folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout == run(CASE).stdout.replace(str(CASE), str(spec_folder))


# Unequal values in both orders

def test_spread_with_greatest_and_least_swapped(tmp_path):
    spec_folder = copy_case(tmp_path)
    swap_logs(spec_folder / "loop", "tt_iload_0.002_temp_-40_vdd_1.71", "ss_cold_iload_0.002_temp_125_vdd_1.71")
    _, spread, margin = sections(run(spec_folder).stdout)[2]
    assert float(spread[1]) == pytest.approx(2.5, abs=1e-3)
    assert spread[3] == "ss_cold temp=125 vdd=1.71"
    assert spread[5] == "tt temp=-40 vdd=1.71"
    assert margin[2] == "ss_cold temp=125 vdd=1.71"


def test_spread_picks_in_either_order():
    first = {("a", 0, 1): (300.0, 50.0), ("b", 0, 1): (100.0, 40.0)}
    second = {("a", 0, 1): (100.0, 40.0), ("b", 0, 1): (300.0, 50.0)}
    assert crossover_table.spread(first) == (3.0, ("a", 0, 1), ("b", 0, 1), ("b", 0, 1))
    assert crossover_table.spread(second) == (3.0, ("b", 0, 1), ("a", 0, 1), ("a", 0, 1))


# Missing and garbled input

def test_missing_run_folder_fails(tmp_path):
    spec_folder = copy_case(tmp_path)
    shutil.rmtree(spec_folder / "loop" / "ss_cold_iload_0.01_temp_125_vdd_1.71")
    result = run(spec_folder)
    assert result.returncode == 1
    assert "at 10 mA there is no run at ss_cold temp=125 vdd=1.71" in result.stderr


def test_missing_load_fails(tmp_path):
    spec_folder = copy_case(tmp_path)
    for folder in (spec_folder / "loop").glob("*_iload_0.01_*"):
        shutil.rmtree(folder)
    result = run(spec_folder)
    assert result.returncode == 1
    assert "no runs at 10 mA" in result.stderr


def test_missing_loop_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no such folder" in result.stderr


def test_empty_loop_folder_fails(tmp_path):
    (tmp_path / "loop").mkdir()
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no loop runs" in result.stderr


def test_missing_post_log_fails(tmp_path):
    spec_folder = copy_case(tmp_path)
    (spec_folder / "loop" / "tt_iload_0.002_temp_125_vdd_1.71" / "post.log").unlink()
    result = run(spec_folder)
    assert result.returncode == 1
    assert "post.log: no such file" in result.stderr


@pytest.mark.parametrize("figure", ["crossover_khz", "phase_margin_deg"])
def test_missing_figure_fails(tmp_path, figure):
    spec_folder = copy_case(tmp_path)
    log = spec_folder / "loop" / "tt_iload_0.002_temp_125_vdd_1.71" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(figure + " ")))
    result = run(spec_folder)
    assert result.returncode == 1
    assert f"no {figure}" in result.stderr


@pytest.mark.parametrize("line", ["phase_margin_deg = 44.4x5", "crossover_khz = nan", "crossover_khz =",
                                  "crossover_khz = -500"])
def test_garbled_figure_fails(tmp_path, line):
    spec_folder = copy_case(tmp_path)
    log = spec_folder / "loop" / "tt_iload_0.002_temp_-40_vdd_1.71" / "post.log"
    name = line.split()[0]
    log.write_text("".join(line + "\n" if old.startswith(name + " ") else old
                           for old in log.read_text().splitlines(True)))
    result = run(spec_folder)
    assert result.returncode == 1
    assert name in result.stderr


def test_figure_printed_twice_fails(tmp_path):
    spec_folder = copy_case(tmp_path)
    log = spec_folder / "loop" / "tt_iload_0.002_temp_-40_vdd_1.71" / "post.log"
    log.write_text(log.read_text() + "phase_margin_deg = 60\n")
    result = run(spec_folder)
    assert result.returncode == 1
    assert "printed twice" in result.stderr


@pytest.mark.parametrize("name", ["tt_iload_0.002_temp_-40", "tt_iload_2x_temp_-40_vdd_1.71"])
def test_garbled_folder_name_fails(tmp_path, name):
    spec_folder = copy_case(tmp_path)
    shutil.copytree(spec_folder / "loop" / "tt_iload_0.002_temp_-40_vdd_1.71", spec_folder / "loop" / name)
    result = run(spec_folder)
    assert result.returncode == 1
    assert name in result.stderr


def test_usage():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
