"""Lock steps shared by the transistor and model searches: a phase-continuous tone, one step of injection,
the phase between the paths and the bisection of a lock edge."""

import numpy as np

from . import timing
from .bench import BenchError, PinDriver

SETTLE = 0.3e-6
MEASURE = 0.4e-6
HALVINGS = 6
NEAR = 5e6
FAR = 30e6
LOCK_TOLERANCE = 0.1e6
HORIZON = 1e-3


class Tone:
    """Carrier whose frequency and level change at given instants with its phase continuous."""

    def __init__(self, session, gain):
        self.session = session
        self.gain = gain
        self.phase = [(0.0, 0.0)]
        self.frequency = 0.0
        self.amplitude = PinDriver(session, "amplitude", 0.0)

    def set(self, when, frequency, level):
        start_phase = self.phase[-1][1] + self.frequency * (when - self.phase[-1][0])
        self.phase = [(when, start_phase)]
        self.frequency = frequency
        corners = self.phase + [(HORIZON, start_phase + frequency * (HORIZON - when))]
        values = " ".join(f"{t:.9e} {p:.9e}" for t, p in corners)
        self.session.command(f"alter @vphase[pwl] = [ {values} ]")
        amplitude = level / self.gain(frequency)
        if not np.isfinite(amplitude):
            raise BenchError(f"no calibration at {frequency / 1e6:.2f} MHz")
        self.amplitude.set(when, amplitude)


def phase_lag(time, ring, copy, level, frequency, start):
    """Mean phase by which the ring side's rising edges follow the copy side's, in degrees within +-180."""
    ring_edges = timing.crossings(time, ring, level)
    copy_edges = timing.crossings(time, copy, level)
    ring_edges = ring_edges[ring_edges > start]
    copy_edges = copy_edges[copy_edges > start - 1 / frequency]
    if ring_edges.size < 5 or copy_edges.size < 5:
        raise BenchError("too few d2s edges to time the phase")
    angles = []
    for edge in ring_edges:
        before = copy_edges[copy_edges <= edge]
        if before.size:
            angles.append(2 * np.pi * frequency * (edge - before[-1]))
    mean = np.angle(np.mean(np.exp(1j * np.array(angles))))
    return float(np.degrees(mean))


def smaller_side(f0, lower_edge, upper_edge):
    """One-sided lock range: the smaller of the two sides about the free-running frequency."""
    return min(upper_edge - f0, f0 - lower_edge)


class Steps:
    """Lock steps on one circuit; signals(session) returns time, the ring clock, and the ring and copy sides."""

    def __init__(self, session, tone, signals, level, label="step"):
        self.session = session
        self.tone = tone
        self.signals = signals
        self.level = level
        self.label = label

    def step(self, frequency, level):
        """Inject for SETTLE plus MEASURE; returns whether the ring locked and, if it did, the phase lag."""
        begin = self.session.now()
        self.tone.set(begin, frequency, level)
        self.session.stop_at(begin + SETTLE + MEASURE)
        self.session.command("resume")
        time, ring, fb, ref = self.signals(self.session)
        edges = timing.crossings(time, ring, self.level)
        edges = edges[edges > begin + SETTLE]
        if edges.size < 6:
            raise BenchError(f"ring stopped at {frequency / 1e6:.2f} MHz")
        ring_frequency = (edges.size - 1) / (edges[-1] - edges[0])
        locked = abs(ring_frequency - frequency) < LOCK_TOLERANCE
        lag = None
        if locked:
            lag = phase_lag(time, fb, ref, self.level, frequency, begin + SETTLE)
        described = f"lag {lag:.1f} deg, locked" if locked else "not locked"
        print(f"{self.label}: {frequency / 1e6:.3f} MHz at {level * 1e3:g} mV, ring {ring_frequency / 1e6:.3f} MHz, "
              f"{described}", flush=True)
        return locked, lag

    def edge(self, f0, direction, level):
        """Bracket of the lock edge on one side of f0, as offsets (last locked, first unlocked)."""
        return bracket_edge(lambda offset: self.step(f0 + direction * offset, level)[0])


def bracket_edge(locks, halvings=HALVINGS):
    """Bisection of the lock edge between NEAR and FAR, or between 0 and NEAR where NEAR does not lock."""
    inside, outside = NEAR, FAR
    if not locks(inside):
        print(f"no lock {NEAR / 1e6:g} MHz from f0, so the edge is sought below it", flush=True)
        inside, outside = 0.0, NEAR
    for _ in range(halvings):
        middle = (inside + outside) / 2
        if locks(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside
