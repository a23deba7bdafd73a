#!/usr/bin/env python3
"""Slack and routing figures of the trim logic's flow run (flow/run.sh), read from its work folder."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE_LOGS = "logs/sky130hd/ldo_trim_ctrl/base"


class FlowError(Exception):
    pass


def worst_slack(text, side):
    """The one 'worst slack max|min X' line that OpenSTA printed, in ns."""
    found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side}: '{found[0]}' is not a number") from None
    # an unconstrained design reports an infinite slack
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"worst slack {side}: {found[0]} means nothing was timed")
    return value


def corner_slacks(folder):
    """{corner: (setup, hold)} from timing_CORNER.log."""
    slacks = {}
    for corner in CORNERS:
        path = folder / f"timing_{corner}.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise FlowError(f"{path}: {error.strerror}") from None
        try:
            slacks[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))
        except FlowError as error:
            raise FlowError(f"{path}: {error}") from None
    return slacks


def metrics(path):
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None


def count(values, key, path):
    value = values.get(key)
    if type(value) is not int or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(folder):
    """The detailed router's violation count after its last iteration."""
    path = folder / STAGE_LOGS / "5_2_route.json"
    return count(metrics(path), "detailedroute__route__drc_errors", path)


def cell_count(folder):
    """Standard cells of the final netlist, without tap and fill cells."""
    path = folder / STAGE_LOGS / "6_report.json"
    values = metrics(path)
    cells = count(values, "finish__design__instance__count", path)
    taps = count(values, "finish__design__instance__count__class:tap_cell", path)
    if taps > cells:
        raise FlowError(f"{path}: more tap cells than cells")
    return cells - taps


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        slacks = corner_slacks(folder)
        violations = route_violations(folder)
        cells = cell_count(folder)
    except FlowError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
