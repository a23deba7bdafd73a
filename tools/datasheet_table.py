#!/usr/bin/env python3
"""Electrical table of the datasheet from a sign-off run's values.csv and the locked limits.

The source column names the netlist that each row's bench simulated, read from the cells.spice of its run
folders beside values.csv.

Usage: datasheet_table.py VALUES_CSV LIMITS_TOML RUN_NAME > doc/datasheet_table.rst
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import ModelError, netlist_kind  # noqa: E402

# the source column's words for each of model_bench's netlist kinds
NETLIST_LABELS = {
    "the extracted macro, and each block from its own extraction": "ldo_analog extracted",
    "the extracted ldo_core with schematic bias, ladder and comparator": "ldo_core extracted, other blocks schematic",
    "every block as its schematic": "schematic",
}

# row name: (parameter, conditions, source); {netlist} is the netlist that the row's bench simulated
EXTRACTED = "{netlist}"
WITH_LOGIC = "{netlist}, trim logic RTL in Icarus"
MODEL = "model against {netlist}"
ROWS = {
    "function_typical": ("Trim error, whole circuit with the logic", "tt", WITH_LOGIC),
    "function": ("Trim error at the corner", "corner's own VIN and temperature", WITH_LOGIC),
    "vout_trimmed": ("Output error after trim", "1.71 to 1.98 V, -40 to 125 C, 2 to 10 mA, 12 mismatch samples a corner", EXTRACTED),
    "vout_untrimmed": ("Output error before trim (code 16)", "as above", EXTRACTED),
    "ripple": ("Output ripple", "100 mV p-p 125 MHz on 1.8 V, 10 mA, 50 pF", EXTRACTED),
    "psrr_10k_2ma": ("Supply rejection, 10 kHz", "2 mA", EXTRACTED),
    "psrr_10k_10ma": ("Supply rejection, 10 kHz", "10 mA", EXTRACTED),
    "psrr_1m_10ma": ("Supply rejection, 1 MHz (stretch)", "10 mA", EXTRACTED),
    "phase_margin": ("Loop phase margin", "50 pF load", EXTRACTED),
    "noise": ("Output noise, 100 Hz to 1 MHz", "10 mA, noiseless VREF and IBIAS", EXTRACTED),
    "noise_stretch": ("Output noise, 100 Hz to 1 MHz (stretch)", "10 mA, noiseless VREF and IBIAS", EXTRACTED),
    "startup": ("Start-up to within 1%", "from EN", EXTRACTED),
    "quiescent": ("Quiescent current", "2 mA load, comparator off, tt", EXTRACTED),
    "model_psrr_agreement": ("Model against transistors, rejection at 10 kHz", "2 and 10 mA", MODEL),
    "logic_bench": ("Trim-logic bench failures", "around the model", "RTL in Icarus"),
    "logic_reset": ("Unknown outputs after reset", "no clock", "RTL in Icarus"),
    "flow_setup": ("Setup slack of the trim logic", "slow and fast, 5% derate, 1 MHz", "routed netlist"),
    "flow_hold": ("Hold slack of the trim logic", "slow and fast, 5% derate", "routed netlist"),
    "flow_route": ("Routing violations of the trim logic", "", "routed layout"),
}
# the flow prints its slacks in ns, and the limits give them no unit
UNITS = {"flow_setup": "ns", "flow_hold": "ns"}


class TableError(Exception):
    pass


def read_values(path):
    """Rows of values.csv grouped by (row, condition): the condition is the part of 'where' after the corner,
    less the temperature and supply of a swept row."""
    groups = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (row, where, value, unit)")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']}: value {line['value']!r} is not a number") from None
            words = line["where"].split()
            if not words:
                raise TableError(f"{path}: row {line['row']}: no corner")
            # temperature and supply sweeps fold into the corner's row; the load stays a condition
            condition = " ".join(word for word in words[1:]
                                 if "=" in word and not word.startswith(("temp=", "vdd=")))
            key = (line["row"], condition)
            group = groups.setdefault(key, {"unit": line["unit"], "values": [], "typical": []})
            group["values"].append(value)
            if words[0] == "tt":
                group["typical"].append(value)
    return groups


def netlist_label(spec_folder, bench):
    """Source words for the netlist that every run of this bench simulated, from its run folders' cells.spice."""
    paths = sorted(Path(spec_folder, bench).glob("**/cells.spice"))
    if not paths:
        raise TableError(f"{spec_folder}/{bench}: no run netlist (cells.spice)")
    labels = set()
    for path in paths:
        try:
            labels.add(NETLIST_LABELS[netlist_kind(path.read_text())])
        except ModelError:
            raise TableError(f"{path}: no ldo_core in the run's netlist") from None
    if len(labels) > 1:
        raise TableError(f"{spec_folder}/{bench}: runs on different netlists ({', '.join(sorted(labels))})")
    return labels.pop()


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) or "none, reported"
    return text + " (stretch)" if spec.get("stretch") and parts else text


def number(value):
    return f"{value:.4g}"


def condition_text(condition):
    """iload=0.002 reads as 2 mA."""
    match = re.fullmatch(r"iload=(\S+)", condition)
    if match:
        return f"{float(match[1]) * 1e3:g} mA"
    return condition


def table(groups, specs, run, netlist):
    """netlist(bench) gives the source words of a bench's netlist; it is asked only for measured rows that need it."""
    lines = [
        f".. Generated by tools/datasheet_table.py from {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Source",
    ]
    for spec in specs:
        name = spec["name"]
        if name not in ROWS:
            raise TableError(f"limits: row {name} has no datasheet wording")
        parameter, conditions, source = ROWS[name]
        keys = sorted(key for key in groups if key[0] == name)
        if not keys:
            lines += [f"   * - {parameter}", f"     - {conditions}", "     - ", "     - ", "     - ",
                      f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}", "     - not measured"]
            continue
        if "{netlist}" in source:
            bench = spec.get("figure", "").partition(".")[0]
            if not bench:
                raise TableError(f"limits: row {name} names no bench figure")
            source = source.format(netlist=netlist(bench))
        for key in keys:
            group = groups[key]
            typical = number(sum(group["typical"]) / len(group["typical"])) if group["typical"] else ""
            where = ", ".join(part for part in (conditions, condition_text(key[1])) if part)
            lines += [
                f"   * - {parameter}",
                f"     - {where}",
                f"     - {number(min(group['values']))}",
                f"     - {typical}",
                f"     - {number(max(group['values']))}",
                f"     - {limit_text(spec)}",
                f"     - {group['unit'] or UNITS.get(name, '')}",
                f"     - {source}",
            ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        specs = tomllib.loads(Path(argv[2]).read_text()).get("spec", [])
        if not specs:
            raise TableError(f"{argv[2]}: no [[spec]] rows")
        spec_folder = Path(argv[1]).parent
        sys.stdout.write(table(read_values(argv[1]), specs, argv[3], lambda bench: netlist_label(spec_folder, bench)))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
