import pathlib

import numpy as np
import pytest

from fumir import loops
from fumir.bench import BenchError
from flatten import core_schematic

CASES = pathlib.Path(__file__).parent / "cases"


def two_poles(frequency, gain=1000, first=1e5, second=2e7):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(4, 10, 241)
    crossing, phase_margin, start = loops.margin(frequency, two_poles(frequency))
    # exact crossing of the same loop, by bisection
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_poles(middle)) > 1 else (low, middle)
    expected = 180 + np.degrees(np.angle(two_poles(low)))
    assert crossing == pytest.approx(low, rel=0.02)
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert start == pytest.approx(20 * np.log10(abs(two_poles(1e4))))


def test_margin_needs_a_crossing():
    frequency = np.logspace(4, 10, 241)
    with pytest.raises(BenchError, match="never falls"):
        loops.margin(frequency, two_poles(frequency, gain=0.5))
    with pytest.raises(BenchError):
        loops.margin(frequency[::-1], two_poles(frequency[::-1]))
    with pytest.raises(BenchError):
        loops.margin(frequency, np.full(frequency.size, np.nan))


def test_replica_loop_is_broken_at_the_load_gate():
    schematic = loops.core_variant(core_schematic())
    moved = [line for line in schematic.splitlines() if loops.GATE in line.split()[1:4]]
    assert moved == [line for line in schematic.splitlines() if line.startswith("xm5_xreplica ")]
    assert moved[0].split()[1:5] == ["xreplica_replica", loops.GATE, "vdd", "vdd"]
    assert schematic.splitlines()[0].endswith(" vdd vss vbp " + loops.GATE)

    drawn = loops.core_variant((CASES / "core_extracted.spice").read_text())
    moved = [line.split()[0] for line in drawn.splitlines() if loops.GATE in line.split()[1:4]]
    assert moved == ["X0", "X1"]
    assert "C1 xreplica_replica vss 57.24f" in drawn
