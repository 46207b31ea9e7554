"""A flat copy of a schematic cell, named as signoff names an extracted one (x1/n becomes x1_n), for tests
and for trying a bench before its cell is drawn. It is no extraction: it holds no parasitic capacitor."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fumir.netlist import logical_lines  # noqa: E402

CORE_FILES = ("core", "limiter", "trim_dac", "replica_bias", "ring", "copy_path", "delay_cell", "inj_pair",
              "inj_dummy", "copy_cell", "d2s")


def definitions(paths):
    found = {}
    name = None
    for path in paths:
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name][1].append(words)
    return found


def flatten(cell, found, prefix="", mapping=None, out=None):
    ports, lines = found[cell]
    mapping = mapping or {port: port for port in ports}
    out = [] if out is None else out

    def net(name):
        return mapping.get(name, prefix + name)

    for words in lines:
        values = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        model = values[-1].lower()
        if words[0].lower().startswith("x") and model in found:
            inner = dict(zip(found[model][0], (net(value) for value in values[:-1])))
            flatten(model, found, prefix + words[0].lower() + "_", inner, out)
        else:
            out.append(" ".join([f"X{len(out)}"] + [net(value) for value in values[:-1]] + [model] + parameters))
    return out


def flat_netlist(cell="core", files=CORE_FILES):
    found = definitions(ROOT / "ip" / f"{name}.spice" for name in files)
    lines = flatten(cell, found)
    return "\n".join([f".subckt {cell} " + " ".join(found[cell][0])] + lines + [f".ends {cell}"]) + "\n"


if __name__ == "__main__":
    sys.stdout.write(flat_netlist(*sys.argv[1:2]))
