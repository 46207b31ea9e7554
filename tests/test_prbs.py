from fumir import prbs

# x^5 + x^3 + 1 from 11111, worked from the recurrence by hand
KNOWN = "1111100110100100001010111011000"


def test_first_bits():
    assert "".join(map(str, prbs.prbs5())) == KNOWN


def test_period_and_balance():
    bits = prbs.prbs5(62)
    assert bits[:31] == bits[31:]
    assert sum(bits[:31]) == 16


def test_frame_starts_with_preamble():
    assert prbs.frame()[:4] == [1, 0, 1, 0]
    assert len(prbs.frame()) == 35
