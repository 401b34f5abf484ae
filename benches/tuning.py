"""Band coverage, overlap and step of a banked oscillator, from its frequencies at the two ends of Vctrl."""

import numpy as np

from edges import MeasureError


def load(path):
    """A band table: one row a band, in band order, as band, frequency at low Vctrl and at high Vctrl (Hz)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected band and two frequencies")
    if not np.array_equal(data[:, 0], np.arange(data.shape[0])):
        raise MeasureError(f"{path}: bands are not 0, 1, 2, ... in order")
    return check(data[:, 1], data[:, 2])


def check(low_vctrl, high_vctrl):
    """Both columns as arrays, once they are known to be usable frequencies."""
    low_vctrl, high_vctrl = np.asarray(low_vctrl, float), np.asarray(high_vctrl, float)
    if low_vctrl.ndim != 1 or low_vctrl.shape != high_vctrl.shape or low_vctrl.size < 2:
        raise MeasureError("the two columns need the same length, two bands or more")
    if not (np.all(np.isfinite(low_vctrl)) and np.all(np.isfinite(high_vctrl))):
        raise MeasureError("a frequency is not finite")
    if np.any(low_vctrl <= 0) or np.any(high_vctrl <= 0):
        raise MeasureError("a frequency is zero or negative (a band that did not oscillate)")
    return low_vctrl, high_vctrl


def ranges(low_vctrl, high_vctrl):
    """Lowest and highest frequency of each band, whichever end of Vctrl gives it."""
    low_vctrl, high_vctrl = check(low_vctrl, high_vctrl)
    return np.minimum(low_vctrl, high_vctrl), np.maximum(low_vctrl, high_vctrl)


def uncovered(low_vctrl, high_vctrl, targets):
    """Targets that no band's range contains."""
    bottom, top = ranges(low_vctrl, high_vctrl)
    return [target for target in targets if not np.any((bottom <= target) & (target <= top))]


def overlaps_pct(low_vctrl, high_vctrl):
    """For each pair of adjacent bands, their common range as a percentage of the smaller span (0 if disjoint)."""
    bottom, top = ranges(low_vctrl, high_vctrl)
    span = top - bottom
    if np.any(span <= 0):
        raise MeasureError("a band does not tune: its two ends have the same frequency")
    common = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    return 100 * np.maximum(common, 0) / np.minimum(span[:-1], span[1:])


def steps_pct(low_vctrl, high_vctrl):
    """Step between adjacent bands at the same Vctrl, as a percentage of the lower of the two frequencies.

    Rows are the two ends of Vctrl; a band that runs faster than the one before it counts by its size too.
    """
    low_vctrl, high_vctrl = check(low_vctrl, high_vctrl)
    rows = np.vstack([low_vctrl, high_vctrl])
    return 100 * np.abs(np.diff(rows, axis=1)) / np.minimum(rows[:, :-1], rows[:, 1:])


def unreached(frequencies, targets, tolerance):
    """Targets that no band comes within tolerance of (a fraction of the target), at one Vctrl."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasureError("no band frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a frequency is zero, negative or not finite")
    return [target for target in targets if not np.any(np.abs(frequencies - target) <= tolerance * target)]


def step_near(frequencies, target, window):
    """Largest step (percent of the lower frequency) between adjacent bands at one Vctrl where either
    band lies within window (a fraction) of target."""
    frequencies = np.asarray(frequencies, float)
    steps = steps_pct(frequencies, frequencies)[0]
    near = np.abs(frequencies - target) <= window * target
    chosen = near[:-1] | near[1:]
    if not np.any(chosen):
        raise MeasureError(f"no band within {100 * window:g} % of {target / 1e6:g} MHz")
    return float(steps[chosen].max())
