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
TARGETS = (600e6, 800e6, 1000e6, 1200e6)
LEVELS = (0.4, 1.4)

# 20 steps a cycle of a group's fastest band, and a quarter period after each switch, far less than a
# frequency figure usually takes. A band read in a sweep lies within about 2.5 % of the ring bench's
# reading anyway, because the open plates keep their charge, and this row needs no finer: on the
# extracted ring, 25 steps and half a period moved the margins by 1.6 % and f_high_mhz by 0.3 % at most
STEPS_PER_CYCLE = 20
MARGIN = 1.03
LONG = 1e-6

# every GROUP bands at one level run as one transient from the operating point, slowest first, at a
# step set by the fastest band of the group. A band is read over one whole cycle once SETTLE periods
# have passed since its switch, and the first band of a group once START_TIME has passed. Band 0,
# which decides 1200 MHz, thus comes last in its group as it does in a band search: from a fresh
# start a band runs up to 2.5 % fast
GROUP = 16
SETTLE = 0.25
BAND_RATIO = 1.04
START_TIME = 2e-9
PROBE_STEP = 1 / (3.5e9 * STEPS_PER_CYCLE)
PROBE_START = 1e-9
PROBE_SETTLE = 1.0

# at the end of its group band 0 ran 3.7 % faster than in the probe (ff_cold, 1.4 V), so the first
# group's step allows for 10 %
PROBE_MARGIN = 1.1
TRIES = 20

# a smaller start imbalance than the other benches' (0.55 and 0.75 of vdd): with that one every
# group's operating point at ff_cold took true gmin stepping, about 1,900 Newton iterations against 240
KICK = (0.62, 0.66)

CROSSING = "v(ring_p)=v(ring_n)"
NEIGHBOURS = ("outbuf", "bias")


def neighbours():
    """Schematics of the blocks beside the ring that the sign-off netlist does not define: outbuf
    and bias are not drawn, and a row on the drawn ring is judged only with the ring alone listed."""
    _, _, netlist = ngspice.corner()
    try:
        text = netlist.read_text()
    except OSError as error:
        raise edges.MeasureError(f"{netlist}: {error}") from None
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}
    if "ring" not in defined:
        raise edges.MeasureError(f"{netlist} holds no subcircuit ring")
    return [blocks.ROOT / "circuits" / f"{cell}.sp" for cell in NEIGHBOURS if cell not in defined]


