import numpy as np
import pytest

from fumir.bench import BenchError
from fumir.power import average


def test_mean_of_a_square_current():
    time = np.linspace(0, 1e-6, 10001)
    current = np.where((time % 100e-9) < 25e-9, 400e-6, 100e-6)
    assert average(time, current, 0.0, 1e-6) == pytest.approx(175e-6, rel=1e-2)


def test_window_keeps_only_its_part():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 2e-3)
    assert average(time, current, 1.2e-6, 2e-6) == pytest.approx(2e-3)
    assert average(time, current, 0.0, 0.8e-6) == pytest.approx(1e-3)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(BenchError):
        average(time, np.ones_like(time), 2e-6, 3e-6)
