#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
import edges
import lockrange
import loopmeas
import ngspice
from blocks import EDGE, RATIOS
from edges import MeasureError

LOCK_OUTPUT = 1200
CENTRED_OUTPUTS = (1200, 600)
NOMINAL = 4

# band search at vmid as the logic does it; a band further than COARSE from the target is read
# after a short settle, since only its side of the target matters
COARSE = 0.05
QUICK_SETTLE = 3e-9
QUICK_CYCLES = 3

RESOLUTION = 0.002
FARTHEST = 0.06

# the first lower trial lies beyond the architecture's window of 2.2 to 2.8 %, where a failed trial
# tells where the edge lies. The upper side has run at 1.1 to 1.3 times the lower, and its pull peaks
# too sharply for a fast slip to read, so its first trial is at 1.15 times the lower edge.
FIRST_LOWER = -0.032
UPPER_RATIO = 1.15

# the ring is trimmed near the output, and the pulses are then set exactly to its frequency over N
TRIM = 2e-3
TRIM_STEPS = 4

# every trial starts from the free-running ring with its first pulse on the centred point, from
# which a ring that can lock pulls in without a slip, so slips count from the second pulse on; a
# trial still undecided 120 ns after its start (40 ns of settling, 80 ns of window) has not locked.
# The ring's period settles within 2 ns of the last pulse, so 6 ns of free run and its last 5
# crossings place the first pulse.
FREE = 6e-9
FREE_CROSSINGS = 5
SHORT_SETTLE = 5e-9
SETTLE = 40e-9
WINDOW = 80e-9
SPREAD = 6e-12
PAIRS = 3
CHECK = 2
CENTRED_MOST = 15
TIME_TOLERANCE = 1e-15

# acquisition trials of make strength7, outside the sign-off
ACQUISITION = 7
ACQUISITION_RANGE = 0.05

# the progress lines also go to this file, which make follows while signoff holds stderr
PROGRESS = []


