"""Edge times and periods from sampled waveforms."""

import numpy as np


class TimingError(RuntimeError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise TimingError("time and value must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TimingError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise TimingError("time must increase")
    below = value < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise ValueError("edge is 'rise' or 'fall'")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, periods=10, start=None, stop=None):
    """Mean frequency over the last `periods` whole periods between start and stop, from rising crossings."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < periods + 1:
        raise TimingError(f"{edges.size} rising crossings of {level:g} V, {periods + 1} needed")
    return periods / (edges[-1] - edges[-1 - periods])
