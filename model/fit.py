"""Block simulations at the corner, and the fit of the real-number model's parameters to them."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks
import detector as detector_bench
import edges
import loopmeas
import ngspice
import null
from edges import MeasureError

OUTPUTS = (600, 800, 1000, 1200)
INJECTION_OUTPUTS = (1200, 600)
BANK_CODES = (0, 32, 63)
TUNING_OFFSETS = (-0.3, 0.3)
# the bands cover the outputs over Vctrl 0.4 to 1.4 V, so the model's tuning law reaches as far
TUNING_RANGE = (0.4, 1.4)
NEAR_OFFSET = 0.05
SUPPLY_STEP = 0.02
NOMINAL_STRENGTH = 4
ACQUISITION_STRENGTH = 7

# free-running settings are segments of one transient, each as long as its frequency estimate
# needs; the bank's first settings have only a rough estimate, so they are given more margin
FREE_STEPS_PER_CYCLE = 32
FREE_SETTLE_CYCLES = 2
FREE_MEASURE_CYCLES = 3
ROUGH = 1.6
PUSHING_MARGIN = 4

# injection runs: each segment (strength, detuning, length, step) puts the pulses' harmonic that
# fraction above the free-running ring, and moves the reference's edges from its start by the step.
# Adler's map is fitted to every pair of successive pulses of a segment that follows one of the same
# strength, so the segments need not settle. Strength 7 is measured at 600 MHz, where a pulse leaves
# more of the error to read, and is detuned by 3 % for the same reason. The steps at strength 4 land
# first on a rising-edge pulse and then on a falling-edge one, because the two pull differently
INJECTION_STEPS_PER_CYCLE = 40
FIRST_EDGE = 4e-9
STEP = 100e-12
PLANS = {1200: [(4, -0.01, 15e-9), (4, 0.01, 15e-9), (4, 0.0, 10e-9), (4, 0.0, 15e-9, STEP), (4, 0.0, 15e-9, -STEP)],
         600: [(7, 0.03, 10e-9), (7, -0.03, 15e-9), (7, 0.03, 15e-9), (4, -0.01, 20e-9), (4, 0.01, 20e-9),
               (4, 0.0, 10e-9), (4, 0.0, 15e-9, STEP), (4, 0.0, 15e-9, -STEP)]}

FILTER_FREQUENCIES = np.logspace(4, 9, 26)

# detector code steps, every ordered pair of codes once on an Euler circuit from the top code. The
# working-point trim re-settles for some hundreds of nanoseconds after a step, and each code is
# held 1.2 us so that every step starts from a settled detector
CODE_SEQUENCE = (3, 0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3)
CODE_STEPS = tuple(zip(CODE_SEQUENCE, CODE_SEQUENCE[1:]))
STEP_FIRST = 2e-6
STEP_HOLD = 1.2e-6
STEP_TICK = 200e-12
# the solver's step leaves a few periods tens of nanoamperes off once the detector is quiet, so the
# steady current is a median
STEP_STEADY_PERIODS = 20
STEP_UNSETTLED = 0.1
# two exponentials follow every step within about 5 % of its largest charge, except the step from
# code 0 to 3 at ff_cold, within 13.4 %
STEP_MISFIT = 0.15
STEP_PARTS = ("fast", "slow")
STEP_KINDS = ("charge", "time")
# the charge is read once a reference period, so a shorter time constant gives only its charge
STEP_SHORTEST = 2e-9

# temperature and supply of the two corners that the specification's ranges pair, hot at the low
# supply and cold at the high one
EXTREMES = ((125.0, 1.71), (-40.0, 1.89))

PARAMETER_NAMES = ("vdd", "vmid", "reference_hz", "tuning_linear",
                   "tuning_square", "tuning_cubic", "tuning_low", "tuning_high", "pushing", "filter_to_supply",
                   "lock_fraction_n3", "lock_fraction_n4", "lock_fraction_n5", "lock_fraction_n6",
                   "fall_pull_ratio_n3", "fall_pull_ratio_n4", "fall_pull_ratio_n5", "fall_pull_ratio_n6",
                   "lock_strength7", "detector_sign", "detector_current0", "detector_current1", "detector_current2",
                   "detector_current3", "c1", "rz", "r3", "c3")


def step_name(start, end, kind, part):
    """Parameter name of a charge or time constant of the transient after a change of the detector
    code from start to end."""
    return f"detector_step_{start}_{end}_{kind}_{part}"


PARAMETER_NAMES += tuple(step_name(start, end, kind, part) for start, end in CODE_STEPS for part in STEP_PARTS
                         for kind in STEP_KINDS)


# parameter files

def write_parameters(path, values, note):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in note.splitlines()]
    names = list(PARAMETER_NAMES) + sorted((name for name in values if name.startswith("bank_hz_")),
                                           key=lambda name: int(name.rsplit("_", 1)[1]))
    for name in names:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as a dictionary; an unreadable line or a missing name fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}:{number}: not 'name = value': {line}")
        try:
            values[words[0]] = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[2]} is not a number") from None
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    bank_table({int(name.rsplit("_", 1)[1]): value for name, value in values.items() if name.startswith("bank_hz_")})
    return values


# ring law

def bank_table(measured, bits=6):
    """Measured frequencies at vmid by band code, checked: codes 0 and the last are present, and a
    higher code is slower."""
    codes = sorted(measured)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != (1 << bits) - 1:
        raise MeasureError(f"the band table needs codes 0 and {(1 << bits) - 1}, not {codes}")
    values = np.array([measured[code] for code in codes], float)
    if np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a band's frequency is not a positive number")
    if np.any(np.diff(values) >= 0):
        raise MeasureError("the band table is not slower at every higher code")
    return dict(zip(codes, values))


def bank_frequency(table, code):
    """Frequency of a band at vmid: the period is interpolated linearly in the code between measured
    bands, as a bank of equal units adds capacitance linearly."""
    codes = np.array(sorted(table), float)
    periods = np.array([1 / table[key] for key in sorted(table)])
    return float(1 / np.interp(code, codes, periods))


def tuning_law(voltages, ratios, centre):
    """Cubic in (V - centre) through 1 at the centre, fitted to frequencies relative to that at the centre."""
    x = np.asarray(voltages, float) - centre
    ratios = np.asarray(ratios, float)
    if x.size < 3 or x.size != ratios.size or np.any(~np.isfinite(ratios)):
        raise MeasureError("the tuning law needs three or more finite points")
    basis = np.column_stack([x, x ** 2, x ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, ratios - 1, rcond=None)
    return tuple(float(value) for value in coefficients)


def tuning_ratio(law, voltage, centre):
    x = np.asarray(voltage, float) - centre
    linear, square, cubic = law
    return 1 + x * (linear + x * (square + x * cubic))


def band_search(frequency, target, bits=6):
    """The logic's search on a frequency function of the code: the fast and slow bands around target."""
    code = 0
    for bit in reversed(range(bits)):
        if frequency(code | (1 << bit)) > target:
            code |= 1 << bit
    slow = min(code + 1, (1 << bits) - 1)
    return min((code, slow), key=lambda candidate: abs(frequency(candidate) - target))


