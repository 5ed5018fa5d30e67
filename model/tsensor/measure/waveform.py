"""Edges, samples and windows of transient waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise WaveformError("time and value must be one-dimensional and equally long")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time must not fall")
    return t, v


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (direction +1) or falling (-1)."""
    if direction not in (1, -1):
        raise WaveformError("direction must be +1 or -1")
    t, v = _check(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    """Values of v at the given times, interpolated; times outside the record fail."""
    t, v = _check(t, v)
    times = np.atleast_1d(np.asarray(times, float))
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError("a sample time lies outside the record")
    return np.interp(times, t, v)


def window_min(t, v, starts, ends):
    """Lowest value of v inside each window [start, end]."""
    t, v = _check(t, v)
    starts = np.atleast_1d(np.asarray(starts, float))
    ends = np.atleast_1d(np.asarray(ends, float))
    if starts.shape != ends.shape or np.any(ends <= starts):
        raise WaveformError("each window must end after it starts")
    out = []
    for start, end in zip(starts, ends):
        inside = (t >= start) & (t <= end)
        edge = sample(t, v, [start, end])
        values = np.concatenate([v[inside], edge])
        out.append(values.min())
    return np.array(out)


def phases(t, clock, level):
    """Rising and falling times of a phase signal, paired as windows it is high."""
    rise = crossings(t, clock, level, 1)
    fall = crossings(t, clock, level, -1)
    if len(rise) == 0 or len(fall) == 0:
        raise WaveformError("the phase signal never switches")
    fall = fall[fall > rise[0]]
    count = min(len(rise), len(fall))
    return rise[:count], fall[:count]
