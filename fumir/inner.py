"""Inner nets of the drawn core for the benches that reach inside it.

The extracted core is one flat subcircuit whose nets carry the schematic's names, an instance path joined by
underscores (xring_s1p is s1p of xring). A bench takes a copy of it under another name, with inner nets
brought out as extra ports, or with chosen device terminals moved onto nets of their own, so that a probe,
a held voltage or an ammeter can be attached from the bench deck. Devices are picked by the nets on their
terminals, because the extraction renumbers them.
"""

import dataclasses
import pathlib
import tomllib

from .netlist import NetlistError, logical_lines, value

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "core"
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("a", "b", "body"), "cap": ("top", "bottom")}
# the extraction may name either end of a channel or of a resistor first
SWAPS = {"mos": ({}, {"d": "s", "s": "d"}), "res": ({}, {"a": "b", "b": "a"}), "cap": ({},)}


@dataclasses.dataclass(frozen=True)
class Move:
    """Every device whose terminals hold `where` (terminal name to net) and whose model holds `kind` gets its
    `terminal` moved onto `net`, a new port of the copy; count, where given, is how many must match."""

    where: dict
    terminal: str
    net: str
    kind: str = "fet"
    count: int = 0


def kind_of(model):
    if "fet" in model:
        return "mos"
    if "res" in model:
        return "res"
    if "cap" in model:
        return "cap"
    return None


def split(line):
    """A device line as (name, nets, model, parameters); None for a line that is no kit device."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    values = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    model = values[-1].lower()
    if kind_of(model) is None:
        return None
    return words[0], values[:-1], model, parameters


def definitions(text):
    """Ports and logical lines of every subcircuit, by lower-case name."""
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def flatten(name, found, prefix="", mapping=None):
    """Lines of a subcircuit with its own subcircuits' instances expanded, nets named by instance path."""
    ports, lines = found[name]
    mapping = mapping if mapping is not None else {port: port for port in ports}
    out = []
    for line in lines:
        words = line.split()
        values = [word for word in words[1:] if "=" not in word]
        model = values[-1].lower() if values else ""
        if words[0].lower().startswith("x") and model in found:
            inner = {port: mapping.get(net, prefix + net) for port, net in zip(found[model][0], values[:-1])}
            out += flatten(model, found, prefix + words[0].lower() + "_", inner)
        elif words[0][0].lower() in "xcrvlmdq":
            nodes = len(values) - (1 if words[0][0].lower() in "xmdq" else 0)
            if words[0][0].lower() in "crlv":
                nodes = 2
            renamed = [mapping.get(net, prefix + net) for net in values[:nodes]]
            out.append(" ".join([words[0] + ("_" + prefix.rstrip("_") if prefix else "")] + renamed
                                + values[nodes:] + [word for word in words[1:] if "=" in word]))
        else:
            out.append(line)
    return out


def body(text, cell=CELL):
    """Ports and logical lines of a subcircuit, flat: a schematic's own subcircuits are expanded, so the
    schematic and the extracted layout are reached by the same names."""
    found = definitions(text)
    if cell not in found:
        raise NetlistError(f"no subcircuit {cell}")
    return found[cell][0], flatten(cell, found)


def nets(text, cell=CELL):
    """Every net of a subcircuit, ports included."""
    ports, lines = body(text, cell)
    found = set(ports)
    for line in lines:
        device = split(line)
        if device:
            found.update(device[1])
        elif line[0].lower() == "c":
            found.update(line.split()[1:3])
    return found


def matching(named, model, where, kind):
    """The swap of terminal names under which a device holds `where`, or None; named maps its terminals to nets."""
    if kind not in model:
        return None
    for swap in SWAPS[kind_of(model)]:
        if all(named.get(swap.get(role, role)) == net for role, net in where.items()):
            return swap
    return None


