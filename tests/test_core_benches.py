import pathlib

import pytest

from fumir import bench, inner, injection, lock, model, noise
from fumir.bench import BenchError

from flatten import core_schematic

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def environment(tmp_path, core_text, monkeypatch):
    # the netlist check has tests of its own
    monkeypatch.setattr(bench.netlist, "announce", lambda *args: None)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text)
    folder = tmp_path / "run"
    folder.mkdir()
    return bench.Environment({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                              "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"})


@pytest.fixture
def env(tmp_path, monkeypatch):
    return environment(tmp_path, core_schematic(), monkeypatch)


def lines(deck):
    return [line.split() for line in deck.splitlines() if line.strip()]


def instance(deck, label="xcore"):
    return next(words for words in lines(deck) if words[0] == label)


def variant(env, name):
    ports, body = inner.body((env.folder / f"{name}.spice").read_text(), name)
    return ports, [inner.split(line) for line in body if inner.split(line)]


def moved(env, name, nets):
    """Devices of a variant with a terminal on one of nets, as (label, terminals)."""
    _, devices = variant(env, name)
    return sorted((label, terminals) for label, terminals, _, _ in devices if set(terminals) & set(nets))


def test_core_ports_are_the_schematic_ones():
    ports, _ = inner.body(core_schematic())
    assert list(bench.CORE_PORTS) == ports


def test_core_instance_grounds_vss_and_maps_nets():
    words = bench.core(nets={"pre_p": "quiet"}, extra=("a",)).split()
    assert words[0] == "xcore" and words[-1] == "core"
    assert words[1] == "quiet" and words[-3] == "0" and words[-2] == "a"


def test_lock_deck_runs_the_core_whole(env):
    deck = lock.lock_deck(env)
    assert instance(deck)[1:-1] == [net if net != "vss" else "0" for net in bench.CORE_PORTS]
    assert not list(env.folder.glob("*.spice"))


def test_noise_deck_loads_the_preamplifier_with_the_core(env):
    words = instance(noise.noise_deck(env))
    assert words[1:3] == ["outp", "outn"] and words[-1] == "core"


@pytest.mark.parametrize("make", [lock.lock_deck, injection.injection_deck,
                                  lambda env: model.ring_deck(env, 16), lambda env: model.copy_deck(env, 16)])
def test_decks_load_the_receiver_nets_only(env, make):
    deck = make(env)
    loaded = {words[1] for words in lines(deck) if words[0].startswith("cw") and words[2] == "0"}
    assert loaded <= set(lock.WIRED_NETS)
    assert set(bench.OUTPUT_WIRES) <= loaded
    assert {words[1] for words in lines(deck) if words[0].startswith("xload")} == {"ring_clk", "fb", "ref", "copy_aux"}


def test_ring_deck_kicks_stage_one(env):
    deck = model.ring_deck(env, 16)
    ports, _ = variant(env, "core_ring")
    assert ports[-2:] == list(model.RING_NETS)
    assert instance(deck)[-3:] == ["xring_s1p", "xring_s1n", "core_ring"]
    assert instance(deck)[1:3] == ["quiet", "quiet"]
    assert next(words for words in lines(deck) if words[0] == "ikick")[1:3] == ["xring_s1n", "xring_s1p"]


def test_copy_deck_holds_the_rings_injection_pair(env):
    deck = model.copy_deck(env, 16)
    ports, _ = variant(env, "core_copy")
    assert ports[-6:] == ["xcopy_cp", "xcopy_cn", "xring_s1p", "xring_s1n", "pair_p", "pair_n"]
    assert instance(deck)[-7:-1] == ports[-6:]
    held = moved(env, "core_copy", ("pair_p", "pair_n"))
    assert [terminals[:3] for _, terminals in held] == [["pair_n", "inj_p", "xring_xinj1_tail"],
                                                        ["pair_p", "inj_n", "xring_xinj1_tail"]]


def test_injection_deck_holds_the_copy_cells_pair(env):
    deck = injection.injection_deck(env)
    assert instance(deck)[-7:] == ["inj_p", "inj_n", "xring_s1p", "xring_s1n", "pair_p", "pair_n", "core_held"]
    held = moved(env, "core_held", ("pair_p", "pair_n"))
    assert [terminals[:3] for _, terminals in held] == [["pair_p", "inj_n", "xcopy_xcopy_injection"],
                                                        ["pair_n", "inj_p", "xcopy_xcopy_injection"]]
    # the ring's own pair stays on stage 1
    stage = moved(env, "core_held", ("xring_xinj1_tail",))
    assert sorted(terminals[0] for _, terminals in stage if terminals[1] in ("inj_p", "inj_n")) == ["xring_s1n",
                                                                                                   "xring_s1p"]


def test_extracted_fingers_and_swapped_channels_are_all_held(tmp_path, monkeypatch):
    env = environment(tmp_path, (CASES / "core_pairs_extracted.spice").read_text(), monkeypatch)
    model.copy_deck(env, 16)
    held = moved(env, "core_copy", ("pair_p", "pair_n"))
    assert len(held) == 4
    for _, (drain, gate, source, _) in held:
        assert {drain, source} - {"xring_xinj1_tail"} == {"pair_p" if gate == "inj_n" else "pair_n"}


def test_a_core_without_the_net_fails(tmp_path, monkeypatch):
    extracted = (CASES / "core_pairs_extracted.spice").read_text().replace("xcopy_cp", "a_12_34#")
    env = environment(tmp_path, extracted, monkeypatch)
    with pytest.raises(BenchError):
        injection.injection_deck(env)
