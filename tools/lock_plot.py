#!/usr/bin/env python3
"""Plot of a closed-loop run's lock transient: Vctrl and the injection point's offset against time.

Usage: lock_plot.py RUN_FOLDER OUTPUT.png, where RUN_FOLDER is the loop bench's run folder of one
ratio (for example build/lockplot/spec/loop/tt/loop1200). It plots the settling run (run 1) and
generates doc/lock_1200.png by `make plots`.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges
import loop
import loopmeas


def main(folder, output):
    folder = Path(folder)
    result = json.loads((folder / "result.json").read_text())
    period = 1 / result["tuned"]["frequency"]
    time, signals = edges.load(folder / "settling" / "settling.txt", ["phase", "vctrl"])
    offset = -loopmeas.fold(signals["phase"]) * period

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time * 1e6, signals["vctrl"], linewidth=0.8)
    upper.set_ylabel("Vctrl (V)")
    lower.plot(time * 1e6, offset * 1e12, linewidth=0.8)
    lower.set_ylabel("offset from centred point (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline(loop.RELEASE * 1e6, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(linewidth=0.3)
    upper.set_title(f"{1e-6 / period:.0f} MHz at tt, settling run (behavioural oscillator); dashed: preset released",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, KeyError, edges.MeasureError) as error:
        sys.exit(f"lock plot failed: {error}")
