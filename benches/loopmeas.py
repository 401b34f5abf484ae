"""Closed-loop figures from the loop bench's waveforms: injection offsets, settling, lock, spur and power."""

import numpy as np

import edges
from edges import MeasureError


def finite(*arrays):
    values = [np.asarray(array, float) for array in arrays]
    for value in values:
        if not np.all(np.isfinite(value)):
            raise MeasureError("a value is not finite")
    return values


def stage_crossings(time, plus, minus):
    """Rising crossings of a differential stage (plus above minus)."""
    time, plus, minus = finite(time, plus, minus)
    return edges.crossings(time, plus - minus, 0.0, "rise")


def injection_offsets(crossings, centres, period):
    """For each pulse centre, the nearest ring crossing minus the centre, folded into one ring period."""
    crossings, centres = finite(crossings, centres)
    return edges.nearest_offsets(crossings, centres, period)


def centred(centres, offsets, period, after, spread, least=2):
    """Centred offset: the steady injection offset after a time, of a ring free-running at target.

    Rising- and falling-edge pulses land a few picoseconds apart, so offsets are taken in pairs.
    Fails when fewer than least pairs follow or the pair means spread by more than spread.
    """
    centres, offsets = finite(centres, offsets)
    late = offsets[centres > after]
    pairs = late.size // 2
    if pairs < least:
        raise MeasureError(f"{pairs} pulse pairs after {after:g} s in the centred run, expected {least}")
    folded = edges.wrap(late[:2 * pairs] - late[0], period).reshape(pairs, 2).mean(axis=1)
    if np.ptp(folded) > spread:
        raise MeasureError(f"the ring did not settle under injection: pair offsets spread {np.ptp(folded) * 1e12:.1f} ps")
    return float(edges.wrap(late[0] + folded.mean(), period))


def band_search(measure, target, bits=6):
    """Binary search over the band code for the band nearest target, as the logic does it.

    A higher code is slower. The search keeps the highest code still faster than target, then
    compares that band with the next one up. measure(code) returns the free-running frequency.
    Returns the chosen code and every frequency measured, by code.
    """
    measured = {}

    def frequency(code):
        if code not in measured:
            value = float(measure(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {code}: frequency {value}")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) > target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda candidate: abs(frequency(candidate) - target))
    return best, measured


def secant(measure, target, start, second, tolerance, steps=8):
    """Control voltage at which measure(voltage) equals target, within a relative tolerance."""
    points = []
    for voltage in (start, second):
        value = float(measure(voltage))
        if not np.isfinite(value):
            raise MeasureError(f"frequency {value} at {voltage} V")
        points.append((voltage, value))
    for _ in range(steps):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) <= tolerance * target:
            return v1, f1
        if f1 == f0:
            raise MeasureError(f"no change of frequency between {v0} and {v1} V")
        voltage = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        value = float(measure(voltage))
        if not np.isfinite(value):
            raise MeasureError(f"frequency {value} at {voltage} V")
        points.append((voltage, value))
    voltage, value = points[-1]
    if abs(value - target) <= tolerance * target:
        return voltage, value
    raise MeasureError(f"no voltage within {tolerance:g} of {target:g} Hz after {steps} steps")


def free_running(crossings, before, count=8):
    """Straight-line fit to the last count crossings before a time: first crossing time and period."""
    crossings = finite(crossings)[0]
    crossings = crossings[crossings < before][-count:]
    if crossings.size < 3:
        raise MeasureError(f"{crossings.size} free-running crossings before {before:g} s, too few")
    slope, intercept = np.polyfit(np.arange(crossings.size), crossings, 1)
    return intercept, slope


def start_offset(crossings, first_centre, centred, before, count=8):
    """Offset of the free-running ring from the centred point at the first pulse, before it pulls.

    The crossings before time before (the pulse's leading edge) are extended to its centre; the
    result is the predicted crossing minus the centre minus the centred offset, folded into one
    ring period.
    """
    origin, period = free_running(crossings, before, count)
    nearest = origin + period * np.round((first_centre - origin) / period)
    return float(edges.wrap(nearest - first_centre - centred, period)), period


def first_edge(crossings, after, centre_delay, centred, fraction, earliest):
    """Reference edge that puts the free-running ring fraction of a period from the centred point.

    fraction is signed: positive puts the ring's crossing late. Returns the edge time, no earlier
    than earliest, from the crossings before after.
    """
    origin, period = free_running(crossings, after)
    centre = earliest + centre_delay
    index = np.ceil((centre + centred + fraction * period - origin) / period)
    crossing = origin + index * period
    return float(crossing - centred - fraction * period - centre_delay)


def window(values, times, start, stop):
    times, values = finite(times, values)
    keep = (times >= start) & (times < stop)
    return times[keep], values[keep]


def settled(centres, offsets, centred, period, release, span, tolerance, least):
    """Settling test on the injection offsets at the end of the data.

    The last two spans after release must each hold at least least pulses, every offset must lie
    within a quarter ring period of the centred point, and the two mean offsets must agree within
    tolerance. Returns the verdict and the end of the later span.
    """
    centres, offsets = finite(centres, offsets)
    if centres.size == 0:
        return False, None
    end = centres[-1]
    if end - 2 * span < release:
        return False, end
    _, late = window(offsets, centres, end - span, end + period)
    _, early = window(offsets, centres, end - 2 * span, end - span)
    if late.size < least or early.size < least:
        return False, end
    early, late = edges.wrap(early - centred, period), edges.wrap(late - centred, period)
    if np.any(np.abs(np.concatenate([early, late])) >= period / 4):
        return False, end
    return bool(abs(late.mean() - early.mean()) < tolerance), end


def slips(centres, offsets, period, after):
    """Cycle slips after a time: jumps of the folded injection offset by more than half a ring period.

    A locked ring moves its offset by far less than a period from one pulse to the next, so each such
    jump is a lost or gained ring cycle.
    """
    centres, offsets = finite(centres, offsets)
    if centres.size != offsets.size:
        raise MeasureError("pulse centres and offsets differ in number")
    chosen = offsets[centres >= after]
    return int(np.count_nonzero(np.abs(np.diff(chosen)) > period / 2))


def final_window(centres, offsets, centred, period, start, span, least):
    """Static offset of the injection point and its steadiness over one window.

    Returns the mean offset from the centred point, the change of a straight-line fit across the
    window (drift), and the largest distance of any pulse from the centred point, each offset
    folded into one ring period around the centred point.
    """
    times, values = window(offsets, centres, start, start + span)
    if times.size < least:
        raise MeasureError(f"{times.size} pulses in the final window, expected at least {least}")
    error = edges.wrap(values - centred, period)
    slope = np.polyfit(times - times[0], error, 1)[0]
    return float(error.mean()), float(slope * span), float(np.max(np.abs(error)))


def spur_dbc(time, signal, start, periods, reference, carrier, sidebands, only=None):
    """Largest sideband of signal at carrier +- k reference, k = 1 to sidebands (or k = only),
    relative to the carrier.

    The window holds a whole number of reference periods from start, so every line falls on a bin.
    The signal is resampled on a uniform grid of 1 ps before the transform.
    """
    time, signal = finite(time, signal)
    span = periods / reference
    if time[0] > start or time[-1] < start + span:
        raise MeasureError(f"the data do not cover {start:g} to {start + span:g} s")
    count = int(round(span / 1e-12))
    grid = start + np.arange(count) * (span / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))
    ratio = carrier / reference
    if abs(ratio - round(ratio)) > 1e-9:
        raise MeasureError("the carrier is not a harmonic of the reference")
    centre = int(round(ratio)) * periods
    orders = range(1, sidebands + 1) if only is None else [only]
    lines = [centre + sign * k * periods for k in orders for sign in (-1, 1)]
    if min(lines) <= 0 or max(lines) >= spectrum.size:
        raise MeasureError("a sideband falls outside the spectrum")
    if spectrum[centre] <= 0:
        raise MeasureError("no carrier")
    return float(20 * np.log10(spectrum[lines].max() / spectrum[centre]))


