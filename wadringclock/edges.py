"""Edge times, periods and phase from sampled waveforms."""

import numpy as np


class EdgeError(ValueError):
    pass


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise EdgeError("time and voltage must be equal-length arrays of two or more samples")

    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start=None, stop=None):
    times = np.asarray(times)
    keep = np.ones(times.shape, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(edges):
    """Mean frequency from first to last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise EdgeError(f"need two or more edges for a frequency, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_between(edges, start, stop):
    """Edges in the half-open interval [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def phase_error(reference, feedback):
    """Feedback edge minus the nearest reference edge, for each reference edge.

    Positive means the feedback edge lags. Reference edges with no
    feedback edge within half a reference period are dropped.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise EdgeError("need two or more reference edges and one or more feedback edges")

    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else np.zeros(reference.size, dtype=int)
    candidates = np.stack([feedback[index - 1], feedback[index]]) if feedback.size > 1 else feedback[index][None, :]
    nearest = candidates[np.argmin(np.abs(candidates - reference), axis=0), np.arange(reference.size)]
    error = nearest - reference
    keep = np.abs(error) < half
    return reference[keep], error[keep]
