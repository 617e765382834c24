import json
import threading
import time

import numpy
import pytest

from benches import sim_cache, vco_char

DECK = """store test
.include {include}
v1 a 0 {volts}
r1 a b 1k
r2 b 0 {lower}
.control
op
wrdata divided.txt v(b)
quit
.endc
.end
"""


def write_deck(folder, include_text, volts="1.8", lower="1k", comment=""):
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "parts.spice"
    include.write_text(include_text)
    deck = folder / "divider.sp"
    deck.write_text(comment + DECK.format(include=include, volts=volts, lower=lower))
    return deck


def divided(folder):
    return float((folder / "divided.txt").read_text().split()[-1])


@pytest.fixture
def store(tmp_path, monkeypatch):
    root = tmp_path / "store"
    monkeypatch.setenv(sim_cache.FOLDER, str(root))
    return root


def test_key_ignores_comments_and_follows_included_text(tmp_path):
    first = write_deck(tmp_path / "a", "* the parts of bench a\nr3 b 0 1meg\n")
    second = write_deck(tmp_path / "b", "* the parts of bench b\nr3 b 0 1meg\n", comment="* another title comment\n")
    changed = write_deck(tmp_path / "c", "r3 b 0 2meg\n")
    assert sim_cache.deck_key(first, first.parent) == sim_cache.deck_key(second, second.parent)
    assert sim_cache.deck_key(first, first.parent) != sim_cache.deck_key(changed, changed.parent)


PARTS = """.subckt leg top bottom
r1 top mid {upper}
xinner mid bottom half
.ends leg
.subckt half top bottom
r1 top bottom 500
.ends half
.subckt spare top bottom
r1 top bottom {spare}
.ends spare
"""


def test_key_takes_only_the_subcircuits_reached(tmp_path):
    def key(name, upper="500", spare="1k", instance="x1 b 0 leg"):
        deck = write_deck(tmp_path / name, PARTS.format(upper=upper, spare=spare) + instance + "\n")
        return sim_cache.deck_key(deck, deck.parent)

    plain = key("plain")
    assert key("spare", spare="2k") == plain
    assert key("leg", upper="600") != plain
    assert key("split", instance="x1 b 0\n+ leg") == plain
    assert key("both", instance="x1 b 0 leg\nx2 b 0 spare") != plain


def test_a_garbled_subcircuit_fails(tmp_path):
    unended = write_deck(tmp_path / "a", ".subckt leg top bottom\nr1 top bottom 1k\n")
    with pytest.raises(sim_cache.CacheError, match="no .ends"):
        sim_cache.deck_key(unended, unended.parent)
    circular = write_deck(tmp_path / "b", "")
    (circular.parent / "parts.spice").write_text(f".include {circular.parent / 'parts.spice'}\n")
    with pytest.raises(sim_cache.CacheError, match="includes itself"):
        sim_cache.deck_key(circular, circular.parent)


def test_key_follows_spiceinit_and_cosim_program(tmp_path):
    deck = write_deck(tmp_path / "a", "r3 b 0 1meg\n")
    plain = sim_cache.deck_key(deck, deck.parent)
    (deck.parent / ".spiceinit").write_text("set num_threads=1\n")
    with_init = sim_cache.deck_key(deck, deck.parent)
    assert with_init != plain
    deck.write_text(deck.read_text().replace(".control", '.model d d_cosim sim_args=["logic.vvp"]\n.control'))
    (deck.parent / "logic.vvp").write_text("one program")
    one = sim_cache.deck_key(deck, deck.parent)
    (deck.parent / "logic.vvp").write_text("another program")
    assert sim_cache.deck_key(deck, deck.parent) != one


def test_a_stored_run_puts_back_its_files(tmp_path, store):
    first = write_deck(tmp_path / "a", "r3 b 0 1meg\n")
    done, stored = sim_cache.run_ngspice(first, first.parent, 60)
    assert done.returncode == 0 and not stored
    assert divided(first.parent) == pytest.approx(0.8993, abs=1e-3)

    second = write_deck(tmp_path / "b", "r3 b 0 1meg\n")
    done, stored = sim_cache.run_ngspice(second, second.parent, 60)
    assert stored and done.returncode == 0
    assert divided(second.parent) == divided(first.parent)

    # half the lower resistor: not the stored run
    third = write_deck(tmp_path / "c", "r3 b 0 1meg\n", lower="500")
    done, stored = sim_cache.run_ngspice(third, third.parent, 60)
    assert not stored
    assert divided(third.parent) == pytest.approx(0.5997, abs=1e-3)


def test_without_a_store_every_run_runs(tmp_path, monkeypatch):
    monkeypatch.delenv(sim_cache.FOLDER, raising=False)
    deck = write_deck(tmp_path / "a", "r3 b 0 1meg\n")
    assert not sim_cache.run_ngspice(deck, deck.parent, 60)[1]
    assert not sim_cache.run_ngspice(deck, deck.parent, 60)[1]


