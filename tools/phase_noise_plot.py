#!/usr/bin/env python3
"""Plot of the jitter budget's phase noise by source at 1.2 GHz.

Usage: phase_noise_plot.py TABLE OUTPUT.png, where TABLE is the phase_noise.txt that the jitter
budget writes in its folder. Generates doc/phase_noise_1200.png by `make phase-noise`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from edges import MeasureError

CURVES = (("free_total_dbc", "free-running, all sources", "0.6", "-"),
          ("ring_white_free_dbc", "free-running, ring devices white", "tab:blue", ":"),
          ("ring_flicker_free_dbc", "free-running, ring devices flicker", "tab:blue", "--"),
          ("bias_line_free_dbc", "free-running, bias line", "tab:purple", "--"),
          ("ring_locked_dbc", "locked, ring and bias line", "tab:orange", "-"),
          ("pulse_locked_dbc", "locked, pulse generator edges", "tab:green", "-"),
          ("pulse_bias_locked_dbc", "locked, pulse generator from nbias_inj", "tab:green", "--"),
          ("filter_locked_dbc", "locked, loop filter", "tab:red", "-"),
          ("locked_total_dbc", "locked, total", "black", "-"))


def load(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[1].startswith("# frequency_hz"):
        raise MeasureError(f"{path}: not a phase noise table")
    names = lines[1][1:].split()
    missing = [name for name, *_ in CURVES if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} names")
    title = lines[0][1:].split(";")[0].replace(", dBc/Hz", "").strip()
    return title, {name: table[:, index] for index, name in enumerate(names)}


def main(path, output):
    title, columns = load(path)
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name, label, colour, style in CURVES:
        axis.semilogx(columns["frequency_hz"], columns[name], color=colour, linestyle=style, linewidth=1.0, label=label)
    for edge in (10e3, 50e6):
        axis.axvline(edge, color="grey", linewidth=0.6, linestyle="-.")
    axis.set_ylim(-170, -40)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"{title}, an estimate\nintegrated from 10 kHz to 50 MHz (dash-dot)", fontsize=8)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, MeasureError) as error:
        sys.exit(f"phase noise plot failed: {error}")
