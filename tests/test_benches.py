import pathlib

import pytest

from fumir import loops, netlist, trim_dac
from flatten import core_schematic

ROOT = pathlib.Path(__file__).parent.parent


def instances(text):
    """Instance lines of a netlist body as name -> (nets, cell and parameters)."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        split = next((i for i, word in enumerate(words) if "=" in word), len(words))
        found[words[0]] = (words[1:split - 1], [words[split - 1]] + sorted(words[split:]))
    return found


def block(name):
    lines = (ROOT / "ip" / f"{name}.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith((".subckt", ".ends")))


def check_copy(name, prefix, nets):
    original = instances(block(name))
    deck = instances((ROOT / "benches" / "loops.sp").read_text())
    for instance, (pins, body) in original.items():
        copy = deck.get(prefix + instance[1:] if prefix else instance)
        assert copy is not None, f"{instance} of {name} is missing from the loops bench"
        assert copy[1] == body, f"{instance} of {name} differs in the loops bench"
        expected = [nets.get((instance, pin), nets.get(pin, pin)) for pin in pins]
        assert copy[0] == expected, f"{instance} of {name} is wired differently in the loops bench"


def test_preamp_copy_matches_the_block():
    nets = {"vss": "0", "vcmfb1": "load1", "vcmfb2": "load2", ("xcmfb1", "vcmfb1"): "amp1", ("xcmfb2", "vcmfb2"): "amp2"}
    check_copy("preamp", None, nets)


@pytest.mark.parametrize("deck, module", [("loops", loops), ("trim_dac", trim_dac)])
def test_core_instance_fits_the_variant(deck, module):
    lines = netlist.logical_lines((ROOT / "benches" / f"{deck}.sp").read_text())
    instance = [line.split() for line in lines if line.startswith("xcore ")]
    header = module.core_variant(core_schematic()).splitlines()[0].split()
    assert len(instance) == 1 and instance[0][-1] == module.VARIANT == header[1]
    assert len(instance[0]) == len(header)
