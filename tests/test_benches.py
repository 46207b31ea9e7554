import pathlib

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


def test_replica_copy_matches_the_block():
    nets = {"vss": "0", "tail": "r_tail", "replica": "r_replica", "reference": "r_reference",
            "amp_tail": "r_amp_tail", "mirror": "r_mirror", ("xm5", "vbp"): "r_gate"}
    check_copy("replica_bias", "xr_", nets)


def test_preamp_copy_matches_the_block():
    nets = {"vss": "0", "vcmfb1": "load1", "vcmfb2": "load2", ("xcmfb1", "vcmfb1"): "amp1", ("xcmfb2", "vcmfb2"): "amp2"}
    check_copy("preamp", None, nets)