class Ring:
    """One session of bias, pulsegen, ring and outbuf at one output, with the loads of the absent
    blocks, started fresh at a band and Vctrl. The reference is idle until start(), and a trial
    stops and restarts it in a low phase."""

    def __init__(self, output, band, vctrl, where):
        self.output, self.n, self.where, self.vctrl = output, RATIOS[output]["n"], Path(where), vctrl
        self.supply = blocks.vdd()
        body = blocks.supply_source() + blocks.blocks(["bias", "pulsegen", "ring", "outbuf"]) + blocks.tile_load()
        body += blocks.controls(output, band=band, strength=NOMINAL)
        body += [f"vctrl vctrl 0 {vctrl:.6f}"] + blocks.reference(1.0) + blocks.kick(self.n % 2)
        body += [".save v(ring_p) v(ring_n) v(pulse)"]
        self.session = ngspice.Session(blocks.deck(f"injection at {output} MHz", body), where, "injection")
        self.tick = blocks.step(output)
        self.session.command(f"stop when time > {blocks.PRE_RUN:.4e}",
                             f"tran {self.tick:.4e} {blocks.LIMIT:.4e} 0 {self.tick:.4e}")
        self.now = blocks.PRE_RUN
        self.rises = self.centres = self.natural = None

    def close(self):
        self.session.close()

    def run_to(self, stop):
        self.session.command("delete all", f"stop when time > {stop:.6e}", "resume")
        self.now = stop

    def read(self):
        self.session.command("wrdata run.txt v(ring_p) v(ring_n) v(pulse)")
        time, signals = edges.load(self.where / "run.txt", ["p", "n", "pulse"])
        self.rises = loopmeas.stage_crossings(time, signals["p"], signals["n"])
        if np.any(signals["pulse"] > self.supply / 2):
            self.centres, _ = edges.pulse_centres(time, signals["pulse"], self.supply / 2)
        return self.rises

    def free_running(self):
        """Free-running frequency over the last few nanoseconds before now."""
        return blocks.ring_frequency(self.read(), self.now - blocks.TRIM_MEASURE)

    def trim(self, gain):
        """Vctrl moved by secant steps until the ring free-runs within TRIM of the output, since
        the bank's plates and pulsegen's load leave it off the band search's reading."""
        target = self.output * 1e6
        points = []
        for step in range(TRIM_STEPS + 1):
            natural = self.free_running()
            points.append((self.vctrl, natural))
            if abs(natural - target) <= TRIM * target:
                self.natural = natural
                return natural
            if step == TRIM_STEPS:
                break
            if len(points) > 1 and points[-1][1] != points[-2][1]:
                gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            self.vctrl += (target - natural) / gain
            self.session.command(f"alter vctrl dc = {self.vctrl:.6f}")
            self.run_to(self.now + blocks.TRIM_SETTLE + blocks.TRIM_MEASURE)
        raise MeasureError(f"the ring free-runs at {natural / 1e6:.2f} MHz after {TRIM_STEPS} steps of Vctrl")

    def start(self, frequency):
        """First reference edge placed so that the first pulse finds the ring near its centred point."""
        first = loopmeas.first_edge(self.rises, self.now, blocks.PULSE_GUESS + EDGE / 2, 0.0, blocks.CENTRED_FRACTION,
                                    self.now + 1e-9)
        self.reference = (first, 1 / frequency)
        self.alter()
        return first

    def alter(self):
        first, period = self.reference
        self.session.command(f"alter @vref[pulse] = [ 0 {self.supply} {first:.12g} {EDGE:g} {EDGE:g} "
                             f"{period / 2 - EDGE:.12g} {period:.12g} ]")

    def low_phase(self):
        """Run on, where needed, into a low phase of the reference, where it can be changed."""
        first, period = self.reference
        fall = first + (np.floor((self.now - first - period / 2) / period) + 0.5) * period
        if self.now > fall + period / 2 - 2 * EDGE:
            self.run_to(fall + period + 2 * EDGE)
        elif self.now < fall + 2 * EDGE - TIME_TOLERANCE:
            self.run_to(fall + 2 * EDGE)

    def settle_offset(self, after, pairs=PAIRS):
        """Run until the offsets of the pulses after a time settle within SPREAD over the last
        pairs of pulses, and return the settled offset (s) as the centred run measures it."""
        period = 1 / (self.output * 1e6)
        pulse_period = self.reference[1] / 2
        stop = max(self.now, after) + (2 * pairs + 1) * pulse_period
        while True:
            self.run_to(stop)
            self.read()
            offsets = loopmeas.injection_offsets(self.rises, self.centres, period)
            chosen = self.centres > after
            tail = self.centres[chosen][-2 * pairs] - pulse_period / 2 if chosen.sum() >= 2 * pairs else after
            try:
                return loopmeas.centred(self.centres[chosen], offsets[chosen], period, tail, SPREAD, pairs)
            except MeasureError:
                if stop - after >= CENTRED_MOST * self.reference[1]:
                    raise
            stop += CHECK * pulse_period

    def trial(self, frequency, offset, delay):
        """A trial from a free-running ring: the reference stops, the ring runs free for FREE, and
        the reference restarts at the trial's frequency with its first pulse offset (s) from the
        ring's crossing. Decided as early as the phase track allows, at the first low phase of the
        reference after each new pair of pulses, so that the next trial can stop it at once.
        Returns the decision, its time and, for a trial that failed, the edge that its track
        implies."""
        self.low_phase()
        self.session.command(f"alter @vref[pulse] = [ 0 {self.supply} 1 {EDGE:g} {EDGE:g} 1 2 ]")
        self.run_to(self.now + FREE)
        self.read()
        start = lockrange.start_edge(self.rises, self.now, delay, offset, self.now + 1e-9, FREE_CROSSINGS)
        self.reference = (start, 1 / frequency)
        self.alter()
        end = start + SETTLE + WINDOW
        detuning = self.n * 2 * frequency / self.natural - 1
        check = CHECK
        while True:
            self.run_to(start + (check + 0.5) / frequency + 2 * EDGE)
            self.read()
            pulses = self.centres[self.centres > start]
            result = lockrange.verdict(self.rises, pulses, self.n, start + SHORT_SETTLE, end,
                                       SPREAD * self.output * 1e6, PAIRS)
            if result == "locked":
                return True, self.now - start, None
            if result == "unlocked":
                seen = pulses[pulses <= self.rises[-1]]
                return False, self.now - start, lockrange.edge_estimate(self.rises, seen, self.n, detuning)
            if self.now > end + 1 / frequency:
                raise MeasureError(f"no decision {self.now - start:.3g} s into the trial")
            check += 1


