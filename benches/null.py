"""Averaged detector current and the null of the phase detector."""

import math

import numpy as np

from edges import MeasureError, crossings, track


def period_average(time, signal, period, stop, periods):
    """Mean of signal over the last whole periods before stop, by trapezoidal integration."""
    time, signal = track(time, signal)
    if period <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"need a positive period and a whole number of periods, not {period} and {periods}")
    start = stop - periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def input_skew(time, reference, divided, level, period, start, stop):
    """Mean lag of the divided crossings in the window after the reference crossings of the same direction, less a quarter period.

    Rising and falling crossings are averaged apart and then weighted equally, so a duty error of
    either input shows at half its size, as it does in the XOR's average. Pass true minus complement
    with level 0 to use the crossings of a pair. Zero means the two inputs are exactly in quadrature.
    """
    lags = []
    for direction in ("rise", "fall"):
        references = crossings(time, reference, level, direction)
        divideds = crossings(time, divided, level, direction)
        divideds = divideds[(divideds >= start) & (divideds <= stop)]
        if references.size == 0 or divideds.size == 0:
            raise MeasureError(f"no {direction} crossings on the detector inputs in the window")
        before = np.searchsorted(references, divideds) - 1
        if np.any(before < 0):
            raise MeasureError("a divided crossing comes before the first reference crossing")
        lag = divideds - references[before]
        if np.ptp(lag) > period / 4:
            raise MeasureError(f"the input lag wanders over {np.ptp(lag) * 1e12:.1f} ps")
        lags.append(np.mean(lag))
    return float(np.mean(lags) - period / 4)


def delay_after(time, signal, level, marks, start, stop):
    """Mean time from the latest mark to each crossing of level in the window, rising and falling weighted equally."""
    marks = np.sort(np.asarray(marks, float))
    delays = []
    for direction in ("rise", "fall"):
        found = crossings(time, signal, level, direction)
        found = found[(found >= start) & (found <= stop)]
        if found.size == 0:
            raise MeasureError(f"no {direction} crossing in the window")
        before = np.searchsorted(marks, found) - 1
        if np.any(before < 0):
            raise MeasureError("a crossing comes before the first mark")
        delays.append(np.mean(found - marks[before]))
    return float(np.mean(delays))


def null_offset(offset, current, slope):
    """Offset at which the average current is zero, from one point and the slope magnitude.

    The current falls as the offset grows (an early ring drives current out), so
    current = slope * (null - offset).
    """
    values = (offset, current, slope)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError(f"offset, current and slope must be finite numbers, not {values}")
    if slope <= 0:
        raise MeasureError(f"the slope magnitude must be positive, not {slope}")
    return offset + current / slope


def xor_slope(current_equal, current_unequal, reference_period):
    """Slope magnitude of the average current against offset for an XOR detector.

    current_equal flows with equal inputs and current_unequal with different inputs;
    their half difference is I_pd, and the average falls by 4 I_pd per reference period of offset.
    """
    values = (current_equal, current_unequal, reference_period)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError(f"currents and period must be finite numbers, not {values}")
    if not (current_equal > 0 > current_unequal):
        raise MeasureError(f"equal inputs must source current and unequal ones sink it, "
                           f"not {current_equal:.4g} and {current_unequal:.4g} A")
    if reference_period <= 0:
        raise MeasureError(f"the reference period must be positive, not {reference_period}")
    return 2 * (current_equal - current_unequal) / reference_period


