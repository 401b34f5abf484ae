"""Averaged detector current and the null of the phase detector."""

import math

import numpy as np

from edges import MeasureError, crossings, nearest_offsets, pulse_centres


def period_average(time, signal, period, stop, periods):
    """Mean of signal over the last whole periods before stop, by trapezoidal integration."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if period <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"need a positive period and a whole number of periods, not {period} and {periods}")
    start = stop - periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def crossing_offset(time, pulse, level, differential, ring_period, start, stop):
    """Mean time from each pulse centre in the window to the nearest rising zero crossing of differential.

    A positive offset means that the crossing comes after the pulse centre.
    """
    centres, _ = pulse_centres(time, pulse, level)
    centres = centres[(centres >= start) & (centres <= stop)]
    if centres.size == 0:
        raise MeasureError("no pulse centre in the window")
    rises = crossings(time, differential, 0.0, "rise")
    if rises.size < 2:
        raise MeasureError("the ring stand-in has no rising crossings")
    offsets = nearest_offsets(rises, centres, ring_period)
    if np.ptp(offsets) > ring_period / 4:
        raise MeasureError(f"offsets spread over {np.ptp(offsets) * 1e12:.1f} ps: the stand-in is not locked to the pulses")
    return float(np.mean(offsets))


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
