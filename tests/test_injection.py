import math
import pathlib

import numpy as np
import pytest

from fumir import bench, injection, model
from fumir.bench import BenchError

ROOT = pathlib.Path(__file__).parent.parent


class Parameters:
    def __init__(self, gain=50.0, transconductance=0.4e-3):
        self.preamp = {"gain": gain, "highpass": 1e3, "pole1": 1e12, "pole2": 1e13}
        self.injector = {"current": 9e-6, "transconductance": transconductance, "bandwidth": 1e12}


def sine(amplitude, frequency, offset=0.0, stop=0.4e-6, step=0.1e-9):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def test_least_peak_takes_the_smaller_sign():
    time, value = sine(0.2, 60e6, offset=0.01)
    assert injection.least_peak(time, value, 60e6, 0.1e-6, 0.3e-6) == pytest.approx(0.19, abs=1e-3)


def test_least_peak_finds_one_weak_period():
    time, value = sine(0.2, 40e6)
    weak = (time >= 0.2e-6) & (time < 0.225e-6)
    value[weak] *= 0.8
    assert injection.least_peak(time, value, 40e6, 0.1e-6, 0.3e-6) == pytest.approx(0.16, abs=1e-3)


def test_least_peak_refuses_a_window_off_the_record():
    time, value = sine(0.2, 60e6)
    with pytest.raises(BenchError):
        injection.least_peak(time, value, 60e6, 0.3e-6, 0.5e-6)
    with pytest.raises(BenchError):
        injection.least_peak(time, value, 60e6, 0.1e-6, 0.11e-6)


def test_least_peak_refuses_a_sparse_record():
    time, value = sine(0.2, 60e6, step=5e-9)
    with pytest.raises(BenchError):
        injection.least_peak(time, value, 60e6, 0.1e-6, 0.3e-6)


def test_half_range_is_the_largest_averaged_push():
    isf1, current = 1.6e13, 11e-6
    angle = (np.arange(1000) + 0.5) * 2 * np.pi / 1000
    pushes = [np.mean(-isf1 * np.sin(angle + offset) * current * np.cos(angle))
              for offset in np.linspace(-np.pi, np.pi, 721)]
    assert injection.adler_half_range(isf1, current) == pytest.approx(max(np.abs(pushes)) / (2 * np.pi), rel=1e-6)


def test_half_range_of_the_tt_block_runs():
    assert injection.adler_half_range(0.0165466e15, 11.2269e-6) / 1e6 == pytest.approx(14.78, abs=0.01)


def test_injected_current_limits_at_four_over_pi():
    drive, current = injection.injected_current(Parameters(transconductance=1.0), 50e6, 2e-3)
    assert drive == pytest.approx(0.1, rel=1e-3)
    assert current == pytest.approx(4 / math.pi * 9e-6, rel=1e-3)


def test_injected_current_is_linear_at_a_small_drive():
    parameters = Parameters(gain=0.1)
    drive, current = injection.injected_current(parameters, 50e6, 2e-3)
    assert current == pytest.approx(0.4e-3 * drive, rel=1e-3)
    expected = model.injector_fundamental(50e6, drive, 9e-6, 0.4e-3, 1e12)
    assert current == pytest.approx(float(np.squeeze(expected)))


def test_wire_estimates_come_from_the_receiver(tmp_path):
    receiver = tmp_path / "fumir_rx.spice"
    receiver.write_text(".subckt fumir_rx vdd vss inp\nxpre inp a vdd vss preamp\ncw1 a vss 10f\n"
                        "cw3 b vss\n+ 20f\n.ends fumir_rx\n")
    assert bench.wire_estimates(("b", "a"), receiver) == "cw3 b 0 20f\ncw1 a 0 10f"
    with pytest.raises(BenchError):
        bench.wire_estimates(("a", "c"), receiver)
