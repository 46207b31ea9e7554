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


def clock_kick(time, clock, level, traces, start, stop, window=5e-9, lead=0.5e-9):
    """Largest excursion of any trace within `window` after a clock edge, rising or falling, against its
    value `lead` before that edge's crossing of level; edges from start to stop, at least one needed.

    The reference value is taken before the clock's own ramp begins, while the comparator is still at rest.
    """
    time = np.asarray(time, dtype=float)
    edges = np.sort(np.concatenate([crossings(time, clock, level, "rise"), crossings(time, clock, level, "fall")]))
    edges = edges[(edges - lead >= max(start, time[0])) & (edges + window <= min(stop, time[-1]))]
    if edges.size == 0:
        raise TimingError(f"no clock edge with its window inside {start:.4g} to {stop:.4g} s")
    worst = 0.0
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise TimingError("a trace is not a finite waveform on the time vector")
        for edge in edges:
            inside = (time > edge - lead) & (time <= edge + window)
            before = np.interp(edge - lead, time, trace)
            worst = max(worst, float(np.max(np.abs(trace[inside] - before), initial=0.0)),
                        abs(float(np.interp(edge + window, time, trace)) - before))
    return worst
