#!/usr/bin/env python3
"""Run the loop bench through signoff at one corner, show its progress as it runs, and end with
the rows that signoff judged met and missed.

Usage: loop_run.py CORNER OUT_FOLDER. LOOP_RUNS and LOOP_FULL pass through to the bench.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/ilcm.toml"
ONLY_1200 = ("reference_spur", "power", "power_stretch")


def follow(process, path):
    """Print the bench's progress log as it grows, until signoff ends."""
    position = 0
    while True:
        ended = process.poll() is not None
        if path.exists():
            with open(path) as log:
                log.seek(position)
                text = log.read()
                position = log.tell()
            if text:
                print(text, end="", flush=True)
        if ended:
            return
        time.sleep(2)


def rows(text):
    """signoff's verdict on each row, from its "row NAME, STATUS: ..." lines."""
    return re.findall(r"(?m)^row (\w+), ([^:]+):", text)


def main(corner, out):
    out = Path(out)
    print(f"loop bench at {corner}, runs in {out}; progress every settling check", flush=True)
    with open(out.with_suffix(".txt"), "w") as output:
        process = subprocess.Popen(["signoff", "sim", CONFIG, "loop", "--corner", corner, "--out", str(out)],
                                   stdout=output, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ, ILCM_BENCH_WORKERS=os.environ.get("ILCM_BENCH_WORKERS", "2")))
        follow(process, out / "spec" / "loop" / corner / "loop.log")
    print(out.with_suffix(".txt").read_text(), end="")

    judged = rows(out.with_suffix(".txt").read_text())
    if not judged:
        print("no rows were judged: signoff printed no row")
        return 1
    # spur and power are measured at 1200 MHz only
    runs = os.environ.get("LOOP_RUNS", "1200,600").split(",")
    elsewhere = () if "1200" in runs else ONLY_1200
    met = [row for row, status in judged if status.startswith("met")]
    unmeasured = [row for row, status in judged if status.startswith("not measured") and row in elsewhere]
    missed = [f"{row} ({status})" for row, status in judged if not status.startswith("met") and row not in unmeasured]
    print(f"rows met at {corner}: {', '.join(met) or 'none'}")
    print(f"rows missed at {corner}: {', '.join(missed) or 'none'}")
    if unmeasured:
        print(f"rows that these runs do not measure: {', '.join(unmeasured)}")
    return 1 if [row for row in missed if "stretch" not in row] else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
