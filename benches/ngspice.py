"""ngspice runs for the command benches, at the corner that signoff names."""

import os
import re
import subprocess
from pathlib import Path

from edges import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|unable to open|too (few|many) parameters for subcircuit|"
                     r"unknown subckt|could not find|undefined parameter")


def corner():
    """The corner's name, and the files that signoff gives: the model header and the cells."""
    try:
        return os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: run the bench through signoff") from None


def folder(name):
    """A fresh folder for one run, inside the bench's run folder."""
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def standard_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def deck(title, body, extra_includes=()):
    """A whole deck: the corner's header and cells, then the bench's body."""
    _, header, netlist = corner()
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(text, where, name="run", minutes=30):
    """Run one deck in its own folder and return the log. Any ngspice failure raises."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    source = where / f"{name}.sp"
    source.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", source.name], cwd=where, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {minutes} minutes on {source}") from None
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exit code {done.returncode}; see {where / (name + '.log')}")
    if found := FAILURE.search(log):
        raise MeasureError(f"ngspice: {found.group(0).strip()}; see {where / (name + '.log')}")
    return log


def measures(log):
    """The values of .meas lines in a log, by name; a failed measure is left out."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d[\d.eE+-]*)", log):
        values[name.lower()] = float(value)
    return values
