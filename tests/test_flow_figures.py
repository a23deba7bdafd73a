import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "flow_figures.py"
CASE = ROOT / "tests" / "cases" / "flow_run"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

ROUTE = Path(flow_figures.STAGE_LOGS) / "5_2_route.json"
REPORT = Path(flow_figures.STAGE_LOGS) / "6_report.json"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def figures(folder, capsys):
    status = flow_figures.main(["flow_figures.py", str(folder)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


def set_slacks(folder, corner, setup, hold):
    (folder / f"timing_{corner}.log").write_text(f"Startpoint: x\n\nworst slack max {setup}\nworst slack min {hold}\n")


def set_metric(folder, name, key, value):
    path = folder / name
    values = json.loads(path.read_text())
    values[key] = value
    path.write_text(json.dumps(values))


def test_known_answer_from_the_recorded_run(run, capsys):
    status, values = figures(run, capsys)
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(956.4653, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1984, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.8548, abs=1e-4)
    assert values["route_violations"] == 0
    assert values["cells"] == 264 - 46


def test_figures_end_the_output(run, capsys):
    flow_figures.main(["flow_figures.py", str(run)])
    last = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()[-3:]]
    assert last == ["setup_slack_ns", "hold_slack_ns", "route_violations"]


@pytest.mark.parametrize("low", ["slow", "fast"])
def test_worst_corner_in_either_order(run, capsys, low):
    high = "fast" if low == "slow" else "slow"
    set_slacks(run, low, "12.5000", "-0.0500")
    set_slacks(run, high, "25.0000", "0.2000")
    status, values = figures(run, capsys)
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("setup_corner", ["slow", "fast"])
def test_setup_and_hold_worst_at_different_corners(run, capsys, setup_corner):
    other = "fast" if setup_corner == "slow" else "slow"
    set_slacks(run, setup_corner, "-1.2500", "0.3000")
    set_slacks(run, other, "2.0000", "0.1500")
    status, values = figures(run, capsys)
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(0.15)


def test_route_count_is_the_final_one(run, capsys):
    set_metric(run, ROUTE, "detailedroute__route__drc_errors", 3)
    status, values = figures(run, capsys)
    assert status == 0
    assert values["route_violations"] == 3


def check_fails(run, capsys):
    status = flow_figures.main(["flow_figures.py", str(run)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "flow_figures.py:" in captured.err


@pytest.mark.parametrize("name", ["timing_slow.log", "timing_fast.log", str(ROUTE), str(REPORT)])
def test_missing_report_fails(run, capsys, name):
    (run / name).unlink()
    check_fails(run, capsys)


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack min 0.2\nworst slack min 0.3\n",
    "worst slack max 1.0\nworst slack min 0.2x\n",
    "worst slack max INF\nworst slack min 0.2\n",
    "worst slack max 1e30\nworst slack min 0.2\n",
    "worst slack max nan\nworst slack min 0.2\n",
])
def test_garbled_timing_fails(run, capsys, text):
    (run / "timing_fast.log").write_text(text)
    check_fails(run, capsys)


@pytest.mark.parametrize("value", [None, "0", -1, 0.0, True])
def test_garbled_route_count_fails(run, capsys, value):
    set_metric(run, ROUTE, "detailedroute__route__drc_errors", value)
    check_fails(run, capsys)


def test_route_report_not_json_fails(run, capsys):
    (run / ROUTE).write_text('{"detailedroute__route__drc_errors": 0')
    check_fails(run, capsys)
