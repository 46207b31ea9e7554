import math
import shutil
import subprocess

import numpy as np
import pytest

from fumir import model, timing
from fumir.bench import BenchError
from fumir.spice import Session

ROOT = model.ROOT


def test_preamp_fit_recovers_its_parameters():
    frequency = np.logspace(6, 9, 121)
    for gain in (120.0, -45.0):
        response = model.preamp_response(frequency, gain, 2.5e6, 70e6, 310e6)
        fitted = model.fit_preamp(frequency, response)
        assert fitted["gain"] == pytest.approx(gain, rel=1e-3)
        assert fitted["highpass"] == pytest.approx(2.5e6, rel=1e-3)
        assert fitted["pole1"] == pytest.approx(70e6, rel=1e-3)
        assert fitted["pole2"] == pytest.approx(310e6, rel=1e-3)


def test_preamp_fit_refuses_a_garbled_response():
    frequency = np.logspace(6, 9, 121)
    response = model.preamp_response(frequency, 100.0, 2e6, 80e6, 300e6)
    response[40] = np.nan
    with pytest.raises(BenchError):
        model.fit_preamp(frequency, response)
    with pytest.raises(BenchError):
        model.fit_preamp(frequency[:3], response[:3])


def test_admittance_fit():
    frequency = np.linspace(10e6, 120e6, 45)
    admittance = 1 / 15e3 + 2j * np.pi * frequency * 1.4e-12
    resistance, capacitance = model.fit_admittance(frequency, admittance, (20e6, 100e6))
    assert resistance == pytest.approx(15e3, rel=1e-6)
    assert capacitance == pytest.approx(1.4e-12, rel=1e-6)
    with pytest.raises(BenchError):
        model.fit_admittance(frequency, -admittance.conjugate(), (20e6, 100e6))


def test_supply_gain_keeps_its_sign():
    preamp = {"highpass": 2e6, "pole1": 60e6, "pole2": 300e6}
    frequency = np.logspace(6, 9, 121)
    for coupling in (0.01, -0.003):
        response = model.preamp_response(frequency, coupling, 2e6, 60e6, 300e6)
        assert model.supply_gain(frequency, response, preamp) == pytest.approx(coupling, rel=2e-3)


def test_fundamental_of_a_shifted_cosine():
    time = np.arange(0, 200e-9, 0.05e-9)
    value = 0.3 * np.cos(2 * np.pi * 50e6 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 150e6 * time) + 0.2
    amplitude = model.fundamental(time, value, 50e6, 20e-9, 180e-9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(BenchError):
        model.fundamental(time, value, 50e6, 20e-9, 250e-9)


def test_tanh_fundamental_between_its_limits():
    assert model.tanh_fundamental(1e-3)[0] == pytest.approx(1e-3, rel=1e-4)
    assert model.tanh_fundamental(1e3)[0] == pytest.approx(4 / math.pi, rel=1e-3)


def test_injector_fit_recovers_its_parameters():
    frequency = np.array([50e6] * 5 + [35e6, 70e6])
    amplitude = np.array([0.03, 0.06, 0.12, 0.24, 0.48, 0.15, 0.08])
    current = model.injector_fundamental(frequency, amplitude, 9e-6, 0.3e-3, 300e6)
    fitted = model.fit_injector(frequency, amplitude, current * np.exp(0.4j))
    assert fitted["current"] == pytest.approx(9e-6, rel=1e-3)
    assert fitted["transconductance"] == pytest.approx(0.3e-3, rel=1e-3)
    assert fitted["bandwidth"] == pytest.approx(300e6, rel=1e-2)
    with pytest.raises(BenchError):
        model.fit_injector(frequency, amplitude, np.zeros(7))


def test_isf_fit_recovers_harmonics_and_phases():
    angle = np.arange(8) * 2 * np.pi / 8
    sensitivity = -1.8e13 * np.sin(angle - math.radians(-41)) - 2.5e12 * np.sin(3 * angle - math.radians(135))
    fitted, spread = model.fit_isf(angle, sensitivity)
    assert fitted["isf1"] == pytest.approx(1.8e13, rel=1e-9)
    assert fitted["isf1_phase"] == pytest.approx(-41, abs=1e-6)
    assert fitted["isf3"] == pytest.approx(2.5e12, rel=1e-9)
    assert fitted["isf3_phase"] == pytest.approx(135, abs=1e-6)
    assert spread < 1e-9
    with pytest.raises(BenchError):
        model.fit_isf(angle[:4], sensitivity[:4])


def test_kick_carries_its_charge():
    points = np.array(model.kick_points(100e-9, 5e-6).split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(5e-6 * (model.KICK_FLAT + model.KICK_RAMP))
    assert np.mean(points[[0, -1], 0]) == pytest.approx(100e-9)


def test_kick_lands_on_its_phase():
    omega = 2 * math.pi * 50e6
    for target in (0.0, 1.0, 5.5):
        when = model.kick_time(123.4e-9, omega, 0.3, target)
        assert 123.4e-9 <= when < 143.4e-9
        assert math.remainder(omega * when + 0.3 - target, 2 * math.pi) == pytest.approx(0, abs=1e-9)


def test_crossing_delay_keeps_its_sign():
    grid = 100e-9 + np.arange(200, 204) * 20e-9
    assert model.crossing_delay(grid + 0.1e-9, 100e-9, 20e-9) == pytest.approx(0.1e-9)
    assert model.crossing_delay(grid - 0.25e-9, 100e-9, 20e-9) == pytest.approx(-0.25e-9)
    with pytest.raises(BenchError):
        model.crossing_delay(grid[:2], 100e-9, 20e-9)


def test_range_errors_in_both_orders():
    from fumir import lock
    assert lock.lock_range_errors(13.0e6, 14.0e6) == pytest.approx((100 / 14, -100 / 14))
    assert lock.lock_range_errors(14.0e6, 13.0e6) == pytest.approx((100 / 13, 100 / 13))
    with pytest.raises(BenchError):
        lock.lock_range_errors(13.0e6, 0.0)


def test_missing_model_fails(tmp_path):
    with pytest.raises(BenchError, match="make model"):
        model.load_models(None, folder=tmp_path)


@pytest.fixture(scope="module")
def ring_osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    path = tmp_path_factory.mktemp("osdi") / "ring.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ring.va"), "-o", str(path)], check=True, capture_output=True)
    session = Session()
    session.command(f"osdi {path}")
    return session


