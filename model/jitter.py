"""Random-jitter budget of the ilcm, an estimate from ring .noise and the impulse sensitivity function."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks
import edges
import ngspice
from edges import MeasureError

BOLTZMANN = 1.380649e-23
RATIOS = (600, 800, 1000, 1200)
CARRIER = 1200
BAND = (10e3, 50e6)
PULSE_RATE = 200e6
STAGES = 3

# grids
NOISE_DECADE_POINTS = 5
NOISE_START = 1e3
NOISE_STOP = 1e8
ANALYSIS = np.logspace(3, 8, 501)

# ISF run, counted in ring cycles at the carrier; the kicks are counted in the ring's own period
STEPS_PER_CYCLE = 200
PERIOD_STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 12
REFERENCE_CYCLES = 4
KICKS = 24
KICK_SPACING = 2
KICK_STEP = 1 / 16
KICK_CHARGE = 1e-15
KICK_WIDTH = 1 / 40
READ_AFTER = 0.75
DRIFT_CYCLES = 8
HARMONICS = 5
BIAS_POINTS = 16
FREQUENCY_TOLERANCE = 0.1

# pulse generator estimate: gate and junction capacitance of the kit's 1.8 V devices (F/m2), and the
# channel noise gathered over an edge against kT/C
GATE_CAPACITANCE = 8.4e-3
JUNCTION_CAPACITANCE = 1.0e-3
NOISE_EXCESS = 4.0
BIAS_SHIFT = 0.01
PULSE_START = ["b1", "b2", "b3"]
PULSE_END = ["b4", "b5", "b6"]
PULSE_WEIGHTS = {**{node: 0.25 for node in ("an", "ap", "on", "op")}, **{node: 1.0 for node in PULSE_START},
                 **{node: 0.25 for node in PULSE_END}, **{node: 0.5 for node in ("xp", "po1", "po2", "pulse")}}

# tile clock buffer's input, taken from the standard cell library at tt, so that its 40 devices stay out
TILE_INPUT = "7.4f"

SETTINGS_KEYS = ("band", "vctrl", "lock_range", "bandwidth", "kv")
FILTER_KEYS = ("c1", "rz", "r3", "c3")
SUPPLY = ["vip vdd 0 {vdd}"]
ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the "
            "ring's noise comes from .noise at bias points over one cycle and the impulse sensitivity function")


def positive_grid(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a spectrum's frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return frequency, density


def loglog(frequency, density, at):
    """Density at the frequencies at, interpolated on a log-log scale; zeros stay zero."""
    frequency, density = positive_grid(frequency, density)
    at = np.asarray(at, float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"interpolation outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    floor = 1e-300
    values = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, floor))))
    return np.where(values <= floor * 10, 0.0, values)


def integrate(frequency, density, start, stop):
    """Integral of a one-sided density from start to stop, exact for a power law between points."""
    frequency, density = positive_grid(frequency, density)
    if not 0 < start < stop:
        raise MeasureError(f"integration from {start:g} to {stop:g} Hz")
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"integration from {start:g} to {stop:g} Hz leaves the grid "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate([[start], frequency[inside], [stop]])
    values = loglog(frequency, density, points)
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(frequency, time_density, start=BAND[0], stop=BAND[1]):
    """Rms jitter in seconds from a one-sided density of the time deviation (s^2/Hz)."""
    return math.sqrt(integrate(frequency, time_density, start, stop))


def phase_noise_dbc(time_density, carrier):
    """Single-sideband phase noise in dBc/Hz of a time-deviation density at a carrier in Hz."""
    density = np.asarray(time_density, float)
    if carrier <= 0 or np.any(density < 0):
        raise MeasureError("phase noise needs a positive carrier and a non-negative density")
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * carrier) ** 2 * density / 2)


def time_density(phase_noise, carrier):
    """Time-deviation density (s^2/Hz) of a single-sideband phase noise in dBc/Hz."""
    if carrier <= 0:
        raise MeasureError("the carrier must be positive")
    return 2 * 10 ** (np.asarray(phase_noise, float) / 10) / (2 * np.pi * carrier) ** 2


def highpass(frequency, corner):
    """First-order high-pass in power, f^2 / (f^2 + corner^2)."""
    if corner <= 0:
        raise MeasureError(f"corner frequency {corner:g} Hz")
    frequency = np.asarray(frequency, float)
    return frequency ** 2 / (frequency ** 2 + corner ** 2)


def lowpass(frequency, corner):
    return 1 - highpass(frequency, corner)


# impulse sensitivity function

def periodic_fit(crossings):
    """First time and period of a strictly periodic train of crossings, by least squares."""
    crossings = np.asarray(crossings, float)
    if crossings.size < 3 or not np.all(np.isfinite(crossings)):
        raise MeasureError(f"{crossings.size} crossings, too few for a period")
    intervals = np.diff(crossings)
    if np.any(intervals <= 0):
        raise MeasureError("crossings do not increase")
    count = np.rint((crossings - crossings[0]) / np.median(intervals))
    period, first = np.polyfit(count, crossings, 1)
    return first, period


def reference_train(time, signal):
    """First crossing and period of an unkicked waveform, for rising and for falling crossings."""
    return {direction: periodic_fit(edges.crossings(time, signal, 0.0, direction)) for direction in ("rise", "fall")}


def read_kicks(time, kicked, reference, kick_times, charges, read_after, harmonics=HARMONICS,
               drift_cycles=DRIFT_CYCLES):
    """ISF from the delays of a kicked waveform's crossings against an unkicked one.

    Every crossing's delay is modelled as a slow drift of the run (a cubic spline, a knot every
    drift_cycles periods), an offset between rising and falling crossings, and the sum of the
    steps that the kicks before it left, each step being -charge * isf(phase). A kick's phase is
    read from the kicked waveform's last rising crossing before it. Crossings inside a kick's
    settling window are left out. reference holds the unkicked train from reference_train.
    """
    time, kicked = np.asarray(time, float), np.asarray(kicked, float)
    kick_times, charges = np.asarray(kick_times, float), np.asarray(charges, float)
    if harmonics < 1:
        raise MeasureError("the ISF needs one harmonic or more")
    if kick_times.shape != charges.shape or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times must be given in order, one charge each")
    if np.all(charges > 0) or np.all(charges < 0):
        raise MeasureError("kicks of one sign cannot separate the ISF's DC value from drift")
    rises = edges.crossings(time, kicked, 0.0, "rise")
    falls = edges.crossings(time, kicked, 0.0, "fall")
    period = reference["rise"][1]

    before = np.searchsorted(rises, kick_times) - 1
    if np.any(before < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    phases = ((kick_times - rises[before]) / period) % 1.0
    gap = largest_gap(phases)
    if gap > 1 / (2 * harmonics):
        raise MeasureError(f"the kick phases leave {gap:.3f} of a cycle unsampled, more than half a period of "
                           f"harmonic {harmonics}: the ring runs at {1e-6 / period:.1f} MHz, off the kicks' schedule")

    times, rows, delay = [], [], []
    for direction, crossings in (("rise", rises), ("fall", falls)):
        first = reference[direction][0]
        for crossing in crossings:
            settling = (crossing > kick_times - 0.5 * period * KICK_WIDTH) & (crossing < kick_times + read_after)
            if np.any(settling):
                continue
            times.append(crossing)
            rows.append((direction == "fall", kick_times < crossing))
            delay.append(crossing - (first + np.rint((crossing - first) / period) * period))
    times, delay = np.array(times), np.array(delay)
    after = np.array([row[1] for row in rows], float)
    drift = drift_basis(times, drift_cycles * period)
    if times.size < 2 * harmonics + drift.shape[1] + 8 or np.any(after.sum(axis=0) == 0):
        raise MeasureError(f"{times.size} crossings, too few to read {kick_times.size} kicks")

    scale = np.max(np.abs(charges))
    weights = after * (-charges / scale)
    columns = [weights.sum(axis=1)]
    for n in range(1, harmonics + 1):
        columns += [weights @ np.cos(2 * np.pi * n * phases), weights @ np.sin(2 * np.pi * n * phases)]
    columns += list(drift.T)
    columns.append(np.array([row[0] for row in rows], float))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, delay, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the kick phases do not resolve the ISF's harmonics")
    residual = float(np.sqrt(np.mean((matrix @ solution - delay) ** 2)))
    solution = solution / scale
    cosines = np.concatenate([[solution[0]], solution[1:2 * harmonics + 1:2]])
    sines = np.concatenate([[0.0], solution[2:2 * harmonics + 1:2]])
    return Isf(cosines, sines, residual), phases


def drift_basis(times, spacing):
    """Uniform cubic B-splines over the span of times, a knot about every spacing, one column each.

    A piecewise-linear drift leaves a settling ring's curvature in the delays, some tenths of a
    picosecond between knots, and the fit reads part of it as ISF; a cubic spline follows it.
    """
    times = np.asarray(times, float)
    if times.size < 2 or not spacing > 0 or np.ptp(times) <= 0:
        raise MeasureError("a drift needs two distinct times and a positive knot spacing")
    intervals = max(1, int(np.ceil(np.ptp(times) / spacing)))
    step = np.ptp(times) / intervals
    centres = times.min() + step * np.arange(-1, intervals + 2)
    distance = np.abs(times[:, None] - centres[None, :]) / step
    return np.where(distance < 1, (4 - 6 * distance ** 2 + 3 * distance ** 3) / 6,
                    np.where(distance < 2, (2 - distance) ** 3 / 6, 0.0))


def largest_gap(phases):
    """Widest stretch of the cycle, as a fraction, that holds none of the phases."""
    ordered = np.sort(np.asarray(phases, float) % 1.0)
    if ordered.size == 0:
        raise MeasureError("no phases")
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))


class Isf:
    """Time advance of the ring's output per unit charge into a node, s/C, against phase."""

    def __init__(self, cosines, sines, residual):
        self.cosines, self.sines, self.residual = np.asarray(cosines, float), np.asarray(sines, float), residual

    def __call__(self, phase):
        phase = np.asarray(phase, float)
        value = np.full(phase.shape, self.cosines[0])
        for n in range(1, self.cosines.size):
            value = value + self.cosines[n] * np.cos(2 * np.pi * n * phase) + self.sines[n] * np.sin(2 * np.pi * n * phase)
        return value

    @property
    def dc(self):
        return float(self.cosines[0])

    @property
    def rms(self):
        return float(math.sqrt(self.cosines[0] ** 2 + np.sum(self.cosines[1:] ** 2 + self.sines[1:] ** 2) / 2))

    def shifted(self, shift):
        """The same function of phase + shift."""
        cosines, sines = self.cosines.copy(), self.sines.copy()
        for n in range(1, cosines.size):
            angle = 2 * np.pi * n * shift
            cosines[n] = self.cosines[n] * math.cos(angle) + self.sines[n] * math.sin(angle)
            sines[n] = self.sines[n] * math.cos(angle) - self.cosines[n] * math.sin(angle)
        return Isf(cosines, sines, self.residual)


