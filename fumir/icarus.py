"""Icarus Verilog runs of the trim search and its testbenches."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = ROOT / "benches"


class IcarusError(RuntimeError):
    pass


def compile_sources(sources, output, top=None, log=None):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output)]
    if top:
        command += ["-s", top]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        pathlib.Path(log).write_text(text)
    if result.returncode != 0 or not pathlib.Path(output).is_file():
        raise IcarusError("iverilog failed: " + (text.strip().splitlines() or ["no output"])[0])
    return pathlib.Path(output)


def simulate(vvp, log=None):
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        pathlib.Path(log).write_text(text)
    if result.returncode != 0:
        raise IcarusError(f"vvp exited with {result.returncode}")
    if "$finish called" not in text:
        raise IcarusError("the testbench did not reach $finish")
    return text


def figures(text, names):
    """Integer figures printed as 'name = N'; every name must appear exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise IcarusError(f"{name} printed {len(values)} times")
        found[name] = int(values[0])
    return found
