import numpy as np
import pytest

from fumir import timing
from fumir.rx import duty_cycle


def pulses(high, period=20e-9, stop=1e-6, step=0.05e-9, edge=0.2e-9):
    """Trapezoid pulses high for `high` seconds between mid-level crossings, one each period."""
    time = np.arange(0, stop, step)
    phase = time % period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    return time, 1.8 * np.minimum(rise, fall)


def test_duty_of_known_pulses():
    time, value = pulses(6e-9)
    assert duty_cycle(time, value, 0.9, 100e-9, 900e-9) == pytest.approx(30.0, abs=0.1)


def test_inverted_pulses_read_the_complement():
    time, value = pulses(6e-9)
    assert duty_cycle(time, 1.8 - value, 0.9, 100e-9, 900e-9) == pytest.approx(70.0, abs=0.1)


def test_window_edges_are_interpolated():
    time = np.array([0.0, 10e-9, 20e-9])
    value = np.array([0.0, 1.8, 1.8])
    # the ramp crosses 0.9 V at 5 ns, so 5 to 20 ns of a 2.5 to 20 ns window is high
    assert duty_cycle(time, value, 0.9, 2.5e-9, 20e-9) == pytest.approx(100 * 15 / 17.5, rel=1e-9)


def test_stuck_signal_reads_zero_or_full():
    time = np.linspace(0, 1e-6, 101)
    assert duty_cycle(time, np.full(101, 1.8), 0.9, 0, 1e-6) == 100.0
    assert duty_cycle(time, np.zeros(101), 0.9, 0, 1e-6) == 0.0


def test_garbled_input_fails():
    time, value = pulses(6e-9)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(timing.TimingError):
        duty_cycle(time, broken, 0.9, 100e-9, 900e-9)
    with pytest.raises(timing.TimingError):
        duty_cycle(time, value[:-1], 0.9, 100e-9, 900e-9)
    with pytest.raises(timing.TimingError):
        duty_cycle(time[::-1], value, 0.9, 100e-9, 900e-9)
    with pytest.raises(timing.TimingError):
        duty_cycle(time, value, 0.9, 100e-9, 2e-6)
