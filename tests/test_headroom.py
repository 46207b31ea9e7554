import numpy as np
import pytest

from fumir import headroom, inner
from fumir.bench import BenchError
from flatten import core_schematic

NFET = "sky130_fd_pr__nfet_01v8"


def schematic():
    return inner.devices(core_schematic())


def test_every_listed_device_resolves_to_itself_in_the_schematic():
    found = headroom.resolve(schematic(), schematic())
    labels = [device.label for device in found]
    assert len(labels) == len(set(labels)) == sum(len(roles) for _, roles in headroom.INSTANCES)
    by_label = {device.label: device for device in found}
    assert by_label["xring.xinj2.xm1"] == headroom.Judged(
        "xring.xinj2.xm1", "tail", ("@m.xcore.xm1_xring_xinj2.msky130_fd_pr__nfet_01v8",))
    assert by_label["xcopy.xcopy.xm11"].units == ("@m.xcore.xm11_xcopy_xcopy.msky130_fd_pr__nfet_01v8",)
    # the replica's two tail devices share their nets, so each is judged on both
    assert by_label["xreplica.xm1"].units == by_label["xreplica.xm2"].units
    assert len(by_label["xreplica.xm1"].units) == 2
    assert {device.role for device in found} == set(headroom.JUDGED) | set(headroom.LOADS)


def split_tail(devices, width=8):
    """The first stage's tail drawn as two units, the second with drain and source swapped."""
    out = []
    for device in devices:
        if device.label == "xm1_xring_xstage1":
            terminals = device.terminals
            out.append(inner.Device("X7", terminals, NFET, (f"w={width}", "l=1")))
            swapped = dict(terminals, d=terminals["s"], s=terminals["d"])
            out.append(inner.Device("X8", swapped, NFET, ("w=8", "l=1")))
        else:
            out.append(device)
    return out


def test_units_are_found_by_their_nets():
    found = {device.label: device for device in headroom.resolve(schematic(), split_tail(schematic()))}
    assert found["xring.xstage1.xm1"].units == ("@m.xcore.x7.msky130_fd_pr__nfet_01v8",
                                                "@m.xcore.x8.msky130_fd_pr__nfet_01v8")


def test_units_short_of_the_schematic_width_fail():
    with pytest.raises(BenchError, match="xring.xstage1.xm1: 2 units of 12 um"):
        headroom.resolve(schematic(), split_tail(schematic(), width=4))


def test_a_device_missing_from_the_netlist_fails():
    drawn = [device for device in schematic() if device.label != "xm7_xcopy_xbuffer2"]
    with pytest.raises(BenchError, match="xcopy.xbuffer2.xm7: no sky130_fd_pr__pfet_01v8_lvt"):
        headroom.resolve(schematic(), drawn)


def test_flat_names():
    assert headroom.flat_name("xring.xstage1.xm1") == "xm1_xring_xstage1"
    assert headroom.flat_name("xlimiter.xm23") == "xm23_xlimiter"


def test_tail_is_judged_at_its_least_instant():
    vds = np.array([0.30, 0.25, 0.12, 0.40])
    vdsat = np.full(4, 0.10)
    assert headroom.margin("tail", vds, vdsat) == pytest.approx(0.02)
    assert headroom.margin("device", vds, vdsat) == pytest.approx(0.02)


def test_load_is_judged_at_the_bottom_of_its_swing():
    # pmos values are negative; near the top of the swing the device is far from saturation
    vds = -np.array([0.05, 0.20, 0.398, 0.40, 0.30])
    vdsat = -np.array([0.30, 0.30, 0.30, 0.32, 0.30])
    assert headroom.margin("diode", vds, vdsat) == pytest.approx(0.08)
    assert headroom.margin("vbp_load", vds, vdsat, bottom=0.01) == pytest.approx(0.08)
    assert headroom.margin("diode", vds, vdsat, bottom=0.2) == pytest.approx(-0.1)


def test_unequal_or_broken_vectors_fail():
    with pytest.raises(BenchError):
        headroom.margin("tail", [0.3, 0.3], [0.1])
    with pytest.raises(BenchError):
        headroom.margin("tail", [0.3, np.nan], [0.1, 0.1])
    with pytest.raises(BenchError):
        headroom.margin("tail", [0.3], [0.1])
    with pytest.raises(ValueError):
        headroom.margin("switch", [0.3, 0.3], [0.1, 0.1])


def test_worst_among_the_judged_roles():
    margins = {"a": 0.20, "b": -0.30, "c": 0.05}
    roles = {"a": "tail", "b": "vbp_load", "c": "device"}
    assert headroom.worst(margins) == ("b", -0.30)
    assert headroom.worst(margins, roles) == ("c", 0.05)
    assert headroom.worst(margins, roles, ("vbp_load",)) == ("b", -0.30)


def test_nothing_to_judge_fails():
    with pytest.raises(BenchError):
        headroom.worst({})
    with pytest.raises(BenchError):
        headroom.worst({"a": 0.2}, {"a": "diode"})


def test_current_error_keeps_its_sign():
    name, error = headroom.current_error({"stage": 49e-6, "buffer": 51.5e-6}, 50e-6)
    assert name == "buffer" and error == pytest.approx(3.0)
    name, error = headroom.current_error({"stage": 47e-6, "buffer": 51.5e-6}, 50e-6)
    assert name == "stage" and error == pytest.approx(-6.0)


def test_current_error_needs_currents():
    with pytest.raises(BenchError):
        headroom.current_error({}, 50e-6)
    with pytest.raises(BenchError):
        headroom.current_error({"stage": 50e-6}, 0.0)
