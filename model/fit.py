"""Block simulations at the corner, and the fit of the real-number model's parameters to them."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks
import edges
import loopmeas
import ngspice
from edges import MeasureError

OUTPUTS = (600, 800, 1000, 1200)
INJECTION_OUTPUTS = (1200, 600)
BANK_CODES = (0, 32, 63)
TUNING_OFFSETS = (-0.3, 0.3)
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

# injection runs: each segment (strength, detuning, length) puts the pulses' harmonic that fraction
# above the free-running ring. Adler's map is fitted to every pair of successive pulses of a segment
# that follows one of the same strength, so the segments need not settle. Strength 7 is measured at
# 600 MHz, where a pulse leaves more of the error to read, and is detuned by 3 % for the same reason
INJECTION_STEPS_PER_CYCLE = 16
FIRST_EDGE = 4e-9
PLANS = {1200: [(4, -0.01, 15e-9), (4, 0.01, 15e-9), (4, -0.01, 15e-9)],
         600: [(7, 0.03, 10e-9), (7, -0.03, 15e-9), (7, 0.03, 15e-9), (4, -0.01, 20e-9), (4, 0.01, 25e-9),
               (4, -0.01, 25e-9)]}

FILTER_FREQUENCIES = np.logspace(4, 9, 26)

PARAMETER_NAMES = ("vdd", "vmid", "reference_hz", "tuning_linear",
                   "tuning_square", "tuning_cubic", "tuning_low", "tuning_high", "pushing", "filter_to_supply",
                   "lock_fraction_n3", "lock_fraction_n4", "lock_fraction_n5", "lock_fraction_n6",
                   "lock_strength7", "detector_sign", "detector_current0", "detector_current1", "detector_current2",
                   "detector_current3", "c1", "rz", "r3", "c3")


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


def map_residuals(tracks, pull, centre):
    """Offsets (cycles) less those that Adler's map predicts from the pulse before, over tracks of
    (drift in cycles a pulse, offsets)."""
    found = []
    for drift, offsets in tracks:
        offsets = np.asarray(offsets, float)
        predicted = centre + after_pulse(offsets[:-1] - centre + drift, pull)
        found.append((offsets[1:] - predicted + 0.5) % 1.0 - 0.5)
    return np.concatenate(found)


def fit_map(tracks, iterations=60):
    """Pull a pulse and centred offset that fit Adler's map to tracks of (drift in cycles a pulse,
    offsets in cycles), by Gauss-Newton.

    Every pair of successive pulses counts, so the tracks need not reach their steady offsets. The
    ring's own frequency error cannot be told from the centre, so the centre includes it.
    """
    tracks = [(float(drift), np.asarray(offsets, float)) for drift, offsets in tracks]
    if sum(offsets.size - 1 for _, offsets in tracks) < 4 or {np.sign(drift) for drift, _ in tracks} != {-1, 1}:
        raise MeasureError("the pull needs four or more pairs of pulses, with the detuning on both sides")
    if any(np.any(~np.isfinite(offsets)) for _, offsets in tracks):
        raise MeasureError("an injection offset is not a number")
    before = np.concatenate([offsets[:-1] + drift for drift, offsets in tracks])
    after = np.concatenate([offsets[1:] for _, offsets in tracks])
    slope = np.polyfit(before, after, 1)[0]
    values = np.array([-math.log(min(max(slope, 0.05), 0.95)), float(np.mean(after))])
    damping = 1e-3
    cost = float(np.sum(map_residuals(tracks, *values) ** 2))
    for _ in range(iterations):
        residual = map_residuals(tracks, *values)
        jacobian = np.column_stack([(map_residuals(tracks, *(values + step)) - residual) / 1e-7
                                    for step in np.eye(2) * 1e-7])
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = values + change
        trial_cost = float(np.sum(map_residuals(tracks, *trial) ** 2)) if trial[0] > 0 else float("inf")
        if trial_cost < cost:
            values, cost, damping = trial, trial_cost, max(damping / 10, 1e-9)
        else:
            damping *= 10
    rms = math.sqrt(cost / after.size)
    if not (values[0] > 0 and math.isfinite(values[0])) or rms > 0.02:
        raise MeasureError(f"the offsets do not follow Adler's map: pull {values[0]:.3g}, residual {rms:.4f} cycles")
    return dict(pull=float(values[0]), centre=float(values[1]), residual=rms)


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

    def __init__(self, folder):
        self.folder, self.count = Path(folder), 0
        supply = blocks.vdd()
        body = [f"vip vdd 0 pwl(0 {supply} 1 {supply})"]
        body += blocks.blocks(["bias", "ring", "outbuf"]) + blocks.tile_load()
        body += without_bands(blocks.controls(1200, 0)) + [f"vband{bit} band{bit} 0 dc 0" for bit in range(6)]
        body += blocks.kick(False) + ["vctrl vctrl 0 pwl(0 0.9 1 0.9)", "* injection idle", "vpulse pulse 0 0",
                                      "vpulse_b pulse_b 0 {vdd}", ".save v(ring_p) v(ring_n)"]
        self.session = ngspice.Session(blocks.deck("ring free-running at the model's settings", body), folder, "ring")

    def close(self):
        self.session.close()

    def run(self, band, segments):
        supply = blocks.vdd()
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
        name = f"run{self.count}"
        self.session.command(*[f"alter vband{bit} dc = {supply * ((band >> bit) & 1)}" for bit in range(6)],
                             f"alter @vctrl[pwl] = [ {pwl(lambda segment: segment[0] + segment[1])} ]",
                             f"alter @vip[pwl] = [ {pwl(lambda segment: supply + segment[1])} ]",
                             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name}.txt v(ring_p) v(ring_n)",
                             "destroy all")
        time, signals = edges.load(self.folder / f"{name}.txt", ["p", "n"])
        rises = edges.crossings(time, signals["p"] - signals["n"], 0.0, "rise")
        return segment_frequencies(rises, starts, stop)


def reference_pwl(segments, first_edge):
    """Reference through 50 ohm with 100 ps edges, at one frequency a segment, each given by its
    frequency and end time."""
    points, level, time, edges_at = ["0 0"], 0, first_edge, []
    for frequency, stop in segments:
        half = 0.5 / frequency
        # a quarter period of margin, because the sum of halves may round just short of stop
        while time < stop - half / 2:
            new = 1 - level
            points += [f"{time:.12g} {{vdd*{level}}}", f"{time + blocks.EDGE:.12g} {{vdd*{new}}}"]
            edges_at.append(time)
            level, time = new, time + half
    return [f"vref ref_source 0 pwl({' '.join(points)})", f"rref ref_source ref_in {blocks.SOURCE_OHMS}"], edges_at


def injection_run(output, band, vctrl, free, plan, folder):
    """Offsets of the injection point at every pulse, with pulsegen's pulses, through a plan of
    segments (strength, detuning, length). In each segment the pulses' harmonic lies that fraction
    above the free-running ring. Returns the offsets of each segment in cycles, read once each
    pulse has acted in full, the pulse width and the pulse centre's delay from its reference edge."""
    n = blocks.RATIOS[output]["n"]
    segments, strengths, time = [], [], FIRST_EDGE
    for strength, detuning, length in plan:
        frequency = free * (1 + detuning) / (2 * n)
        halves = max(1, round(length * 2 * frequency))
        strengths.append((time, strength))
        time += halves / (2 * frequency)
        segments.append((frequency, time))
    stop = time
    body = blocks.supply_source() + blocks.blocks(["bias", "pulsegen", "ring", "outbuf"]) + blocks.tile_load()
    body += [line for line in blocks.controls(output, band, 0) if not line.startswith("vstrength")]
    for bit in range(3):
        body.append(blocks.source(f"strength{bit}", [(max(start - 1e-9, 0), (code >> bit) & 1) for start, code in strengths]))
    source, reference_edges = reference_pwl(segments, FIRST_EDGE)
    body += blocks.kick(n % 2) + [f"vctrl vctrl 0 {vctrl:.6f}"] + source
    step = 1 / (free * INJECTION_STEPS_PER_CYCLE)
    body += [".control", f"tran {step:.4g} {stop:g} 0 {step:.4g}", "wrdata injection.txt v(ring_p) v(ring_n) v(pulse)",
             ".endc"]
    simulate(f"injection at {output} MHz", body, folder, "injection")
    time, signals = edges.load(Path(folder) / "injection.txt", ["p", "n", "pulse"])
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, widths = edges.pulse_centres(time, signals["pulse"], blocks.vdd() / 2)
    period = 1 / free
    keep = (centres > crossings[1]) & (centres + period < crossings[-2])
    centres, widths = centres[keep], widths[keep]
    offsets = offsets_after(crossings, centres, period)
    bounds = [(start, end) for start, (_, end) in zip([FIRST_EDGE] + [end for _, end in segments[:-1]], segments)]
    tracks = segment_offsets(centres, offsets / period, bounds)
    reference_edges = np.array(reference_edges) + blocks.EDGE / 2
    latest = reference_edges[np.searchsorted(reference_edges, centres) - 1]
    return dict(tracks=tracks, period=period, n=n, width=float(np.median(widths)),
                pulse_delay=float(np.median(centres - latest)))


