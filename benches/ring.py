#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
import edges
import ngspice
import tuning

BANDS = 64
GROUP = 8
TARGETS = (600e6, 800e6, 1000e6, 1200e6)
VCTRL_LOW, VCTRL_HIGH = 0.4, 1.4
VMID_TOLERANCE = 0.03
NEAR_1200 = 0.10
STEPS_PER_CYCLE = 50
MARGIN = 1.03
LONG = 1e-6

# periods waited after a step before one whole cycle is measured. vctrl rises through each band,
# and a slower ring settles within about a cycle; the fall back to 0.4 V with the next band takes
# one more. a group starts from its operating point, and the bias line then takes about 20 ns to
# recover from the ring's start, so a group's first band waits before it is measured
SETTLE = 0.8
BAND_SETTLE = 1.8
START_TIME = 5e-9
PUSH_SETTLE = 3
PUSH_MEASURE_CYCLES = 3
PUSH_STEP = 0.01
KV_STEP = 0.025

# a group's step is a fiftieth of the period of the band before it at 0.4 V, which runs faster
# than every segment of the group. the first group has no band before it: a short run from the
# operating point, at a step that suits 3.5 GHz, reads band 0 at 0.4 V, which is within 0.3 % of
# its settled frequency 1 ns after the start, and the group's step is a fiftieth of that period
# MARGIN short. the pushing run's steps speed its band by up to 2.4 % (ff_cold), so its step is a
# fiftieth of a period PUSH_MARGIN short. a band's period at each level is expected to be its
# predecessor's times BAND_RATIO until two bands have run
PUSH_MARGIN = 1.05
PROBE_STEP = 1 / (3.5e9 * STEPS_PER_CYCLE)
PROBE_START = 1e-9
BAND_RATIO = 1.04