# ngspice raw files and noise generators

def read_raw(path):
    """Names and values of an ASCII raw file of real vectors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    parts = re.split(r"(?m)^Values:\s*$", text)
    if len(parts) != 2:
        raise MeasureError(f"{path}: not an ASCII raw file")
    header, body = parts
    counts = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header), re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    listed = re.split(r"(?m)^Variables:\s*$", header)
    if not all(counts) or len(listed) != 2 or not re.search(r"(?m)^Flags:\s*real\s*$", header):
        raise MeasureError(f"{path}: unreadable raw header, or not real values")
    variables, points = int(counts[0].group(1)), int(counts[1].group(1))
    names = []
    for line in listed[1].strip().splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: unreadable variable line: {line.strip()}")
        names.append(words[1])
    words = body.split()
    if len(names) != variables or points < 1 or len(words) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(words)} values for {points} points of {variables} variables")
    try:
        table = np.array(words, float).reshape(points, variables + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table[:, 1:])):
        raise MeasureError(f"{path}: garbled values")
    return names, table[:, 1:]


def generators(names, instance="xstage"):
    """Noise generators of one instance in a noise plot: (vector name, device, flicker).

    ngspice lists a device's total beside its generators; the totals are the names that another
    name extends, and are left out.
    """
    ours = [name for name in names if f".{instance}." in name and name.startswith("onoise")]
    found = []
    for name in ours:
        if any(other != name and other.startswith(name) and other[len(name)] in "._" for other in ours):
            continue
        device = name.split(f".{instance}.", 1)[1].split(".")[0]
        found.append((name, device, name.endswith("1overf")))
    if not found:
        raise MeasureError(f"no noise generators of {instance} in the noise output")
    return found


def signed_amplitudes(plus, minus, both):
    """Signed square-root densities of one generator into the two outputs at every bias point.

    plus, minus and both are the generator's output densities (A^2/Hz) into outp, into outn and
    into their sum. Their cross term gives the relative sign; the larger side is taken positive
    over the whole cycle, which holds because a generator's current divides between the outputs
    with the same signs at every bias point.
    """
    plus, minus, both = (np.asarray(values, float) for values in (plus, minus, both))
    cross = (both - plus - minus) / 2
    if plus.sum() >= minus.sum():
        return np.sqrt(plus), np.sign(cross) * np.sqrt(minus)
    return np.sign(cross) * np.sqrt(plus), np.sqrt(minus)


def effective(alpha, beta, isf_plus, isf_minus, flicker):
    """A generator's density of the output's time-deviation rate (1/Hz), averaged over the cycle.

    alpha and beta are (bias points, frequencies) amplitudes into outp and outn; isf_plus and
    isf_minus the ISF at the bias points. White noise adds as the mean square of its weighted
    amplitude, flicker, slow against the cycle, as the square of the mean.
    """
    weighted = alpha * np.asarray(isf_plus)[:, None] + beta * np.asarray(isf_minus)[:, None]
    return np.mean(weighted, axis=0) ** 2 if flicker else np.mean(weighted ** 2, axis=0)


# loop filter and pulse generator

def filter_density(frequency, values, temperature):
    """Vctrl noise (V^2/Hz) of Rz and R3, with the detector's output open.

    Both resistors sit in one loop, C1 and Rz from ipd to the supply and R3 into C3 at vctrl, so
    one current flows through all four parts.
    """
    missing = [key for key in FILTER_KEYS if key not in values]
    if missing:
        raise MeasureError(f"filter values missing: {', '.join(missing)}")
    c1, rz, r3, c3 = (float(values[key]) for key in FILTER_KEYS)
    if min(c1, rz, r3, c3) <= 0:
        raise MeasureError("filter values must be positive")
    omega = 2 * np.pi * np.asarray(frequency, float)
    loop = rz + r3 + 1 / (1j * omega * c1) + 1 / (1j * omega * c3)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * (rz + r3)
    return thermal * np.abs(1 / (1j * omega * c3)) ** 2 / np.abs(loop) ** 2


def control_to_time(frequency, kv, carrier, lock_range):
    """|x/v|^2 (s^2/V^2) from a Vctrl disturbance to the locked ring's time deviation.

    A free-running offset kv*v pulls the locked ring's phase by Adler's equation, whose pole lies
    at the lock range.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    return kv ** 2 / (carrier ** 2 * (omega ** 2 + (2 * np.pi * lock_range) ** 2))


