import numpy as np
import pytest

from benches import divider, divider_char, divider_measure, divider_stimulus
from test_divider_measure import STEPPED, synthetic, write_table

HEADER = "* generated\n* 5 moduli from 20.0 ns, last edge 52.5 ns, stop 57 ns\n* moduli: 16 13 20 16 15\n"


def write_header(path, segments):
    path.write_text(HEADER + segments + "\n")
    return path


def pairs(moduli):
    return set(zip(moduli, moduli[1:]))


def test_parts_keep_every_pair_of_the_whole_sequence(tmp_path):
    parts = divider.word_files(tmp_path, 2.6e-9, sample=False)
    assert [(first, last) for _, _, _, first, last in parts] == [(0, 1), (0, 1), (1, None)]
    headers = [divider_measure.read_header(words) for _, words, _, _, _ in parts]
    whole = divider_stimulus.bench_segments()[0][1]
    fastest = [moduli for _, moduli, _ in headers[:2]]
    assert fastest[0] + fastest[1][2:] == whole and fastest[0][-2:] == fastest[1][:2]
    # the first period of a run may go unjudged, so each pair lies past a run's first modulus
    assert pairs(whole) <= pairs(fastest[0]) | pairs(fastest[1][1:])
    assert pairs(whole) <= pairs(fastest[0]) | pairs(fastest[1]) and len(pairs(whole)) == 64
    assert [round(frequency) for frequency, _ in headers[2][2]] == [2000000000, 1680000000, 1600000000]
    assert headers[2][1][:4] == [16, 16, 16, 13]
    for (place, words, stop, _, _), (first, moduli, _) in zip(parts, headers):
        assert words.parent == place and place.parent == tmp_path
        assert first == pytest.approx(2.6e-9 + 16e-9, abs=1e-12)
        assert 0 < stop < 806e-9


def test_sample_runs_the_parts_at_two_gigahertz_alone(tmp_path):
    parts = divider.word_files(tmp_path, 2.6e-9, sample=True)
    assert len(parts) == 2 and [(first, last) for _, _, _, first, last in parts] == [(0, 1), (0, 1)]
    stops = [stop for _, _, stop, _, _ in parts]
    assert max(stops) < 340e-9 and sum(stops) < 680e-9


def test_deck_takes_the_corner_the_drive_and_the_stop():
    words = divider.WORDS_FILE
    lines = divider.deck("/corner/header.spice", "/corner/cells.spice", words, 0.2137, 627e-9).splitlines()
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/cells.spice", ".param drive=0.2137"]
    assert f".include {divider.ROOT / 'spice/divider.spice'}" in lines
    assert f".include {words}" in lines
    assert [line for line in lines if line.startswith(".tran")] == [".tran 10p 627n"]
    whole = divider.deck("/corner/header.spice", "/corner/cells.spice", words, 0.2137).splitlines()
    assert [line for line in whole if line.startswith(".tran")] == [".tran 10p 806n"]
    assert not [line for line in whole if line.startswith(".include") and not line.split()[1].startswith("/")]


def test_deck_needs_its_includes(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text("title\n.include spice/divider.spice\n.tran 10p 802n\n.end\n")
    monkeypatch.setattr(divider, "DECK", deck)
    with pytest.raises(divider.BenchError, match="not one line"):
        divider.deck("/h.spice", "/n.spice", divider.WORDS_FILE, 0.2)


@pytest.mark.parametrize("volts", [0.0, -0.2, float("nan")])
def test_deck_needs_a_drive(volts):
    with pytest.raises(divider.BenchError, match="amplitude"):
        divider.deck("/h.spice", "/n.spice", divider.WORDS_FILE, volts)


def test_tank_is_driven_at_the_measured_amplitude_through_the_coil():
    text = divider.DECK.read_text() + divider.WORDS_FILE.read_text()
    assert "{drive}*sin(" in text and "0.6*sin(" not in text
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith(("r", "l", "k"))}
    assert lines["rtankp"] == ["tankp", "tankpl", "1.5"] and lines["ltankp"] == ["tankpl", "clkp", "1n"]
    assert lines["ltankn"] == ["clkn", "tanknl", "1n"] and lines["rtankn"] == ["tanknl", "tankn", "1.5"]
    assert lines["ktank"] == ["ltankp", "ltankn", "0.5"]
    assert "iref1" not in text and "xbias vdd 0 en ib_vco ib1 ib2 ib_if ib_buf ib_amp bias" in text


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return tmp_path


