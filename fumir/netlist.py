"""Which netlists of the drawn cells a bench ran on: the extracted layouts, or else the bench fails."""

import os
import pathlib
import re
import sys

# each drawn cell and the blocks that its schematic instances
SCHEMATIC_BLOCKS = {
    "preamp": ("pre_stage", "output_stage", "cmfb_amp", "cm_ref"),
    "core": ("limiter", "trim_dac", "replica_bias", "ring", "copy_path", "delay_cell", "inj_pair", "inj_dummy",
             "copy_cell", "d2s"),
}
CELLS = tuple(SCHEMATIC_BLOCKS)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Bodies of the netlist's subcircuits, by lower-case name."""
    bodies = {}
    name = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {name}")
            name = words[1]
            bodies[name] = []
        elif words[0] == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            name = None
        elif name is not None:
            bodies[name].append(words)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return bodies


def summary(path, cell="preamp"):
    """Devices and parasitic capacitance of an extracted cell in a netlist file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    bodies = subcircuits(path.read_text())
    if cell not in bodies:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    devices = 0
    capacitors = []
    for words in bodies[cell]:
        if words[0].startswith("x"):
            model = next((word for word in reversed(words) if "=" not in word), "")
            if model in bodies or model in SCHEMATIC_BLOCKS[cell]:
                raise NetlistError(f"{cell} in {path} is the schematic: it instantiates {model}")
            if model.startswith("sky130_fd_pr__"):
                devices += 1
        elif words[0].startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor {words[0]} in {path} has no value")
            capacitors.append(value(words[3]))
    if devices == 0:
        raise NetlistError(f"{cell} in {path} has no kit devices")
    if not capacitors or sum(capacitors) <= 0:
        raise NetlistError(f"{cell} in {path} has no parasitic capacitors, so it was not extracted")
    return {"devices": devices, "capacitors": len(capacitors), "wiring_ff": sum(capacitors) * 1e15}


def announce(path, cells=CELLS, out=sys.stdout):
    """Print which netlist of each cell ran; raises NetlistError unless each is the extracted layout."""
    found = {}
    for cell in cells:
        found[cell] = summary(path, cell)
        print(f"{cell} netlist: extracted layout in {path}, {found[cell]['devices']} devices, "
              f"{found[cell]['capacitors']} parasitic capacitors", file=out, flush=True)
        print(f"{cell}_extracted = 1", file=out, flush=True)
        print(f"{cell}_wiring_ff = {found[cell]['wiring_ff']:.6g}", file=out, flush=True)
    return found


def main(argv=None):
    """For the post step of a preamplifier deck: the cells that signoff wrote into the run folder."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    else:
        print("error: no netlist named and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        announce(path, ("preamp",))
    except NetlistError as error:
        print("preamp_extracted = 0", flush=True)
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