def pulse_density(sigma):
    """Density (s^2/Hz) of independent pulse-centre jitter at the pulse rate, flat to half that rate."""
    return sigma ** 2 / (PULSE_RATE / 2)


# decks

def deck(title, header, netlist, body):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{blocks.TOP}"',
             f'.include "{ngspice.standard_cells()}"']
    return "\n".join(lines + body + [".end", ""])


def ring_body(output, setting):
    """Bias, ring and outbuf as in the top, free-running at the ratio's band and Vctrl."""
    body = SUPPLY + blocks.blocks(["bias", "ring", "outbuf"])
    body += ["* tile clock buffer and its wire, estimates", f"ctile_gate clk_out 0 {TILE_INPUT}", "ctile_in clk_out 0 20f"]
    body += blocks.controls(output, int(setting["band"]))
    body += [f"vctrl vctrl 0 {float(setting['vctrl']):.6f} ac 1", "* injection idle", "vpulse pulse 0 0",
             "vpulse_b pulse_b 0 {vdd}"]
    body += blocks.kick(blocks.RATIOS[output]["n"] % 2)
    return body


def kick_schedule(period):
    """Kick centres and charges for a ring of the given period: phases step by KICK_STEP of a
    cycle, 1.5 cycles over the kicks, and signs alternate."""
    if not period > 0:
        raise MeasureError(f"ring period {period:g} s")
    first = (SETTLE_CYCLES + REFERENCE_CYCLES) * period
    index = np.arange(KICKS)
    centres = first + index * (KICK_SPACING + KICK_STEP) * period
    charges = KICK_CHARGE * np.where(index % 2 == 0, 1.0, -1.0)
    return centres, charges