def pulls(plan, run):
    """Adler's map fitted at each strength of a plan to the tracks of its segments. A segment that
    follows another strength, or pulls the ring in from free-running, is left out, because the
    ring's common mode moves for some pulses after either."""
    found = {}
    for strength in sorted({level for level, _, _ in plan}):
        tracks = [(detuning * run["n"], track) for index, ((level, detuning, _), track) in enumerate(zip(plan, run["tracks"]))
                  if index and level == strength and plan[index - 1][0] == strength]
        if {np.sign(drift) for drift, _ in tracks} == {-1, 1}:
            found[strength] = fit_map(tracks)
    return found


def harmonic_share(width, output):
    """The pulse train's harmonic at the output against the output, up to a constant: a rectangular
    pulse of that width every 5 ns gives sin(pi width f) / f."""
    frequency = output * 1e6
    return math.sin(math.pi * width * frequency) / frequency


def lock_fractions(measured, width):
    """Lock range at every output from those measured at two: the pulse train's harmonic law, with
    the rest of the dependence taken as a power of the frequency through the two measured points."""
    (low, low_value), (high, high_value) = sorted(measured.items())
    rest_low = low_value / harmonic_share(width, low)
    rest_high = high_value / harmonic_share(width, high)
    exponent = math.log(rest_high / rest_low) / math.log(high / low)
    return {output: harmonic_share(width, output) * rest_low * (output / low) ** exponent for output in OUTPUTS}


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