def fake_drive(work, header, netlist, vdd):
    return {"drive_v": 0.2137, "drive_band": 37, "drive_vtune_v": 0.52, "drive_ghz": 1.58,
            "drive_points": 10, "drive_cpu_seconds": 40.0}


def fake_held(folder, header, netlist, volts, vdd):
    return 2.6e-9, 5.0


def fake_words(words, stop=68e-9):
    def parts(folder, first_edge, sample):
        (folder / "part0").mkdir(parents=True, exist_ok=True)
        return [(folder / "part0", words, stop, 0, 1)]
    return parts


def fake_run(table):
    """A stand-in for ngspice that writes the given table, or nothing."""
    def run(work, path):
        if table is not None:
            (work / divider_measure.WAVES).write_text(table)
        return 12.5
    return run


def test_sample_prints_the_first_segment_alone(corner, monkeypatch, capsys):
    columns, _ = synthetic(STEPPED)
    write_table(corner / "waves.txt", columns, divider_measure.COLUMNS)
    words = corner / "words.spice"
    words.write_text(HEADER + "* segments: 2.00GHz@0.000ns 1.60GHz@100.000ns\n")
    monkeypatch.setattr(divider, "word_files", fake_words(words))
    monkeypatch.setattr(divider, "held_run", fake_held)
    monkeypatch.setattr(divider, "run", fake_run((corner / "waves.txt").read_text()))
    monkeypatch.setattr(divider.drive, "measure", fake_drive)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert divider.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wrong_periods"]) == 0
    assert float(figures["judged_periods"]) == 8
    assert float(figures["drive_v"]) == 0.2137
    assert float(figures["first_edge_ns"]) == pytest.approx(2.6)
    assert float(figures["cpu_seconds"]) == 57.5
    assert "delay_spread_2000mhz_ps" in figures
    assert not [name for name in figures if "1600mhz" in name] and "retime_margin_ps" not in figures
    deck = (corner / "run/divider/part0" / divider.RUN).read_text()
    assert ".tran 10p 68n" in deck and ".param drive=0.2137" in deck


def test_missing_or_garbled_run_fails(corner, monkeypatch):
    monkeypatch.setattr(divider.drive, "measure", fake_drive)
    monkeypatch.setattr(divider, "held_run", fake_held)
    monkeypatch.setattr(divider, "run", fake_run(None))
    assert divider.main() == 1
    names = divider_measure.COLUMNS
    garbled = " ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n" + " ".join(["1e-9", "x"] + ["0"] * (len(names) - 2)) + "\n"
    monkeypatch.setattr(divider, "run", fake_run(garbled))
    assert divider.main() == 1


def test_stale_waves_are_not_measured(corner, monkeypatch):
    columns, _ = synthetic(STEPPED)
    folder = corner / "run/divider/part0"
    folder.mkdir(parents=True)
    write_table(folder / divider_measure.WAVES, columns, divider_measure.COLUMNS)
    monkeypatch.setattr(divider.drive, "measure", fake_drive)
    monkeypatch.setattr(divider, "held_run", fake_held)
    monkeypatch.setattr(divider, "run", fake_run(None))
    assert divider.main() == 1


def test_oscillator_that_fails_stops_the_bench(corner, monkeypatch):
    def failing(work, header, netlist, vdd):
        raise divider.drive.DriveError("no band reaches 1.58 to 1.70 GHz")
    monkeypatch.setattr(divider.drive, "measure", failing)
    monkeypatch.setattr(divider, "run", lambda work, path: pytest.fail("ran without a drive"))
    assert divider.main() == 1


