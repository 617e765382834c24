import numpy as np
import pytest

from benches import divider_char, divider_measure


def test_parts_hold_every_modulus_once():
    moduli = [modulus for part in divider_char.PARTS for modulus in part]
    assert sorted(moduli) == [8, *range(13, 21)]


def test_merged_parts():
    first = ({13: 3.0e-9, 20: 3.1e-9}, 1, 50.0)
    second = ({8: 2.9e-9, 16: 3.05e-9}, 1, 40.0)
    delays, lag, cpu = divider_char.merged([first, second])
    assert delays == {8: 2.9e-9, 13: 3.0e-9, 16: 3.05e-9, 20: 3.1e-9}
    assert lag == 1
    assert cpu == 90.0


@pytest.mark.parametrize("lags", [(1, 2), (2, 1)])
def test_parts_that_disagree_on_latency_fail(lags):
    parts = [({13: 3.0e-9}, lags[0], 1.0), ({20: 3.1e-9}, lags[1], 1.0)]
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.merged(parts)


def fake_ngspice(edges, vdd=1.8, stop=25e-9, step=5e-12):
    """A stand-in for ngspice that writes time and the load column with a pulse from each edge."""
    time = np.arange(0, stop, step)
    load = np.zeros_like(time)
    for edge in edges:
        load[(time >= edge) & (time < edge + 2e-9)] = vdd
    decks = []

    def run(work, path, minutes, shared=False):
        decks.append(path.read_text())
        rows = [f"time {divider_measure.LOAD}"] + [f"{t:.9e} {v:.4e}" for t, v in zip(time, load)]
        (work / divider_char.TABLE).write_text("\n".join(rows) + "\n")
        return 6.0, 0.1
    return run, decks


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in (*divider_char.KIT_CELLS, "div_retime")))
    return str(path)


def test_held_run_anchors_on_the_third_load_edge(tmp_path, monkeypatch):
    # at 1.64 GHz a period of 16 is 9.756 ns; the second and third edges are a whole period apart
    run, decks = fake_ngspice([1.9e-9, 10.3e-9, 20.1e-9], stop=40e-9)
    monkeypatch.setattr(divider_char, "ngspice", run)
    first, cpu = divider_char.held_run(tmp_path, "/h.spice", netlist(tmp_path), 1.8, 1.64e9, 0.25)
    assert first == pytest.approx(20.1e-9 - 32 / 1.64e9, abs=6e-12) and cpu == 6.0
    assert ".tran 1.22e-11 37.0n" in decks[0] and ".param drive=0.2500" in decks[0]


def test_held_run_without_an_edge_near_the_third_fails(tmp_path, monkeypatch):
    run, _ = fake_ngspice([1.9e-9, 10.3e-9], stop=30e-9)
    monkeypatch.setattr(divider_char, "ngspice", run)
    with pytest.raises(divider_char.CharacterisationError, match="no load edge of the held run"):
        divider_char.held_run(tmp_path, "/h.spice", netlist(tmp_path), 1.8, 1.64e9, 0.25)


def load_table(path, loads, outputs, vdd=1.8, stop=60e-9, step=5e-12):
    time = np.arange(0, stop, step)
    columns = [time]
    for edges in (loads, outputs):
        level = np.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + 2e-9)] = vdd
        columns.append(level)
    rows = [f"time {divider_measure.LOAD} {divider_measure.OUTPUT}"]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def test_lead_of_d_over_div_out(tmp_path):
    loads = [5e-9, 15e-9, 25e-9, 35e-9, 45e-9]
    outputs = [5e-9 + 1.3e-9, 15e-9 + 1.3e-9, 25e-9 + 1.2e-9, 35e-9 + 1.4e-9, 45e-9 + 1.3e-9]
    for index in range(len(divider_char.PARTS)):
        (tmp_path / f"part{index}").mkdir()
        load_table(tmp_path / f"part{index}" / divider_char.TABLE, loads, outputs)
    found = divider_char.leads(tmp_path / "part0" / divider_char.TABLE, 1.8)
    assert found == pytest.approx([1.3e-9, 1.2e-9, 1.4e-9, 1.3e-9], abs=6e-12)
    assert divider_char.mean_lead(tmp_path, 1.8) == pytest.approx(1.3e-9, abs=6e-12)


def test_lead_without_its_tables_fails(tmp_path):
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.mean_lead(tmp_path, 1.8)
    load_table(tmp_path / "short.txt", [5e-9], [6.3e-9])
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.leads(tmp_path / "short.txt", 1.8)
