#!/usr/bin/env python3
"""Plot of a closed-loop run's lock transient: Vctrl and the injection-point phase against time.

Usage: lock_plot.py RUN_FOLDER OUTPUT.png, where RUN_FOLDER is the loop bench's run folder of one
ratio (for example build/lockplot/spec/loop/tt/loop1200). Generates doc/lock_1200.png by `make plots`.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges
import loopmeas


def main(folder, output):
    folder = Path(folder)
    plan = json.loads((folder / "main" / "plan.json").read_text())
    time, signals = edges.load(folder / "main" / "final.txt",
                               ["ring_p", "ring_n", "pulse", "slip", "clk_out", "current", "vctrl"])
    period = plan["period"]
    supply = float(np.percentile(signals["pulse"], 99))
    crossings = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
    offsets = loopmeas.injection_offsets(crossings, centres, period)
    phase = edges.wrap(offsets - plan["centred"], period)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time * 1e6, signals["vctrl"], linewidth=0.8)
    upper.set_ylabel("Vctrl (V)")
    lower.plot(centres * 1e6, phase * 1e12, ".", markersize=1.5)
    lower.set_ylabel("offset from centred point (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline(plan["release"] * 1e6, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(linewidth=0.3)
    upper.set_title(f"lock transient at {1e-6 / period:.0f} MHz, schematic, tt (dashed: pd_en rises)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, KeyError, edges.MeasureError) as error:
        sys.exit(f"lock plot failed: {error}")
