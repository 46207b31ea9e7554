import pathlib

import pytest

from fumir import inner
from fumir.netlist import NetlistError
from flatten import core_schematic

CASES = pathlib.Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def extracted():
    return inner.devices((CASES / "core_extracted.spice").read_text())


def test_devices_are_named_by_terminal():
    found = {device.label: device for device in extracted()}
    assert found["X4"].terminals == {"d": "vss", "g": "vbn", "s": "vbn", "b": "vss"}
    assert found["X9"].terminals == {"top": "vbp", "bottom": "vdd"}
    assert found["X10"].terminals == {"a": "xtrim_gate", "b": "vss", "body": "vss"}
    assert found["X4"].width() == pytest.approx(8)
    assert len(found) == 11


def test_units_are_found_with_drain_and_source_either_way():
    diode = inner.find(extracted(), {"d": "vbn", "g": "vbn", "s": "vss"}, NFET)
    assert [device.label for device in diode] == ["X4", "X5"]
    load = inner.find(extracted(), {"d": "xreplica_replica", "g": "vbp", "s": "vdd"}, PFET)
    assert [device.label for device in load] == ["X0", "X1"]
    assert inner.find(extracted(), {"d": "vbn", "g": "vbn", "s": "vss"}, "sky130_fd_pr__nfet_01v8_lvt") == []


def test_width_needs_w():
    device = inner.Device("X1", {}, NFET, ("l=1",))
    with pytest.raises(NetlistError, match="no width"):
        device.width()
    assert inner.Device("X2", {}, NFET, ("w=2", "m=3")).width() == pytest.approx(6)


def test_schematic_of_the_core_is_its_listed_files():
    assert inner.schematic() == core_schematic()
    with pytest.raises(NetlistError, match="no cell"):
        inner.schematic("ring")


def test_schematic_and_extraction_reach_the_same_device():
    schematic = inner.find(inner.devices(core_schematic()), {"d": "xring_xstage1_tail", "g": "vbn", "s": "vss"}, NFET)
    drawn = inner.find(extracted(), {"d": "xring_xstage1_tail", "g": "vbn", "s": "vss"}, NFET)
    assert [device.label for device in schematic] == ["xm1_xring_xstage1"]
    assert sum(device.width() for device in drawn) == pytest.approx(schematic[0].width())
