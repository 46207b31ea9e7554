import pathlib

import numpy as np
import pytest

from fumir import headroom, netlist
from fumir.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "headroom_cells.spice"


def case_bodies():
    return netlist.subcircuits(CASE.read_text())


def ip_bodies():
    return netlist.subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "ip").glob("*.spice"))))


def test_models_of_mos_instances_only():
    models = headroom.device_models(case_bodies()["half_cell"])
    assert models == {"xm1": "sky130_fd_pr__nfet_01v8", "xm2": "sky130_fd_pr__pfet_01v8_lvt"}


def test_models_of_a_cell_alone():
    assert headroom.device_models(case_bodies()["half_cell_twin"]) == {"xm1": "sky130_fd_pr__nfet_01v8"}


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError):
        headroom.devices(case_bodies())


def test_every_listed_device_is_a_mos_of_its_cell():
    found = headroom.devices(ip_bodies())
    labels = [label for label, _, _ in found]
    assert len(labels) == len(set(labels))
    assert ("xring.xinj2.xm1", "tail", "@m.xring.xinj2.xm1.msky130_fd_pr__nfet_01v8") in found
    assert ("xcopy.xcopy.xm11", "tail", "@m.xcopy.xcopy.xm11.msky130_fd_pr__nfet_01v8") in found
    roles = {role for _, role, _ in found}
    assert roles == set(headroom.JUDGED) | set(headroom.LOADS)


def test_a_listed_device_missing_from_its_cell_fails():
    half_cell = case_bodies()["half_cell"]
    with pytest.raises(BenchError):
        headroom.devices({cell: half_cell for _, cell, _ in headroom.INSTANCES})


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
