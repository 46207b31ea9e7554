import numpy as np
import pytest

from fumir import timing


def sine(frequency, stop=1e-6, step=0.3e-9, phase=0.3):
    time = np.arange(0, stop, step)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_sine():
    time, value = sine(47.3e6)
    assert timing.frequency(time, value, 0.9) == pytest.approx(47.3e6, rel=1e-4)


def test_rising_and_falling_edges_differ_by_half_a_period():
    time, value = sine(50e6)
    rise = timing.crossings(time, value, 0.9, "rise")
    fall = timing.crossings(time, value, 0.9, "fall")
    first_fall = fall[fall > rise[0]][0]
    assert first_fall - rise[0] == pytest.approx(10e-9, rel=1e-3)
    # a sine that starts on its mid level is not counted there; the next rising crossing is one period on
    time, value = sine(50e6, phase=0.0)
    assert timing.crossings(time, value, 0.9, "rise")[0] == pytest.approx(20e-9, abs=1e-12)


def test_window_keeps_the_last_periods():
    time = np.arange(0, 2e-6, 0.1e-9)
    frequency = np.where(time < 1e-6, 40e6, 60e6)
    phase = np.cumsum(frequency) * 0.1e-9
    value = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    assert timing.frequency(time, value, 0.9, start=1.1e-6) == pytest.approx(60e6, rel=1e-3)


def test_too_few_edges_fail():
    time, value = sine(5e6, stop=1e-6)
    with pytest.raises(timing.TimingError):
        timing.frequency(time, value, 0.9)


def test_garbled_input_fails():
    time, value = sine(50e6)
    value[10] = np.nan
    with pytest.raises(timing.TimingError):
        timing.crossings(time, value, 0.9)
    with pytest.raises(timing.TimingError):
        timing.crossings(time[::-1], value, 0.9)


def clocked(kick, settle=1e-9, stop=1e-6, step=0.05e-9):
    time = np.arange(0, stop, step)
    clock = np.where((time % 200e-9) >= 100e-9, 1.8, 0.0)
    value = 0.2 + 0.01 * np.sin(2 * np.pi * 3e6 * time)
    edges = np.arange(100e-9, stop, 100e-9)
    for edge in edges:
        after = time - edge
        value = value + np.where(after > 0, kick * np.exp(-np.clip(after, 0, None) / settle), 0.0)
    return time, clock, value


def test_clock_kick_finds_the_excursion_after_each_edge():
    time, clock, value = clocked(-0.3)
    kick = timing.clock_kick(time, clock, 0.9, [value, value + 0.1], 50e-9, 0.9e-6)
    assert kick == pytest.approx(0.3, abs=0.01)


def test_slow_motion_alone_gives_a_small_kick():
    time, clock, value = clocked(0.0)
    assert timing.clock_kick(time, clock, 0.9, [value], 50e-9, 0.9e-6) < 2e-3


def test_clock_kick_needs_an_edge_and_finite_traces():
    time, clock, value = clocked(0.1)
    with pytest.raises(timing.TimingError):
        timing.clock_kick(time, clock, 0.9, [value], 101e-9, 104e-9)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(timing.TimingError):
        timing.clock_kick(time, clock, 0.9, [broken], 50e-9, 0.9e-6)