# injection: Adler's equation over each pulse, as in the model

def after_pulse(theta, pull):
    """Phase in cycles after a pulse of strength pull, from theta in cycles."""
    return np.arctan(np.tan(np.pi * np.asarray(theta, float)) * np.exp(-pull)) / np.pi


def steady_offset(pull, drift, pulses=400):
    """Phase in cycles just after a pulse once the ring is held, with drift cycles a pulse.

    Returns nan when the pulses cannot hold the ring.
    """
    theta = 0.0
    for _ in range(pulses):
        theta = after_pulse((theta + drift + 0.5) % 1.0 - 0.5, pull)
    following = after_pulse((theta + drift + 0.5) % 1.0 - 0.5, pull)
    if abs(following - theta) > 1e-6:
        return float("nan")
    return float(theta)


def offsets_after(crossings, centres, period):
    """Offset of the ring once each pulse has acted in full: the crossing nearest one period after
    the pulse centre, less the centre, folded into one period. The crossing nearest the centre
    itself has seen only part of the pulse, and a smaller part the further the ring is off."""
    return loopmeas.injection_offsets(crossings, np.asarray(centres, float) + period, period)


RISING, FALLING = 0, 1


def pairs_from(tracks):
    """Successive pulses of tracks of (drift in cycles a pulse, offsets in cycles, edges), as arrays of the
    offset before, the drift, the offset after and the edge (RISING or FALLING) of the pulse that acts."""
    before, drift, after, edge = [], [], [], []
    for shift, offsets, edges_of in tracks:
        offsets, edges_of = np.asarray(offsets, float), np.asarray(edges_of, int)
        if offsets.shape != edges_of.shape:
            raise MeasureError("a track's offsets and edges differ in length")
        before.append(offsets[:-1])
        drift.append(np.full(offsets.size - 1, float(shift)))
        after.append(offsets[1:])
        edge.append(edges_of[1:])
    return tuple(np.concatenate(values) if values else np.zeros(0) for values in (before, drift, after, edge))


def map_residuals(pairs, values):
    """Offsets after each pulse less those that the injection map predicts, in cycles. values holds
    the pull and the centred offset of rising-edge pulses, then those of falling-edge pulses."""
    before, drift, after, edge = pairs
    falling = edge == FALLING
    pull = np.where(falling, values[2], values[0])
    centre = np.where(falling, values[3], values[1])
    predicted = centre + after_pulse(before + drift - centre, pull)
    return (after - predicted + 0.5) % 1.0 - 0.5


def fit_map(pairs, per_edge=True, iterations=60):
    """Pull a pulse and centred offset of rising- and of falling-edge pulses, which fit the injection
    map to pairs (pairs_from) by Levenberg-Marquardt; without per_edge, one pull and centre for both.

    Every pair of successive pulses counts, so the tracks need not reach their steady offsets. The
    ring's own frequency error cannot be told from the centre, so the centre includes it. Returns
    the mean pull, which sets the lock range, the ratio of the falling-edge pull to the rising-edge
    one, the mean centre and the falling-edge centre less the rising-edge one.
    """
    before, drift, after, edge = (np.asarray(values) for values in pairs)
    if not per_edge:
        edge = np.full(after.shape, RISING)
        if after.size < 4:
            raise MeasureError("the pull needs four or more pairs of pulses")
    elif any(np.count_nonzero(edge == side) < 3 for side in (RISING, FALLING)):
        raise MeasureError("the pull needs three or more pairs of pulses ending on each edge")
    if not {-1.0, 1.0} <= set(np.sign(drift)):
        raise MeasureError("the pull needs pairs with the detuning on both sides")
    if np.any(~np.isfinite(before)) or np.any(~np.isfinite(after)):
        raise MeasureError("an injection offset is not a number")
    pairs = (before, drift, after, edge)
    slope = np.polyfit(before + drift, after, 1)[0]
    pull, centre = -math.log(min(max(slope, 0.05), 0.95)), float(np.mean(after))
    values = np.array([pull, centre, pull, centre])
    damping = 1e-3
    cost = float(np.sum(map_residuals(pairs, values) ** 2))
    for _ in range(iterations):
        residual = map_residuals(pairs, values)
        jacobian = np.column_stack([(map_residuals(pairs, values + step) - residual) / 1e-7
                                    for step in np.eye(4)[:4 if per_edge else 2] * 1e-7])
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = values + (change if per_edge else np.tile(change, 2))
        positive = trial[0] > 0 and trial[2] > 0
        trial_cost = float(np.sum(map_residuals(pairs, trial) ** 2)) if positive else float("inf")
        if trial_cost < cost:
            values, cost, damping = trial, trial_cost, max(damping / 10, 1e-9)
        else:
            damping *= 10
    rms = math.sqrt(cost / after.size)
    rising, falling = float(values[0]), float(values[2])
    if not (rising > 0 and falling > 0 and math.isfinite(rising + falling)) or rms > 0.02:
        raise MeasureError(f"the offsets do not follow Adler's map: pulls {rising:.3g} and {falling:.3g}, "
                           f"residual {rms:.4f} cycles")
    return dict(pull=(rising + falling) / 2, fall_ratio=falling / rising, pull_rise=rising, pull_fall=falling,
                centre=float(values[1] + values[3]) / 2, split=float(values[3] - values[1]), residual=rms)


def lock_fraction(pull, output, reference=blocks.REFERENCE):
    """One-sided lock range over the output frequency that Adler's equation gives for a pull a pulse."""
    return pull * reference / (math.pi * output * 1e6)


# filter