def band_search(where):
    """Bands for both outputs at vmid, as the logic's binary search picks them, and the ring's
    gain at 1200 MHz, in one session of bias, ring and outbuf with injection idle.

    The search for 600 MHz starts from the band that a period linear in the code predicts from
    the 1200 MHz search. A higher code is slower, so the logic's search ends on the highest code
    still faster than the target wherever that code and the next one bracket it; only those are
    measured, and the nearer of them is taken as the logic takes it.
    """
    tick = blocks.step(LOCK_OUTPUT)
    supply = blocks.vdd()
    body = blocks.supply_source() + blocks.blocks(["bias", "ring", "outbuf"]) + blocks.tile_load()
    body += blocks.controls(LOCK_OUTPUT, band=0, strength=NOMINAL, inj_en=0)
    body += ["vctrl vctrl 0 {vdd/2}", "* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    body += blocks.kick(False) + [".save v(ring_p) v(ring_n) v(vmid)"]
    with ngspice.Session(blocks.deck("band search", body), where, "bands") as session:
        session.command("op")
        vmid = session.value("v(vmid)")
        clock = {"now": 0.0}

        def measure(settle, cycles, changes, target):
            begin = clock["now"] + settle
            stop = begin + (cycles + 1.5) / target
            resume = f"tran {tick:.4e} {blocks.LIMIT:.4e} 0 {tick:.4e}" if clock["now"] == 0 else "resume"
            session.command(*changes, "delete all", f"stop when time > {stop:.6e}", resume)
            while True:
                session.command("wrdata bands.txt v(ring_p) v(ring_n)")
                rises = blocks.ring_crossings(Path(where) / "bands.txt")
                count = np.count_nonzero(rises >= begin)
                if count > cycles:
                    break
                stop += (cycles + 1 - count) * 1.5 / target
                session.command("delete all", f"stop when time > {stop:.6e}", "resume")
            clock["now"] = stop
            return blocks.ring_frequency(rises, begin)

        def switch(code):
            return [f"alter vband{bit} dc = {supply * level}" for bit, level in zip(range(5, -1, -1), blocks.bits(code, 6))]

        measured = {}

        def band(code, target):
            if code not in measured:
                changes = switch(code) + ([f"alter vctrl dc = {vmid:.6f}"] if clock["now"] == 0 else [])
                frequency = measure(QUICK_SETTLE, QUICK_CYCLES, changes, target)
                if abs(frequency - target) < COARSE * target:
                    frequency = measure(blocks.SEARCH_SETTLE - QUICK_SETTLE, blocks.SEARCH_CYCLES, [], target)
                measured[code] = frequency
            return measured[code]

        target = LOCK_OUTPUT * 1e6
        chosen, _ = loopmeas.band_search(lambda code: band(code, target), target)
        bands = {LOCK_OUTPUT: chosen}

        codes = np.array(sorted(measured))
        slope, intercept = np.polyfit(codes, [1 / measured[code] for code in codes], 1)
        for output in CENTRED_OUTPUTS:
            if output in bands:
                continue
            target = output * 1e6
            code = int(np.clip(np.floor((1 / target - intercept) / slope), 0, 62))
            for _ in range(64):
                if band(code, target) <= target and code > 0:
                    code -= 1
                elif band(code + 1, target) > target and code < 62:
                    code += 1
                else:
                    break
            bands[output] = min((code, code + 1), key=lambda candidate: abs(band(candidate, target) - target))

        points = []
        for voltage in (vmid, vmid + blocks.TUNE_STEP * np.sign(measured[bands[LOCK_OUTPUT]] - LOCK_OUTPUT * 1e6)):
            changes = [f"alter vctrl dc = {voltage:.6f}", f"alter vinj_en dc = {supply}"] + switch(bands[LOCK_OUTPUT])
            points.append((voltage, measure(blocks.TUNE_SETTLE, blocks.TUNE_CYCLES, changes, LOCK_OUTPUT * 1e6)))
    log(f"band search: {session.used:.0f} CPU seconds, bands {bands}")
    (v0, f0), (v1, f1) = points
    gain = (f1 - f0) / (v1 - v0)
    if not gain < 0:
        raise MeasureError(f"band {bands[LOCK_OUTPUT]}: the ring does not slow as Vctrl rises ({gain / 1e6:.0f} MHz/V)")
    return dict(vmid=vmid, bands=bands, gain=gain, frequencies=measured)


def log(text):
    print(text, file=sys.stderr, flush=True)
    if PROGRESS:
        with open(PROGRESS[0], "a") as file:
            file.write(text + "\n")


def measure(output, search, base, acquisition=False):
    """Centred offset at one output, in one pulsegen session started fresh at the output's band and
    vmid, and at 1200 MHz the lock range at strength 4, or with acquisition the strength-7 trials
    in its place."""
    where = base / f"at{output}"
    band = search["bands"][output]
    ring = Ring(output, band, search["vmid"], where)
    try:
        natural = ring.trim(search["gain"] * output / LOCK_OUTPUT)
        first = ring.start(natural / (2 * ring.n))
        centred = ring.settle_offset(first)
        delay = ring.centres[0] - first
        log(f"{output} MHz: band {band}, Vctrl {ring.vctrl:.4f} V, free-running at {natural / 1e6:.3f} MHz, "
            f"centred offset {centred * 1e12:.2f} ps")
        found = dict(band=band, vctrl=ring.vctrl, natural=natural, centred=centred)
        if output == LOCK_OUTPUT:
            trials = Trials(ring, centred, delay)
            if acquisition:
                found["acquired"] = {sign: trials(sign * ACQUISITION_RANGE, ACQUISITION)[0] for sign in (1, -1)}
            else:
                lower, _ = lockrange.search(trials, FIRST_LOWER, RESOLUTION, -FARTHEST)
                guess = float(np.clip(-UPPER_RATIO * lower, RESOLUTION, FARTHEST))
                upper, _ = lockrange.search(trials, guess, RESOLUTION, FARTHEST)
                found.update(lower=lower, upper=upper, trials=trials.count)
    finally:
        ring.close()
        log(f"{output} MHz: {ring.session.used:.0f} CPU seconds in the pulsegen session")
    return found


class Trials:
    """Trials at an offset of the pulses' harmonic from the free-running ring, at a strength code,
    each logged to trials.log and to the progress log."""

    def __init__(self, ring, centred, delay):
        self.ring, self.centred, self.delay = ring, centred, delay
        self.strength, self.count = NOMINAL, 0

    def __call__(self, detuning, code=NOMINAL):
        ring = self.ring
        if code != self.strength:
            ring.session.command(*[f"alter vstrength{bit} dc = {ring.supply * ((code >> bit) & 1)}" for bit in range(3)])
            self.strength = code
        locked, span, edge = ring.trial(ring.natural * (1 + detuning) / (2 * ring.n), self.centred, self.delay)
        self.count += 1
        verdict = "locked" if locked else "not locked"
        implied = "" if edge is None else f", edge near {100 * edge:+.3f} %"
        with open(ring.where / "trials.log", "a") as file:
            file.write(f"strength {code} offset {detuning:+.5f} {verdict} after {span * 1e9:.1f} ns{implied}\n")
        log(f"strength {code}, offset {100 * detuning:+.3f} %: {verdict} after {span * 1e9:.1f} ns{implied}")
        return locked, edge


def main():
    ngspice.corner()
    setting = os.environ.get("INJECTION_STRENGTH7", "")
    if setting not in ("", "0", "1"):
        raise MeasureError(f"INJECTION_STRENGTH7 is {setting!r}, not 0 or 1")
    acquisition = setting == "1"
    base = ngspice.folder("injection")
    PROGRESS.append(base / "progress.log")
    search = band_search(base / "bands")
    outputs = (LOCK_OUTPUT,) if acquisition else CENTRED_OUTPUTS
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        found = dict(zip(outputs, pool.map(lambda output: measure(output, search, base, acquisition), outputs)))
    if acquisition:
        report_acquisition(found[LOCK_OUTPUT])
    else:
        report(found)
    log(f"CPU seconds of the sessions: {sum(used for _, used in ngspice.USAGE):.0f}")


def report(found):
    """Figures, all from transistors (schematic).

    lock_range_up_pct and lock_range_down_pct: the largest offset of the pulses' sixth harmonic
    from the ring's free-running frequency, in percent of it, at which a trial at strength 4
    locked, with a trial that did not lock at most lock_range_resolution_pct further out.
    lock_range_pct is the narrower side and lock_range_wider_pct the wider. A trial starts from
    the free-running ring with its first pulse on the centred point, and it is locked when the
    ring's phase at the pulses, less six cycles a pulse, stays within half a cycle from the second
    pulse on and settles (three pulse pairs within 6 ps) within 120 ns. A trial whose drift
    between pulse pairs slows and then grows again has passed the strongest pull, and counts as
    not locked from then on. lock_trials is the number of trials that the search took.
    centred_offset_ps is the larger magnitude of the centred offsets at 1200 and 600 MHz: the
    output stage's rising crossing less the pulse centre, settled, with the ring trimmed to within
    0.2 % of the output and the pulses exactly at its free-running frequency over N.
    """
    lock = found[LOCK_OUTPUT]
    narrower, up, down = lockrange.lock_range(lock["upper"], lock["lower"])
    print(f"lock_range_pct = {100 * narrower:.3f}")
    print(f"lock_range_wider_pct = {100 * max(up, down):.3f}")
    print(f"lock_range_up_pct = {100 * up:.3f}")
    print(f"lock_range_down_pct = {100 * down:.3f}")
    print(f"lock_range_resolution_pct = {100 * RESOLUTION:.3f}")
    print(f"lock_trials = {lock['trials']}")
    print(f"free_running_mhz = {lock['natural'] / 1e6:.3f}")
    print(f"band_1200 = {lock['band']}")
    print(f"vctrl_1200_v = {lock['vctrl']:.4f}")

    offsets = [found[output]["centred"] for output in CENTRED_OUTPUTS]
    print(f"centred_offset_ps = {lockrange.largest_magnitude(offsets) * 1e12:.2f}")
    for output in CENTRED_OUTPUTS:
        print(f"centred_{output}_ps = {found[output]['centred'] * 1e12:.2f}")
    print(f"band_600 = {found[600]['band']}")
    print(f"vctrl_600_v = {found[600]['vctrl']:.4f}")


def report_acquisition(lock):
    """Figures of make strength7, from transistors (schematic): acquisition_locks_5pct is 1 when
    trials at strength 7 with the sixth harmonic 5 % above and 5 % below the free-running ring both
    lock, each started and decided as a strength-4 trial of the sign-off."""
    print(f"acquisition_locks_5pct = {int(all(lock['acquired'].values()))}")
    print(f"acquisition_up_locked = {int(lock['acquired'][1])}")
    print(f"acquisition_down_locked = {int(lock['acquired'][-1])}")
    print(f"free_running_mhz = {lock['natural'] / 1e6:.3f}")
    print(f"centred_1200_ps = {lock['centred'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
