"""Injection lock: the decision on one trial, the edge that a trial implies, and the search for both edges."""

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


def verdict(crossings, pulses, ratio, settle, end, spread, least=3, bound=0.5, growth=1.15, floor=0.25):
    """Early decision of one trial from its phase track so far: 'locked', 'unlocked' or None.

    Pulses from settle on count. Unlocked as soon as the track's excursion reaches bound (cycles),
    as a slip does. Locked once the last least pair means agree within spread (cycles), a fixed
    point of the pulse map, which a slipping ring never reaches. Unlocked too once the pull has
    passed its peak: every step between pair means so far runs the same way, and the last is
    more than growth times the smallest before it plus floor times spread. A ring that still
    drifts where the pull weakens goes on to slip. A track with neither by end is unlocked, since
    a ring that lingers near the edge of its range without settling has no fixed point there.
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
    steps = np.diff(means)
    if steps.size >= 3:
        steps = steps * np.sign(steps[0])
        if np.all(steps > 0) and steps[-1] > growth * steps[:-1].min() + floor * spread:
            return "unlocked"
    if crossings[-1] >= end:
        return "unlocked"
    return None


def edge_estimate(crossings, pulses, ratio, detuning):
    """The edge that a trial's phase track implies: the detuning (fraction of the free-running
    frequency) whose drift equals the strongest pull seen, averaged over two successive pulses.

    Each pulse's pull is the change of the track plus the free drift ratio * d / (1 + d) that it
    offsets. A track that crawls past the edge samples the largest pull closely; one that slips fast
    passes it in a few coarse steps and gives an edge too near the centre.
    """
    if not np.isfinite(detuning) or detuning == 0:
        raise MeasureError(f"detuning {detuning} has no side")
    track = phase_track(crossings, pulses, ratio)
    if track.size < 3:
        raise MeasureError("three or more pulses are needed for a pull")
    pulls = (track[2:] - track[:-2]) / 2 + ratio * detuning / (1 + detuning)
    pull = pulls.max() if detuning > 0 else pulls.min()
    if np.sign(pull) != np.sign(detuning):
        raise MeasureError(f"no pull towards the edge at {detuning:+.4f}")
    return float(pull / (ratio - pull))


def search(trial, guess, resolution, farthest):
    """One edge of the lock range by trials: the largest offset that locked and the smallest that
    did not, within resolution of each other.

    trial(offset) returns whether the trial locked and, when it did not, the edge that its track
    implies (edge_estimate) or None. The centred point, offset 0, counts as locked. The first trial
    is at guess. While every trial locks, the next lies one resolution further out, up to farthest.
    After a failure whose estimate lies between the bounds, the next trial is at the estimate, or a
    resolution inside the failure where that is nearer the centre, and a lock at the estimate is
    followed by a trial one resolution beyond it. Otherwise the bracket is halved.
    """
    sign = np.sign(guess)
    if sign == 0 or np.sign(farthest) != sign or abs(guess) > abs(farthest):
        raise MeasureError(f"first trial {guess} does not lie between the centre and {farthest}")
    inside, outside, offset, hinted = 0.0, None, guess, False
    while True:
        locked, estimate = trial(offset)
        if locked:
            inside = offset
        else:
            outside = offset
        if outside is not None and sign * (outside - inside) <= resolution * (1 + 1e-9):
            return inside, outside
        if outside is None:
            offset = inside + sign * resolution
            if abs(offset) > abs(farthest):
                raise MeasureError(f"still locked at {inside}, beyond which the search stops")
            continue
        usable = not locked and estimate is not None and np.isfinite(estimate)
        if usable and sign * (estimate - inside) > 0 and sign * (outside - estimate) > 0:
            offset = inside + sign * min(sign * (estimate - inside), sign * (outside - inside) - resolution)
            hinted = True
        elif locked and hinted:
            offset, hinted = inside + sign * resolution, False
        else:
            offset, hinted = (inside + outside) / 2, False


def start_edge(crossings, after, delay, centred, earliest, count):
    """Reference edge whose pulse centre lands on the centred point of the free-running ring.

    The last count crossings before after give the ring's phase and period; delay is the pulse
    centre's lag behind the edge and centred the crossing's offset from the pulse centre at the
    centred point. Returns the first such edge no earlier than earliest.
    """
    crossings = np.asarray(crossings, float)
    crossings = crossings[crossings < after][-count:]
    if crossings.size < 3 or count < 3:
        raise MeasureError(f"{crossings.size} free-running crossings before {after:g} s, too few")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("the free-running crossings are not in order")
    period, origin = np.polyfit(np.arange(crossings.size), crossings, 1)
    index = np.ceil((earliest + delay + centred - origin) / period)
    return float(origin + index * period - centred - delay)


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