def filter_values(frequencies, impedance, transfer):
    """C1, Rz, R3 and C3 from the filter's input impedance and its transfer to vctrl.

    The transfer gives R3 C3. For each trial Rz C1 the admittance is linear in C1 and C3; the trial
    with the least error is kept.
    """
    omega = 2 * np.pi * np.asarray(frequencies, float)
    impedance, transfer = np.asarray(impedance, complex), np.asarray(transfer, complex)
    if omega.size < 4 or impedance.shape != omega.shape or transfer.shape != omega.shape:
        raise MeasureError("the filter fit needs four or more frequencies with an impedance and a transfer each")
    if np.any(~np.isfinite(impedance)) or np.any(~np.isfinite(transfer)) or np.any(impedance == 0):
        raise MeasureError("a filter response is not finite")
    corner = np.argmin(np.abs(np.abs(transfer) - 1 / math.sqrt(2)))
    tau3 = float(np.real((1 / transfer[corner] - 1) / (1j * omega[corner])))
    if tau3 <= 0:
        raise MeasureError("the ripple pole has no positive time constant")
    admittance = 1 / impedance
    branch3 = 1j * omega / (1 + 1j * omega * tau3)
    weight = np.abs(admittance)
    target = np.concatenate([(admittance / weight).real, (admittance / weight).imag])

    def trial(tau1):
        branch1 = 1j * omega / (1 + 1j * omega * tau1)
        matrix = np.column_stack([branch1, branch3]) / weight[:, None]
        system = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(system, target, rcond=None)
        return float(np.sum((system @ solution - target) ** 2)), tau1, solution

    grid = np.logspace(-13, -7, 241)
    best = min((trial(tau1) for tau1 in grid), key=lambda entry: entry[0])
    low, high = math.log(best[1]) - 0.06, math.log(best[1]) + 0.06
    for _ in range(40):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if trial(math.exp(first))[0] < trial(math.exp(second))[0]:
            high = second
        else:
            low = first
    best = trial(math.exp((low + high) / 2))
    _, tau1, (c1, c3) = best
    if c1 <= 0 or c3 <= 0:
        raise MeasureError(f"filter fit gives C1 {c1:g} F and C3 {c3:g} F")
    return dict(c1=float(c1), rz=float(tau1 / c1), r3=float(tau3 / c3), c3=float(c3))


# decks

def simulate(title, body, folder, name):
    return ngspice.run(blocks.deck(title, body), folder, name)


def band_sources(prefix="b"):
    return [f"vband{bit} band{bit} 0 {{vdd*{prefix}{bit}}}" for bit in reversed(range(6))]


def without_bands(lines):
    return [line for line in lines if not line.startswith("vband")]


def segment_frequencies(rises, starts, stop, settle=FREE_SETTLE_CYCLES, measure=FREE_MEASURE_CYCLES):
    """Frequency in each segment of a run from its rising crossings: the first settle cycles after
    the segment's switch are dropped and the last measure whole cycles are taken."""
    rises = np.asarray(rises, float)
    frequencies = []
    for start, end in zip(starts, list(starts[1:]) + [stop]):
        inside = rises[(rises > start + blocks.EDGE) & (rises < end)]
        inside = inside[settle:][-(measure + 1):]
        if inside.size < 3:
            raise MeasureError(f"segment from {start:g} s: {inside.size} settled crossings, the ring did not run long enough")
        frequencies.append(float((inside.size - 1) / (inside[-1] - inside[0])))
    return frequencies


def segment_offsets(centres, offsets, bounds):
    """Offsets of the pulses in each segment (start, end)."""
    centres, offsets = np.asarray(centres, float), np.asarray(offsets, float)
    found = []
    for start, end in bounds:
        inside = offsets[(centres > start) & (centres < end)]
        if inside.size < 2:
            raise MeasureError(f"{inside.size} pulses in the segment from {start:g} s")
        found.append(inside)
    return found


class Ring:
    """Ring, outbuf and bias free-running in one ngspice session, so that the kit's setup is paid once.

    Each run starts fresh from an operating point in its band, because the bank's off plates keep
    the charge that a band switch leaves and the ring drifts for some nanoseconds after one. Within a
    run, Vctrl and the supply step through segments, each given as (vctrl, supply step, estimated
    frequency, margin on its length); Vctrl follows the supply, as the filter does.
    """

    def __init__(self, folder, name="ring", temperature=None, supply=None):
        """With temperature and supply, the ring runs there instead of at the corner's own."""
        self.folder, self.count, self.name = Path(folder), 0, name
        self.supply = supply = blocks.vdd() if supply is None else supply
        body = [f"vip vdd 0 pwl(0 {supply} 1 {supply})"]
        if temperature is not None:
            body += ["* another temperature and supply than the corner's", f".temp {temperature:g}", f".param vdd={supply:g}"]
        body += blocks.blocks(["bias", "ring", "outbuf"]) + blocks.tile_load()
        body += without_bands(blocks.controls(1200, 0)) + [f"vband{bit} band{bit} 0 dc 0" for bit in range(6)]
        body += blocks.kick(False) + ["vctrl vctrl 0 pwl(0 0.9 1 0.9)", "* injection idle", "vpulse pulse 0 0",
                                      "vpulse_b pulse_b 0 {vdd}", ".save v(ring_p) v(ring_n)"]
        self.session = ngspice.Session(blocks.deck("ring free-running at the model's settings", body), folder, name)

    def close(self):
        self.session.close()

    def run(self, band, segments):
        supply = self.supply
        fastest = max(segment[2] for segment in segments)
        step = 1 / (fastest * FREE_STEPS_PER_CYCLE)
        starts, time = [], 0.0
        for _, _, estimate, margin in segments:
            starts.append(time)
            time += margin * (FREE_SETTLE_CYCLES + FREE_MEASURE_CYCLES) / estimate
        stop = time

        def pwl(level):
            points = []
            for index, (start, segment) in enumerate(zip(starts, segments)):
                if index:
                    points += [f"{start:.12g} {level(segments[index - 1]):.6f}", f"{start + blocks.EDGE:.12g} {level(segment):.6f}"]
                else:
                    points.append(f"0 {level(segment):.6f}")
            points.append(f"{stop + 1e-9:.12g} {level(segments[-1]):.6f}")
            return " ".join(points)

        self.count += 1
        name = f"{self.name}{self.count}"
        self.session.command(*[f"alter vband{bit} dc = {supply * ((band >> bit) & 1)}" for bit in range(6)],
                             f"alter @vctrl[pwl] = [ {pwl(lambda segment: segment[0] + segment[1])} ]",
                             f"alter @vip[pwl] = [ {pwl(lambda segment: supply + segment[1])} ]",
                             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name}.txt v(ring_p) v(ring_n)",
                             "destroy all")
        time, signals = edges.load(self.folder / f"{name}.txt", ["p", "n"])
        rises = edges.crossings(time, signals["p"] - signals["n"], 0.0, "rise")
        return segment_frequencies(rises, starts, stop)