def kick_source(centres, charges, width):
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + width / 2:.9e} 0"]
    return f"ikick 0 ring_p pwl({' '.join(points)})"


def noise_sweep(summary=True):
    return f"dec {NOISE_DECADE_POINTS} {NOISE_START:g} {NOISE_STOP:g}" + (" 1" if summary else "")


def quiet_period(time, positive, negative):
    """Period of the ring's differential rising crossings over the quiet cycles before the kicks."""
    nominal = 1 / (CARRIER * 1e6)
    time, positive, negative = (np.asarray(values, float) for values in (time, positive, negative))
    if not time.shape == positive.shape == negative.shape:
        raise MeasureError("the ring's two sides and time differ in length")
    difference = positive - negative
    quiet = (time > SETTLE_CYCLES * nominal) & (time < (SETTLE_CYCLES + REFERENCE_CYCLES) * nominal)
    if time.size == 0 or time[-1] < (SETTLE_CYCLES + REFERENCE_CYCLES) * nominal * (1 - 1e-6):
        raise MeasureError("the quiet run ends before its reference cycles")
    return reference_train(time[quiet], difference[quiet])["rise"][1]


def period_run(header, netlist, setting, where):
    """The ring's period over the quiet cycles of the kicked run, from a run of those cycles alone.

    The kicks are scheduled in this period: a ring some tenths of a percent off the carrier,
    scheduled in the carrier's period, sweeps only part of the cycle with its kicks, and the
    fitted harmonics then swing without bound over the phases that no kick sampled.
    """
    where = Path(where)
    nominal = 1 / (CARRIER * 1e6)
    stop = (SETTLE_CYCLES + REFERENCE_CYCLES + 1) * nominal
    step = nominal / PERIOD_STEPS_PER_CYCLE
    body = ring_body(CARRIER, setting)
    body += [".option sparse", ".control", "save v(ring_p) v(ring_n)", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             "wrdata period.txt v(ring_p) v(ring_n)", ".endc"]
    ngspice.run(deck("ring free-running over the quiet cycles of the kicked run", header, netlist, body), where, "period")
    return read_period(where / "period.txt")


def read_period(path):
    time, signals = edges.load(path, ["p", "n"])
    return quiet_period(time, signals["p"], signals["n"])


def isf_run(header, netlist, setting, where, ring_period):
    """One transient of the free-running ring with charge kicks into ring_p after a quiet lead-in,
    then the bias line's noise at the ring's operating point. The kicks follow ring_period."""
    where = Path(where)
    period = 1 / (CARRIER * 1e6)
    centres, charges = kick_schedule(ring_period)
    width = KICK_WIDTH * period
    stop = centres[-1] + (KICK_SPACING + 1) * ring_period
    step = period / STEPS_PER_CYCLE
    body = ring_body(CARRIER, setting) + ["* charge kicks", kick_source(centres, charges, width)]
    saved = "v(ring_p) v(ring_n) v(xring.b_p) v(xring.b_n) v(nbias_ring)"
    body += [".option sparse", ".control", f"save {saved}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             f"wrdata isf.txt {saved}", "delete all", "destroy all", "set filetype=ascii",
             f"noise v(nbias_ring) vctrl {noise_sweep(False)}", "setplot previous", "write bias_line.raw", ".endc"]
    ngspice.run(deck("ring kicked for its impulse sensitivity function", header, netlist, body), where, "isf")
    time, signals = edges.load(where / "isf.txt", ["p", "n", "b_p", "b_n", "nbias"])
    names, values = read_raw(where / "bias_line.raw")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError(f"{where / 'bias_line.raw'}: no output spectrum")
    bias_line = values[:, names.index("frequency")], values[:, names.index("onoise_spectrum")] ** 2
    return (time, signals, centres, charges, width), bias_line


def read_isf(time, signals, centres, charges, width):
    """ISF of ring_p from the kicked run, the phase reference of its unkicked lead-in and the kicks' phases."""
    period = 1 / (CARRIER * 1e6)
    difference = signals["p"] - signals["n"]
    quiet = (time > SETTLE_CYCLES * period) & (time < centres[0] - width)
    reference = reference_train(time[quiet], difference[quiet])
    settled = time > SETTLE_CYCLES * period
    isf, phases = read_kicks(time[settled], difference[settled], reference, centres, charges,
                             width / 2 + READ_AFTER * period)
    return isf, reference, phases


def bias_points(time, signals, first, period, count=BIAS_POINTS):
    """Stage C's port voltages at count points over one unkicked cycle, from phase 0 at the
    differential rising crossing at first."""
    phases = np.arange(count) / count
    times = first + phases * period
    if times[-1] > time[-1] or times[0] < time[0]:
        raise MeasureError("the bias points fall outside the run")
    ports = {name: np.interp(times, time, signals[key])
             for name, key in (("inp", "b_p"), ("inn", "b_n"), ("outp", "p"), ("outn", "n"), ("nbias", "nbias"))}
    return phases, ports


