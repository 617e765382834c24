import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/behavioural/fitted_divider.sv", ROOT / "tb/fitted_divider_tb.sv"]
CYCLE = 0.5
LOAD_CYCLES = 4


def run(tmp_path, load_cycles, *arguments):
    image = tmp_path / f"fitted_{load_cycles}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DLOAD_CYCLES={load_cycles}", "-o", str(image), *map(str, SOURCES)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)


def events(text):
    """Period ends with their moduli, and word changes with their words, in ns."""
    ends, changes = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["announce"]:
            ends.append((float(fields[1]) + CYCLE, int(fields[2])))
        elif fields[:1] == ["word"]:
            changes.append((float(fields[1]), int(fields[2])))
    if len(ends) < 10 or len(changes) < 8:
        raise ValueError(f"{len(ends)} period ends and {len(changes)} word changes")
    return np.array(ends), np.array(changes)


def word_at(changes, instant, start=16):
    taken = changes[changes[:, 0] < instant]
    return int(taken[-1, 1]) if len(taken) else start


def periods(tmp_path, offset_ns, load_cycles=LOAD_CYCLES):
    """Moduli of the periods after the first two, and the words in force at the load edges
    that set them, the load edge LOAD_CYCLES after the end two periods before."""
    done = run(tmp_path, load_cycles, f"+offset_ns={offset_ns}")
    assert done.returncode == 0, done.stdout
    ends, changes = events(done.stdout)
    lengths = np.round(np.diff(ends[:, 0]) / CYCLE).astype(int)
    assert list(lengths) == list(ends[1:, 1].astype(int))
    moduli = list(ends[2:, 1].astype(int))
    loaded = [word_at(changes, end + load_cycles * CYCLE) for end in ends[:-2, 0]]
    previous = [word_at(changes, end) for end in ends[:-2, 0]]
    return moduli, loaded, previous


def test_word_before_the_load_edge_sets_the_period_after_next(tmp_path):
    moduli, loaded, previous = periods(tmp_path, LOAD_CYCLES * CYCLE - 0.25)
    assert moduli == loaded
    assert moduli != previous
    assert set(moduli) >= set(range(13, 21))


def test_word_after_the_load_edge_waits_a_period(tmp_path):
    moduli, loaded, previous = periods(tmp_path, LOAD_CYCLES * CYCLE + 0.25)
    assert moduli == loaded
    assert moduli == previous


def test_load_on_the_period_end_as_before(tmp_path):
    moduli, loaded, _ = periods(tmp_path, 0.25, load_cycles=0)
    assert moduli == loaded


@pytest.mark.parametrize("load_cycles", [13, -1])
def test_load_past_the_shortest_period_fails(tmp_path, load_cycles):
    assert run(tmp_path, load_cycles, "+offset_ns=1").returncode != 0


def test_missing_offset_fails(tmp_path):
    assert run(tmp_path, LOAD_CYCLES).returncode != 0
    with pytest.raises(ValueError):
        events("announce 7.5 16\n")
