#!/usr/bin/env python3
"""Logic bench: the RTL closed around the real-number model in Verilator, and the reset test in Icarus.

Figures:
  failures        failed checks of tb/ilcm_logic_bench.sv around the model, summed over the parameter
                  sets given (tests/cases/model_tt.params by default); failures_<set> gives each set's
                  count, and logic_<set>.log names each failing case
  reset_unknowns  output bits found X or Z at any sample from the first reset on (tb/ilcm_reset_bench.sv)

The bench compiles tb/ilcm_synchroniser.sv in place of the RTL's synchroniser, so that a bus which
changes near a sampling edge arrives partly old and partly new.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from edges import MeasureError

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = ROOT / "model" / "ilcm_model.sv"
DEFAULT_PARAMETERS = [ROOT / "tests" / "cases" / "model_tt.params"]
SEED = 1
# verilator's c++ build costs more than the run, so only the hot code is optimised
BUILD_FLAGS = ["-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(text, name):
    """The integer printed once as 'name = N' in text."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasureError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def failed_cases(text):
    """Names of the failing cases from the bench's summary line."""
    found = re.findall(r"^failed cases:(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("the bench printed no summary of failed cases")
    names = found[0].split()
    return [] if names == ["none"] else names


def run(command, folder, log_name):
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    return done.returncode, text


def lint(folder):
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "ilcm_logic", *RTL], folder, "lint.log")
    if code != 0 or "%Warning" in text or "%Error" in text:
        raise MeasureError(f"the RTL is not clean under verilator --lint-only -Wall; see {folder / 'lint.log'}")


def build(folder):
    sources = [path for path in RTL if path.name != "ilcm_synchroniser.sv"]
    sources += [ROOT / "tb" / "ilcm_synchroniser.sv", MODEL, ROOT / "tb" / "ilcm_logic_bench.sv"]
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint",
               "--top-module", "ilcm_logic_bench", "-Mdir", folder / "obj", "-o", "bench", *BUILD_FLAGS, *sources]
    code, _ = run(command, folder, "verilator.log")
    if code != 0:
        raise MeasureError(f"verilator failed; see {folder / 'verilator.log'}")
    return folder / "obj" / "bench"


def simulate(binary, parameters, folder):
    """Failures and failing cases of one run around the model with one parameter set."""
    log_name = f"logic_{parameters.stem}.log"
    code, text = run([binary, f"+params={parameters}", f"+verilator+seed+{SEED}", "+verilator+rand+reset+0"],
                     folder, log_name)
    if code != 0:
        raise MeasureError(f"the bench run with {parameters.name} stopped with exit code {code}; see {folder / log_name}")
    return figure(text, "failures"), failed_cases(text)


def reset_test(folder):
    code, text = run(["iverilog", "-g2012", "-o", "reset.vvp", *RTL, ROOT / "tb" / "ilcm_reset_bench.sv"],
                     folder, "iverilog.log")
    if code != 0:
        raise MeasureError(f"iverilog failed; see {folder / 'iverilog.log'}")
    code, text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    if code != 0:
        raise MeasureError(f"the reset test stopped with exit code {code}; see {folder / 'reset.log'}")
    return figure(text, "reset_unknowns")


def main(arguments):
    parameter_sets = [Path(argument).resolve() for argument in arguments] or DEFAULT_PARAMETERS
    for path in [MODEL, *parameter_sets]:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    log("logic bench: lint")
    lint(folder)
    log("logic bench: building the bench around the model")
    binary = build(folder)
    counts = {}
    for parameters in parameter_sets:
        log(f"logic bench: cases with {parameters.name}")
        counts[parameters.stem], cases = simulate(binary, parameters, folder)
        log(f"logic bench: {counts[parameters.stem]} failed checks" + (f" in {' '.join(cases)}" if cases else ""))
    log("logic bench: reset test in Icarus")
    unknowns = reset_test(folder)

    print(f"failures = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"failures_{name} = {count}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
