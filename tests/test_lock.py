import numpy as np
import pytest

from fumir import lock, locking


def squares(frequency, delay, stop=1e-6, step=0.05e-9):
    time = np.arange(0, stop, step)
    copy = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * frequency * time))
    ring = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * frequency * (time - delay)))
    return time, ring, copy


def test_ring_after_copy_is_a_positive_lag():
    time, ring, copy = squares(60e6, 40 / 360 / 60e6)
    assert locking.phase_lag(time, ring, copy, 0.9, 60e6, 0.1e-6) == pytest.approx(40, abs=0.5)


def test_ring_before_copy_is_a_negative_lag():
    time, ring, copy = squares(40e6, -35 / 360 / 40e6)
    assert locking.phase_lag(time, ring, copy, 0.9, 40e6, 0.1e-6) == pytest.approx(-35, abs=0.5)


def test_too_few_edges_fail():
    time, ring, copy = squares(60e6, 1e-9, stop=0.05e-6)
    with pytest.raises(locking.BenchError):
        locking.phase_lag(time, ring, copy, 0.9, 60e6, 0.0)


def test_smaller_side_in_either_order():
    assert locking.smaller_side(50e6, 35e6, 66e6) == pytest.approx(15e6)
    assert locking.smaller_side(50e6, 34e6, 65e6) == pytest.approx(15e6)


def test_bracket_holds_the_edge_within_half_a_megahertz():
    for edge in (13.7e6, 6.2e6, 29.9e6):
        inside, outside = locking.bracket_edge(lambda offset: offset <= edge)
        assert inside <= edge < outside
        assert outside - inside <= 0.5e6


def test_bracket_below_near():
    inside, outside = locking.bracket_edge(lambda offset: offset <= 2.3e6)
    assert inside <= 2.3e6 < outside
    assert outside - inside < 0.1e6


def test_offset_names_say_the_side():
    assert lock.offset_name(4e6) == "above_4mhz"
    assert lock.offset_name(-8e6) == "below_8mhz"


def test_curve_rows_put_each_circuit_in_its_columns():
    rows = lock.curve_rows(50e6, {2e-3: (35.6e6, 70.2e6)}, {2e-3: (35e6, 64e6), 0.5e-3: (44e6, 55e6)})
    assert rows[0][0] == "level_mv"
    assert rows[1] == ("0.5", "6.0000", "5.0000", "5.0000", "", "", "")
    assert rows[2] == ("2", "15.0000", "14.0000", "14.0000", "14.4000", "20.2000", "14.4000")


def test_angle_rows_leave_an_unlocked_lag_empty():
    rows = lock.angle_rows(50e6, "model", [(60e6, True, 41.25), (70e6, False, None)])
    assert rows == [("model", "60.0000", "10.0000", "1", "41.250"), ("model", "70.0000", "20.0000", "0", "")]


def test_side_error_is_absolute_against_the_transistors():
    assert lock.lock_range_errors(18e6, 20e6)[0] == pytest.approx(10)
    assert lock.lock_range_errors(22e6, 20e6)[0] == pytest.approx(10)
    with pytest.raises(lock.BenchError):
        lock.lock_range_errors(18e6, 0.0)
