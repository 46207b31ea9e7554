"""Settling and start-up times from sampled waveforms."""

import numpy as np

from . import timing


def settle_time(time, value, tolerance, final=None):
    """First time after which value stays within tolerance of its final value (the last sample by default)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise timing.TimingError("empty, mismatched or garbled waveform")
    final = value[-1] if final is None else final
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise timing.TimingError("waveform still outside its band at the end of the record")
    return float(time[last + 1])


def oscillation_start(time, value, level, spread=0.2, least=10):
    """Rising edge after which every period lies within `spread` of the final period, with `least` periods after it."""
    edges = timing.crossings(time, value, level)
    if edges.size < least + 1:
        raise timing.TimingError(f"{edges.size} rising edges, at least {least + 1} needed")
    periods = np.diff(edges)
    final = np.median(periods[-least:])
    off = np.nonzero(np.abs(periods - final) > spread * final)[0]
    start = 0 if off.size == 0 else off[-1] + 1
    if periods.size - start < least:
        raise timing.TimingError("oscillation not steady over the last periods")
    return float(edges[start])


def latest(times):
    """The name and time of the last to settle."""
    if not times:
        raise timing.TimingError("nothing to compare")
    name = max(times, key=times.get)
    return name, times[name]
