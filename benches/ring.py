#!/usr/bin/env python3
"""Ring bench: every band at both ends of Vctrl, free-running, loaded by outbuf."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges
import ngspice
import tuning

VCTRL = (0.4, 1.4)
BANDS = 64
TARGETS = (600e6, 800e6, 1000e6, 1200e6)
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 10
MEASURE_CYCLES = 8
FASTEST = 2.5e9
SLOWEST_FIRST = 1e9

CIRCUIT = """
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias
xring vdd_ring 0 vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b nbias_ring nbias_inj outp outn ring
xbuf vdd 0 outp outn vdd clk_ring clk_ring_b clk_out outbuf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 20f

* controls
.param vc=0.4 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
vctrl vctrl 0 {vc}
vband5 band5 0 {vdd*b5}
vband4 band4 0 {vdd*b4}
vband3 band3 0 {vdd*b3}
vband2 band2 0 {vdd*b2}
vband1 band1 0 {vdd*b1}
vband0 band0 0 {vdd*b0}

* injection off
vstrength2 strength2 0 0
vstrength1 strength1 0 0
vstrength0 strength0 0 0
vinj inj_en 0 0
vpulse pulse 0 0
vpulse_b pulse_b 0 {vdd}

* unequal start, so that the ring leaves its balanced operating point
.ic v(outp)=1.5 v(outn)=1.0
.save v(outp) v(outn) i(vring)
"""


def name(vctrl, band):
    return f"band_{vctrl:.1f}_{band:02d}.txt"


def control():
    """One transient a band, fastest first, each sized from the period of the band before it.

    Band 0 runs with the step of the fastest corner and long enough for the slowest.
    """
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    lines = [".control"]
    for vctrl in VCTRL:
        lines += [f"let tmax = {1 / FASTEST / STEPS_PER_CYCLE:.4e}", f"let tstop = {1.2 * cycles / SLOWEST_FIRST:.4e}"]
        for band in range(BANDS):
            lines.append(f"alterparam vc = {vctrl}")
            lines += [f"alterparam b{bit} = {(band >> bit) & 1}" for bit in range(6)]
            lines += ["reset",
                      "tran $&tmax $&tstop 0 $&tmax",
                      f"wrdata {name(vctrl, band)} v(outp) v(outn) i(vring)",
                      "let difference = v(outp) - v(outn)",
                      f"meas tran first when difference=0 rise={SETTLE_CYCLES}",
                      f"meas tran last when difference=0 rise={SETTLE_CYCLES + MEASURE_CYCLES}",
                      f"let tmax = (last - first) / {MEASURE_CYCLES * STEPS_PER_CYCLE}",
                      f"let tstop = {1.2 * cycles / MEASURE_CYCLES} * (last - first)",
                      "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def band_figures(path, vdd):
    """Frequency over the last whole cycles of a run, with common mode, swing and ring power."""
    time, signals = edges.load(path, ["outp", "outn", "supply"])
    crossings = edges.crossings(time, signals["outp"] - signals["outn"], 0.0, "rise")
    if crossings.size < SETTLE_CYCLES + MEASURE_CYCLES:
        raise edges.MeasureError(f"{path}: {crossings.size} cycles, the ring did not run")
    start, end = crossings[SETTLE_CYCLES - 1], crossings[-1]
    window = (time >= start) & (time <= end)
    outp, outn = signals["outp"][window], signals["outn"][window]
    return {"frequency": (crossings.size - SETTLE_CYCLES) / (end - start),
            "common_mode": float(np.mean(outp + outn) / 2),
            "swing": float(min(np.ptp(outp), np.ptp(outn))),
            "power": float(-np.mean(signals["supply"][window]) * vdd)}


def main():
    corner, _, _ = ngspice.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    where = ngspice.folder("ring")
    text = ngspice.deck(f"ring bands at {corner}", CIRCUIT + control(), [ngspice.standard_cells()])
    ngspice.run(text, where, minutes=40)

    runs = {(vctrl, band): band_figures(where / name(vctrl, band), vdd) for vctrl in VCTRL for band in range(BANDS)}
    frequency = {vctrl: np.array([runs[vctrl, band]["frequency"] for band in range(BANDS)]) for vctrl in VCTRL}
    table = np.column_stack([np.arange(BANDS), frequency[VCTRL[0]], frequency[VCTRL[1]]])
    np.savetxt(where / "bands.txt", table, fmt=["%d", "%.6e", "%.6e"], header="band  f(vctrl 0.4)  f(vctrl 1.4)")
    low, high = tuning.load(where / "bands.txt")

    # An output counts as covered when it lies between a band's frequencies at the two ends of Vctrl.
    # Overlap: the frequency range two adjacent bands share, in percent of the smaller band's span.
    # Step: the change between adjacent bands at one Vctrl, in percent of the lower frequency.
    print(f"uncovered_outputs = {len(tuning.uncovered(low, high, TARGETS))}")
    for overlap in tuning.overlaps_pct(low, high):
        print(f"overlap_pct = {overlap:.2f}")
    print(f"step_max_pct = {tuning.steps_pct(low, high).max():.3f}")

    print(f"f_low_mhz = {min(low.min(), high.min()) / 1e6:.1f}")
    print(f"f_high_mhz = {max(low.max(), high.max()) / 1e6:.1f}")
    print(f"common_mode_min_v = {min(run['common_mode'] for run in runs.values()):.3f}")
    print(f"common_mode_max_v = {max(run['common_mode'] for run in runs.values()):.3f}")
    print(f"swing_min_v = {min(run['swing'] for run in runs.values()):.3f}")
    nearest = min(runs.values(), key=lambda run: abs(run["frequency"] - 1.2e9))
    print(f"ring_power_mw = {nearest['power'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