def test_garbled_word_file_fails(corner, monkeypatch):
    columns, _ = synthetic(STEPPED)
    write_table(corner / "waves.txt", columns, divider_measure.COLUMNS)
    words = corner / "words.spice"
    words.write_text("* generated\n* nothing here\n")
    monkeypatch.setattr(divider, "word_files", fake_words(words))
    monkeypatch.setattr(divider.drive, "measure", fake_drive)
    monkeypatch.setattr(divider, "held_run", fake_held)
    monkeypatch.setattr(divider, "run", fake_run((corner / "waves.txt").read_text()))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert divider.main() == 1


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert divider.main() != 0


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Circuit: divider bench\nError: unknown subckt: xdivider\n"
        stderr = ""
    monkeypatch.setattr(divider_char.subprocess, "run", lambda *arguments, **options: Done())
    path = tmp_path / "deck.sp"
    path.write_text("title\n.end\n")
    with pytest.raises(divider.BenchError, match="unknown subckt"):
        divider.run(tmp_path, path)
    Done.stdout = "Note: Simulation executed from .control section\n"
    assert divider.run(tmp_path, path) >= 0
    Done.returncode = 1
    with pytest.raises(divider.BenchError, match="exit 1"):
        divider.run(tmp_path, path)


def load_table(edges, stop=25e-9, step=5e-12, vdd=1.8):
    """time and the load column with a 2 ns high pulse from each edge."""
    time = np.arange(0, stop, step)
    load = np.zeros_like(time)
    for edge in edges:
        load[(time >= edge) & (time < edge + 2e-9)] = vdd
    return {"time": time, divider_measure.LOAD: load}


@pytest.mark.parametrize("edges, first", [
    ([2.13e-9, 8.285e-9, 16.395e-9, 22.875e-9], 0.395e-9),
    ([3.145e-9, 11.355e-9, 19.415e-9], 3.415e-9),
    ([1.896e-9, 7.056e-9, 15.156e-9, 23.256e-9], 7.256e-9),
])
def test_held_run_anchors_the_sequence_on_its_third_load_edge(corner, monkeypatch, edges, first):
    columns = load_table(edges)
    decks = []

    def run(work, path):
        decks.append(path.read_text())
        write_table(work / divider_measure.WAVES, columns, list(columns))
        return 7.0
    monkeypatch.setattr(divider, "run", run)
    anchor, seconds = divider.held_run(corner / "held", "/h.spice", "/n.spice", 0.3, 1.8)
    assert anchor == pytest.approx(first, abs=6e-12) and seconds == 7.0
    assert ".tran 10p 31n" in decks[0] and ".param drive=0.3000" in decks[0]
    words = (corner / "held" / "held_words.spice").read_text()
    sources = [line for line in words.splitlines() if line.startswith("vword")]
    assert "* moduli: 16\n" in words and len(sources) == 5
    assert all(len(line.split("pwl(")[1].split()) == 4 for line in sources)


def test_held_run_without_its_edges_fails(corner, monkeypatch):
    columns = load_table([])
    monkeypatch.setattr(divider, "run", lambda work, path: write_table(work / divider_measure.WAVES, columns,
                                                                       list(columns)) or 7.0)
    with pytest.raises(ValueError, match="no load edge"):
        divider.held_run(corner / "held", "/h.spice", "/n.spice", 0.3, 1.8)


def test_word_files_start_the_sequence_two_periods_after_its_anchor(tmp_path):
    for anchor in (0.395e-9, 3.415e-9):
        parts = divider.word_files(tmp_path / f"{anchor:.3g}", anchor, sample=False)
        for _, words, _, _, _ in parts:
            first, moduli, segments = divider_measure.read_header(words)
            assert first == pytest.approx(anchor + 16e-9, abs=1e-12)
        first, moduli, segments = divider_measure.read_header(parts[0][1])
        assert moduli[:3] == [13, 20, 20] and len(segments) == 1
