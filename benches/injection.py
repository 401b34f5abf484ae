#!/usr/bin/env python3
"""Injection bench: lock range of the ring at 1.2 GHz and its centred injection point at 1200 and 600 MHz.

Lock range: after 60 ns of settling, the ring's phase at each pulse centre, less six cycles a pulse,
must stay within half a cycle for 120 ns (a slip moves it a whole cycle). Each side's edge is the
largest offset of the pulses' sixth harmonic from the free-running frequency that still locks, found
by bisection to 0.0625 %, in percent of the free-running frequency.

Centred offset: stage C's rising crossing minus the pulse centre, wrapped to half a ring period, with
injection on at strength 4 and the ring tuned to free-run at exactly N x 200 MHz, measured by the loop
bench's own method (band search, Vctrl secant and centred run). centred_offset_ps is the larger
magnitude of the two ratios.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges
import lockrange
import loop
import loopmeas
import ngspice

TARGET = 1.2e9
RATIO = 6
STRENGTH = 4
STEPS_PER_CYCLE = 50
SETTLE = 60e-9
WINDOW = 120e-9
OUTER = 0.08
HALVINGS = 7
CENTRED_RUNS = (1200, 600)


def circuit(band, vctrl, reference_frequency, stop):
    """The deck's body. With no reference frequency, pulse and pulse_b are held at their idle levels.

    The free-running runs leave pulsegen out: idle, it only holds those two levels, and it holds most
    of the deck's devices.
    """
    if reference_frequency is None:
        source = "vpulse pulse 0 0\nvpulse_b pulse_b 0 {vdd}"
    else:
        period = 1 / reference_frequency
        source = ("xpulse vdd 0 ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen\n"
                  "* reference through 50 ohm with 100 ps edges\n"
                  "rsource source ref_in 50\n"
                  f"vref source 0 pulse(0 {{vdd}} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})")
    bands = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in reversed(range(6)))
    strengths = "\n".join(f"vstrength{bit} strength{bit} 0 {{vdd*{(STRENGTH >> bit) & 1}}}" for bit in reversed(range(3)))
    step = 1 / (STEPS_PER_CYCLE * TARGET)
    return f"""
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias
xring vdd 0 vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b nbias_ring nbias_inj outp outn ring
xbuf vdd 0 outp outn vdd clk_ring clk_ring_b clk_out outbuf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 20f

{source}

vctrl vctrl 0 {vctrl:.4f}
{bands}
{strengths}
vinj inj_en 0 {{vdd}}

* unequal start, so that the ring leaves its balanced operating point
.ic v(outp)=1.5 v(outn)=1.0
.save v(outp) v(outn) v(pulse)
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata run.txt v(outp) v(outn) v(pulse)
.endc
"""


def simulate(where, band, vctrl, reference_frequency, stop):
    text = circuit(band, vctrl, reference_frequency, stop)
    ngspice.run(ngspice.deck(f"injection at {ngspice.corner()[0]}", text, [ngspice.standard_cells()]), where)
    return edges.load(Path(where) / "run.txt", ["outp", "outn", "pulse"])


def free_running(where, band, vctrl, stop=40e-9, start=15e-9):
    time, signals = simulate(where, band, vctrl, None, stop)
    return edges.frequency(time, signals["outp"] - signals["outn"], 0.0, start=start)


def centred(base, run):
    """Band and Vctrl that put the ring at exactly N x 200 MHz, and the centred offset there."""
    where = base / f"centred{run}"
    target = loop.SETTINGS[run]["n"] * 2 * loop.REFERENCE
    band, _ = loopmeas.band_search(lambda code: loop.free_frequency(run, code, where / "band", f"band{code}"), target)
    start = loop.vdd() / 2
    vctrl, _ = loopmeas.secant(lambda voltage: loop.free_frequency(run, band, where / "secant", f"v{voltage:.5f}", voltage),
                               target, start, start + 0.05, loop.SECANT_TOLERANCE)
    offset, _ = loop.centred_offset(run, band, vctrl, where / "centred")
    return band, vctrl, offset


def main():
    ngspice.corner()
    base = ngspice.folder("injection")
    stop = SETTLE + WINDOW + 4 / TARGET * RATIO

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(CENTRED_RUNS, pool.map(lambda run: centred(base, run), CENTRED_RUNS)))
    band, vctrl, _ = found[1200]
    natural = free_running(base / "natural", band, vctrl, stop=stop, start=SETTLE)

    def trial(offset, name):
        time, signals = simulate(base / name, band, vctrl, natural * (1 + offset) / (2 * RATIO), stop)
        crossings = edges.crossings(time, signals["outp"] - signals["outn"], 0.0, "rise")
        centres, _ = edges.pulse_centres(time, signals["pulse"], float(os.environ["SIGNOFF_VDD"]) / 2)
        result, excursion = lockrange.locked(crossings, centres, RATIO, SETTLE, WINDOW)
        with open(base / "trials.log", "a") as log:
            log.write(f"{name} offset {offset:+.5f} locked {result} excursion {excursion:.3f} cycles\n")
        return result

    def side(sign, label):
        count = iter(range(HALVINGS + 1))
        inside, _ = lockrange.edge(lambda offset: trial(offset, f"{label}_{next(count)}"), 0.0, sign * OUTER, HALVINGS)
        return inside

    with ThreadPoolExecutor(max_workers=2) as pool:
        up, down = pool.map(side, (1, -1), ("up", "down"))
    narrower, up, down = lockrange.lock_range(up, down)

    print(f"lock_range_pct = {100 * narrower:.3f}")
    print(f"lock_range_up_pct = {100 * up:.3f}")
    print(f"lock_range_down_pct = {100 * down:.3f}")
    print(f"free_running_mhz = {natural / 1e6:.2f}")
    print(f"band_1200 = {band}")
    print(f"vctrl_1200_v = {vctrl:.3f}")

    offsets = {run: found[run][2] for run in CENTRED_RUNS}
    print(f"centred_offset_ps = {lockrange.largest_magnitude(list(offsets.values())) * 1e12:.2f}")
    for run in CENTRED_RUNS:
        print(f"centred_{run}_ps = {offsets[run] * 1e12:.2f}")
    print(f"band_600 = {found[600][0]}")
    print(f"vctrl_600_v = {found[600][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
