import pathlib

import numpy as np
import pytest

from fumir import noise

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1e-9


def band_rms(frequency, density, low, high):
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def test_record_has_the_asked_density_in_its_band_and_none_outside():
    time, values = noise.record(5e-9, 400e-6, seed=3, band=(10e6, 100e6))
    assert time[1] - time[0] == pytest.approx(STEP)
    frequency, density = noise.one_sided_density(values, STEP)
    assert band_rms(frequency, density, 20e6, 90e6) == pytest.approx(5e-9, rel=0.03)
    assert band_rms(frequency, density, 1e6, 8e6) < 0.02 * 5e-9
    assert band_rms(frequency, density, 120e6, 400e6) < 0.02 * 5e-9
    assert np.std(values) == pytest.approx(5e-9 * np.sqrt(90e6), rel=0.03)


def test_record_between_its_points_keeps_the_density():
    # the source interpolates linearly, so the waveform between points must still have the asked density
    time, values = noise.record(5e-9, 200e-6, seed=4, band=(100e6, 250e6))
    fine = np.arange(0, time[-1], STEP / 4)
    frequency, density = noise.one_sided_density(np.interp(fine, time, values), STEP / 4)
    assert band_rms(frequency, density, 200e6, 240e6) == pytest.approx(5e-9, rel=0.04)
    assert band_rms(frequency, density, 110e6, 150e6) == pytest.approx(5e-9, rel=0.04)


def test_record_follows_a_shaped_density():
    shape = (np.array([0.0, 300e6]), np.array([2e-9, 8e-9]))
    _, values = noise.record(shape, 400e-6, seed=5, band=(10e6, 290e6))
    frequency, density = noise.one_sided_density(values, STEP)
    assert band_rms(frequency, density, 45e6, 55e6) == pytest.approx(3e-9, rel=0.05)
    assert band_rms(frequency, density, 245e6, 255e6) == pytest.approx(7e-9, rel=0.05)


def test_seed_repeats_the_record():
    first = noise.record(5e-9, 20e-6, seed=7)[1]
    assert np.array_equal(first, noise.record(5e-9, 20e-6, seed=7)[1])
    assert not np.allclose(first, noise.record(5e-9, 20e-6, seed=8)[1])


def test_bad_requests_fail():
    with pytest.raises(noise.NoiseError):
        noise.record(-5e-9, 20e-6, seed=1)
    with pytest.raises(noise.NoiseError):
        noise.record(5e-9, 20e-6, seed=1, band=(10e6, 600e6))
    with pytest.raises(noise.NoiseError):
        noise.record((np.array([20e6, 100e6]), np.array([1e-9, 1e-9])), 20e-6, seed=1, band=(5e6, 250e6))
    with pytest.raises(noise.NoiseError):
        noise.record((np.array([0.0, 300e6]), np.array([1e-9, np.nan])), 20e-6, seed=1)


def test_source_file_reads_back(tmp_path):
    time, values = noise.record(5e-9, 2e-6, seed=1)
    path = tmp_path / "noise.txt"
    noise.write_source(path, time, values)
    read = np.loadtxt(path)
    assert read.shape == (time.size, 2)
    assert np.allclose(read[:, 1], values, rtol=1e-8, atol=1e-18)


def test_band_density_is_the_rms_over_the_band():
    frequency = np.linspace(0, 100e6, 101)
    density = np.where(frequency < 50e6, 3e-9, 4e-9)
    assert noise.band_density(frequency, density, (10e6, 40e6)) == pytest.approx(3e-9)
    assert noise.band_density(frequency, density, (60e6, 90e6)) == pytest.approx(4e-9)
    with pytest.raises(noise.NoiseError):
        noise.band_density(frequency, density, (10.1e6, 10.9e6))


def test_poly_resistor_share_from_the_noise_totals():
    totals = noise.contributions((CASES / "noise_totals.txt").read_text().splitlines())
    assert totals[""] == pytest.approx(5e-4)
    assert sorted(noise.devices(totals)) == [
        "m.xpreamp.x0.msky130_fd_pr__nfet_01v8", "r.xpreamp.x72.x0.rbody", "r.xpreamp.x72.x0.rhead", "rsp"]
    share, count = noise.resistor_share(totals)
    assert share == pytest.approx(0.2)
    assert count == 2


def test_silent_or_missing_resistors_fail():
    lines = (CASES / "noise_totals.txt").read_text().splitlines()
    silent = [line.replace("= 2.000000e-04", "= 0.000000e+00").replace("= 1.000000e-04", "= 0.000000e+00")
              if ".x72." in line else line for line in lines]
    silent = [line.replace("onoise_total = 5.000000e-04", "onoise_total = 4.472136e-04") for line in silent]
    with pytest.raises(noise.NoiseError, match="make no noise"):
        noise.resistor_share(noise.contributions(silent))
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.resistor_share(noise.contributions([line for line in lines if ".x0.msky130" not in line]))
    with pytest.raises(noise.NoiseError):
        noise.contributions([line for line in lines if "onoise_total =" not in line])