def measure(folder, log=print):
    """Every block simulation that the model needs at this corner, and the fitted parameters.

    Returns the parameters, the settings that the jitter budget takes (without bandwidths), and
    the measured figures by name.
    """
    folder = Path(folder)
    figures = {}

    vmid = operating_point(folder / "bias")
    log(f"vmid {vmid:.4f} V")

    # three bands at vmid, then the 1200 MHz band over Vctrl and supply and the other outputs' bands
    ring = Ring(folder / "ring")
    try:
        rough = lambda code: 2.0e9 / (1 + 0.06 * code)
        measured = {}
        for code in BANK_CODES:
            measured[code, vmid, 0.0] = ring.run(code, [(vmid, 0.0, rough(code), ROUGH)])[0]
        table = bank_table({code: measured[code, vmid, 0.0] for code in BANK_CODES})
        log("bands at vmid: " + ", ".join(f"{code} {value / 1e6:.1f} MHz" for code, value in table.items()))

        guess = {output: band_search(lambda code: bank_frequency(table, code), output * 1e6) for output in OUTPUTS}
        top = guess[1200]
        settings = [(vmid, 0.0), (vmid - NEAR_OFFSET, 0.0), (vmid + NEAR_OFFSET, 0.0)]
        settings += [(vmid + offset, 0.0) for offset in TUNING_OFFSETS] + [(vmid, SUPPLY_STEP)]
        # the supply step's setting runs longer, so that the bias has settled at the new supply
        margins = [1.4] * (len(settings) - 1) + [PUSHING_MARGIN]
        estimate = bank_frequency(table, top)
        found = ring.run(top, [setting + (estimate, margin) for setting, margin in zip(settings, margins)])
        measured.update({(top,) + setting: value for setting, value in zip(settings, found)})
        for output in (1000, 800, 600):
            code = guess[output]
            if (code, vmid, 0.0) not in measured:
                measured[code, vmid, 0.0] = ring.run(code, [(vmid, 0.0, bank_frequency(table, code), 1.25)])[0]
    finally:
        ring.close()

    table = bank_table({code: value for (code, voltage, supply), value in measured.items()
                        if voltage == vmid and supply == 0.0})
    bands = {output: band_search(lambda code: bank_frequency(table, code), output * 1e6) for output in OUTPUTS}
    voltages = [voltage for (code, voltage, supply) in measured if code == top and supply == 0.0]
    tuning = tuning_law(voltages, [measured[top, voltage, 0.0] / measured[top, vmid, 0.0] for voltage in voltages], vmid)
    pushing = (measured[top, vmid, SUPPLY_STEP] / measured[top, vmid, 0.0] - 1) / SUPPLY_STEP
    kv = (measured[top, vmid + NEAR_OFFSET, 0.0] - measured[top, vmid - NEAR_OFFSET, 0.0]) / (2 * NEAR_OFFSET)
    figures["kv_1200_mhz_per_v"] = kv / 1e6
    figures["pushing_pct_per_10mv"] = pushing * 1e-2 * 100
    log(f"band {top} at vmid {measured[top, vmid, 0.0] / 1e6:.2f} MHz, K_v {kv / 1e6:.1f} MHz/V; tuning law "
        f"{tuning[0]:.4f} /V, {tuning[1]:.4f} /V^2, {tuning[2]:.4f} /V^3 about vmid; pushing {pushing * 1e-2 * 100:.3f} % "
        "per 10 mV with Vctrl following the supply")
    for output in OUTPUTS:
        note = f"{table[bands[output]] / 1e6:.2f} MHz" if bands[output] in table else "interpolated"
        log(f"{output} MHz: band {bands[output]} ({note})")

    # injection at 1200 MHz, strength 4, and at 600 MHz, strength 4 and 7; 800 and 1000 MHz follow
    # the pulse train's harmonic
    fractions, widths = {}, []
    for output in INJECTION_OUTPUTS:
        code = top if output == 1200 else guess[output]
        plan = PLANS[output]
        run = injection_run(output, code, vmid, measured[code, vmid, 0.0], plan, folder / f"injection{output}")
        widths.append(run["width"])
        for strength, found in pulls(plan, run).items():
            fractions[output, strength] = lock_fraction(found["pull"], output)
            figures[f"lock_range_{output}_s{strength}_pct"] = 100 * fractions[output, strength]
            log(f"{output} MHz strength {strength}: pull {found['pull']:.3f} a pulse (recovery {math.exp(-found['pull']):.3f}), "
                f"lock range {100 * fractions[output, strength]:.3f} %, centred offset {found['centre'] * run['period'] * 1e12:.1f} ps, "
                f"residual {found['residual'] * run['period'] * 1e12:.1f} ps")
            if output == 600 and strength == NOMINAL_STRENGTH:
                figures["centred_600_ps"] = found["centre"] * run["period"] * 1e12
        log(f"{output} MHz: pulse width {run['width'] * 1e12:.1f} ps, pulse centre {run['pulse_delay'] * 1e12:.1f} ps "
            "after the reference edge")
        if output == 600:
            figures["pulse_delay_600_ps"] = run["pulse_delay"] * 1e12
    lock = lock_fractions({output: fractions[output, NOMINAL_STRENGTH] for output in INJECTION_OUTPUTS},
                          float(np.mean(widths)))

    currents, sign = static_detector(vmid, folder / "detector")
    log("detector current by code: " + ", ".join(f"{value * 1e6:.2f} uA" for value in currents)
        + ("" if sign > 0 else "; its sign is reversed: the xor high drives current into the filter"))

    frequency, impedance, transfer = filter_response(vmid, folder / "filter")
    values = filter_values(frequency, impedance, transfer)
    log(f"filter: C1 {values['c1'] * 1e12:.3f} pF, Rz {values['rz'] / 1e3:.3f} kohm, R3 {values['r3'] / 1e3:.2f} kohm, "
        f"C3 {values['c3'] * 1e12:.3f} pF (C3 with the ring's control input)")

    _, instances, _ = blocks.parse()
    parameters = dict(vdd=blocks.vdd(), vmid=vmid, reference_hz=blocks.REFERENCE, tuning_linear=tuning[0],
                      tuning_square=tuning[1], tuning_cubic=tuning[2], tuning_low=vmid + min(TUNING_OFFSETS),
                      tuning_high=vmid + max(TUNING_OFFSETS), pushing=pushing,
                      filter_to_supply=float("vdd" in instances["filter"].nodes),
                      lock_strength7=fractions[600, ACQUISITION_STRENGTH] / fractions[600, NOMINAL_STRENGTH], **values)
    for output in OUTPUTS:
        parameters[f"lock_fraction_n{blocks.RATIOS[output]['n']}"] = lock[output]
    for code, value in enumerate(currents):
        parameters[f"detector_current{code}"] = value
    parameters["detector_sign"] = sign
    for code, value in table.items():
        parameters[f"bank_hz_{code}"] = value

    settings = {"ratios": {}, "filter": dict(values)}
    for output in OUTPUTS:
        code = bands[output]
        vctrl = operating_vctrl(parameters, code, output * 1e6)
        slope = (tuning_ratio(tuning, vctrl + 1e-3, vmid) - tuning_ratio(tuning, vctrl - 1e-3, vmid)) / 2e-3
        settings["ratios"][output] = dict(band=code, vctrl=vctrl, lock_range=lock[output] * output * 1e6,
                                          kv=bank_frequency(table, code) * slope)
    return parameters, settings, figures
