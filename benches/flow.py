#!/usr/bin/env python3
"""Flow bench: the logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from edges import MeasureError

CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
DESIGN = "sky130hd/ilcm_logic/base"
STAGES = ("1_synth", "2_floorplan", "3_place", "4_cts", "5_route", "6_final")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def log(text):
    print(text, file=sys.stderr, flush=True)


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{what}: '{text}' is not a number")
    return float(text)


def sections(text, kind):
    """Text of each section that starts with a line 'KIND NAME' in the corner report."""
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.fullmatch(r"(corner|div_sync) (\w+)", line.strip())
        if heading:
            name = heading.group(2) if heading.group(1) == kind else None
            if name in found:
                raise MeasureError(f"the corner report has two '{kind} {name}' sections")
            if name is not None:
                found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack (ns) of each corner, from 'worst slack max|min X' lines."""
    found = sections(text, "corner")
    slacks = {}
    for corner in corners:
        if corner not in found:
            raise MeasureError(f"the corner report has no section for corner {corner}")
        pair = []
        for check in ("max", "min"):
            lines = re.findall(rf"^\s*worst slack {check}\s+(\S+)\s*$", found[corner], re.MULTILINE)
            if len(lines) != 1:
                raise MeasureError(f"corner {corner}: expected one 'worst slack {check}' line, found {len(lines)}")
            pair.append(number(lines[0], f"corner {corner} worst slack {check}"))
        slacks[corner] = tuple(pair)
    return slacks


def worst_slacks(slacks):
    """Worst setup and worst hold slack over the corners."""
    if not slacks:
        raise MeasureError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def div_sync_delays(text, corners=CORNERS):
    """Delay (ns) from the falling ref_clk edge at its port to the div_sync port, at each corner."""
    found = sections(text, "div_sync")
    delays = {}
    for corner in corners:
        if corner not in found:
            raise MeasureError(f"the corner report has no div_sync path for corner {corner}")
        section = found[corner]
        if not re.search(r"^Endpoint: div_sync \(output port", section, re.MULTILINE):
            raise MeasureError(f"corner {corner}: the div_sync section holds no path to the div_sync port")
        launch = re.findall(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock ref_clk \(fall edge\)\s*$", section, re.MULTILINE)
        arrival = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", section, re.MULTILINE)
        # the arrival is printed twice, the second time negated in the slack sum
        if len(launch) != 1 or len(arrival) != 2:
            raise MeasureError(f"corner {corner}: the div_sync path has no single falling launch edge and arrival")
        delays[corner] = number(arrival[0], "div_sync arrival") - number(launch[0][1], "div_sync launch")
    return delays


def routing_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, which its DRC report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise MeasureError("the routing log has no count of violations")
    if "[ERROR" in route_log:
        raise MeasureError("the routing log has an error")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise MeasureError(f"the router counted {count} violations and its DRC report lists {listed}")
    return count


def antenna_violations(route_log):
    """Nets that break the antenna rule in the router's closing check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not counts:
        raise MeasureError("the routing log has no antenna check")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(folder):
    """Runs the stock flow to its final report, with each stage shown as it starts."""
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}", "TMPDIR=/tmp", "finish"]
    environment = dict(os.environ, TMPDIR="/tmp")
    shown = set()
    with open(folder / "flow.log", "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            stage = next((name for name in STAGES if name in line and "Elapsed" not in line), None)
            if stage and stage not in shown:
                shown.add(stage)
                log(f"flow bench: {stage}")
        process.wait()
    if process.returncode != 0:
        raise MeasureError(f"the flow stopped with exit code {process.returncode}; see {folder / 'flow.log'}")


def check_tools():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise MeasureError(f"${variable} is not set")
    for tool in ("make", "nproc", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise MeasureError(f"$FLOW_HOME ({os.environ['FLOW_HOME']}) holds no flow Makefile")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
        if not (library / f"sky130_fd_sc_hd__{corner}.lib").is_file():
            raise MeasureError(f"the {corner} Liberty of sky130_fd_sc_hd is missing under {library}")


def main(arguments):
    check_tools()
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    above = (folder, *folder.parents)
    if ROOT in above and ROOT / "build" not in above:
        raise MeasureError("the flow runs in a folder of its own under build/ or outside the project, never in the source tree")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    log(f"flow bench: stock flow on the logic in {folder}")
    run_flow(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"flow bench: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes")

    reports = folder / "reports" / DESIGN
    route_log = read(folder / "logs" / DESIGN / "5_2_route.log")
    corner_report = read(reports / "6_corners.rpt")
    violations = routing_violations(route_log, read(reports / "5_route_drc.rpt")) + antenna_violations(route_log)
    slacks = corner_slacks(corner_report)
    setup, hold = worst_slacks(slacks)
    delays = div_sync_delays(corner_report)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for corner, delay in delays.items():
        print(f"div_sync_{corner}_ns = {delay:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
