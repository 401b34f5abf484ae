"""Injection lock: the decision on one trial, the Adler prediction of the edges and their search."""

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


def pair_means(track):
    """Means of successive pairs of track values, since the rising- and falling-edge pulses land a
    few picoseconds apart; an odd last value is dropped."""
    track = np.asarray(track, float)
    pairs = track.size // 2
    return track[:2 * pairs].reshape(pairs, 2).mean(axis=1)


def verdict(crossings, pulses, ratio, settle, end, spread, least=3, bound=0.5):
    """Early decision of one trial from its phase track so far: 'locked', 'unlocked' or None.

    Pulses from settle on count. Unlocked as soon as the track's excursion reaches bound (cycles),
    as a slip does. Locked once the last least pair means agree within spread (cycles), a fixed
    point of the pulse map, which a slipping ring never reaches. A track with neither by end is
    unlocked, since a ring that lingers near the edge of its range without settling has no fixed
    point there.
    """
    pulses = np.asarray(pulses, float)
    crossings = np.asarray(crossings, float)
    if crossings.size < 2:
        raise MeasureError("the oscillator needs two or more rising crossings")
    chosen = pulses[(pulses >= settle) & (pulses <= crossings[-1])]
    if chosen.size < 2:
        return None
    track = phase_track(crossings, chosen, ratio)
    if track.max() - track.min() >= bound:
        return "unlocked"
    means = pair_means(track)
    if means.size >= least and np.ptp(means[-least:]) < spread:
        return "locked"
    if crossings[-1] >= end:
        return "unlocked"
    return None


def adler_edges(detunings, phases, centre):
    """Both lock edges predicted by Adler's law, sin(theta) = d / L, on each side by itself.

    detunings holds one positive and one negative detuning (fractions of the free-running
    frequency), phases the locked phases there and centre the phase at zero detuning (radians of
    the oscillator). The two phases must lie on opposite sides of the centre, within a quarter
    cycle. Returns the lower and the upper edge.
    """
    detunings, phases = np.asarray(detunings, float), np.asarray(phases, float)
    if detunings.shape != (2,) or phases.shape != (2,):
        raise MeasureError("one locked point on each side is needed")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(phases)) and np.isfinite(centre)):
        raise MeasureError("a locked point is not finite")
    if not detunings.min() < 0 < detunings.max():
        raise MeasureError(f"detunings {detunings} do not lie either side of zero")
    sines = np.sin(np.angle(np.exp(1j * (phases - centre))))
    if np.sign(sines[0]) == np.sign(sines[1]) or np.any(np.abs(sines) < 0.05):
        raise MeasureError(f"the locked phases do not move apart from the centre (sines {sines})")
    edges = detunings / np.abs(sines)
    return float(edges.min()), float(edges.max())


def confirm(trial, locked, predicted, resolution, farthest, extend=None):
    """Edge on one side, confirmed by trials: the largest offset that locked and the smallest that
    did not, within resolution of each other.

    locked is an offset already known to lock, predicted the expected edge (same sign). The first
    trials lie half a resolution either side of the prediction; where one of them fails the
    bracket is narrowed inwards from the failure, or widened outwards up to farthest (to
    extend(inside) where that lies a resolution or more beyond the last lock), by a resolution and
    then twice as much each time, and halved once both ends are known.
    """
    sign = np.sign(predicted)
    if sign == 0 or np.sign(locked) not in (0, sign) or abs(locked) >= abs(predicted):
        raise MeasureError(f"the known lock at {locked} does not lie inside the predicted edge {predicted}")
    inside, outside, step = locked, None, resolution
    for offset in (predicted - sign * resolution / 2, predicted + sign * resolution / 2):
        if abs(offset) <= abs(inside) or (outside is not None and abs(offset) >= abs(outside)):
            continue
        if trial(offset):
            inside = offset
        else:
            outside = offset
    narrowing = inside == locked
    while outside is None or abs(outside - inside) > resolution * (1 + 1e-9):
        if outside is None:
            offset = inside + sign * step
            step *= 2
            if extend is not None:
                guess = extend(inside)
                if np.isfinite(guess) and resolution <= sign * (guess - inside) and abs(guess) <= abs(farthest):
                    offset = guess
            if abs(offset) > abs(farthest):
                raise MeasureError(f"still locked at {inside}, beyond which the search stops")
        elif narrowing and abs(outside - inside) > 2 * step:
            offset = outside - sign * step
            step *= 2
        else:
            offset = (inside + outside) / 2
        if trial(offset):
            inside, narrowing = offset, False
        else:
            outside = offset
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