def deck():
    body = ["vip vdd 0 dc {vdd}"]
    body += blocks.blocks(["bias", "ring", "outbuf"]) + blocks.tile_load()
    body += [line for line in blocks.controls(strength=0, inj_en=0) if not line.startswith("vband")]
    body += [f"vband{bit} band{bit} 0 dc 0" for bit in range(6)]
    body += ["* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    body += [f"vctrl vctrl 0 dc {LEVELS[0]}"]
    body += [f".ic v(ring_p)={{{KICK[0]}*vdd}} v(ring_n)={{{KICK[1]}*vdd}}"]
    body += [".option klu trtol=20", ".save v(ring_p) v(ring_n)"]
    return ngspice.deck(f"ring band coverage at {ngspice.corner()[0]}", "\n".join(body),
                        [blocks.TOP, *neighbours(), ngspice.standard_cells()])


def set_band(session, band):
    session.command(*[f"alter vband{bit} dc = {((band >> bit) & 1) * blocks.vdd():.4f}" for bit in range(6)])


class Sweep:
    """One transient, stopped at every switch and resumed until the ring has given a whole cycle."""

    def __init__(self, session, step):
        self.session, self.step = session, step
        self.now, self.started, self.count = 0.0, False, 0
        self.last = None

    def run_to(self, time):
        self.session.command("delete all", f"stop when time > {time:.6e}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command(f"tran {self.step:.4e} {LONG:.4e} 0 {self.step:.4e}")
            self.started = True
        self.now = time

    def crossing(self, number, start):
        """Time of the given crossing of the two outputs after start, either direction (1, 2, ... or LAST)."""
        self.count += 1
        name = f"crossing{self.count}"
        line = f"meas tran {name} when {CROSSING} cross={number} from={start:.6e}"
        return self.session.measures([line])[name]

    def cycle(self, settle, period, earliest=0.0):
        """Frequency over one whole cycle that begins at the first crossing settle periods after
        now (and after earliest); period is the expected one.

        ngspice reports a crossing that the run has not reached yet as an error, so the last
        crossing is read first, and the third only once the last lies beyond the second.
        """
        start = max(self.now + settle * period, earliest)
        if self.last is None:
            first = start + period / 2
        else:
            first = self.last + np.ceil((start - self.last) / (period / 2)) * period / 2
        target = first + (MARGIN + 0.05) * period
        for _ in range(TRIES):
            self.run_to(target)
            first, last = self.crossing(1, start), self.crossing("LAST", start)
            half, missing = period / 2, 2
            if last > first:
                second = self.crossing(2, start)
                half, missing = second - first, 1
                if last - second > half / 4:
                    end = self.crossing(3, start)
                    if end - first < STEPS_PER_CYCLE * self.step * 0.999:
                        raise edges.MeasureError(f"a cycle of {end - first:.4e} s from {first:.4e} s has fewer "
                                                 f"than {STEPS_PER_CYCLE} steps of {self.step:.4e} s")
                    self.last = end
                    return 1 / (end - first)
            target = self.now + missing * half * MARGIN + 0.05 * period
        raise edges.MeasureError(f"the ring gave too few crossings after {start:.4e} s")


def probe(session):
    """Band 0 at each level, the fastest band of each, in a short run from the operating point (Hz)."""
    set_band(session, 0)
    sweep = Sweep(session, PROBE_STEP)
    found = []
    for index, level in enumerate(LEVELS):
        session.command(f"alter vctrl dc = {level:.5f}")
        found.append(sweep.cycle(PROBE_SETTLE, 1 / 2e9, PROBE_START if index == 0 else 0.0))
    session.command("destroy all")
    return found


def run_group(session, level, bands, fastest):
    """The given bands at one Vctrl, in one transient from the operating point, slowest first (Hz by band)."""
    session.command(f"alter vctrl dc = {level:.5f}")
    order = sorted(bands, reverse=True)
    set_band(session, order[0])
    sweep = Sweep(session, 1 / (fastest * MARGIN * STEPS_PER_CYCLE))
    period, ratio, found = BAND_RATIO ** (len(order) - 1) / fastest, 1.0, {}
    for index, band in enumerate(order):
        if index:
            set_band(session, band)
        frequency = sweep.cycle(SETTLE, period * ratio, START_TIME if index == 0 else 0.0)
        ratio = 1 / (period * frequency) if index else 1 / BAND_RATIO
        period = 1 / frequency
        found[band] = frequency
        print(f"vctrl {level:.1f} V band {band:2d}: {frequency / 1e6:7.1f} MHz", file=sys.stderr, flush=True)
    session.command("destroy all")
    return found


def run_level(session, level, fastest):
    """Every band at one Vctrl (Hz, in band order). Each group takes its step from the band before
    it, which runs faster than any of its own, and band 0 from the probe."""
    found = {}
    for first in range(0, BANDS, GROUP):
        found.update(run_group(session, level, list(range(first, first + GROUP)),
                               found[first - 1] if first else fastest * PROBE_MARGIN))
    return [found[band] for band in range(BANDS)]


def margins_pct(low, high, targets):
    """For each target, how far inside the best band's range it lies, in percent of the target;
    negative where no band reaches it."""
    bottom, top = tuning.ranges(low, high)
    return [100 * max(min(target - lower, upper - target) for lower, upper in zip(bottom, top)) / target
            for target in targets]


def main():
    ngspice.corner()
    where = ngspice.folder("coverage")
    with ngspice.Session(deck(), where, "bands") as session:
        fastest = probe(session)
        columns = [run_level(session, level, first) for level, first in zip(LEVELS, fastest)]
        session.command("rusage all")

    table = where / "bands.txt"
    with open(table, "w") as output:
        output.write(f"# band  f(vctrl {LEVELS[0]})  f(vctrl {LEVELS[1]})\n")
        for band in range(BANDS):
            output.write(f"{band} {columns[0][band]:.6e} {columns[1][band]:.6e}\n")
    low, high = tuning.load(table)

    print(f"uncovered_outputs = {len(tuning.uncovered(low, high, TARGETS))}")
    for target, margin in zip(TARGETS, margins_pct(low, high, TARGETS)):
        print(f"margin_{target / 1e6:.0f}_pct = {margin:.2f}")
    print(f"f_low_mhz = {min(low.min(), high.min()) / 1e6:.1f}")
    print(f"f_high_mhz = {max(low.max(), high.max()) / 1e6:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the ngspice runs: {used.ru_utime + used.ru_stime:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"ring band coverage failed: {error}", file=sys.stderr)
        sys.exit(1)
