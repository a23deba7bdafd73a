import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import regulation_table as regulation  # noqa: E402

STANDIN = ROOT / "tests/cases/regulator_standin.spice"

# the stand-in's own figures
LINE_MV_PER_V = 2.0
ROUT = 0.3
GAIN, TAU, EDGE, STEP = 0.1, 5e-6, 1e-6, 0.27


def divider(load_ma):
    load = 1.4 / (load_ma * 1e-3)
    return load / (load + ROUT)


def run_deck(bench, tmp_path):
    """The bench's deck around the stand-in in place of the regulator, run by ngspice in tmp_path."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = [lines[0], ".param vdd=1.8", f".include {ROOT / 'benches/fixture_supply.spice'}", f".include {STANDIN}", *body]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = tmp_path / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0, log.read_text()[-2000:]
    assert "rror" not in log.read_text(), log.read_text()[-2000:]
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text())
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_regulation_known_answer(tmp_path):
    figures = regulation.read_figures(run_deck("regulation.sp", tmp_path))
    assert figures["line_2ma_mv_per_v"] == pytest.approx(LINE_MV_PER_V * divider(2), rel=1e-4)
    assert figures["line_10ma_mv_per_v"] == pytest.approx(LINE_MV_PER_V * divider(10), rel=1e-4)
    assert figures["load_171_mv_per_ma"] == pytest.approx(-ROUT, rel=1e-4)
    assert figures["load_198_mv_per_ma"] == pytest.approx(-ROUT, rel=1e-4)


def test_line_curves_known_answer(tmp_path):
    # The stand-in departs most at the end of the edge, by its line shift plus GAIN times the RC lag.
    lag = STEP / EDGE * TAU * (1 - math.exp(-EDGE / TAU))
    peak_mv = (GAIN * lag + LINE_MV_PER_V * 1e-3 * STEP) * 1e3
    log = run_deck("line_curves.sp", tmp_path)
    for load in (2, 10):
        assert printed(log, f"rise_peak_{load}ma_mv") == pytest.approx(peak_mv * divider(load), rel=2e-3)
        assert printed(log, f"fall_peak_{load}ma_mv") == pytest.approx(-peak_mv * divider(load), rel=2e-3)
    assert (tmp_path / "line_step_2ma.dat").is_file() and (tmp_path / "line_step_10ma.dat").is_file()


def test_line_step_bench_known_answer(tmp_path):
    # the same departure at 2 mA, read by the bench's post from the deck's record
    lag = STEP / EDGE * TAU * (1 - math.exp(-EDGE / TAU))
    peak_mv = (GAIN * lag + LINE_MV_PER_V * 1e-3 * STEP) * 1e3 * divider(2)
    run_deck("line_step.sp", tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "tools/measure.py"), "line_step"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["line_edge1_mv"]) == pytest.approx(peak_mv, rel=5e-3)
    assert float(figures["line_edge2_mv"]) == pytest.approx(-peak_mv, rel=5e-3)
    assert float(figures["line_step_mv"]) == pytest.approx(peak_mv, rel=5e-3)
