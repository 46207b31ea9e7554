import numpy as np
import pytest

from fumir import decide

VDD = 1.8
BIT = 200e-9
START = 1e-6
TAU = 14e-9
STEP_TIME = np.linspace(0, 1e-6, 4001)
# two equal sections in cascade, about as slow as the det_filter
STEP = 1 - (1 + STEP_TIME / TAU) * np.exp(-STEP_TIME / TAU)


def records(bits, lag_deg=30.0, offset=0.0, sample=0.5e-9):
    """Copy and ring at 60 MHz for a 1 with the ring lagging, 40 MHz for a 0 with it leading."""
    bits = np.asarray(bits)
    time = np.arange(0, START + len(bits) * BIT + 5e-9, sample)
    index = np.clip(((time - START) // BIT).astype(int), 0, len(bits) - 1)
    frequency = np.where(bits[index] == 1, 60e6, 40e6)
    phase = 2 * np.pi * np.cumsum(frequency) * sample
    lag = np.radians(np.where(bits[index] == 1, lag_deg, -lag_deg))
    copy = np.sin(phase) + offset
    ring = np.sin(phase - lag)
    return time, ring, copy


def run(bits, **options):
    time, ring, copy = records(bits, **options)
    return decide.decide(time, ring, copy, START, len(bits), STEP_TIME, STEP, VDD)


def test_known_phases_give_known_bits():
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0]
    decided, difference = run(bits)
    assert list(decided) == bits
    errors, margin = decide.errors_and_margin(decided, difference, bits)
    assert errors == 0
    assert margin > 0.5 * VDD * 30 / 360


def test_settled_signal_is_vdd_times_the_phase_share():
    # UP and DN each span lag / 360 of a period, so fp - fn settles at vdd times that
    _, difference = run([1] * 6, lag_deg=30.0)
    assert difference[-1] == pytest.approx(VDD * 30 / 360, rel=0.05)
    _, difference = run([0] * 6, lag_deg=45.0)
    assert difference[-1] == pytest.approx(-VDD * 45 / 360, rel=0.05)


def test_swapped_ring_and_copy_flip_every_bit():
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1]
    time, ring, copy = records(bits)
    decided, difference = decide.decide(time, copy, ring, START, len(bits), STEP_TIME, STEP, VDD)
    assert list(decided) == [1 - bit for bit in bits]
    errors, margin = decide.errors_and_margin(decided, difference, bits)
    assert errors == len(bits)
    assert margin < 0


def test_edge_pair_cancels_a_duty_offset():
    # an offset on the copy moves its rising and falling crossings in opposite directions
    _, clean = run([1] * 6, lag_deg=30.0)
    _, offset = run([1] * 6, lag_deg=30.0, offset=0.3)
    assert offset[-1] == pytest.approx(clean[-1], rel=0.05)


def test_rising_detector_pulses():
    up, dn = decide.phase_detector([10e-9, 30e-9], [20e-9, 40e-9], [12e-9, 32e-9], [22e-9, 42e-9])
    assert up.ravel() == pytest.approx([10e-9, 12e-9, 30e-9, 32e-9])
    assert dn.size == 0
    up, dn = decide.phase_detector([12e-9, 32e-9], [22e-9, 42e-9], [10e-9, 30e-9], [20e-9, 40e-9])
    assert up.size == 0
    assert dn.ravel() == pytest.approx([10e-9, 12e-9, 30e-9, 32e-9])


def test_falling_detector_takes_the_falling_edges():
    up_rise, dn_rise, up_fall, dn_fall = decide.edge_pair(
        np.array([0, 9, 11, 19, 21, 29, 31]) * 1e-9,
        np.array([-1, -1, 1, 1, -1, -1, 1.0]),
        np.array([-1, -1, -1, 1, 1, -1, -1.0]))
    # ref rises at 10 ns and falls at 20 ns, fb rises at 15 ns and falls at 25 ns
    assert up_rise.ravel() == pytest.approx([10e-9, 15e-9])
    assert up_fall.ravel() == pytest.approx([20e-9, 25e-9])
    assert dn_rise.size == 0 and dn_fall.size == 0


def test_both_low_clears_a_stale_edge():
    # fb's first rising edge comes while ref is silent and low; the clear drops DN once fb falls
    up, dn = decide.phase_detector([50e-9], [60e-9], [10e-9, 51e-9], [20e-9, 61e-9])
    assert dn.ravel() == pytest.approx([10e-9, 20e-9])
    assert up.ravel() == pytest.approx([50e-9, 51e-9])


def test_margin_takes_the_worst_in_either_order():
    assert decide.errors_and_margin([1, 1], [0.20, 0.05], [1, 1]) == (0, pytest.approx(0.05))
    assert decide.errors_and_margin([1, 1], [0.05, 0.20], [1, 1]) == (0, pytest.approx(0.05))
    assert decide.errors_and_margin([0, 1], [-0.05, 0.20], [1, 1]) == (1, pytest.approx(-0.05))
    assert decide.errors_and_margin([1, 0], [0.20, -0.05], [1, 1]) == (1, pytest.approx(-0.05))


def test_garbled_inputs_fail():
    bits = [1, 0, 1]
    time, ring, copy = records(bits)
    with pytest.raises(decide.DecideError):
        decide.decide(time, np.zeros_like(ring), copy, START, len(bits), STEP_TIME, STEP, VDD)
    with pytest.raises(decide.DecideError):
        decide.decide(time, ring, copy, START, len(bits) + 2, STEP_TIME, STEP, VDD)
    with pytest.raises(decide.DecideError):
        decide.decide(time, ring, copy, START, len(bits), STEP_TIME, 0.5 * STEP, VDD)
    with pytest.raises(decide.DecideError):
        decide.decide(time, ring, copy, START, len(bits), STEP_TIME[:100], STEP[:100], VDD)
    with pytest.raises(decide.DecideError):
        decide.errors_and_margin([1, 0], [0.1, -0.1], [1, 0, 1])