def worst(values):
    """The name and value of the entry with the largest magnitude."""
    if not values:
        raise MeasureError("no values to compare")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def next_band(measured, target, codes, ratio=0.025):
    """Band code expected to run nearest target, from the frequencies measured so far by code.

    A band adds capacitance in proportion to its code, so 1/f is taken as linear in the code. With
    one band measured, ratio is the relative rise of 1/f per code step; with two or more, the two
    nearest target set the slope.
    """
    if not measured:
        raise MeasureError("no band measured")
    for code, value in measured.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"band {code}: frequency {value!r}")
    if target <= 0 or ratio <= 0 or codes < 2:
        raise MeasureError(f"need a positive target, ratio and code count, not {target}, {ratio}, {codes}")
    chosen = sorted(measured, key=lambda code: abs(measured[code] - target))[:2]
    first = chosen[0]
    if len(chosen) == 2:
        second = chosen[1]
        slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
        if slope <= 0:
            raise MeasureError(f"bands {first} and {second} are not slower with the code: "
                               f"{measured[first]:.4g} and {measured[second]:.4g} Hz")
    else:
        slope = ratio / (measured[first] * (1 + ratio * first))
    code = first + (1 / target - 1 / measured[first]) / slope
    return int(min(codes - 1, max(0, round(code))))


def crossing_match(crossings, reference, before):
    """Largest distance of each crossing before a time from the nearest crossing of a reference run."""
    crossings, reference = np.asarray(crossings, float), np.asarray(reference, float)
    crossings = crossings[crossings < before]
    if crossings.size == 0 or reference.size == 0:
        raise MeasureError(f"no crossings before {before:g} s to compare")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(reference))):
        raise MeasureError("a crossing is not finite")
    position = np.clip(np.searchsorted(reference, crossings), 1, max(reference.size - 1, 1))
    nearest = np.minimum(np.abs(reference[position - 1] - crossings), np.abs(reference[position] - crossings))
    return float(nearest.max())


def period_match(crossings, reference, cycles):
    """Relative difference of the mean period over the last cycles of a run from that of a
    reference run over the same cycles, counted from the start of both."""
    crossings, reference = np.asarray(crossings, float), np.asarray(reference, float)
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(reference))):
        raise MeasureError("a crossing is not finite")
    if cycles < 1 or crossings.size < cycles + 1 or reference.size < crossings.size:
        raise MeasureError(f"{crossings.size} crossings against {reference.size} in the reference, "
                           f"too few for {cycles} cycles")
    last = crossings.size - 1
    span = crossings[last] - crossings[last - cycles]
    return float(span / (reference[last] - reference[last - cycles]) - 1)


def edge_time(time, signal, low, high, start, stop):
    """Mean time from low to high of the rising edges and from high to low of the falling edges
    that begin in the window, rising and falling weighted equally."""
    if not low < high:
        raise MeasureError(f"the low level {low} must lie below the high level {high}")
    times = []
    for direction, first, last in (("rise", low, high), ("fall", high, low)):
        begins = crossings(time, signal, first, direction)
        ends = crossings(time, signal, last, direction)
        begins = begins[(begins >= start) & (begins <= stop)]
        if begins.size == 0:
            raise MeasureError(f"no {direction} edge in the window")
        after = np.searchsorted(ends, begins)
        if np.any(after >= ends.size):
            raise MeasureError(f"a {direction} edge does not finish in the run")
        times.append(np.mean(ends[after] - begins))
    return float(np.mean(times))


def triggered_delay(found, clocks, sources):
    """Mean time from the source edge that set off each found crossing, through the clock edge
    between them: the latest clock edge before the crossing, and the latest source edge before
    that clock edge."""
    found, clocks, sources = (np.sort(np.asarray(values, float)) for values in (found, clocks, sources))
    if found.size == 0 or clocks.size == 0 or sources.size == 0:
        raise MeasureError("no crossings, clock edges or source edges to time")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(clocks)) and np.all(np.isfinite(sources))):
        raise MeasureError("an edge time is not finite")
    clock = np.searchsorted(clocks, found) - 1
    if np.any(clock < 0):
        raise MeasureError("a crossing comes before the first clock edge")
    source = np.searchsorted(sources, clocks[clock]) - 1
    if np.any(source < 0):
        raise MeasureError("a clock edge comes before the first source edge")
    return float(np.mean(found - sources[source]))