def variant(text, name, expose=(), moves=(), cell=CELL):
    """The subcircuit `cell` of a netlist copied as `name`, with the inner nets `expose` and the nets of
    `moves` appended to its ports in that order."""
    ports, lines = body(text, cell)
    known = nets(text, cell)
    missing = [net for net in expose if net not in known]
    if missing:
        raise NetlistError(f"{cell} has no net " + ", ".join(missing))
    counts = [0] * len(moves)
    out = []
    for line in lines:
        device = split(line)
        if device is None:
            out.append(line)
            continue
        label, terminals, model, parameters = device
        roles = TERMINALS[kind_of(model)]
        named = dict(zip(roles, terminals))
        for index, move in enumerate(moves):
            swap = matching(named, model, move.where, move.kind)
            if swap is not None:
                named[swap.get(move.terminal, move.terminal)] = move.net
                counts[index] += 1
        out.append(" ".join([label] + [named[role] for role in roles[:len(terminals)]] + [model] + parameters))
    for move, count in zip(moves, counts):
        if count == 0 or (move.count and count != move.count):
            raise NetlistError(f"{cell}: {count} devices matched {move.where} ({move.kind}), "
                               f"{move.count or 'at least 1'} expected")
    added = list(expose) + list(dict.fromkeys(move.net for move in moves))
    header = f".subckt {name} " + " ".join(ports + added)
    return "\n".join([header] + out + [f".ends {name}"]) + "\n"


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return path.read_text()


@dataclasses.dataclass(frozen=True)
class Device:
    label: str
    terminals: dict
    model: str
    parameters: tuple

    def width(self):
        """Width with its multiplier, in the netlist's unit."""
        values = dict(parameter.lower().split("=", 1) for parameter in self.parameters)
        if "w" not in values:
            raise NetlistError(f"{self.label} has no width")
        return value(values["w"]) * value(values.get("m", "1")) * value(values.get("mult", "1"))


def devices(text, cell=CELL):
    """Every kit device of a subcircuit, flat, with its terminals named (d g s b, a b body, top bottom)."""
    found = []
    for line in body(text, cell)[1]:
        device = split(line)
        if device:
            label, terminals, model, parameters = device
            found.append(Device(label, dict(zip(TERMINALS[kind_of(model)], terminals)), model, tuple(parameters)))
    return found


def find(found, where, model):
    """The devices of a list from devices() whose model is `model` and whose terminals hold `where`, drain and
    source in either order."""
    return [device for device in found
            if device.model == model and matching(device.terminals, device.model, where, model) is not None]


def schematic(cell=CELL):
    """The schematic files of a cell of ip/cells.toml as one netlist text."""
    with open(ROOT / "ip" / "cells.toml", "rb") as handle:
        cells = {entry["name"]: entry for entry in tomllib.load(handle).get("cell", [])}
    if cell not in cells:
        raise NetlistError(f"ip/cells.toml lists no cell {cell}")
    return "".join((ROOT / path).read_text() for path in cells[cell]["schematic"])


def supplies(text, name, owner, blocks, supply="vdd", cell=CELL):
    """The subcircuit `cell` copied as `name`, with every device terminal on `supply` moved onto a port of
    its block, SUPPLY_BLOCK, appended in the order of `blocks`. owner(model, nets) names a device's block,
    or None to leave it on `supply`; every block must get a device."""
    ports, lines = body(text, cell)
    used = set()
    out = []
    for line in lines:
        device = split(line)
        block = owner(device[2], device[1]) if device and supply in device[1] else None
        if block is None:
            out.append(line)
            continue
        if block not in blocks:
            raise NetlistError(f"{cell}: {device[0]} given to {block}, which is not a block")
        used.add(block)
        label, terminals, model, parameters = device
        moved = [f"{supply}_{block}" if net == supply else net for net in terminals]
        out.append(" ".join([label] + moved + [model] + parameters))
    empty = [block for block in blocks if block not in used]
    if empty:
        raise NetlistError(f"{cell}: no device on {supply} given to " + ", ".join(empty))
    header = f".subckt {name} " + " ".join(ports + [f"{supply}_{block}" for block in blocks])
    return "\n".join([header] + out + [f".ends {name}"]) + "\n"
