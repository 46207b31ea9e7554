import numpy as np
import pytest

from fumir import prbs, scoring

VDD = 1.8


def data_waveform(decisions, first_bit_start=1e-6, t_cq=2e-9):
    """Data pin as a comparator gives it: bit k appears t_cq after the clk edge in its middle."""
    time = [0.0]
    level = [0.0]
    for k, bit in enumerate(decisions):
        edge = first_bit_start + (k + 0.5) * scoring.BIT_TIME + t_cq
        time += [edge, edge + 0.2e-9]
        level += [level[-1], VDD * bit]
    time.append(first_bit_start + (len(decisions) + 1) * scoring.BIT_TIME)
    level.append(level[-1])
    return np.array(time), np.array(level)


def score(decisions, sent):
    time, data = data_waveform(decisions)
    instants = scoring.sample_instants(1e-6, len(sent))
    return scoring.bit_errors(scoring.decide(scoring.sample(time, data, instants), VDD), sent)


def test_true_pattern():
    sent = prbs.prbs5()
    assert score(sent, sent) == 0


def test_shifted_by_one_bit():
    sent = prbs.prbs5()
    assert score([0] + sent[:-1], sent) == 16


def test_inverted():
    sent = prbs.prbs5()
    assert score([1 - b for b in sent], sent) == 31


def test_sample_falls_one_bit_after_the_decision():
    instants = scoring.sample_instants(1e-6, 3)
    assert instants == pytest.approx([1.2e-6, 1.4e-6, 1.6e-6])


def test_record_too_short_fails():
    sent = prbs.prbs5()
    time, data = data_waveform(sent)
    keep = time < 5e-6
    with pytest.raises(scoring.ScoreError):
        scoring.sample(time[keep], data[keep], scoring.sample_instants(1e-6, 31))


def test_garbled_levels_fail():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(scoring.ScoreError):
        scoring.decide(scoring.sample(time, np.full(100, 0.9), [2e-6]), VDD)
    with pytest.raises(scoring.ScoreError):
        scoring.sample(time, np.full(100, np.nan), [2e-6])


def test_decision_margin_takes_the_worst_in_either_order():
    assert scoring.decision_margin([0.20, 0.05], [1, 1]) == pytest.approx(0.05)
    assert scoring.decision_margin([0.05, 0.20], [1, 1]) == pytest.approx(0.05)
    assert scoring.decision_margin([-0.20, -0.05], [0, 0]) == pytest.approx(0.05)
    assert scoring.decision_margin([-0.05, -0.20], [0, 0]) == pytest.approx(0.05)


def test_decision_margin_sign_follows_the_bit():
    assert scoring.decision_margin([0.1, 0.1], [1, 0]) == pytest.approx(-0.1)
    with pytest.raises(scoring.ScoreError):
        scoring.decision_margin([0.1], [1, 0])