def test_a_failed_run_is_not_stored(tmp_path, store):
    deck = write_deck(tmp_path / "a", "r3 b 0 1meg\n")
    deck.write_text(deck.read_text().replace("op\n", "op\nfoo_no_such_command\nexit 3\n"))
    first, _ = sim_cache.run_ngspice(deck, deck.parent, 60)
    assert first.returncode != 0
    second, stored = sim_cache.run_ngspice(deck, deck.parent, 60)
    assert second.returncode != 0 and not stored


def test_a_relative_store_fails(monkeypatch):
    monkeypatch.setenv(sim_cache.FOLDER, "build/simcache")
    with pytest.raises(sim_cache.CacheError):
        sim_cache.folder()


def test_a_garbled_value_fails(store):
    store.mkdir()
    (store / "abc.json").write_text("{not json")
    with pytest.raises(sim_cache.CacheError):
        sim_cache.shared(["abc"], lambda wanted: {key: 1 for key in wanted})


def test_values_are_made_once(store):
    calls = []

    def compute(wanted):
        calls.append(sorted(wanted))
        return {key: {"value": len(key)} for key in wanted}

    assert sim_cache.shared(["aa", "b", "aa"], compute) == {"aa": {"value": 2}, "b": {"value": 1}}
    assert sim_cache.shared(["b", "ccc"], compute) == {"b": {"value": 1}, "ccc": {"value": 3}}
    assert calls == [["aa", "b"], ["ccc"]]


def test_a_value_being_made_elsewhere_is_waited_for(store):
    store.mkdir()
    handle = sim_cache.try_lock(store, "key")
    assert handle is not None
    found, calls = {}, []
    waiter = threading.Thread(target=lambda: found.update(sim_cache.shared(["key"], lambda wanted: calls.append(wanted) or {"key": 2})))
    waiter.start()
    time.sleep(0.3)
    assert waiter.is_alive()
    sim_cache.store(store, "key", 1)
    sim_cache.release(handle)
    waiter.join(10)
    assert found == {"key": 1} and calls == []


def test_oscillator_points_are_measured_once(tmp_path, store, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(".subckt vco a b\n.ends\n")
    runs = []

    def run_points(work, header, netlist, vdd, points, processes):
        runs.append(list(points))
        return [{"band": band, "vtune": volts, "hz": 1.6e9 + 1e7 * band + 1e8 * volts, "cpu_s": 5.0} for band, volts in points]

    monkeypatch.setattr(vco_char, "run_points", run_points)
    first = vco_char.frequencies(tmp_path / "one", header, netlist, 1.8, [(3, 0.55), (4, 0.55)], details=True)
    second = vco_char.frequencies(tmp_path / "two", header, netlist, 1.8, [(4, 0.55), (5, 0.55)], details=True)
    # the points to make go in the caller's order, since a point's start follows the one before it in its deck
    assert runs == [[(3, 0.55), (4, 0.55)], [(5, 0.55)]]
    vco_char.frequencies(tmp_path / "four", header, netlist, 1.8, [(9, 0.55), (7, 0.55), (8, 0.55)])
    assert runs[-1] == [(9, 0.55), (7, 0.55), (8, 0.55)]
    assert [point["hz"] for point in second] == [first[1]["hz"], pytest.approx(1.705e9)]
    assert [point["cpu_s"] for point in second] == [0.0, 5.0]

    # another supply is another point
    vco_char.frequencies(tmp_path / "three", header, netlist, 1.71, [(4, 0.55)])
    assert runs[-1] == [(4, 0.55)]
    assert json.loads(next(store.glob("*.json")).read_text())["band"] in (3, 4, 5)


def test_pump_parts_are_made_once(tmp_path, store):
    from benches import pump_char

    made = []

    def make():
        made.append(1)
        return {"offsets": numpy.array([-2e-11, 0.0, 2e-11]), "reset": numpy.float64(2.3e-10), "code": 3, "cpu_s": 40.0}

    circuit = [".include parts.spice", "r1 a 0 1k"]
    (tmp_path / "parts.spice").write_text("* parts\n")
    first = pump_char.stored("curve", tmp_path, circuit, (1.8, 26, 0), make)
    again = pump_char.stored("curve", tmp_path, circuit, (1.8, 26, 0), make)
    other = pump_char.stored("curve", tmp_path, circuit, (1.8, 26, 1), make)
    assert len(made) == 2
    assert isinstance(again["offsets"], numpy.ndarray) and list(again["offsets"]) == [-2e-11, 0.0, 2e-11]
    assert again["reset"] == 2.3e-10 and again["code"] == 3
    assert [first["cpu_s"], again["cpu_s"], other["cpu_s"]] == [40.0, 0.0, 40.0]
