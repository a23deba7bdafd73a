#!/usr/bin/env python3
"""ngspice runs and their printed figures, shared by the command benches."""
import os
import re
import subprocess
from pathlib import Path

FAILED = re.compile(r"(?m)^(Error|.*mismatched|.*simulation\(s\) aborted).*$")


class SpiceError(Exception):
    pass


def signoff_paths():
    """Run folder, corner header and cell netlist that signoff gives a command; KeyError names a missing one."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def has_macro(netlist):
    """True when signoff's netlist brings ldo_analog itself (the extracted macro)."""
    return re.search(r"(?mi)^\.subckt ldo_analog\s", Path(netlist).read_text()) is not None


def without_macro_schematic(body):
    """A deck body with its include of the macro's schematic left out, for a netlist that brings the macro."""
    return re.sub(r"(?m)^\.include\s+design/ldo_analog\.spice[ \t]*(\n|$)", "", body)


def figures(text):
    """The 'name = number' lines that ngspice printed, from print, echo and meas."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def run(folder, name, text):
    """Write the deck NAME.sp in the folder, run it, keep its log; any ngspice error fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    bad = FAILED.search(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed ({bad[0] if bad else done.returncode}); see {log}")
    return done.stdout