def mean_power(time, current, start, stop, supply):
    """Supply power from the current drawn out of the supply, averaged over [start, stop]."""
    time, current = finite(time, current)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the data do not cover {start:g} to {stop:g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(supply * charge / (stop - start))


SMALLEST_ERROR = 0.1e-12


def fold(phase):
    """A phase in cycles folded into [-0.5, 0.5)."""
    phase = finite(phase)[0]
    return phase - np.floor(phase + 0.5)


def pull_fraction(errors, period, floor=2e-12):
    """Share of the error that one pulse removes, from successive offsets of a ring at its target.

    Adler's step e' = e - g T/(2 pi) sin(2 pi e / T) is fitted for g over the pairs whose first
    offset is above floor, or above a quarter of the largest where fewer than two are.
    """
    errors = finite(errors)[0]
    now, after = errors[:-1], errors[1:]
    keep = np.abs(now) > floor
    # a centring run that starts close to its centred point leaves only small errors, so the
    # floor drops to a quarter of the largest, above the offsets' own noise of about 0.1 ps
    if np.count_nonzero(keep) < 2 and now.size and np.max(np.abs(now)) > 4 * SMALLEST_ERROR:
        keep = np.abs(now) > np.max(np.abs(now)) / 4
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{np.count_nonzero(keep)} pulses with an error above {floor:g} s, too few to fit the pull")
    x = period / (2 * np.pi) * np.sin(2 * np.pi * now[keep] / period)
    y = now[keep] - after[keep]
    pull = float(np.sum(x * y) / np.sum(x * x))
    if not 0 < pull < 2:
        raise MeasureError(f"a pulse removes {pull:.3f} of the error, outside 0 to 2")
    return pull


def placed_pulses(marks, first, count, spacing, shift, lead):
    """Pulse centres that inject a ring at its own free-running frequency: every spacing-th crossing
    of its free run from index first, moved by shift, less lead (the ring then crosses lead after
    each pulse until it is pulled)."""
    marks = finite(marks)[0]
    last = first + spacing * (count - 1)
    if first < 0 or count < 1 or spacing < 1 or last >= marks.size:
        raise MeasureError(f"{marks.size} free-running crossings, pulse {count} needs crossing {last}")
    return marks[first + spacing * np.arange(count)] + shift - lead


def delay_from(found, marks):
    """Mean time from the latest mark before each found edge to that edge."""
    found, marks = finite(found, marks)
    marks = np.sort(marks)
    if found.size == 0 or marks.size == 0:
        raise MeasureError("no edges or no marks to time them from")
    before = np.searchsorted(marks, found) - 1
    if np.any(before < 0):
        raise MeasureError("an edge comes before the first mark")
    return float(np.mean(found - marks[before]))


def rise_time(time, signal, supply, after):
    """Mean 20 to 80 % time of the rising edges after a time."""
    time, signal = finite(time, signal)
    rises = edges.crossings(time, signal, supply / 2, "rise")
    rises = rises[rises > after]
    low = edges.crossings(time, signal, 0.2 * supply, "rise")
    high = edges.crossings(time, signal, 0.8 * supply, "rise")
    if rises.size == 0 or low.size == 0 or high.size == 0:
        raise MeasureError(f"no whole rising edge after {after:g} s")
    starts = low[np.clip(np.searchsorted(low, rises) - 1, 0, low.size - 1)]
    ends = high[np.minimum(np.searchsorted(high, rises), high.size - 1)]
    if np.any(starts > rises) or np.any(ends < rises):
        raise MeasureError("a rising edge does not pass 20 and 80 % of the supply")
    return float(np.mean(ends - starts))


def initial_solution(text):
    """Node voltages of the table that ngspice prints as a transient starts, by name; branch
    currents are left out."""
    _, found, table = text.partition("Initial Transient Solution")
    if not found:
        raise MeasureError("ngspice printed no initial transient solution")
    levels = {}
    for line in table.splitlines():
        words = line.split()
        if not words or set(line.strip()) <= {"-", " "}:
            if levels:
                break
            continue
        if words[0] == "Node" and words[-1] == "Voltage":
            continue
        if len(words) != 2:
            raise MeasureError(f"unreadable line in the initial transient solution: {line!r}")
        name, value = words
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unreadable level in the initial transient solution: {line!r}") from None
        if "#" not in name:
            levels[name] = number
    if not levels:
        raise MeasureError("the initial transient solution holds no node voltage")
    return levels


def divided_count(time, divided, slip, supply, start, stop, reference, tolerance):
    """Right count: div_out at the reference frequency within tolerance, and slip low, over [start, stop]."""
    time, divided, slip = finite(time, divided, slip)
    rises = edges.crossings(time, divided, supply / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    keep = (time >= start) & (time <= stop)
    if rises.size < 3 or not np.any(keep):
        raise MeasureError(f"{rises.size} div_out edges from {start:g} to {stop:g} s, too few to count")
    frequency = float((rises.size - 1) / (rises[-1] - rises[0]))
    high = bool(np.any(slip[keep] > supply / 2))
    return dict(frequency=frequency, slip=high, right=abs(frequency / reference - 1) < tolerance and not high)


def correction(centres, offsets, centred, period, first, frequency, periods, noise):
    """Sign of the loop's correction from the injection offsets of a run started near lock.

    The offsets (from the centred point) are averaged over each reference period in periods,
    counted from first. A loop of the right sign brings the offset to rest: its last change a
    period is under 0.8 of the largest one in the window, or none exceeds noise, or the changes
    of the window's second half do not all go one way. One of the wrong sign moves it away ever
    faster and in one direction, so that its last change is the largest.
    """
    centres, offsets = finite(centres, offsets)
    periods = list(periods)
    if len(periods) < 4:
        raise MeasureError(f"{len(periods)} periods, at least 4 are needed to judge the correction")
    means = []
    for index in periods:
        keep = (centres >= first + index / frequency) & (centres < first + (index + 1) / frequency)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"reference period {index} holds {np.count_nonzero(keep)} pulses")
        means.append(float(np.mean(edges.wrap(offsets[keep] - centred, period))))
    rates = np.diff(means)
    largest, last = float(np.max(np.abs(rates))), float(abs(rates[-1]))
    one_way = bool(np.all(np.sign(rates[len(rates) // 2:]) == np.sign(rates[-1])))
    right = largest <= noise or last < 0.8 * largest or not one_way
    return dict(largest=largest, last=last, one_way=one_way, means=means, right=bool(right))


def locked(settled, count, sign, worst, period):
    """Lock needs run 1 settled, and in run 2 the right count, the right sign and every pulse of the
    steady window within a quarter ring period of the centred point."""
    if worst is not None and not np.isfinite(worst):
        raise MeasureError("the worst offset is not finite")
    return bool(settled) and bool(count) and bool(sign) and worst is not None and worst < period / 4


def unless_unlocked(locked, value):
    """A figure of a locked run, or nan when the run did not lock."""
    if not locked:
        return float("nan")
    if value is None or not np.isfinite(value):
        raise MeasureError(f"a locked run has no figure ({value})")
    return float(value)
