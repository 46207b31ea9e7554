import pathlib
import types

import numpy as np
import pytest

from fumir import trim_dac
from fumir.bench import BenchError, circuit_deck
from flatten import core_schematic

CASES = pathlib.Path(__file__).parent / "cases"


def test_linear_dac():
    iss = 22e-6 + 0.75e-6 * np.arange(32)
    found = trim_dac.figures(iss)
    assert found["dnl_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["iss_code_16_ua"] == pytest.approx(34.0)
    assert found["step_max_pct"] == pytest.approx(100 * 0.75 / 34)
    assert list(found) == ["iss_code_0_ua", "iss_code_16_ua", "iss_code_31_ua", "dnl_worst_lsb", "step_max_pct",
                           "step_min_pct"]


def test_a_short_step_at_the_msb():
    iss = 22e-6 + 0.75e-6 * np.arange(32)
    iss[16:] -= 0.375e-6
    lsb = (iss[31] - iss[0]) / 31
    assert trim_dac.figures(iss)["dnl_worst_lsb"] == pytest.approx(abs(0.375e-6 / lsb - 1))


def test_broken_sweeps_fail():
    with pytest.raises(BenchError):
        trim_dac.figures(np.ones(31))
    with pytest.raises(BenchError):
        trim_dac.figures(np.full(32, 30e-6))
    iss = 22e-6 + 0.75e-6 * np.arange(32)
    iss[3] = np.nan
    with pytest.raises(BenchError):
        trim_dac.figures(iss)


def test_ammeter_sits_on_the_vbn_diode_drain():
    schematic = trim_dac.core_variant(core_schematic())
    moved = [line for line in schematic.splitlines() if trim_dac.DRAIN in line.split()[1:4]]
    assert [line.split()[:4] for line in moved] == [["xm23_xtrim", trim_dac.DRAIN, "vbn", "vss"]]
    assert schematic.splitlines()[0].endswith(" vdd vss vbn " + trim_dac.DRAIN)

    drawn = trim_dac.core_variant((CASES / "core_extracted.spice").read_text())
    moved = [line.split()[:4] for line in drawn.splitlines() if trim_dac.DRAIN in line.split()[1:4]]
    assert moved == [["X4", "vss", "vbn", trim_dac.DRAIN], ["X5", trim_dac.DRAIN, "vbn", "vss"]]


def test_deck_around_the_core_copy(tmp_path):
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text((CASES / "core_extracted.spice").read_text())
    env = types.SimpleNamespace(folder=tmp_path, netlist=netlist_path, vdd=1.62, includes=lambda parents: "* includes")
    lines = circuit_deck(env, trim_dac.DECK, trim_dac.core_variant).read_text().splitlines()
    assert lines[0].startswith("trim dac output current")
    assert lines[1:3] == ["* includes", f".include {tmp_path / 'core_copy.spice'}"]
    assert "vdd vdd 0 1.62" in lines
    assert (tmp_path / "core_copy.spice").read_text().startswith(f".subckt {trim_dac.VARIANT} ")

    netlist_path.write_text(".subckt preamp a b\nr1 a b 1k\n.ends preamp\n")
    with pytest.raises(BenchError, match="no subcircuit core"):
        circuit_deck(env, trim_dac.DECK, trim_dac.core_variant)
