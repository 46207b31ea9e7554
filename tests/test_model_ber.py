import pytest

from fumir import model, model_ber, source

# x^9 + x^5 + 1 from all ones, a[n+9] = a[n+5] xor a[n], worked from the recurrence by hand
KNOWN = "1111111110000111101110000101"


def test_first_bits():
    assert "".join(map(str, model_ber.prbs9(len(KNOWN)))) == KNOWN


def test_period_is_511():
    bits = model_ber.prbs9(1022 + 9)
    assert bits[:511] == bits[511:1022]
    windows = {tuple(bits[i:i + 9]) for i in range(511)}
    assert len(windows) == 511
    assert sum(bits[:511]) == 256


def test_record_is_longer_than_the_frame():
    assert model_ber.BITS > 511


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        model_ber.prbs9(20, seed=0)
    with pytest.raises(ValueError):
        model_ber.prbs9(20, seed=512)


def test_phase_has_one_point_a_bit_and_the_tone_slopes():
    bits = model_ber.prbs9(40)
    points = source.phase_points(list(model_ber.PREAMBLE) + bits, model_ber.LEAD_IN, lead_in=source.TONES[1])
    assert len(points) == len(bits) + len(model_ber.PREAMBLE) + 2
    first = len(model_ber.PREAMBLE) + 1
    for k, bit in enumerate(bits):
        (t0, p0), (t1, p1) = points[first + k], points[first + k + 1]
        assert (p1 - p0) / (t1 - t0) == pytest.approx(source.TONES[bit])


def test_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_ber.main([])
    assert stop.value.code != 0


def test_record_deck_carries_the_level_the_phase_and_the_tune(tmp_path):
    class Env:
        vdd = 1.8

    parameters = model.Parameters(
        preamp=dict(gain=40.0, highpass=3e6, pole1=200e6, pole2=1e9, supply_gain=0.0, input_resistance=20e3,
                    input_capacitance=1e-12, input_bias=0.9, common=0.9),
        injector=dict(current=10e-6, transconductance=1e-3, bandwidth=1e9, vdd=1.8),
        ring=dict(reference=50.2, isf1=1e13, isf1_phase=0.0, isf3=0.0, isf3_phase=0.0, amplitude=0.1),
        copy=dict(resistance=5e3, capacitance=500e-15), tune=50.2e6)
    bits = model_ber.prbs9(30)
    points = source.phase_points(list(model_ber.PREAMBLE) + bits, model_ber.LEAD_IN, lead_in=source.TONES[1])
    deck = model_ber.record_deck(Env, parameters, points, tmp_path / "noise.txt", 8e-6, level=0.5e-3)
    phase = next(line for line in deck.splitlines() if line.startswith("vphase"))
    assert len(phase.split("(")[1].split()) == 2 * len(points)
    assert "0.5 * (0.0005 * sin(2 * pi * v(phase)) + v(noise))" in deck
    assert "vtune tune 0 dc 50.2" in deck
    assert ".tran 0.1n 8.000000000e-06 0 5e-10" in deck
