import pytest

from fumir import trim


def linear(f_zero, step):
    return lambda code: f_zero + step * code


def counting(table):
    calls = []

    def measure(code):
        calls.append(code)
        return table(code)

    return measure, calls


def test_mid_code():
    # 1 MHz a code, 50 MHz at code 16 exactly
    result = trim.search(linear(34e6, 1e6))
    assert result.code == 16
    assert result.residual == pytest.approx(0)


def test_nearer_of_two_codes():
    # SAR keeps 17 in both; 18 is nearer only in the second table (50.2 against 49.3 MHz)
    assert trim.search(linear(33.55e6, 0.95e6)).code == 17
    result = trim.search(linear(34.0e6, 0.9e6))
    assert result.code == 18
    assert result.residual == pytest.approx(0.2e6, abs=1)


def test_every_code_between_is_reachable():
    for target_code in range(1, 31):
        result = trim.search(linear(50e6 - target_code * 1.2e6 + 0.1e6, 1.2e6))
        assert result.code == target_code


def test_six_windows_at_most():
    for target_code in range(32):
        measure, calls = counting(linear(50e6 - target_code * 1.2e6 + 0.1e6, 1.2e6))
        trim.search(measure)
        assert len(set(calls)) == len(calls) == (6 if target_code < 2 else 5)


def test_pinned_at_zero_fails():
    with pytest.raises(trim.TrimError, match="pinned at code 0"):
        trim.search(linear(52e6, 1e6))


def test_pinned_at_top_fails():
    with pytest.raises(trim.TrimError, match="pinned at code 31"):
        trim.search(linear(10e6, 1e6))


def test_end_code_within_residual_passes():
    assert trim.search(linear(50.3e6, 1e6)).code == 0
    assert trim.search(linear(50e6 - 31e6 - 0.4e6, 1e6)).code == 31


def test_coarse_step_fails_on_residual():
    with pytest.raises(trim.TrimError, match="residual"):
        trim.search(linear(36.5e6, 3e6))