def noise_body(setting, phases, ports):
    """One ring stage held at each bias point by sources on its ports: .noise into outp, into outn
    and into their sum, and the AC transfer from nbias."""
    body = list(SUPPLY)
    body += ["* stage held at its bias points", "xstage vdd 0 s_inp s_inn s_outp s_outn s_vctrl s_nbias ring_stage",
             f"vs_inp s_inp 0 {ports['inp'][0]:.6f}", f"vs_inn s_inn 0 {ports['inn'][0]:.6f}",
             f"vs_outp s_outp 0 {ports['outp'][0]:.6f}", f"vs_outn s_outn 0 {ports['outn'][0]:.6f}",
             f"vs_vctrl s_vctrl 0 {float(setting['vctrl']):.6f}", f"vs_nbias s_nbias 0 {ports['nbias'][0]:.6f} ac 1",
             "* output currents as voltages, one ohm", "hsense_p sense_p 0 vs_outp 1", "hsense_n sense_n 0 vs_outn 1",
             "hsum_p sense_sum sum_mid vs_outp 1", "hsum_n sum_mid 0 vs_outn 1"]
    control = [".option sparse", ".control", "set filetype=ascii"]
    for index in range(len(phases)):
        for name in ("inp", "inn", "outp", "outn", "nbias"):
            control.append(f"alter vs_{name} dc = {ports[name][index]:.6f}")
        for side in ("p", "n", "sum"):
            control += [f"noise v(sense_{side}) vs_nbias {noise_sweep()}", "setplot previous",
                        f"write point{index:02d}_{side}.raw", "destroy all"]
        control += ["ac lin 1 1e4 1e4", "let transfer_p = real(i(vs_outp))", "let transfer_n = real(i(vs_outn))",
                    f'echo "transfer {index} $&transfer_p $&transfer_n"', "destroy all"]
    return body + control + [".endc"]


def stage_schematic():
    """The ring stage's subcircuit from circuits/ring.sp. An extracted ring is flat, so the stage
    held at its bias points is the drawn stage's schematic, without the drawing's wiring, which
    adds no noise of its own."""
    lines, inside = [], False
    for line in (Path(blocks.TOP).parent / "ring.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring_stage"]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise MeasureError("no subcircuit ring_stage in circuits/ring.sp")