def run_ring(session, folder, tune, tone, amplitude, phase=0.0, stop=4e-6):
    deck = folder / "ring.sp"
    deck.write_text(f"""* ring model check
vtune tune 0 dc {tune}
vinj injp injn dc 0 sin(0 {amplitude} {tone})
rinj injn 0 1k
nring injp injn tune outp outn ring isf1=1e13 isf1_phase={phase} amplitude=0.2
.model ring ring_model
.tran 0.05n {stop} 0 0.05n
.end
""")
    session.source(deck)
    session.command("run")
    time = session.vector("time")
    ring = session.vector("v(outp)") - session.vector("v(outn)")
    injected = session.vector("v(injp)") - session.vector("v(injn)")
    edges = timing.crossings(time, ring, 0.0)
    edges = edges[edges > stop / 2]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if amplitude == 0:
        return frequency, None
    injected_edges = timing.crossings(time, injected, 0.0)
    before = injected_edges[injected_edges <= edges[-1]][-1]
    lag = math.degrees(2 * math.pi * tone * (edges[-1] - before))
    return frequency, (lag + 180) % 360 - 180


def test_ring_runs_at_tune_without_injection(ring_osdi, tmp_path):
    frequency, _ = run_ring(ring_osdi, tmp_path, 47.3, 1e6, 0.0, stop=1e-6)
    assert frequency == pytest.approx(47.3e6, rel=1e-6)


def test_ring_locks_at_the_adler_angle(ring_osdi, tmp_path):
    # 1 uA injected at 1e13 rad/C gives a one-sided range of 1e13 * 1e-6 / 2 rad/s, 0.796 MHz
    lock_range = 1e13 * 1e-6 / 2 / (2 * math.pi)
    for offset, phase in ((0.4e6, 0.0), (-0.4e6, 0.0), (0.4e6, 20.0)):
        frequency, lag = run_ring(ring_osdi, tmp_path, 50, 50e6 + offset, 1e-3, phase)
        assert frequency == pytest.approx(50e6 + offset, rel=1e-5)
        expected = math.degrees(math.asin(offset / lock_range)) - phase
        assert lag == pytest.approx(expected, abs=1.0)


def test_ring_slips_outside_the_lock_range(ring_osdi, tmp_path):
    frequency, _ = run_ring(ring_osdi, tmp_path, 50, 50.9e6, 1e-3)
    assert abs(frequency - 50.9e6) > 0.05e6


def test_strong_injection_reaches_further_up_than_down(ring_osdi, tmp_path):
    # 15 uA at 1e13 rad/C is an Adler range of 11.9 MHz each way; the stage lag law takes the upper edge
    # to about 64.4 MHz and the lower to about 38.9 MHz
    frequency, _ = run_ring(ring_osdi, tmp_path, 50, 63e6, 15e-3)
    assert frequency == pytest.approx(63e6, rel=1e-5)
    frequency, _ = run_ring(ring_osdi, tmp_path, 50, 37e6, 15e-3)
    assert abs(frequency - 37e6) > 0.05e6


def test_tap_delay_from_node_to_output():
    time = np.linspace(0, 200e-9, 20001)
    node = np.sin(2 * np.pi * 50e6 * time)
    output = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 50e6 * (time - 6e-9)))
    assert model.tap_delay(time, node, output, 0.9, 20e-9, 180e-9) == pytest.approx(6e-9, abs=0.02e-9)
    with pytest.raises(BenchError):
        model.tap_delay(time, node, output, 0.9, 20e-9, 50e-9)


def test_shifted_copy_moves_crossings_earlier():
    time = np.linspace(0, 100e-9, 10001)
    copy = np.sin(2 * np.pi * 50e6 * (time - 5e-9))
    shifted = model.shifted_copy(time, copy, 0.3e-9)
    before = timing.crossings(time, copy, 0.0)
    after = timing.crossings(time, shifted, 0.0)
    assert after[1] - before[1] == pytest.approx(-0.3e-9, abs=0.01e-9)
