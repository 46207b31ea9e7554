"""Bench stimuli: continuous-phase FSK, bit clock and supply ripple."""

import numpy as np

from .scoring import BIT_TIME

TONES = {0: 40e6, 1: 60e6}
CLOCK_PERIOD = BIT_TIME
RIPPLE_PERIOD = 80e-9
RIPPLE_EDGE = 1e-9
RIPPLE_LEAD = 0.5e-9


def phase_points(bits, start, lead_in=None, bit_time=BIT_TIME, tones=TONES):
    """Carrier phase in cycles as (time, phase) corners; the phase is exactly linear within a bit.

    lead_in is the tone in Hz sent from time 0 until start, or None for silence there (phase held).
    """
    points = [(0.0, 0.0)]
    phase = 0.0
    if lead_in:
        phase = lead_in * start
    points.append((start, phase))
    time = start
    for bit in bits:
        time += bit_time
        phase += tones[bit] * bit_time
        points.append((time, phase))
    return points


def amplitude_points(bits, start, amplitudes, lead_in_amplitude=0.0, edge=1e-9, bit_time=BIT_TIME):
    """Source amplitude as (time, volts) corners, stepped at each bit edge within `edge`."""
    points = [(0.0, lead_in_amplitude)]
    level = lead_in_amplitude
    time = start
    for bit in bits:
        if amplitudes[bit] != level:
            points.append((time, level))
            points.append((time + edge, amplitudes[bit]))
            level = amplitudes[bit]
        time += bit_time
    points.append((time + edge, level))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.9e}" for t, v in points) + ")"


def clock_delay(first_bit_start, bit_time=BIT_TIME):
    """Delay of the first clk rising edge so that one rises in the middle of every bit."""
    return (first_bit_start + bit_time / 2) % bit_time


CLOCK_EDGE = 0.5e-9


def ripple_delay(first_bit_start, bit_time=BIT_TIME, lead=RIPPLE_LEAD):
    """Delay of the ripple's first rising edge, so that the middle of a ripple edge lies `lead` before
    the middle of every clk rising edge.

    clk rises every 200 ns, 2.5 ripple periods, so successive clk edges meet rising and falling ripple edges in turn.
    """
    clock_middle = clock_delay(first_bit_start, bit_time) + CLOCK_EDGE / 2
    return (clock_middle - lead - RIPPLE_EDGE / 2) % (RIPPLE_PERIOD / 2)


def ripple_edges(delay, stop):
    """Start times of every ripple edge up to stop."""
    return np.arange(delay, stop, RIPPLE_PERIOD / 2)