def extreme_drifts(folder, bands, vmid, own, log=print):
    """Fractional drifts of the ring between the temperature and supply extremes that the corners
    pair (EXTREMES), for a table calibrated at one and a ring run at the other, the larger over
    the bands given. own holds each band's frequency at vmid at the corner itself. Vctrl moves with
    the supply, as the filter does.

    At a corner that sits at one extreme the ring is run at the other, which gives one drift;
    elsewhere at both, which gives one drift each way.
    """
    here = (float(os.environ.get("SIGNOFF_TEMP", "nan")), blocks.vdd())
    found = {}
    for index, (temperature, supply) in enumerate(EXTREMES):
        if (temperature, supply) == here:
            found[here] = dict(own)
            continue
        ring = Ring(folder, f"extreme{index}", temperature, supply)
        try:
            found[temperature, supply] = {band: ring.run(band, [(vmid + supply - here[1], 0.0, own[band], ROUGH)])[0]
                                          for band in bands}
        finally:
            ring.close()
        log(f"at {temperature:g} C and {supply:g} V: " + ", ".join(f"band {band} {value / 1e6:.2f} MHz"
                                                                   for band, value in found[temperature, supply].items()))
    pairs = [(here, other) for other in found if other != here] if here in found else [tuple(found), tuple(found)[::-1]]
    drifts = []
    for calibrated, run in pairs:
        values = [found[run][band] / found[calibrated][band] - 1 for band in bands]
        drifts.append(max(values, key=abs))
    return drifts


def reference_pwl(segments, first_edge):
    """Reference through 50 ohm with 100 ps edges, at one frequency a segment, each given by its
    frequency, end time and optionally a step by which its edges and every later one move."""
    points, level, time, edges_at = ["0 0"], 0, first_edge, []
    for frequency, stop, *step in segments:
        half = 0.5 / frequency
        time += step[0] if step else 0.0
        # a quarter period of margin, because the sum of halves may round just short of stop
        while time < stop - half / 2:
            new = 1 - level
            points += [f"{time:.12g} {{vdd*{level}}}", f"{time + blocks.EDGE:.12g} {{vdd*{new}}}"]
            edges_at.append(time)
            level, time = new, time + half
    return [f"vref ref_source 0 pwl({' '.join(points)})", f"rref ref_source ref_in {blocks.SOURCE_OHMS}"], edges_at


def segment(entry):
    """A plan's segment as (strength, detuning, length, step)."""
    strength, detuning, length, *step = entry
    return strength, detuning, length, step[0] if step else 0.0


def injection_run(output, band, vctrl, free, plan, folder):
    """Offsets of the injection point at every pulse, with pulsegen's pulses, through a plan of
    segments (strength, detuning, length, step). In each segment the pulses' harmonic lies that
    fraction above the free-running ring. Returns the offsets of each segment in cycles, read once each
    pulse has acted in full, with the edge (RISING or FALLING) of each pulse, the pulse width, the
    pulse centre's delay from its reference edge and ref_pd's 10 to 90 % edge time."""
    n = blocks.RATIOS[output]["n"]
    segments, strengths, time = [], [], FIRST_EDGE
    for strength, detuning, length, step in map(segment, plan):
        frequency = free * (1 + detuning) / (2 * n)
        halves = max(1, round(length * 2 * frequency))
        strengths.append((time, strength))
        time += halves / (2 * frequency)
        segments.append((frequency, time, step))
    stop = time + max(abs(segment(entry)[3]) for entry in plan)
    body = blocks.supply_source() + blocks.blocks(["bias", "pulsegen", "ring", "outbuf"]) + blocks.tile_load()
    body += [line for line in blocks.controls(output, band, 0) if not line.startswith("vstrength")]
    for bit in range(3):
        body.append(blocks.source(f"strength{bit}", [(max(start - 1e-9, 0), (code >> bit) & 1) for start, code in strengths]))
    source, reference_edges = reference_pwl(segments, FIRST_EDGE)
    body += blocks.kick(n % 2) + [f"vctrl vctrl 0 {vctrl:.6f}"] + source
    tick = 1 / (free * INJECTION_STEPS_PER_CYCLE)
    body += [".control", f"tran {tick:.4g} {stop:g} 0 {tick:.4g}",
             "wrdata injection.txt v(ring_p) v(ring_n) v(pulse) v(ref_pd)", ".endc"]
    simulate(f"injection at {output} MHz", body, folder, "injection")
    time, signals = edges.load(Path(folder) / "injection.txt", ["p", "n", "pulse", "ref_pd"])
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, widths = edges.pulse_centres(time, signals["pulse"], blocks.vdd() / 2)
    period = 1 / free
    keep = (centres > crossings[1]) & (centres + period < crossings[-2])
    centres, widths = centres[keep], widths[keep]
    offsets = offsets_after(crossings, centres, period)
    bounds = [(start, end) for start, (_, end, _) in zip([FIRST_EDGE] + [end for _, end, _ in segments[:-1]], segments)]
    tracks = segment_offsets(centres, offsets / period, bounds)
    reference_edges = np.array(reference_edges) + blocks.EDGE / 2
    latest = np.searchsorted(reference_edges, centres) - 1
    if np.any(latest < 0):
        raise MeasureError("a pulse came before the first reference edge")
    edge_tracks = segment_offsets(centres, latest % 2, bounds)
    supply = blocks.vdd()
    return dict(tracks=tracks, edges=[track.astype(int) for track in edge_tracks], period=period, n=n,
                width=float(np.median(widths)), pulse_delay=float(np.median(centres - reference_edges[latest])),
                edge=null.edge_time(time, signals["ref_pd"], 0.1 * supply, 0.9 * supply, centres[0], centres[-1]),
                widths={side: float(np.median(widths[latest % 2 == side])) for side in (RISING, FALLING)})


def pulls(plan, run, per_edge=(NOMINAL_STRENGTH,)):
    """The injection map fitted at each strength of a plan to the tracks of its segments. A segment
    that follows another strength, or pulls the ring in from free-running, is left out, because the
    ring's common mode moves for some pulses after either. A segment that only steps the reference
    is joined to the one before it, with the step in the drift of the pair across. Rising- and
    falling-edge pulses get pulls of their own at the strengths in per_edge."""
    found = {}
    plan = [segment(entry) for entry in plan]
    for strength in sorted({entry[0] for entry in plan}):
        tracks = []
        for index, ((level, detuning, _, step), offsets, edges_of) in enumerate(zip(plan, run["tracks"], run["edges"])):
            if not index or level != strength or plan[index - 1][0] != strength:
                continue
            drift = detuning * run["n"]
            tracks.append((drift, offsets, edges_of))
            if step and plan[index - 1][1] == detuning:
                tracks.append((drift - step / run["period"], [run["tracks"][index - 1][-1], offsets[0]],
                               [run["edges"][index - 1][-1], edges_of[0]]))
        pairs = pairs_from(tracks)
        if {-1.0, 1.0} <= set(np.sign(pairs[1])):
            found[strength] = fit_map(pairs, strength in per_edge)
    return found


def harmonic_share(width, output):
    """The pulse train's harmonic at the output against the output, up to a constant: a rectangular
    pulse of that width every 5 ns gives sin(pi width f) / f."""
    frequency = output * 1e6
    return math.sin(math.pi * width * frequency) / frequency


def lock_fractions(measured, width):
    """Lock range at every output from those measured at two: the pulse train's harmonic law, with
    the rest of the dependence taken as a power of the frequency through the two measured points.
    From one measured output the harmonic law alone is taken."""
    if len(measured) == 1:
        (output, value), = measured.items()
        return {other: value * harmonic_share(width, other) / harmonic_share(width, output) for other in OUTPUTS}
    (low, low_value), (high, high_value) = sorted(measured.items())
    rest_low = low_value / harmonic_share(width, low)
    rest_high = high_value / harmonic_share(width, high)
    exponent = math.log(rest_high / rest_low) / math.log(high / low)
    return {output: harmonic_share(width, output) * rest_low * (output / low) ** exponent for output in OUTPUTS}


def edge_ratios(measured):
    """Ratio of the falling- to the rising-edge pull at every output, linear in the output frequency
    between the measured ones and held beyond them."""
    outputs = sorted(measured)
    if not outputs or any(not (0 < measured[output] < math.inf) for output in outputs):
        raise MeasureError(f"edge pull ratios {measured}")
    return {output: float(np.interp(output, outputs, [measured[key] for key in outputs])) for output in OUTPUTS}


def static_detector(vmid, folder):
    """Detector current per code, from its operating points with the inputs held in each XOR state."""
    body = blocks.supply_source() + blocks.blocks(["bias", "detector"])
    body = [line for line in body if not line.startswith("c")]
    body += without_bands(blocks.controls(1200, 0)) + band_sources()
    body = [line for line in body if not line.startswith(("vipd_code", "vref_pd", "vdiv"))]
    body += [".param k0=0 k1=0 x=1 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0",
             "vipd_code0 ipd_code0 0 {vdd*k0}", "vipd_code1 ipd_code1 0 {vdd*k1}",
             "* inputs held in one xor state", "vref_pd ref_pd 0 {vdd*x}", "vref_pd_b ref_pd_b 0 {vdd*(1-x)}",
             "vdiv div_out 0 0", "vdiv_b div_out_b 0 {vdd}", f"vout ipd 0 {vmid:.6f}"]
    control = [".control", "set noaskquit"]
    for code in range(4):
        for state in (1, 0):
            control += [f"alterparam k0 = {code & 1}", f"alterparam k1 = {code >> 1}", f"alterparam x = {state}",
                        "reset", "op", f"print i(vout) > code{code}_{state}.txt", "destroy all"]
    control.append(".endc")
    simulate("detector current per code", body + control, folder, "detector")
    currents, signs = [], []
    for code in range(4):
        high, low = (read_print(Path(folder) / f"code{code}_{state}.txt") for state in (1, 0))
        # vout takes what the detector drives into ipd; with the xor high the detector must draw it
        # out of the filter, which raises the ring's frequency
        currents.append(abs(high - low) / 2)
        signs.append(1.0 if high < low else -1.0)
    if len(set(signs)) != 1:
        raise MeasureError(f"the detector's sign differs between codes: {signs}")
    return currents, signs[0]


def detector_steps(vmid, edge, folder):
    """The detector's current into ipd through the code steps of CODE_STEPS, with bias and detector
    on transistors, ipd held at vmid and the inputs in quadrature. edge is ref_pd's 10 to 90 % time.
    Returns the time of each step, the time points and the current."""
    period = 1 / blocks.REFERENCE
    body = blocks.supply_source() + blocks.blocks(["bias", "detector"])
    body += [line for line in blocks.controls(ipd_code=None) if line.split()[1] in ("en", "pd_en")]
    # the replica path ends in a copy of the divider's output flop, so its edge stands in for div_out's
    ramp = edge / 0.8
    first = 1e-9
    body += ["* quadrature inputs through a gate's output resistance"]
    body += detector_bench.clock("ref", "ref_pd", first, period, ramp, False)
    body += detector_bench.clock("ref_b", "ref_pd_b", first, period, ramp, True)
    body += detector_bench.clock("div", "div_out", first + period / 4, period, ramp, False)
    body += detector_bench.clock("div_b", "div_out_b", first + period / 4, period, ramp, True)
    times = [STEP_FIRST + index * STEP_HOLD for index in range(len(CODE_STEPS))]
    codes = [(0, CODE_STEPS[0][0])] + [(time, end) for time, (_, end) in zip(times, CODE_STEPS)]
    for bit in (1, 0):
        body.append(blocks.source(f"ipd_code{bit}", [(time, (code >> bit) & 1) for time, code in codes]))
    stop = times[-1] + STEP_HOLD + period
    body += [f"vout ipd 0 {vmid:.6f}", ".option klu", ".control", f"tran {STEP_TICK:g} {stop:g} 0 {STEP_TICK:g}",
             "wrdata steps.txt i(vout)", "rusage all", ".endc"]
    simulate("detector code steps", body, folder, "steps")
    time, signals = edges.load(Path(folder) / "steps.txt", ["current"])
    return times, time, signals["current"]


