import pytest

from benches import divider, divider_char, divider_measure
from test_divider_measure import STEPPED, synthetic, write_table

HEADER = "* generated\n* 5 moduli from 20.0 ns, last edge 52.5 ns, stop 57 ns\n* moduli: 16 13 20 16 15\n"


def write_header(path, segments):
    path.write_text(HEADER + segments + "\n")
    return path


def test_sample_stops_the_tail_after_the_last_edge_before_the_step(tmp_path):
    # edges at 28, 34.5 and 44.5 ns before the step, 52.5 ns after it; 52.5 ns goes up to 53
    words = write_header(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@49.500ns")
    assert divider.segment_stop(words) == pytest.approx(53e-9, abs=1e-15)
    words = write_header(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@36.000ns")
    assert divider.segment_stop(words) == pytest.approx(43e-9, abs=1e-15)


def test_sample_stop_of_the_bench_word_file():
    assert divider.segment_stop(divider.WORDS_FILE) == pytest.approx(627e-9, abs=1e-15)


def test_sample_stop_needs_a_whole_header(tmp_path):
    with pytest.raises(OSError):
        divider.segment_stop(tmp_path / "missing.spice")
    words = write_header(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns")
    with pytest.raises(ValueError, match="no frequency step"):
        divider.segment_stop(words)
    words = write_header(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@25.000ns")
    with pytest.raises(ValueError, match="no period ends"):
        divider.segment_stop(words)
    words.write_text("* generated\n* nothing here\n")
    with pytest.raises(ValueError):
        divider.segment_stop(words)


def test_deck_takes_the_corner_and_the_stop():
    words = divider.WORDS_FILE
    lines = divider.deck("/corner/header.spice", "/corner/cells.spice", words, 627e-9).splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert f".include {divider.ROOT / 'spice/divider.spice'}" in lines
    assert f".include {words}" in lines
    assert [line for line in lines if line.startswith(".tran")] == [".tran 10p 627n"]
    whole = divider.deck("/corner/header.spice", "/corner/cells.spice", words).splitlines()
    assert [line for line in whole if line.startswith(".tran")] == [".tran 10p 806n"]
    assert not [line for line in whole if line.startswith(".include") and not line.split()[1].startswith("/")]


def test_deck_needs_its_includes(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text("title\n.include spice/divider.spice\n.tran 10p 802n\n.end\n")
    monkeypatch.setattr(divider, "DECK", deck)
    with pytest.raises(divider.BenchError, match="not one line"):
        divider.deck("/h.spice", "/n.spice", divider.WORDS_FILE)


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
    monkeypatch.setattr(divider, "WORDS_FILE", words)
    monkeypatch.setattr(divider, "run", fake_run((corner / "waves.txt").read_text()))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert divider.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wrong_periods"]) == 0
    assert float(figures["judged_periods"]) == 8
    assert float(figures["cpu_seconds"]) == 12.5
    assert "delay_spread_2000mhz_ps" in figures
    assert not [name for name in figures if "1600mhz" in name] and "retime_margin_ps" not in figures
    deck = (corner / "run/divider" / divider.RUN).read_text()
    assert ".tran 10p 68n" in deck


def test_missing_or_garbled_run_fails(corner, monkeypatch):
    monkeypatch.setattr(divider, "run", fake_run(None))
    assert divider.main() == 1
    names = divider_measure.COLUMNS
    garbled = " ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n" + " ".join(["1e-9", "x"] + ["0"] * (len(names) - 2)) + "\n"
    monkeypatch.setattr(divider, "run", fake_run(garbled))
    assert divider.main() == 1


def test_stale_waves_are_not_measured(corner, monkeypatch):
    columns, _ = synthetic(STEPPED)
    folder = corner / "run/divider"
    folder.mkdir(parents=True)
    write_table(folder / divider_measure.WAVES, columns, divider_measure.COLUMNS)
    monkeypatch.setattr(divider, "run", fake_run(None))
    assert divider.main() == 1


def test_sample_with_a_garbled_word_file_fails_before_a_run(corner, monkeypatch):
    words = corner / "words.spice"
    words.write_text("* generated\n* nothing here\n")
    monkeypatch.setattr(divider, "WORDS_FILE", words)
    monkeypatch.setattr(divider, "run", lambda work, path: pytest.fail("ran without a stop time"))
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