def noise_run(header, netlist, setting, phases, ports, where):
    """Output densities (A^2/Hz) of every generator at every bias point, and the stage's transfer
    from nbias into outp and outn (A/V)."""
    where = Path(where)
    body = noise_body(setting, phases, ports)
    if ".subckt ring_stage" not in Path(netlist).read_text().lower():
        body = stage_schematic() + body
    log = ngspice.run(deck("ring stage noise at bias points over one cycle", header, netlist, body), where, "noise")
    found = {int(index): (float(plus), float(minus))
             for index, plus, minus in re.findall(r"(?m)^transfer (\d+) (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(range(len(phases))):
        raise MeasureError(f"the transfer from nbias is missing at some bias points; see {where / 'noise.log'}")
    transfer = np.array([found[index] for index in range(len(phases))])

    stage_names, frequency, sides = None, None, {}
    for side in ("p", "n", "sum"):
        tables = []
        for index in range(len(phases)):
            names, values = read_raw(where / f"point{index:02d}_{side}.raw")
            if stage_names is None:
                if "frequency" not in names:
                    raise MeasureError(f"{where}: the noise output has no frequency")
                stage_names, frequency = names, values[:, names.index("frequency")]
            if names != stage_names or values.shape[0] != frequency.size or \
                    not np.allclose(values[:, names.index("frequency")], frequency):
                raise MeasureError(f"point {index} ({side}) of the noise run has other vectors or frequencies")
            tables.append(values ** 2)
        sides[side] = np.array(tables)
    return frequency, stage_names, sides, transfer


# pulse generator, an estimate from its devices

def subcircuit_devices(text, cell):
    """MOS lines of one subcircuit: (nodes d g s b, width, length, drain area, multiplier)."""
    devices, inside = [], False
    for line in blocks.logical_lines(text):
        words = line.split("$")[0].split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword.startswith("x") and "fet" in line:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                devices.append((words[1:5], float(values["w"]), float(values["l"]), float(values.get("ad", 0)),
                                float(values.get("m", 1))))
            except (KeyError, ValueError):
                raise MeasureError(f"unreadable device line in {cell}: {line}") from None
    raise MeasureError(f"no subcircuit {cell} in the netlist")


def node_capacitance(devices, node, wires=0.0):
    """Gate and drain-junction capacitance on a node (F), from device areas in square microns."""
    total = wires
    for (drain, gate, source, _), width, length, area, multiplier in devices:
        if gate == node:
            total += GATE_CAPACITANCE * width * length * 1e-12 * multiplier
        total += JUNCTION_CAPACITANCE * area * 1e-12 * multiplier * ((drain == node) + (source == node))
    return total


def stage_jitter(capacitance, slope, temperature):
    """Rms time noise of one CMOS edge whose node of capacitance C crosses its threshold at slope."""
    if capacitance <= 0 or slope <= 0:
        raise MeasureError("a stage needs a positive capacitance and slope")
    return math.sqrt(NOISE_EXCESS * BOLTZMANN * (temperature + 273.15) / capacitance) / slope


def pulse_body(first, stop):
    """Bias and pulsegen on the reference through 50 ohm with 100 ps edges, loaded as in the top.

    pulsegen's bias input passes through a source, which the run steps to read the pulse centre's
    sensitivity to nbias_inj and which serves as the input of the bias line's .noise.
    """
    lines = blocks.blocks(["bias", "pulsegen"])
    instance = [index for index, line in enumerate(lines)
                if line.split()[0].lower().startswith("x") and line.split()[-1] == "pulsegen"]
    if len(instance) != 1:
        raise MeasureError("no single pulsegen instance in the top")
    words = lines[instance[0]].split()
    biased = "nbias_inj" in words
    lines[instance[0]] = " ".join("nbias_pulse" if word == "nbias_inj" else word for word in words)
    saves = " ".join("v(pulse)" if node == "pulse" else f"v(xpulsegen.{node})" for node in PULSE_WEIGHTS)
    body = SUPPLY + ["ven en 0 {vdd}"] + lines + blocks.reference(first)
    body += ["vshift nbias_pulse nbias_inj dc 0 ac 1"] if biased else []
    body += [".option sparse", ".control", f"save {saves}", f"tran 2e-12 {stop:g} 0 2e-12", f"wrdata pulse.txt {saves}"]
    if biased:
        body += [f"alter vshift dc = {BIAS_SHIFT}", f"tran 2e-12 {stop:g} 0 2e-12", "wrdata shifted.txt v(pulse)",
                 "alter vshift dc = 0", "delete all", "destroy all", "set filetype=ascii",
                 f"noise v(nbias_inj) vshift {noise_sweep(False)}", "setplot previous", "write pulse_bias.raw"]
    return body + [".endc"], biased


def pulse_run(header, netlist, where):
    """pulsegen's edges after one rising reference edge, and when it has a bias input, the pulse
    centre's sensitivity to it (s/V) and the input's noise (frequency, V^2/Hz)."""
    where = Path(where)
    first = 2e-9
    body, biased = pulse_body(first, first + 3e-9)
    ngspice.run(deck("pulse generator edges", header, netlist, body), where, "pulse")
    time, signals = edges.load(where / "pulse.txt", list(PULSE_WEIGHTS))
    if not biased:
        return time, signals, first, 0.0, None
    shifted_time, shifted = edges.load(where / "shifted.txt", ["pulse"])
    level = (signals["pulse"].max() + signals["pulse"].min()) / 2
    centre = edges.pulse_centres(time, signals["pulse"], level)[0][0]
    moved = edges.pulse_centres(shifted_time, shifted["pulse"], level)[0][0]
    names, values = read_raw(where / "pulse_bias.raw")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError(f"{where / 'pulse_bias.raw'}: no output spectrum")
    bias_line = values[:, names.index("frequency")], values[:, names.index("onoise_spectrum")] ** 2
    return time, signals, first, (moved - centre) / BIAS_SHIFT, bias_line


def pulse_jitter(header, netlist, temperature, where):
    """Rms jitter of a pulse centre from each node's kT/C edge noise, weighted in variance by how
    much of it moves the centre, and the centre's sensitivity to nbias_inj with that line's noise.

    The input pairs count a quarter a node, because their two sides switch as one difference at
    twice the slope. Each pulse is timed by one line, b on the rising edge and a on the falling
    edge, so line b stands for both. Taps 1 to 3 come before the pulse's first edge and move both
    of its edges, the whole centre. Taps 4 to 6 time only the second edge, so they move the centre
    by half (a quarter in variance). The gate and the buffers switch once for each edge, a half in
    variance.
    """
    time, signals, first, sensitivity, bias_line = pulse_run(header, netlist, where)
    devices = subcircuit_devices(Path(netlist).read_text(), "pulsegen")
    loads = 0.0
    for line in blocks.blocks(["pulsegen"]):
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("c") and len(words) >= 4 and words[1] == "pulse":
            loads += parse_capacitance(words[3])
    variance, rows = 0.0, []
    for node, weight in PULSE_WEIGHTS.items():
        wave = signals[node]
        level = (wave.min() + wave.max()) / 2
        after = time > first
        crossings = np.concatenate([edges.crossings(time[after], wave[after], level, direction)
                                    for direction in ("rise", "fall")])
        if crossings.size == 0:
            raise MeasureError(f"pulsegen node {node} does not switch after the reference edge")
        crossing = crossings.min()
        slope = abs(np.interp(crossing, time[1:], np.diff(wave) / np.diff(time)))
        capacitance = node_capacitance(devices, node, loads if node == "pulse" else 0.0)
        sigma = stage_jitter(capacitance, slope, temperature)
        variance += weight * sigma ** 2
        rows.append((node, capacitance, slope, sigma, weight))
    return math.sqrt(variance), rows, sensitivity, bias_line


def parse_capacitance(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"unreadable capacitance {text}")
    return float(match.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)]


# budget

def check_settings(settings):
    """The ratios' settings by output in MHz, and the filter values; any gap is an error."""
    if not isinstance(settings, dict) or "ratios" not in settings or "filter" not in settings:
        raise MeasureError("settings need 'ratios' and 'filter'")
    ratios = {}
    for key, values in settings["ratios"].items():
        try:
            output = int(key)
        except (TypeError, ValueError):
            raise MeasureError(f"ratio {key!r} is not an output in MHz") from None
        missing = [name for name in SETTINGS_KEYS if name not in values]
        if missing:
            raise MeasureError(f"{output} MHz: settings missing {', '.join(missing)}")
        try:
            ratios[output] = {name: float(values[name]) for name in SETTINGS_KEYS}
        except (TypeError, ValueError):
            raise MeasureError(f"{output} MHz: a setting is not a number") from None
        numbers = ratios[output]
        if not all(math.isfinite(value) for value in numbers.values()):
            raise MeasureError(f"{output} MHz: a setting is not finite")
        if numbers["lock_range"] <= 0 or numbers["bandwidth"] <= 0 or numbers["kv"] == 0:
            raise MeasureError(f"{output} MHz: lock range and bandwidth must be positive and kv nonzero")
        if numbers["band"] != int(numbers["band"]) or numbers["band"] < 0:
            raise MeasureError(f"{output} MHz: band {numbers['band']} is not a code")
    if sorted(ratios) != sorted(RATIOS):
        raise MeasureError(f"settings cover {sorted(ratios)} MHz, expected {list(RATIOS)}")
    filter_density(np.array([1e6]), settings["filter"], 27.0)
    return ratios, settings["filter"]


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set: run the budget through signoff") from None


def ring_rates(names, sides, isf, phases):
    """Each device's white and flicker density of one stage's time-deviation rate (1/Hz)."""
    plus, minus = isf(phases), isf.shifted(0.5)(phases)
    devices = {}
    for name, device, flicker in generators(names):
        column = names.index(name)
        alpha, beta = signed_amplitudes(sides["p"][:, :, column], sides["n"][:, :, column], sides["sum"][:, :, column])
        entry = devices.setdefault(device, {"white": 0.0, "flicker": 0.0})
        kind = "flicker" if flicker else "white"
        entry[kind] = entry[kind] + effective(alpha, beta, plus, minus, flicker)
    return devices


def bias_rate(transfer, isf, phases, bias_density):
    """Rate density from the bias line's noise, which moves every stage's tail together."""
    weights = transfer[:, 0] * isf(phases) + transfer[:, 1] * isf.shifted(0.5)(phases)
    return (STAGES * np.mean(weights)) ** 2 * np.asarray(bias_density)


def shaped(frequency, ring, setting, filter_values, temperature_c, pulse_sigma, pulse_bias, carrier):
    """Locked time-deviation densities (s^2/Hz) by source at one ratio; pulse_bias is the pulse
    centre's density from nbias_inj."""
    injection = highpass(frequency, setting["lock_range"])
    tracking = highpass(frequency, setting["bandwidth"])
    return {"ring": ring * injection * tracking,
            "filter": filter_density(frequency, filter_values, temperature_c) *
            control_to_time(frequency, setting["kv"], carrier, setting["lock_range"]) * tracking,
            "pulse": pulse_density(pulse_sigma) * lowpass(frequency, setting["lock_range"]),
            "pulse_bias": pulse_bias * lowpass(frequency, setting["lock_range"])}


def off_carrier(period, setting):
    if abs(period * CARRIER * 1e6 - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the ring free-runs at {1e-6 / period:.1f} MHz at the {CARRIER} MHz setting "
                           f"(band {setting['band']:.0f}, Vctrl {setting['vctrl']:.3f} V)")


def budget(header, netlist, corner, settings, folder):
    """Random jitter at every ratio, free-running and locked, with tables of phase noise by source.

    settings: {"ratios": {600: {...}, 800: ..., 1000: ..., 1200: ...}, "filter": {...}}, where each
    ratio holds band, vctrl (V), lock_range (one-sided, Hz), bandwidth (tracking loop, Hz) and kv
    (Hz/V), and the filter c1, rz, r3 and c3 (F, ohm). Every figure returned is an estimate.

    The ring is simulated at the 1.2 GHz setting alone, and its time-deviation density stands for
    every ratio: the band bank changes only the ring's capacitance, which leaves the time shift per
    unit charge and the stage currents nearly as they are.
    """
    ratios, filter_values = check_settings(settings)
    temperature_c = temperature()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def progress(text):
        print(f"jitter budget at {corner}: {text}", file=sys.stderr, flush=True)

    progress(f"ring period over the quiet cycles, {CARRIER} MHz setting")
    ring_period = period_run(header, netlist, ratios[CARRIER], folder / "period")
    off_carrier(ring_period, ratios[CARRIER])
    progress(f"ring kicked {KICKS} times, {CARRIER} MHz setting")
    run, (bias_frequency, bias_line) = isf_run(header, netlist, ratios[CARRIER], folder / "isf", ring_period)
    time, signals, centres, charges, width = run
    isf, reference, kick_phases = read_isf(*run)
    first, period = reference["rise"]
    off_carrier(period, ratios[CARRIER])
    first += (math.floor((centres[0] - width - first) / period) - 1) * period
    phases, ports = bias_points(time, signals, first, period)

    progress(f"stage noise at {phases.size} bias points")
    frequency, names, sides, transfer = noise_run(header, netlist, ratios[CARRIER], phases, ports, folder / "noise")
    progress("pulse generator edges")
    pulse_sigma, pulse_rows, pulse_sensitivity, pulse_bias_line = pulse_jitter(header, netlist, temperature_c,
                                                                                 folder / "pulse")

    devices = ring_rates(names, sides, isf, phases)
    bias = bias_rate(transfer, isf, phases, loglog(bias_frequency, bias_line, frequency))
    omega = 2 * np.pi * frequency
    on_grid = lambda density: loglog(frequency, density / omega ** 2, ANALYSIS)
    white = on_grid(STAGES * sum(np.broadcast_to(entry["white"], frequency.shape) for entry in devices.values()))
    flicker = on_grid(STAGES * sum(np.broadcast_to(entry["flicker"], frequency.shape) for entry in devices.values()))
    bias_line_time = on_grid(bias)
    free = white + flicker + bias_line_time
    pulse_bias = np.zeros_like(ANALYSIS)
    if pulse_bias_line is not None:
        pulse_bias = pulse_sensitivity ** 2 * loglog(*pulse_bias_line, ANALYSIS)

    result = {"estimate": ESTIMATE, "corner": corner, "isf_rms": isf.rms, "isf_dc": isf.dc,
              "isf_residual": isf.residual, "isf_phase_gap": largest_gap(kick_phases), "period": period,
              "pulse_sigma": pulse_sigma,
              "pulse_sensitivity": pulse_sensitivity,
              "free_ps": {}, "locked_ps": {}, "sources_ps": {}}
    for output in RATIOS:
        parts = shaped(ANALYSIS, free, ratios[output], filter_values, temperature_c, pulse_sigma, pulse_bias,
                       output * 1e6)
        total = sum(parts.values())
        result["free_ps"][output] = jitter(ANALYSIS, free) * 1e12
        result["locked_ps"][output] = jitter(ANALYSIS, total) * 1e12
        result["sources_ps"][output] = {name: jitter(ANALYSIS, part) * 1e12 for name, part in parts.items()}
        if output == CARRIER:
            carrier_parts, carrier_total = parts, total
    result["jitter_ps"] = result["locked_ps"][CARRIER]
    at_1mhz = lambda density: float(phase_noise_dbc(loglog(ANALYSIS, density, 1e6), CARRIER * 1e6))
    result["free_1mhz_dbc"], result["locked_1mhz_dbc"] = at_1mhz(free), at_1mhz(carrier_total)

    columns = {"ring_white_free": white, "ring_flicker_free": flicker, "bias_line_free": bias_line_time,
               "free_total": free, "ring_locked": carrier_parts["ring"], "filter_locked": carrier_parts["filter"],
               "pulse_locked": carrier_parts["pulse"], "pulse_bias_locked": carrier_parts["pulse_bias"],
               "locked_total": carrier_total}
    write_phase_noise(folder / "phase_noise.txt", columns, corner)
    write_devices(folder / "ring_devices.txt", frequency, devices, corner)
    write_summary(folder / "jitter.txt", result, isf, pulse_rows)
    result["table"] = str(folder / "phase_noise.txt")
    return result


def write_phase_noise(path, columns, corner):
    names = list(columns)
    table = np.column_stack([ANALYSIS] + [phase_noise_dbc(columns[name], CARRIER * 1e6) for name in names])
    header = (f"phase noise by source at {CARRIER} MHz, dBc/Hz, corner {corner}, schematic; {ESTIMATE}\n"
              "frequency_hz " + " ".join(f"{name}_dbc" for name in names))
    np.savetxt(path, table, fmt="%.6e", header=header)


def write_devices(path, frequency, devices, corner):
    """Each device class's share of the free-running ring noise at 1 MHz, all three stages."""
    at = np.argmin(np.abs(np.log(frequency / 1e6)))
    rows = []
    for device, entry in sorted(devices.items()):
        white = float(np.broadcast_to(entry["white"], frequency.shape)[at]) * STAGES
        flicker = float(np.broadcast_to(entry["flicker"], frequency.shape)[at]) * STAGES
        rows.append(f"{device:<14} {white:.4e} {flicker:.4e}")
    lines = [f"# ring devices, density of the time-deviation rate (1/Hz) at {frequency[at]:.3g} Hz, three stages, "
             f"corner {corner}, schematic; {ESTIMATE}", "# device white flicker"] + rows
    Path(path).write_text("\n".join(lines) + "\n")


def write_summary(path, result, isf, pulse_rows):
    lines = [f"# random jitter 10 kHz to 50 MHz, corner {result['corner']}, schematic; {ESTIMATE}",
             f"isf_rms_ps_per_fc = {isf.rms * 1e-3:.4f}", f"isf_dc_ps_per_fc = {isf.dc * 1e-3:.4f}",
             f"isf_fit_residual_ps = {isf.residual * 1e12:.4f}", f"isf_phase_gap_cycles = {result['isf_phase_gap']:.4f}",
             f"ring_period_ps = {result['period'] * 1e12:.3f}",
             f"pulse_centre_jitter_ps = {result['pulse_sigma'] * 1e12:.4f}",
             f"pulse_centre_ps_per_v_nbias_inj = {result['pulse_sensitivity'] * 1e12:.3f}",
             f"phase_noise_free_1mhz_dbc = {result['free_1mhz_dbc']:.2f}",
             f"phase_noise_locked_1mhz_dbc = {result['locked_1mhz_dbc']:.2f}"]
    for output in RATIOS:
        parts = " ".join(f"{name} {value:.3f}" for name, value in result["sources_ps"][output].items())
        lines.append(f"{output} MHz: free-running {result['free_ps'][output]:.2f} ps, locked "
                     f"{result['locked_ps'][output]:.3f} ps ({parts})")
    lines += ["# pulse path: node capacitance_f slope_v_per_s sigma_s weight"]
    lines += [f"{node} {capacitance:.3e} {slope:.3e} {sigma:.3e} {weight}" for node, capacitance, slope, sigma, weight
              in pulse_rows]
    Path(path).write_text("\n".join(lines) + "\n")

