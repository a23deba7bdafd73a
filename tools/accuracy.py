#!/usr/bin/env python3
"""Accuracy bench: the production trim at 27 C, 1.8 V and 5 mA, then the output over line, load and temperature.

The trim logic runs in Icarus, which can't be started twice in one ngspice process, so the trim and the sweep
are separate runs of the same netlist and seed. Both runs check the output at code 16 under trim conditions,
which shows that they drew the same mismatch. The sweep run covers the trimmed code, then code 16 after an
alterparam, which keeps its mismatch draw and saves a second netlist expansion.
"""
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import SpiceError, figures, has_macro, run, signoff_paths, without_macro_schematic  # noqa: E402

TARGET = 1.400
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
CHECK_LIMIT = 0.5e-3
DONE_BY_US = 122.0  # the trim deck reads the code and output from 127 us
ROOT = Path(__file__).resolve().parent.parent


class AccuracyError(Exception):
    pass


def trim_header(text):
    """The corner's header with the temperature and supply of the production trim."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {TRIM_TEMP:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={TRIM_VDD:g}", text)
    if temps != 1 or supplies != 1:
        raise AccuracyError("header: expected one .temp line and one .param vdd line")
    return text


def sweep_points(text):
    """Check and sweep lines of the sweep deck: (kind, temp, supply, load_ma, vout)."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("check", "point"):
            if len(words) != 5:
                raise AccuracyError(f"sweep: garbled line: {line}")
            try:
                points.append((words[0], *map(float, words[1:])))
            except ValueError:
                raise AccuracyError(f"sweep: garbled line: {line}") from None
    return points


def worst_error_pct(points, count=18):
    """Worst |VOUT/1.400 V - 1| in percent over the sweep points; every point must be there."""
    outputs = [point[4] for point in points if point[0] == "point"]
    if len(outputs) != count:
        raise AccuracyError(f"sweep: {len(outputs)} points, expected {count}")
    return max(abs(vout / TARGET - 1) * 100 for vout in outputs)


def check_output(points):
    checks = [point[4] for point in points if point[0] == "check"]
    if len(checks) != 1:
        raise AccuracyError("sweep: no check point")
    return checks[0]


def trimmed_code(trim):
    """The code the search ended on; the search must have printed its figures and ended before the read window."""
    for name in ("code", "error_mv", "vout_mid", "done_us"):
        if name not in trim:
            raise AccuracyError(f"trim: no {name} printed")
    if not 0 < trim["done_us"] < DONE_BY_US:
        raise AccuracyError(f"trim: done rose at {trim['done_us']:.4g} us, not before {DONE_BY_US:g} us")
    code = trim["code"]
    if code != round(code) or not 0 <= code <= 31:
        raise AccuracyError(f"trim: code {code:g} is not a 5-bit code")
    return int(code)


SECOND_SWEEP = "sweep at code 16"


def both_codes(body):
    """The sweep deck's body with its control block run at the given code, then again at code 16."""
    start = body.find(".control\n")
    end = body.find(".endc", start)
    if start < 0 or end < 0:
        raise AccuracyError("sweep deck: no .control block")
    block = body[start + len(".control\n"):end]
    again = f"alterparam code = 16\nreset\necho \"{SECOND_SWEEP}\"\n"
    return body[:end] + again + block + body[end:]


def split_sweeps(text):
    """Points of the first sweep and of the code-16 sweep, which follows the marker line."""
    parts = re.split(rf"(?m)^{SECOND_SWEEP}$", text)
    if len(parts) != 2:
        raise AccuracyError(f"sweep: {len(parts) - 1} code-16 markers, expected one")
    return sweep_points(parts[0]), sweep_points(parts[1])


def deck(title, header, netlist, body):
    """The netlist brings the extracted macro, so the body's include of its schematic is left out."""
    if not has_macro(netlist):
        raise AccuracyError(f"{netlist}: no ldo_analog")
    body = without_macro_schematic(body)
    return f"{title}\n.include {header}\n.include {netlist}\n" + body


def main():
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"accuracy.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        trim_copy = folder / "header_trim.spice"
        trim_copy.write_text(trim_header(header.read_text()))

        # trim, with the logic's compiled model copied beside the deck
        # d_cosim's Icarus loader misreads a path with a dot in a folder name (such as a mktemp folder), and
        # every port count then reads 0, so the model goes in under a dot-free name and a relative path.
        shutil.copyfile(ROOT / "build/rtl/ldo_trim_cosim.vvp", folder / "trim_cosim")
        logic = (ROOT / "design/ldo_trim_logic.spice").read_text().replace(
            "$ROOT/build/rtl/ldo_trim_cosim.vvp", "./trim_cosim")
        if "./trim_cosim" not in logic:
            raise AccuracyError("design/ldo_trim_logic.spice: no $ROOT/build/rtl/ldo_trim_cosim.vvp to replace")
        (folder / "ldo_trim_logic.spice").write_text(logic)
        trim_body = (ROOT / "benches/trim.sp").read_text().split("\n", 1)[1]
        trim_body = trim_body.replace(".include design/ldo_trim_logic.spice", f".include {folder / 'ldo_trim_logic.spice'}")
        trim = figures(run(folder, "trim", deck("production trim", trim_copy, netlist, trim_body)))
        code = trimmed_code(trim)

        # sweeps at the trimmed code and at code 16, in one run
        sweep_body = (ROOT / "benches/accuracy_sweep.sp").read_text().split("\n", 1)[1]
        body = both_codes(sweep_body.replace(".include benches/forced.spice",
                                             f".include benches/forced.spice\n.param code={code}"))
        results = {}
        results["trimmed"], results["untrimmed"] = split_sweeps(
            run(folder, "sweep", deck(f"sweep at code {code} and 16", header, netlist, body)))

        drift = abs(check_output(results["untrimmed"]) - trim["vout_mid"])
        if drift > CHECK_LIMIT:
            raise AccuracyError(f"the sweep's code-16 output differs from the trim run's by {drift * 1e3:.3f} mV")

        print(f"trim_code = {code}")
        print(f"trim_error_mv = {trim['error_mv']:.4g}")
        print(f"trimmed_error_pct = {worst_error_pct(results['trimmed']):.4g}")
        print(f"untrimmed_error_pct = {worst_error_pct(results['untrimmed']):.4g}")
        print(f"run_match_mv = {drift * 1e3:.3g}")
    except (AccuracyError, SpiceError, OSError) as error:
        print(f"accuracy.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
