"""Injection lock: the lock decision on one run, and the search for a lock edge."""

import numpy as np

from edges import MeasureError


def cycles_at(crossings, times):
    """The oscillator's phase in cycles at each time, counted from its first rising crossing.

    Between crossings the phase is interpolated linearly; times outside the crossings fail.
    """
    crossings, times = np.asarray(crossings, float), np.asarray(times, float)
    if crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise MeasureError("the oscillator needs two or more rising crossings, in order")
    if times.size == 0 or times.min() < crossings[0] or times.max() > crossings[-1]:
        raise MeasureError("a pulse lies outside the oscillator's crossings")
    return np.interp(times, crossings, np.arange(crossings.size, dtype=float))


def phase_track(crossings, pulses, ratio):
    """The oscillator's phase at each pulse, less ratio cycles a pulse: constant while locked."""
    pulses = np.asarray(pulses, float)
    if pulses.size < 2:
        raise MeasureError("two or more pulses are needed")
    phase = cycles_at(crossings, pulses)
    return phase - ratio * np.arange(pulses.size)


def locked(crossings, pulses, ratio, settle, window, bound=0.5):
    """Whether the phase against the pulses stays within bound (cycles) over the window after settle.

    A cycle slip moves the phase by a whole cycle, so it always breaks a bound of half a cycle.
    Returns the decision and the phase's excursion (cycles) over the window.
    """
    pulses = np.asarray(pulses, float)
    chosen = (pulses >= settle) & (pulses <= settle + window)
    if chosen.sum() < 4:
        raise MeasureError(f"{chosen.sum()} pulses in the window, too few for a lock decision")
    if pulses.max() < settle + 0.9 * window:
        raise MeasureError("the run ends before the window does")
    track = phase_track(crossings, pulses[chosen], ratio)
    excursion = float(track.max() - track.min())
    return excursion < bound, excursion


def edge(trial, inside, outside, steps):
    """Bisection for the lock edge between offset inside, known to lock, and offset outside.

    trial(offset) runs one case and says whether it locked. Lock is taken to hold on one side of a
    single edge, so the outer end is tried only when every trial locked, and fails if it locks too.
    Returns the last offset that locked and the first that did not, after steps halvings.
    """
    unlocked_seen = False
    for _ in range(steps):
        middle = (inside + outside) / 2
        if trial(middle):
            inside = middle
        else:
            outside, unlocked_seen = middle, True
    if not unlocked_seen and trial(outside):
        raise MeasureError(f"still locked at {outside}, the outer end of the search")
    return inside, outside


def lock_range(up_edge, down_edge):
    """The two sides of the lock range as positive fractions, and the narrower of them.

    up_edge lies above the free-running frequency (positive offset), down_edge below it (negative).
    """
    if not (up_edge > 0 > down_edge):
        raise MeasureError(f"edges {up_edge} and {down_edge} do not lie either side of the free-running frequency")
    up, down = float(up_edge), float(-down_edge)
    return min(up, down), up, down


def largest_magnitude(values):
    """The largest magnitude among signed values, such as the centred offsets of several ratios."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.abs(values).max())
