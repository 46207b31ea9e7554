"""Bit decisions read from the data pin, and the decision signal at the comparator."""

import numpy as np

BIT_TIME = 200e-9


class ScoreError(RuntimeError):
    pass


def sample(time, value, instants):
    """Waveform values at the given instants, interpolated; every instant must lie inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise ScoreError("empty or mismatched waveform")
    if not np.all(np.isfinite(value)):
        raise ScoreError("waveform holds a value that is not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ScoreError(f"sample at {instants.max():.4g} s outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, value)


def sample_instants(first_bit_start, count, bit_time=BIT_TIME):
    """Bit k is decided at the clock edge in its middle and sampled at its end, (k + 1) bit times after the start."""
    return first_bit_start + bit_time * (np.arange(count) + 1)


def decide(levels, vdd):
    """Logic levels from sampled voltages; a level between 20% and 80% of vdd is no decision."""
    levels = np.asarray(levels, dtype=float)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        raise ScoreError(f"{int(undecided.sum())} samples neither high nor low")
    return (levels >= 0.5 * vdd).astype(int)


def bit_errors(decided, sent):
    decided = np.asarray(decided, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if decided.shape != sent.shape:
        raise ScoreError(f"{decided.size} decisions for {sent.size} bits")
    return int(np.count_nonzero(decided != sent))


def decision_margin(difference, sent):
    """Worst decision signal: fp - fn at each decision, positive when it points to the bit sent."""
    difference = np.asarray(difference, dtype=float)
    sign = 2 * np.asarray(sent, dtype=int) - 1
    if difference.shape != sign.shape:
        raise ScoreError(f"{difference.size} decision signals for {sign.size} bits")
    return float(np.min(difference * sign))
