import pathlib

import pytest

from fumir import inner
from fumir.netlist import NetlistError

CASE = """.subckt pair inp inn out vdd vss
xm1 out inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 out out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xm3 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm4 vdd mirror mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xc1 out vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
c9 out vdd 1f
.ends pair
"""


def side(model, nets):
    if "cap" in model:
        return None
    return "left" if "out" in nets else "right"


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if not line.startswith(".")}


def test_supply_terminals_move_to_their_block():
    text = inner.supplies(CASE, "pair_split", side, ("left", "right"), cell="pair")
    assert text.splitlines()[0] == ".subckt pair_split inp inn out vdd vss vdd_left vdd_right"
    found = lines_of(text)
    assert found["xm2"][:4] == ["out", "out", "vdd_left", "vdd_left"]
    assert found["xm4"][:4] == ["vdd_right", "mirror", "mirror", "vdd_right"]
    assert found["xm1"][:4] == ["out", "inp", "tail", "vss"]


def test_capacitors_stay_on_the_supply():
    found = lines_of(inner.supplies(CASE, "pair_split", side, ("left", "right"), cell="pair"))
    assert found["xc1"][:2] == ["out", "vdd"]
    assert found["c9"] == ["out", "vdd", "1f"]


def test_block_with_no_device_fails():
    with pytest.raises(NetlistError, match="spare"):
        inner.supplies(CASE, "pair_split", side, ("left", "right", "spare"), cell="pair")


def test_unknown_block_fails():
    with pytest.raises(NetlistError, match="right"):
        inner.supplies(CASE, "pair_split", side, ("left",), cell="pair")
