"""Edge times and frequencies from sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


def load(path, columns):
    """Columns of an ngspice wrdata file as arrays: time first, then one array per named signal.

    wrdata repeats the time column before every vector, so a file of k vectors has 2k columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, by linear interpolation; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is rise or fall, not {direction!r}")
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need the same length, two samples or more")
    above = signal > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, start=None):
    """Mean frequency over whole cycles between the first and last rising crossing after start."""
    edges = crossings(time, signal, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def track(time, signal):
    """A sampled signal as float arrays, checked: equal lengths, finite samples, rising time."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def whole_cycles(time, signal, level, start, cycles):
    """Times of the first crossing of level after start, rising or falling, and of the crossing
    that ends the given number of whole cycles from it in the same direction; None while the
    signal does not reach that far yet."""
    time, signal = track(time, signal)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"need a whole number of cycles, not {cycles}")
    found = np.sort(np.concatenate([crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")]))
    found = found[found > start]
    if found.size < 2 * cycles + 1:
        return None
    return float(found[0]), float(found[2 * cycles])


def pulse_centres(time, signal, level):
    """Mid-points of the pulses above level: each rise paired with the fall that follows it."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("no whole pulse")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    rises, falls = rises[:count], falls[:count]
    if count == 0 or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError("the pulses' edges do not alternate")
    return (rises + falls) / 2, falls - rises


def wrap(offset, period):
    """An offset folded into [-period/2, period/2)."""
    return (np.asarray(offset, float) + period / 2) % period - period / 2


def nearest_offsets(edges, marks, period):
    """For each mark, the offset of the nearest edge after folding into one period (edge minus mark)."""
    edges, marks = np.asarray(edges, float), np.asarray(marks, float)
    if edges.size == 0 or marks.size == 0:
        raise MeasureError("no edges or no marks")
    position = np.searchsorted(edges, marks)
    before = edges[np.clip(position - 1, 0, edges.size - 1)]
    after = edges[np.clip(position, 0, edges.size - 1)]
    nearest = np.where(np.abs(after - marks) < np.abs(before - marks), after, before)
    return wrap(nearest - marks, period)
