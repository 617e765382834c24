import numpy as np
import pytest

from benches import divider_measure

PERIOD = 0.5e-9
DELAY = 80e-12


def edge_train(moduli, start=30e-9):
    clock = np.arange(0, start + PERIOD * (sum(moduli) + 40), PERIOD)
    outputs = start + DELAY + PERIOD * np.concatenate(([0], np.cumsum(moduli)))
    return clock, outputs


def write_waves(path, moduli, vdd=1.8, start=30e-9, slip=None):
    clock_edges, output_edges = edge_train(moduli, start)
    if slip is not None:
        output_edges[slip] += PERIOD
    time = np.arange(0, clock_edges[-1], 10e-12)
    clock = 0.6 * np.sin(2 * np.pi * time / PERIOD)
    phase = np.searchsorted(output_edges, time, side="right")
    since = time - np.where(phase > 0, output_edges[np.clip(phase - 1, 0, None)], -1.0)
    output = np.where((phase > 0) & (since < 2e-9), vdd, 0.0)
    words = np.concatenate(([moduli[1]], moduli[1:], [16, 16]))
    changes = np.concatenate(([0.0], output_edges[:-1] + 3e-9))
    word = words[np.searchsorted(changes, time, side="right")]
    bits = [vdd * ((word >> bit) & 1) for bit in range(4, -1, -1)]
    names = ["time", divider_measure.CLOCK, divider_measure.OUTPUT] + divider_measure.WORD
    table = np.column_stack([time, clock, output] + bits)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def loaded(moduli):
    """Word on each edge: the one for the period after it."""
    return list(moduli[1:]) + [16, 16]


def test_known_sequence_is_all_right():
    moduli = [16, 13, 20, 15, 16, 8, 31, 17]
    clock, outputs = edge_train(moduli)
    periods, wrong = divider_measure.judge(clock, outputs, loaded(moduli))
    assert wrong == []
    assert [period[1] for period in periods] == moduli[1:]
    assert divider_measure.modulus_pairs(periods) == 6


def test_word_of_the_wrong_edge_is_caught():
    moduli = [16, 13, 20, 15, 16, 8, 31, 17]
    clock, outputs = edge_train(moduli)
    periods, wrong = divider_measure.judge(clock, outputs, moduli + [16])
    assert len(wrong) == 7


def test_half_length_periods_are_caught():
    moduli = [16, 13, 20, 15, 18]
    clock, outputs = edge_train([value // 2 for value in moduli])
    periods, wrong = divider_measure.judge(clock, outputs, loaded(moduli))
    assert len(wrong) == 4
    assert divider_measure.modulus_pairs(periods) == 0


def test_one_slipped_edge_spoils_two_periods_and_their_pairs():
    moduli = [13, 14, 15, 16, 17, 18]
    clock, outputs = edge_train(moduli)
    outputs[3] += PERIOD
    periods, wrong = divider_measure.judge(clock, outputs, loaded(moduli))
    assert [(period[1], period[2]) for period in wrong] == [(16, 15), (15, 16)]
    assert divider_measure.modulus_pairs(periods) == 1


def test_rising_edges_ignore_falling_edges():
    time = np.arange(0, 10e-9, 10e-12)
    value = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    edges = divider_measure.rising_edges(time, value, 0.9)
    assert edges == pytest.approx([1.005e-9], abs=6e-12)


def test_delay_from_the_last_clock_edge():
    clock, outputs = edge_train([16, 16, 16])
    assert divider_measure.delays(clock, outputs) == pytest.approx([DELAY] * 4, abs=1e-15)


def test_nearest_change_either_side():
    outputs = np.array([30e-9, 40e-9])
    assert divider_measure.nearest_change([29.5e-9, 30.8e-9], outputs) == pytest.approx(0.5e-9)
    assert divider_measure.nearest_change([29.2e-9, 30.3e-9], outputs) == pytest.approx(0.3e-9)


LONG = [16, 13, 20, 15, 16, 8, 31, 17, 17, 14, 19, 16]


def test_whole_file(tmp_path):
    write_waves(tmp_path / divider_measure.WAVES, LONG)
    figures, wrong = divider_measure.measure(tmp_path / divider_measure.WAVES, 1.8)
    assert wrong == []
    assert figures["judged_periods"] == 11
    assert figures["modulus_pairs"] == 10
    assert figures["delay_ps"] == pytest.approx(80, abs=6)
    assert figures["change_margin_ns"] == pytest.approx(1.0, abs=0.05)


def test_whole_file_with_a_slip(tmp_path):
    write_waves(tmp_path / divider_measure.WAVES, LONG, slip=2)
    figures, wrong = divider_measure.measure(tmp_path / divider_measure.WAVES, 1.8)
    assert figures["wrong_periods"] == 2
    assert figures["modulus_pairs"] == 8


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider_measure.main() != 0
    waves = tmp_path / divider_measure.WAVES
    waves.write_text("time v(div_out)\n0 0\n1e-9 1.8\n")
    assert divider_measure.main() != 0
    names = ["time", divider_measure.CLOCK, divider_measure.OUTPUT] + divider_measure.WORD
    waves.write_text(" ".join(names) + "\n0 0 0 0 0 0 0 0\n1e-9 0.5 garbage 0 0 0 0 0\n")
    assert divider_measure.main() != 0
    waves.write_text(" ".join(names) + "\n")
    assert divider_measure.main() != 0


def test_sweep_counts_late_and_mixed_periods():
    moduli = [15, 16, 15, 16, 13, 20]
    clock, outputs = edge_train([15, 16, 16, 16, 13, 31])
    periods, late, mixed = divider_measure.sweep_judge(clock, outputs, 30e-9, moduli)
    assert (periods, late, mixed) == (6, 1, 1)
    clock, outputs = edge_train([16, 15, 15, 16, 13, 20])
    assert divider_measure.sweep_judge(clock, outputs, 30e-9, moduli) == (6, 2, 0)


def test_sweep_header_must_be_readable(tmp_path):
    words = tmp_path / "words.spice"
    words.write_text("* generated\n* 3 moduli from 30.0 ns, last edge 52.0 ns\n* moduli: 15 16 13\n")
    assert divider_measure.read_sequence(words) == (pytest.approx(30e-9), [15, 16, 13])
    words.write_text("* generated\n* nothing here\n")
    with pytest.raises(ValueError):
        divider_measure.read_sequence(words)
