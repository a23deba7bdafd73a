import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "bench_times.py"
spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make_run(folder, start, end, command=False):
    folder.mkdir(parents=True)
    first, last = (folder / "header.spice", folder / "command.log") if command else (folder / "run.sp", folder / "run.log")
    first.write_text("x")
    last.write_text("x")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_times_add_up_per_bench(tmp_path):
    make_run(tmp_path / "spec/loop/tt_iload=0.002", 100, 112)
    make_run(tmp_path / "spec/loop/tt_iload=0.01", 200, 230)
    make_run(tmp_path / "spec/accuracy/tt/seed1", 300, 375, command=True)
    times = bench_times.bench_times(tmp_path / "spec")
    assert times["loop"] == (pytest.approx(42.0), 2)
    assert times["accuracy"] == (pytest.approx(75.0), 1)


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec/iq/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "spec")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "spec")
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