def period_charges(time, current, start, period, count):
    """Charge of the current from start to each of the next count whole periods, by trapezoidal
    integration."""
    time, current = edges.track(time, current)
    ends = start + period * np.arange(count + 1)
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise MeasureError(f"{count} periods from {start:.4g} s reach beyond the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    cumulative = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)])
    charges = np.interp(ends, time, cumulative)
    return charges[1:] - charges[0]


def step_transient(time, current, start, period, count, steady=STEP_STEADY_PERIODS):
    """Charge of a code step's transient, the current less the new steady current, at each whole
    period after the step, and the steady current, the median of the means over the last steady
    periods. Its change from the median over the steady periods before them, over the whole count,
    must stay within STEP_UNSETTLED of the largest charge. Returns the times after the step, the
    charges and the steady current."""
    if count < 3 * steady:
        raise MeasureError(f"{count} periods, too few to read the steady current from the last {steady}")
    charges = period_charges(time, current, start, period, count)
    means = np.diff(np.concatenate([[0.0], charges])) / period
    final = float(np.median(means[-steady:]))
    before = float(np.median(means[-2 * steady:-steady]))
    times = period * np.arange(1, count + 1)
    transient = charges - final * times
    largest = float(np.max(np.abs(transient)))
    if not math.isfinite(largest) or abs(final - before) * times[-1] > STEP_UNSETTLED * largest:
        raise MeasureError(f"the detector has not settled after the step: {before * 1e9:.2f} nA and then "
                           f"{final * 1e9:.2f} nA, against a transient of {largest * 1e15:.2f} fC")
    return times, transient, final


def transient_fit(times, charges, shortest=STEP_SHORTEST):
    """A fast and a slow exponential through the charge that a transient has delivered by each time,
    q_fast (1 - exp(-t / tau_fast)) + q_slow (1 - exp(-t / tau_slow)), with tau_slow at least twice
    tau_fast. For each pair of time constants the charges follow by linear least squares; the pair
    is searched on a grid and refined. A misfit above STEP_MISFIT of the largest charge fails."""
    times, charges = np.asarray(times, float), np.asarray(charges, float)
    if times.size < 6 or times.shape != charges.shape:
        raise MeasureError("the transient fit needs six or more times, each with a charge")
    if np.any(~np.isfinite(times)) or np.any(~np.isfinite(charges)) or times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("the transient's times must be positive and rising, and its charges finite")
    longest = 3 * times[-1]

    def solve(fast, slow):
        basis = np.column_stack([1 - np.exp(-times / fast), 1 - np.exp(-times / slow)])
        values, *_ = np.linalg.lstsq(basis, charges, rcond=None)
        return float(np.sum((basis @ values - charges) ** 2)), values

    grid = np.geomspace(shortest, longest, 61)
    cost, fast, slow = min((solve(fast, slow)[0], fast, slow) for index, fast in enumerate(grid)
                           for slow in grid[index + 1:] if slow >= 2 * fast)
    step = math.log(grid[1] / grid[0])
    while step > 1e-5:
        trials = [(fast * math.exp(up), slow * math.exp(across))
                  for up, across in ((step, 0), (-step, 0), (0, step), (0, -step))]
        trials = [(solve(one, other)[0], one, other) for one, other in trials
                  if one >= shortest and longest >= other >= 2 * one]
        better = min(trials, default=(math.inf, fast, slow))
        if better[0] < cost:
            cost, fast, slow = better
        else:
            step /= 2
    _, (charge_fast, charge_slow) = solve(fast, slow)
    residual = math.sqrt(cost / times.size)
    scale = float(np.max(np.abs(charges)))
    if residual > STEP_MISFIT * scale:
        raise MeasureError(f"the transient does not follow two exponentials: residual {residual * 1e15:.2f} fC "
                           f"against {scale * 1e15:.2f} fC")
    return dict(charge_fast=float(charge_fast), time_fast=float(fast), charge_slow=float(charge_slow),
                time_slow=float(slow), residual=residual)


def code_steps(vmid, edge, folder, log=print):
    """The transient of every code step of CODE_STEPS (transient_fit), by step."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    times, time, current = detector_steps(vmid, edge, folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    steps = {}
    for start, (first, end) in zip(times, CODE_STEPS):
        after, charges, steady = step_transient(time, current, start, 1 / blocks.REFERENCE,
                                                round(STEP_HOLD * blocks.REFERENCE))
        found = steps[first, end] = transient_fit(after, charges)
        log(f"detector code {first} to {end}: {found['charge_fast'] * 1e15:+.1f} fC in {found['time_fast'] * 1e9:.1f} ns "
            f"and {found['charge_slow'] * 1e15:+.1f} fC in {found['time_slow'] * 1e9:.1f} ns, "
            f"{(found['charge_fast'] + found['charge_slow']) * 1e15:+.1f} fC in all against {charges[-1] * 1e15:+.1f} fC "
            f"measured over {STEP_HOLD * 1e9:.0f} ns, residual {found['residual'] * 1e15:.2f} fC, then {steady * 1e9:+.2f} nA")
    seconds = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
    log(f"detector code steps with ref_pd edges of {edge * 1e12:.1f} ps: {seconds:.1f} CPU seconds")
    return steps


def read_print(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = [line.split("=")[-1] for line in text.splitlines() if "=" in line]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one printed value")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {found[0]} is not a number") from None


def filter_response(vmid, folder):
    """Impedance at ipd and transfer to vctrl of the filter loaded by the ring's control input."""
    body = blocks.supply_source() + blocks.blocks(["bias", "ring", "filter"])
    body += blocks.controls(1200, 0, preset=0)
    body += ["* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}",
             "* ac drive, and a path that sets ipd's operating point at vmid", "iac 0 ipd dc 0 ac 1",
             "rdc ipd hold 1e12", f"vhold hold 0 {vmid:.6f}"]
    points = len(FILTER_FREQUENCIES)
    body += [".control", f"ac dec 5 {FILTER_FREQUENCIES[0]:g} {FILTER_FREQUENCIES[-1]:g}",
             "wrdata filter.txt v(ipd) v(vctrl)", ".endc"]
    simulate("filter response", body, folder, "filter")
    try:
        data = np.loadtxt(Path(folder) / "filter.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"filter response: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < points:
        raise MeasureError(f"filter response: {data.shape} values, expected {points} rows of 6")
    frequency = data[:, 0]
    ipd = data[:, 1] + 1j * data[:, 2]
    vctrl = data[:, 4] + 1j * data[:, 5]
    return frequency, ipd, vctrl / ipd


def operating_point(folder):
    """vmid from the bias cell."""
    body = blocks.supply_source() + blocks.blocks(["bias"]) + ["ven en 0 {vdd}"]
    body += [".control", "op", "print v(vmid) > vmid.txt", ".endc"]
    simulate("bias operating point", body, folder, "bias")
    return read_print(Path(folder) / "vmid.txt")


def tuning_vctrl(table, tuning, vmid, code, target):
    """Vctrl at which a band of the table runs at target by the tuning law, within TUNING_RANGE."""
    parameters = dict(tuning_linear=tuning[0], tuning_square=tuning[1], tuning_cubic=tuning[2], vmid=vmid,
                      tuning_low=min(TUNING_RANGE), tuning_high=max(TUNING_RANGE),
                      **{f"bank_hz_{key}": value for key, value in table.items()})
    return operating_vctrl(parameters, code, target)


def operating_vctrl(parameters, code, target):
    """Vctrl at which the model's ring free-runs at target in a band, by Newton's method on its law."""
    table = {int(name.rsplit("_", 1)[1]): value for name, value in parameters.items() if name.startswith("bank_hz_")}
    tuning = (parameters["tuning_linear"], parameters["tuning_square"], parameters["tuning_cubic"])
    centre, base = parameters["vmid"], bank_frequency(table, code)
    voltage = centre
    for _ in range(40):
        value = base * tuning_ratio(tuning, voltage, centre) - target
        slope = base * (tuning_ratio(tuning, voltage + 1e-4, centre) - tuning_ratio(tuning, voltage - 1e-4, centre)) / 2e-4
        if slope == 0:
            break
        voltage -= value / slope
    value = base * tuning_ratio(tuning, voltage, centre)
    if not (parameters["tuning_low"] <= voltage <= parameters["tuning_high"]) or abs(value / target - 1) > 1e-6:
        raise MeasureError(f"band {code} does not reach {target / 1e6:.0f} MHz within the fitted Vctrl range")
    return float(voltage)


def measure(folder, log=print, injection_outputs=INJECTION_OUTPUTS, drifts=True):
    """Every block simulation that the model needs at this corner, and the fitted parameters.
    With injection_outputs of 600 MHz alone, as the agreement needs, the other outputs' injection
    is not measured, and neither are the bands of 800 and 1000 MHz, which lie outside the measured
    codes that bracket 600 MHz; without drifts, neither is the ring at the other extremes (extreme_drifts).

    Returns the parameters, the settings that the jitter budget takes (without bandwidths) with the
    drifts under "drifts", and the measured figures by name.
    """
    folder = Path(folder)
    figures = {}

    vmid = operating_point(folder / "bias")
    log(f"vmid {vmid:.4f} V")

    # three bands at vmid, then the 1200 MHz band over Vctrl and supply and the other outputs' bands
    ring = Ring(folder / "ring")
    try:
        # below every corner's band 0 at vmid (1.23 GHz at ss_hot on the drawn ring), so that no first segment is short
        rough = lambda code: 1.2e9 / (1 + 0.06 * code)
        measured = {}
        for code in BANK_CODES:
            measured[code, vmid, 0.0] = ring.run(code, [(vmid, 0.0, rough(code), ROUGH)])[0]
        table = bank_table({code: measured[code, vmid, 0.0] for code in BANK_CODES})
        log("bands at vmid: " + ", ".join(f"{code} {value / 1e6:.1f} MHz" for code, value in table.items()))

        guess = {output: band_search(lambda code: bank_frequency(table, code), output * 1e6) for output in OUTPUTS}
        top = guess[1200]
        settings = [(vmid, 0.0), (vmid - NEAR_OFFSET, 0.0), (vmid + NEAR_OFFSET, 0.0)]
        settings += [(vmid + offset, 0.0) for offset in TUNING_OFFSETS] + [(voltage, 0.0) for voltage in TUNING_RANGE]
        settings += [(vmid, SUPPLY_STEP)]
        # the ends of the range run slower or faster than the estimate, and the supply step's setting
        # runs longer, so that the bias has settled at the new supply
        margins = [1.4] * (len(settings) - 3) + [1.4, 2.0, PUSHING_MARGIN]
        estimate = bank_frequency(table, top)
        found = ring.run(top, [setting + (estimate, margin) for setting, margin in zip(settings, margins)])
        measured.update({(top,) + setting: value for setting, value in zip(settings, found)})
        for output in (1000, 800, 600):
            if output != 600 and tuple(injection_outputs) == (600,):
                continue
            code = guess[output]
            if (code, vmid, 0.0) not in measured:
                measured[code, vmid, 0.0] = ring.run(code, [(vmid, 0.0, bank_frequency(table, code), 1.25)])[0]

        table = bank_table({code: value for (code, voltage, supply), value in measured.items()
                            if voltage == vmid and supply == 0.0})
        bands = {output: band_search(lambda code: bank_frequency(table, code), output * 1e6) for output in OUTPUTS}
        voltages = [voltage for (code, voltage, supply) in measured if code == top and supply == 0.0]
        tuning = tuning_law(voltages, [measured[top, voltage, 0.0] / measured[top, vmid, 0.0] for voltage in voltages], vmid)

        # each injected output's band at the Vctrl that the tuning law gives for the output
        injected = {}
        for output in injection_outputs:
            vctrl = tuning_vctrl(table, tuning, vmid, bands[output], output * 1e6)
            injected[output] = (bands[output], vctrl, ring.run(bands[output], [(vctrl, 0.0, output * 1e6, 1.25)])[0])
    finally:
        ring.close()
    extremes = []
    if drifts:
        low = guess[600]
        extremes = extreme_drifts(folder / "extremes", (top, low), vmid,
                                  {top: measured[top, vmid, 0.0], low: measured[low, vmid, 0.0]}, log)
        for index, value in enumerate(extremes):
            figures[f"extreme_drift{index}_pct"] = 100 * value
        log("drift between the extremes' temperatures and supplies: " + ", ".join(f"{100 * value:+.2f} %" for value in extremes))

    misfit = max(abs(tuning_ratio(tuning, voltage, vmid) - measured[top, voltage, 0.0] / measured[top, vmid, 0.0])
                 for voltage in voltages)
    pushing = (measured[top, vmid, SUPPLY_STEP] / measured[top, vmid, 0.0] - 1) / SUPPLY_STEP
    kv = (measured[top, vmid + NEAR_OFFSET, 0.0] - measured[top, vmid - NEAR_OFFSET, 0.0]) / (2 * NEAR_OFFSET)
    figures["kv_1200_mhz_per_v"] = kv / 1e6
    figures["pushing_pct_per_10mv"] = pushing * 1e-2 * 100
    log(f"band {top} at vmid {measured[top, vmid, 0.0] / 1e6:.2f} MHz, K_v {kv / 1e6:.1f} MHz/V; tuning law "
        f"{tuning[0]:.4f} /V, {tuning[1]:.4f} /V^2, {tuning[2]:.4f} /V^3 about vmid over {min(TUNING_RANGE)} to "
        f"{max(TUNING_RANGE)} V, {100 * misfit:.2f} % at most from the measured; pushing {pushing * 1e-2 * 100:.3f} % "
        "per 10 mV with Vctrl following the supply")
    for output in OUTPUTS:
        note = f"{table[bands[output]] / 1e6:.2f} MHz" if bands[output] in table else "interpolated"
        log(f"{output} MHz: band {bands[output]} ({note})")

    # injection at 1200 MHz, strength 4, and at 600 MHz, strength 4 and 7; 800 and 1000 MHz follow
    # the pulse train's harmonic
    # each output's injection is measured in the band that the search picks for it, at the Vctrl
    # that the tuning law gives for the output, because the pull follows the band's capacitance and
    # the pulses' harmonic at the ring's frequency
    fractions, widths, ratios, reference_edges = {}, [], {}, []
    for output in injection_outputs:
        code, vctrl, free = injected[output]
        log(f"{output} MHz: band {code} free-runs at {free / 1e6:.2f} MHz with Vctrl {vctrl:.4f} V")
        plan = PLANS[output]
        run = injection_run(output, code, vctrl, free, plan, folder / f"injection{output}")
        widths.append(run["width"])
        reference_edges.append(run["edge"])
        found = pulls(plan, run)
        if NOMINAL_STRENGTH not in found or (output == 600 and ACQUISITION_STRENGTH not in found):
            raise MeasureError(f"the injection run at {output} MHz gave pulls at strengths {sorted(found)} only")
        for strength, pull in found.items():
            fractions[output, strength] = lock_fraction(pull["pull"], output)
            figures[f"lock_range_{output}_s{strength}_pct"] = 100 * fractions[output, strength]
            log(f"{output} MHz strength {strength}: pull {pull['pull']:.3f} a pulse (recovery {math.exp(-pull['pull']):.3f}), "
                f"rising-edge pulses {pull['pull_rise']:.3f} and falling-edge {pull['pull_fall']:.3f}, "
                f"lock range {100 * fractions[output, strength]:.3f} %, centred offset {pull['centre'] * run['period'] * 1e12:.1f} ps "
                f"(falling less rising {pull['split'] * run['period'] * 1e12:+.1f} ps), "
                f"residual {pull['residual'] * run['period'] * 1e12:.1f} ps")
            if output == 600 and strength == NOMINAL_STRENGTH:
                figures["centred_600_ps"] = pull["centre"] * run["period"] * 1e12
        ratios[output] = found[NOMINAL_STRENGTH]["fall_ratio"]
        figures[f"fall_pull_ratio_{output}"] = ratios[output]
        log(f"{output} MHz: pulse width {run['width'] * 1e12:.1f} ps (rising {run['widths'][RISING] * 1e12:.1f}, falling "
            f"{run['widths'][FALLING] * 1e12:.1f}), pulse centre {run['pulse_delay'] * 1e12:.1f} ps after the reference edge")
        if output == 600:
            figures["pulse_delay_600_ps"] = run["pulse_delay"] * 1e12
    lock = lock_fractions({output: fractions[output, NOMINAL_STRENGTH] for output in injection_outputs},
                          float(np.mean(widths)))
    edge_ratio = edge_ratios(ratios)
    if tuple(injection_outputs) != INJECTION_OUTPUTS:
        log(f"injection measured at {', '.join(map(str, injection_outputs))} MHz only: the other outputs' lock ranges follow "
            "the pulse train's harmonic from there, with the same ratio of falling- to rising-edge pull")

    currents, sign = static_detector(vmid, folder / "detector")
    log("detector current by code: " + ", ".join(f"{value * 1e6:.2f} uA" for value in currents)
        + ("" if sign > 0 else "; its sign is reversed: the xor high drives current into the filter"))

    steps = code_steps(vmid, float(np.mean(reference_edges)), folder / "steps", log)
    for (first, end), found in steps.items():
        figures[f"detector_step_{first}_{end}_fc"] = (found["charge_fast"] + found["charge_slow"]) * 1e15

    frequency, impedance, transfer = filter_response(vmid, folder / "filter")
    values = filter_values(frequency, impedance, transfer)
    log(f"filter: C1 {values['c1'] * 1e12:.3f} pF, Rz {values['rz'] / 1e3:.3f} kohm, R3 {values['r3'] / 1e3:.2f} kohm, "
        f"C3 {values['c3'] * 1e12:.3f} pF (C3 with the ring's control input)")

    _, instances, _ = blocks.parse()
    parameters = dict(vdd=blocks.vdd(), vmid=vmid, reference_hz=blocks.REFERENCE, tuning_linear=tuning[0],
                      tuning_square=tuning[1], tuning_cubic=tuning[2], tuning_low=min(TUNING_RANGE),
                      tuning_high=max(TUNING_RANGE), pushing=pushing,
                      filter_to_supply=float("vdd" in instances["filter"].nodes),
                      lock_strength7=fractions[600, ACQUISITION_STRENGTH] / fractions[600, NOMINAL_STRENGTH], **values)
    for output in OUTPUTS:
        parameters[f"lock_fraction_n{blocks.RATIOS[output]['n']}"] = lock[output]
        parameters[f"fall_pull_ratio_n{blocks.RATIOS[output]['n']}"] = edge_ratio[output]
    for code, value in enumerate(currents):
        parameters[f"detector_current{code}"] = value
    parameters["detector_sign"] = sign
    for (first, end), found in steps.items():
        for part in STEP_PARTS:
            for kind in STEP_KINDS:
                parameters[step_name(first, end, kind, part)] = found[f"{kind}_{part}"]
    for code, value in table.items():
        parameters[f"bank_hz_{code}"] = value

    settings = {"ratios": {}, "filter": dict(values), "drifts": extremes}
    for output in OUTPUTS:
        code = bands[output]
        vctrl = operating_vctrl(parameters, code, output * 1e6)
        slope = (tuning_ratio(tuning, vctrl + 1e-3, vmid) - tuning_ratio(tuning, vctrl - 1e-3, vmid)) / 2e-3
        settings["ratios"][output] = dict(band=code, vctrl=vctrl, lock_range=lock[output] * output * 1e6,
                                          kv=bank_frequency(table, code) * slope)
    return parameters, settings, figures
