import numpy as np
import pytest

from fumir import settle, timing


def test_exponential_settles_at_its_known_time():
    time = np.linspace(0, 2e-6, 20001)
    value = 1.2 * (1 - np.exp(-time / 100e-9))
    # within 10 mV of 1.2 V after 100 ns x ln(120)
    assert settle.settle_time(time, value, 0.01, final=1.2) == pytest.approx(100e-9 * np.log(120), rel=1e-3)


def test_overshoot_counts_from_either_side():
    time = np.linspace(0, 1e-6, 10001)
    value = 1.0 - np.exp(-time / 50e-9) * np.cos(2 * np.pi * 20e6 * time)
    late = settle.settle_time(time, value, 0.01, final=1.0)
    assert late > 150e-9
    assert np.all(np.abs(value[time >= late] - 1.0) <= 0.01)


def test_never_settled_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(timing.TimingError):
        settle.settle_time(time, time * 1e6, 0.01, final=0.0)


def test_oscillation_start():
    time = np.arange(0, 3e-6, 0.1e-9)
    value = np.where(time > 1.2e-6, 0.9 + 0.9 * np.sin(2 * np.pi * 50e6 * (time - 1.2e-6)), 0.0)
    start = settle.oscillation_start(time, value, 0.9)
    # the step at 1.2 us is itself the first rising edge
    assert start == pytest.approx(1.2e-6, abs=0.2e-9)


def test_no_oscillation_fails():
    time = np.arange(0, 3e-6, 0.1e-9)
    with pytest.raises(timing.TimingError):
        settle.oscillation_start(time, np.zeros_like(time), 0.9)


def test_latest_in_either_order():
    assert settle.latest({"a": 1e-6, "b": 2e-6}) == ("b", 2e-6)
    assert settle.latest({"b": 2e-6, "a": 1e-6}) == ("b", 2e-6)
    with pytest.raises(timing.TimingError):
        settle.latest({})
