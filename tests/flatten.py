"""The core's schematic files as one netlist text, for tests of the benches that reach inside the core."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE_FILES = ("core", "limiter", "trim_dac", "replica_bias", "ring", "copy_path", "delay_cell", "inj_pair",
              "inj_dummy", "copy_cell", "d2s")


def core_schematic():
    return "".join((ROOT / "ip" / f"{name}.spice").read_text() for name in CORE_FILES)
