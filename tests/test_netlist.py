import io
import pathlib

import pytest

from fumir import netlist

CASES = pathlib.Path(__file__).parent / "cases"


def cells(tmp_path, *names):
    path = tmp_path / "cells.spice"
    path.write_text("".join((CASES / name).read_text() for name in names))
    return path


def test_extracted_netlist_is_announced(tmp_path):
    out = io.StringIO()
    found = netlist.announce(cells(tmp_path, "preamp_extracted.spice", "core_extracted.spice"), out=out)
    assert found["preamp"]["devices"] == 3
    assert found["preamp"]["capacitors"] == 2
    assert found["preamp"]["wiring_ff"] == pytest.approx(4.0)
    assert found["core"]["devices"] == 11
    assert found["core"]["capacitors"] == 3
    assert found["core"]["wiring_ff"] == pytest.approx(675.95)
    lines = [line for line in out.getvalue().splitlines() if " = " in line]
    assert lines == ["preamp_extracted = 1", "preamp_wiring_ff = 4", "core_extracted = 1", "core_wiring_ff = 675.95"]


def test_schematic_core_fails(tmp_path):
    path = cells(tmp_path, "preamp_extracted.spice", "core_schematic.spice")
    with pytest.raises(netlist.NetlistError, match="core .* is the schematic: it instantiates trim_dac"):
        netlist.announce(path, out=io.StringIO())
    # a schematic child that the netlist does not define is known by name
    alone = tmp_path / "alone.spice"
    alone.write_text(".subckt core a vss\nxtrim a vss trim_dac\nc1 a vss 20f\n.ends core\n")
    with pytest.raises(netlist.NetlistError, match="schematic"):
        netlist.summary(alone, "core")


def test_missing_core_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no subcircuit core"):
        netlist.announce(CASES / "preamp_extracted.spice", out=io.StringIO())


def test_core_without_parasitics_fails(tmp_path):
    text = (CASES / "core_extracted.spice").read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("C", "+ 57"))))
    with pytest.raises(netlist.NetlistError, match="core .* not extracted"):
        netlist.summary(bare, "core")


def test_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="schematic"):
        netlist.summary(CASES / "preamp_schematic.spice")


def test_missing_or_cut_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.summary(tmp_path / "cells.spice")
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join((CASES / "preamp_extracted.spice").read_text().splitlines()[:4]))
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.summary(cut)
    other = tmp_path / "other.spice"
    other.write_text(".subckt limiter a b\nr1 a b 1k\n.ends limiter\n")
    with pytest.raises(netlist.NetlistError, match="no subcircuit preamp"):
        netlist.summary(other)


def test_netlist_without_parasitics_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    text = (CASES / "preamp_extracted.spice").read_text()
    bare.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("Cw", "+"))))
    with pytest.raises(netlist.NetlistError, match="not extracted"):
        netlist.summary(bare)


def test_post_step_exit_status(tmp_path, capsys):
    assert netlist.main([str(CASES / "preamp_extracted.spice")]) == 0
    assert netlist.main([str(CASES / "preamp_schematic.spice")]) == 1
    assert "preamp_extracted = 0" in capsys.readouterr().out


def test_values():
    assert netlist.value("4.57952e-15") == pytest.approx(4.57952e-15)
    assert netlist.value("20f") == pytest.approx(20e-15)
    assert netlist.value("1.5fF") == pytest.approx(1.5e-15)
    assert netlist.value("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("abc")
