#!/usr/bin/env python3
"""Print the CPU time each bench took in a sign-off run, from the run folders' file times."""
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from the deck or header being written to the last log line, for one run folder."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts or not ends:
        raise ValueError(f"{folder}: not a finished run")
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def bench_times(spec):
    """Total seconds and run count of each bench under a spec folder (spec/BENCH/.../run folders)."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder")
    times = {}
    for log in sorted([*spec.glob("*/**/run.log"), *spec.glob("*/**/command.log")]):
        bench = log.relative_to(spec).parts[0]
        total, count = times.get(bench, (0.0, 0))
        times[bench] = (total + run_seconds(log.parent), count + 1)
    if not times:
        raise ValueError(f"{spec}: no bench runs")
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        times = bench_times(Path(argv[1]) / "spec")
    except ValueError as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    for bench, (seconds, count) in sorted(times.items()):
        print(f"bench {bench}: {seconds:.0f} s in {count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
