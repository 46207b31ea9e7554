"""Bit decisions from the ring and copy waveforms: the edge pair, the detector filter and a mid-bit decision."""

import numpy as np

from . import timing
from .scoring import BIT_TIME

# edges older than this count at their full height, so the step response must have settled by then
WINDOW = 600e-9
SETTLED = 1e-3


class DecideError(RuntimeError):
    pass


def phase_detector(ref_rise, ref_fall, fb_rise, fb_fall):
    """Phase-frequency detector on the rising edges of ref and fb, as the pfd cell with no reset delay.

    A ref edge sets UP, an fb edge sets DN, and both clear once both are set. Both also clear where ref
    and fb are both low, as the cell's clear pulse does. Returns UP and DN as arrays of (start, stop).
    """
    events = [(float(t), 0, True) for t in ref_rise] + [(float(t), 0, False) for t in ref_fall]
    events += [(float(t), 1, True) for t in fb_rise] + [(float(t), 1, False) for t in fb_fall]
    if not all(len(edges) for edges in (ref_rise, ref_fall, fb_rise, fb_fall)):
        raise DecideError("ref or fb has no rising or no falling edge")
    events.sort()

    # each input starts at the level that its first edge leaves
    level = [not (ref_rise[0] < ref_fall[0]), not (fb_rise[0] < fb_fall[0])]
    state = [False, False]
    began = [0.0, 0.0]
    pulses = ([], [])
    for time, side, rising in events:
        if level[side] == rising:
            raise DecideError(f"two {'rising' if rising else 'falling'} edges in a row at {time:.6e} s")
        level[side] = rising
        if rising and not state[side]:
            state[side] = True
            began[side] = time
        if (state[0] and state[1]) or not (level[0] or level[1]):
            for other in (0, 1):
                if state[other]:
                    state[other] = False
                    if time > began[other]:
                        pulses[other].append((began[other], time))
    return tuple(np.array(p, dtype=float).reshape(-1, 2) for p in pulses)


def edge_pair(time, ref, fb, level=0.0):
    """UP and DN pulses of the rising-edge detector and of the falling-edge one (inputs inverted)."""
    ref_rise = timing.crossings(time, ref, level, "rise")
    ref_fall = timing.crossings(time, ref, level, "fall")
    fb_rise = timing.crossings(time, fb, level, "rise")
    fb_fall = timing.crossings(time, fb, level, "fall")
    up_rise, dn_rise = phase_detector(ref_rise, ref_fall, fb_rise, fb_fall)
    up_fall, dn_fall = phase_detector(ref_fall, ref_rise, fb_fall, fb_rise)
    return up_rise, dn_rise, up_fall, dn_fall


def filtered(pulse_sets, step_time, step_response, instants, high):
    """Filter output at the given instants for pulses of `high` volts shared equally by each set's resistor.

    The filter is linear, so its output is the sum over every pulse edge of the edge's height times the
    step response since it. Edges older than WINDOW count at their full height.
    """
    step_time = np.asarray(step_time, dtype=float)
    step_response = np.asarray(step_response, dtype=float)
    if step_time.size < 2 or step_time.shape != step_response.shape or np.any(np.diff(step_time) <= 0):
        raise DecideError("the step response is empty or its time does not increase")
    if step_time[0] > 0 or step_time[-1] < WINDOW:
        raise DecideError(f"the step response must span 0 to {WINDOW:g} s")
    if abs(np.interp(WINDOW, step_time, step_response) - 1) > SETTLED:
        raise DecideError("the step response has not settled to 1 within the window")

    share = high / len(pulse_sets)
    times = np.concatenate([pulses[:, 0] for pulses in pulse_sets] + [pulses[:, 1] for pulses in pulse_sets])
    heights = np.concatenate([np.full(len(pulses), share) for pulses in pulse_sets]
                             + [np.full(len(pulses), -share) for pulses in pulse_sets])
    order = np.argsort(times, kind="stable")
    times = times[order]
    heights = heights[order]
    settled = np.concatenate(([0.0], np.cumsum(heights)))

    output = np.empty(len(instants))
    for index, instant in enumerate(instants):
        first = np.searchsorted(times, instant - WINDOW, side="right")
        last = np.searchsorted(times, instant, side="right")
        recent = np.interp(instant - times[first:last], step_time, step_response)
        output[index] = settled[first] + np.dot(heights[first:last], recent)
    return output


def decide(time, ring, copy, first_bit_start, count, step_time, step_response, vdd, bit_time=BIT_TIME):
    """Decided bits and the decision signal fp - fn at the middle of each bit.

    copy is the detector's ref and the ring its fb: a ring lagging the copy gives UP pulses, fp above fn
    and a 1.
    """
    time = np.asarray(time, dtype=float)
    middles = first_bit_start + bit_time * (np.arange(count) + 0.5)
    if middles[0] - WINDOW < time[0] or middles[-1] > time[-1]:
        raise DecideError(f"decisions from {middles[0]:.6e} to {middles[-1]:.6e} s need the record from "
                          f"{middles[0] - WINDOW:.6e} s, and it spans {time[0]:.6e} to {time[-1]:.6e} s")
    up_rise, dn_rise, up_fall, dn_fall = edge_pair(time, copy, ring)
    fp = filtered((up_rise, up_fall), step_time, step_response, middles, vdd)
    fn = filtered((dn_rise, dn_fall), step_time, step_response, middles, vdd)
    difference = fp - fn
    return (difference > 0).astype(int), difference


def errors_and_margin(decided, difference, sent):
    """Bit errors, and the least decision signal pointing to the bit sent (negative where a bit is wrong)."""
    decided = np.asarray(decided, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if decided.shape != sent.shape or np.shape(difference) != sent.shape:
        raise DecideError(f"{decided.size} decisions for {sent.size} bits")
    return int(np.count_nonzero(decided != sent)), float(np.min(np.asarray(difference) * (2 * sent - 1)))
