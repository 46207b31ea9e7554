import pathlib

import numpy as np
import pytest
from flatten import core_schematic

from fumir import inner
from fumir.bench import BenchError
from fumir.power import CORE_BLOCKS, average, owner

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "core_extracted_cut.spice"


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


def supply_of(text, label):
    """The supply nets of a device line of a core_power copy, by the device's label."""
    for line in text.splitlines():
        words = line.split()
        if words[0] == label:
            return {word for word in words[1:] if word.startswith("vdd")}
    raise AssertionError(f"no {label}")


SCHEMATIC_SUPPLIES = {
    "xm14_xlimiter": "vdd_limiter", "xm22_xlimiter": "vdd_limiter", "xm4_xring_xstage1": "vdd_ring",
    "xm11_xd2s_copy": "vdd_d2s", "xc1_xring_xstage1": "vdd", "xdummy1_xtrim": "vdd",
}
EXTRACTED_SUPPLIES = {
    "X15": "vdd_limiter", "X59": "vdd_limiter", "X134": "vdd_limiter", "X148": "vdd_limiter", "X0": "vdd_trim_dac",
    "X17": "vdd_replica", "X5": "vdd_ring", "X19": "vdd_copy_path", "X30": "vdd_d2s", "X3": "vdd", "X6": "vdd",
    "X12": "vdd", "X78": "vdd", "Cw12": "vdd",
}


@pytest.mark.parametrize("text, expected", [(core_schematic(), SCHEMATIC_SUPPLIES),
                                            (CASE.read_text(), EXTRACTED_SUPPLIES)], ids=["schematic", "extracted"])
def test_core_devices_take_their_block_supply(text, expected):
    copy = inner.supplies(text, "core_power", owner, CORE_BLOCKS)
    assert all(f"vdd_{block} " in copy for block in CORE_BLOCKS)
    assert {label: supply_of(copy, label) for label in expected} == {label: {net} for label, net in expected.items()}


def test_device_across_two_blocks_fails():
    with pytest.raises(BenchError, match="copy_path and ring"):
        owner("sky130_fd_pr__pfet_01v8", ["xring_s1p", "xcopy_cp", "vdd", "vdd"])


def test_device_with_no_block_fails():
    with pytest.raises(BenchError):
        owner("sky130_fd_pr__pfet_01v8", ["vbp", "vbp", "vdd", "vdd"])