def deck():
    body = ["vip vdd 0 dc {vdd}", "vring vdd_ring 0 dc {vdd}"]
    body += blocks.blocks(["bias", "ring", "outbuf"], supplies={"ring": "vdd_ring"}) + blocks.tile_load()
    body += [line for line in blocks.controls(strength=0, inj_en=0) if not line.startswith("vband")]
    body += [f"vband{bit} band{bit} 0 dc 0" for bit in range(6)]
    body += ["* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    body += [f"vctrl vctrl 0 dc {VCTRL_LOW}"]
    body += blocks.kick(False)

    # klu gives the same time points and figures as the default solver here, about a tenth faster.
    # the step is bounded at a fiftieth of a cycle, so the truncation limit is loosened from 7 to 20:
    # at 7 it rejected 5 % of the points at the slower groups' edges, and the figures move by 0.04 at most
    body += [".option klu trtol=20", ".save v(ring_p) v(ring_n) v(vmid) i(vring)"]
    return ngspice.deck(f"ring bands at {ngspice.corner()[0]}", "\n".join(body), [blocks.TOP, ngspice.standard_cells()])


class Transient:
    """One transient that stops wherever the bench changes a control and runs on until the ring
    has given the crossings that a segment needs."""

    def __init__(self, session, where, name, step):
        self.session, self.where, self.name, self.step = session, where, name, step
        self.now, self.started = 0.0, False
        self.crossing = None

    def run_to(self, time):
        self.session.command("delete all", f"stop when time > {time:.6e}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command(f"tran {self.step:.4e} {LONG:.4e} 0 {self.step:.4e}")
            self.started = True
        self.session.command(f"wrdata {self.name} v(ring_p) v(ring_n) i(vring)")
        time_points, signals = edges.load(self.where / self.name, ["p", "n", "supply"])
        self.now = float(time_points[-1])
        if self.now < time:
            raise edges.MeasureError(f"the transient stopped at {self.now:.4e} s, before {time:.4e} s")
        return time_points, signals

    def segment(self, settle, cycles, period, earliest=0.0):
        """Run from now until cycles whole cycles of the ring have passed, counted from its first
        crossing, rising or falling, at least settle periods after now (and after earliest);
        returns their frequency and the data of that window. period is the expected period."""
        start = max(self.now + settle * period, earliest)
        if self.crossing is None:
            first = start + period / 2
        else:
            first = self.crossing + np.ceil((start - self.crossing) / (period / 2)) * period / 2
        target = first + (cycles * MARGIN + 0.05) * period
        for _ in range(20):
            time_points, signals = self.run_to(target)
            differential = signals["p"] - signals["n"]
            window = edges.whole_cycles(time_points, differential, 0.0, start, cycles)
            found = np.sort(np.concatenate([edges.crossings(time_points, differential, 0.0, direction)
                                            for direction in ("rise", "fall")]))
            if window is not None:
                first, last = window
                inside = (time_points >= first) & (time_points <= last)
                if np.count_nonzero(inside) < cycles * STEPS_PER_CYCLE:
                    raise edges.MeasureError(f"{np.count_nonzero(inside)} time points in {cycles} cycles from "
                                             f"{first:.4e} s, fewer than {STEPS_PER_CYCLE} a cycle")
                self.crossing = float(found[-1])
                return cycles / (last - first), {key: value[inside] for key, value in signals.items()}
            missing = 2 * cycles + 1 - np.count_nonzero(found > start)
            target = self.now + (missing / 2 * MARGIN + 0.05) * period
        raise edges.MeasureError(f"the ring gave too few crossings after {start:.4e} s")


def set_band(session, band):
    for bit in range(6):
        session.command(f"alter vband{bit} dc = {((band >> bit) & 1) * blocks.vdd():.4f}")


def probe(session, where):
    """Band 0 at 0.4 V, the fastest segment of the bench, about 1 ns after a start from the operating point (Hz)."""
    set_band(session, 0)
    session.command(f"alter vctrl dc = {VCTRL_LOW:.5f}")
    frequency, _ = Transient(session, where, "probe.txt", PROBE_STEP).segment(0, 1, 1 / 2.4e9, PROBE_START)
    session.command("destroy all")
    return frequency


def run_group(session, where, bands, levels, periods, ratios):
    """The bands of one group in one transient, each with vctrl at every level (0.4 V, vmid and 1.4 V,
    or vmid alone). Returns, for each band, its frequencies (same order) and its supply current, common
    mode and swing at vmid (the level after the first, or the only one), with the last band's periods
    and the ratio of each to the band before."""
    middle = min(1, len(levels) - 1)
    step = 1 / (probe(session, where) * MARGIN * STEPS_PER_CYCLE) if periods is None else periods[0] / STEPS_PER_CYCLE
    guess = list(periods or ([1 / 2e9, 1 / 1.6e9, 1 / 1.2e9] if len(levels) == 3 else [1 / 1.6e9]))
    ratios = list(ratios)
    transient = Transient(session, where, f"group_{bands[0]:02d}.txt", step)
    results = {}
    for index, band in enumerate(bands):
        set_band(session, band)
        found = []
        for level in range(len(levels)):
            session.command(f"alter vctrl dc = {levels[level]:.5f}")
            earliest = START_TIME if index == 0 and level == 0 else 0.0
            settle = BAND_SETTLE if level == 0 else SETTLE
            frequency, window = transient.segment(settle, 1, guess[level] * ratios[level], earliest)
            found.append((frequency, window))
            if periods is not None or index > 0:
                ratios[level] = 1 / (guess[level] * frequency)
            guess[level] = 1 / frequency
        supply, plus, minus = (found[middle][1][key] for key in ("supply", "p", "n"))
        results[band] = ([frequency for frequency, _ in found],
                         dict(current=float(-np.mean(supply)), common_mode=float(np.mean(plus + minus) / 2),
                              swing=float(min(np.ptp(plus), np.ptp(minus)))))
        print(f"band {band:2d}: " + " ".join(f"{frequency / 1e6:7.1f}" for frequency, _ in found) + " MHz",
              file=sys.stderr, flush=True)
    session.command("destroy all")
    return results, guess, ratios


def run_pushing(session, where, band, vmid, frequency):
    """The band near 1.2 GHz at vmid through supply steps of +-10 mV that move vctrl with them, as the
    filter does, then vctrl steps of +-25 mV at the nominal supply.

    Returns the frequencies of the segments: nominal, vdd up, vdd down, vctrl up, vctrl down.
    """
    supply = blocks.vdd()
    set_band(session, band)
    session.command(f"alter vctrl dc = {vmid:.5f}")
    transient = Transient(session, where, "pushing.txt", 1 / (frequency * PUSH_MARGIN * STEPS_PER_CYCLE))
    period = 1 / frequency
    found = [transient.segment(0, PUSH_MEASURE_CYCLES, period, START_TIME)[0]]
    for rise, shift in [(PUSH_STEP, PUSH_STEP), (-PUSH_STEP, -PUSH_STEP), (0.0, KV_STEP), (0.0, -KV_STEP)]:
        session.command(f"alter vip dc = {supply + rise:.5f}", f"alter vring dc = {supply + rise:.5f}",
                        f"alter vctrl dc = {vmid + shift:.5f}")
        found.append(transient.segment(PUSH_SETTLE, PUSH_MEASURE_CYCLES, period)[0])
    session.command("destroy all")
    return found


def start(session):
    """vmid from the bias cell's operating point, checked against the tuning range."""
    session.command("op")
    vmid = session.value("v(vmid)")
    session.command("destroy all")
    if not VCTRL_LOW < vmid < VCTRL_HIGH:
        raise edges.MeasureError(f"vmid is {vmid:.3f} V, outside the tuning range {VCTRL_LOW} to {VCTRL_HIGH} V")
    return vmid


def all_bands(session, where, levels):
    results, periods, ratios = {}, None, [BAND_RATIO] * len(levels)
    for first in range(0, BANDS, GROUP):
        found, periods, ratios = run_group(session, where, list(range(first, first + GROUP)), levels, periods, ratios)
        results.update(found)
    return results


def vmid_only():
    """Every band at vmid alone, where the band search counts: the vmid bench."""
    where = ngspice.folder("vmid")
    with ngspice.Session(deck(), where, "bands") as session:
        vmid = start(session)
        results = all_bands(session, where, (vmid,))
        session.command("rusage all")
    vmid_figures(where, vmid, np.array([results[band][0][0] for band in range(BANDS)]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the ngspice runs: {used.ru_utime + used.ru_stime:.1f}", file=sys.stderr)


def vmid_figures(where, vmid, middle):
    """The bands at vmid, written to vmid.txt, and their figures."""
    np.savetxt(where / "vmid.txt", np.column_stack([np.arange(BANDS), middle]), fmt=["%d", "%.6e"],
               header=f"band  f(vctrl {vmid:.4f})")
    print(f"uncovered_vmid_outputs = {len(tuning.unreached(middle, TARGETS, VMID_TOLERANCE))}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"f_slowest_vmid_mhz = {middle.min() / 1e6:.1f}")
    print(f"f_fastest_vmid_mhz = {middle.max() / 1e6:.1f}")


def main():
    ngspice.corner()
    if sys.argv[1:] == ["--vmid"]:
        return vmid_only()
    if sys.argv[1:]:
        raise edges.MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}; the bench takes --vmid or none")
    where = ngspice.folder("ring")
    with ngspice.Session(deck(), where, "bands") as session:
        vmid = start(session)
        results = all_bands(session, where, (VCTRL_LOW, vmid, VCTRL_HIGH))
        low, middle, high = (np.array([results[band][0][level] for band in range(BANDS)]) for level in range(3))
        nearest = int(np.argmin(np.abs(middle - 1.2e9)))
        nominal, up, down, faster, slower = run_pushing(session, where, nearest, vmid, middle[nearest])
        session.command("rusage all")

    table = np.column_stack([np.arange(BANDS), low, high])
    np.savetxt(where / "bands.txt", table, fmt=["%d", "%.6e", "%.6e"], header="band  f(vctrl 0.4)  f(vctrl 1.4)")
    low, high = tuning.load(where / "bands.txt")

    print(f"uncovered_outputs = {len(tuning.uncovered(low, high, TARGETS))}")
    for overlap in tuning.overlaps_pct(low, high):
        print(f"overlap_pct = {overlap:.2f}")
    vmid_figures(where, vmid, middle)
    steps = np.concatenate([tuning.steps_pct(low, high).ravel(), tuning.steps_pct(middle, middle)[0]])
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"step_1200_pct = {tuning.step_near(middle, 1.2e9, NEAR_1200):.3f}")

    pushing = 100 * (up - down) / 2 / nominal
    print(f"pushing_pct = {abs(pushing):.4f}")
    print(f"pushing_signed_pct = {pushing:.4f}")
    print(f"kv_1200_mhz_per_v = {(faster - slower) / (2 * KV_STEP) / 1e6:.1f}")
    print(f"band_1200 = {nearest}")
    print(f"f_1200_vmid_mhz = {nominal / 1e6:.2f}")

    figures = [results[band][1] for band in range(BANDS)]
    print(f"f_low_mhz = {min(low.min(), high.min()) / 1e6:.1f}")
    print(f"f_high_mhz = {max(low.max(), high.max()) / 1e6:.1f}")
    print(f"common_mode_min_v = {min(figure['common_mode'] for figure in figures):.3f}")
    print(f"common_mode_max_v = {max(figure['common_mode'] for figure in figures):.3f}")
    print(f"swing_min_v = {min(figure['swing'] for figure in figures):.3f}")
    print(f"ring_power_mw = {figures[nearest]['current'] * blocks.vdd() * 1e3:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the ngspice runs: {used.ru_utime + used.ru_stime:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
