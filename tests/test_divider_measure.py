import numpy as np
import pytest

from benches import divider_char, divider_measure

PERIOD = 0.5e-9
DELAY = 80e-12
STEP = 10e-12
RAMP = 50e-12

# stage delays of the synthetic divider, from the tank edge that ends the count
CELL1 = 0.14e-9
CELL3_CLOCK = 0.44e-9
SELECTED = 0.74e-9
LOAD = 1.6e-9
RETIMED = 2.22e-9
RETIMED_TANK = 2.40e-9
OUTPUT = 2.8e-9

# the word buffers' delay from each source to its bit
BUFFER = 0.12e-9


def edge_train(moduli, start=30e-9):
    clock = np.arange(0, start + PERIOD * (sum(moduli) + 40), PERIOD)
    outputs = start + DELAY + PERIOD * np.concatenate(([0], np.cumsum(moduli)))
    return clock, outputs


def loaded(moduli):
    """Word on each edge: the one for the period after it."""
    return list(moduli[1:]) + [16, 16]


def pulses(time, rises, width, high=1.0, low=0.0):
    """Pulses of the given width whose 50% rising crossing is at each time in rises."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1) - np.clip((time - rise - width + RAMP / 2) / RAMP, 0, 1)
    return low + (high - low) * np.clip(level, 0, 1)


def cell1_toggles(ends, moduli):
    """Cell 1 toggles one stage after each tank edge, and swallows the last one of an odd period."""
    rises, falls = [], []
    for end, modulus in zip(ends, moduli):
        for j in range(modulus - (modulus % 2)):
            (rises if j % 2 == 0 else falls).append(end + CELL1 + j * PERIOD)
    return np.array(rises), np.array(falls)


def synthetic(moduli, vdd=1.8, start=20e-9, extra=None, retimed=RETIMED, retimed_tank=RETIMED_TANK):
    """Columns of a divider run whose count ends at tank edges and whose stages follow them.

    extra(modulus) adds a delay to div_out after a period of that modulus.
    """
    extra = extra or (lambda modulus: 0.0)
    ends = start + PERIOD * np.concatenate(([0], np.cumsum(moduli)))
    stop = ends[-1] + 20e-9
    time = np.arange(0, stop, STEP)
    tank = 0.6 * np.sin(2 * np.pi * time / PERIOD)
    cycles = list(moduli) + [16]
    rises, falls = cell1_toggles(ends, cycles)
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall + RAMP / 2) / RAMP, 0, 1)
    cell1 = 0.6 * level - 0.3
    previous = [16] + list(moduli)
    columns = {
        "time": time,
        divider_measure.CLOCK: tank,
        divider_measure.CELL1: cell1,
        divider_measure.CELL3_CLOCK: pulses(time, ends + CELL3_CLOCK, 1e-9, vdd),
        divider_measure.SELECTED: pulses(time, ends + SELECTED, 2e-9, vdd),
        divider_measure.LOAD: pulses(time, ends + LOAD, 2e-9, vdd),
        divider_measure.RETIMED: pulses(time, ends + retimed, 2e-9, 0.2, -0.2),
        divider_measure.RETIMED_TANK: pulses(time, ends + retimed_tank, 2e-9, 0.2, -0.2),
        divider_measure.OUTPUT: pulses(time, ends + OUTPUT + np.array([extra(m) for m in previous]), 2e-9, vdd),
    }
    words = np.concatenate(([moduli[0]], moduli[1:], [16, 16]))
    changes = np.concatenate(([0.0], ends + 3e-9))
    word = words[np.clip(np.searchsorted(changes, time, side="right"), 0, len(words) - 1)]
    source = words[np.clip(np.searchsorted(changes - BUFFER, time, side="right"), 0, len(words) - 1)]
    for bit, name, source_name in zip(range(4, -1, -1), divider_measure.WORD, divider_measure.WORD_SOURCE):
        columns[name] = vdd * ((word >> bit) & 1)
        columns[source_name] = vdd * ((source >> bit) & 1)
    return columns, ends


def write_table(path, columns, names):
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_words(path, segments="* segments: 2.00GHz@0.000ns"):
    path.write_text(f"* generated\n* 3 moduli from 20.0 ns, last edge 52.0 ns\n* moduli: 15 16 13\n{segments}\n")
    return path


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


def test_a_period_across_a_frequency_step_is_not_judged():
    moduli = [16, 13, 20, 15, 16, 18]
    clock, outputs = edge_train(moduli)
    outputs[3:] -= 2 * PERIOD
    periods, wrong = divider_measure.judge(clock, outputs, loaded(moduli))
    assert [(period[1], period[2]) for period in wrong] == [(18, 20)]
    step = (outputs[2] + outputs[3]) / 2
    periods, wrong = divider_measure.judge(clock, outputs, loaded(moduli), steps=[step])
    assert wrong == []
    assert [period[1] for period in periods] == [13, 15, 16, 18]


def test_rising_edges_ignore_falling_edges():
    time = np.arange(0, 10e-9, 10e-12)
    value = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
    edges = divider_measure.rising_edges(time, value, 0.9)
    assert edges == pytest.approx([1.005e-9], abs=6e-12)


def test_trace_reaches_the_edge_that_ends_the_count_past_a_clock_period():
    clock = np.arange(0, 40e-9, PERIOD)
    ends = clock[[20, 33, 53]]
    cell1 = np.sort(np.concatenate((clock + CELL1, clock + CELL1 + 0.25e-9)))
    cell3_clock = np.sort(np.concatenate((ends + CELL3_CLOCK, ends + CELL3_CLOCK + 2e-9)))
    outputs = ends + OUTPUT
    found = divider_measure.trace(outputs, [ends + SELECTED, cell3_clock, cell1, clock])
    assert found == pytest.approx(ends, abs=1e-15)
    # the last clock edge before the output is 300 ps before it, five periods short of the delay
    assert outputs - divider_measure.last_before(clock, outputs) == pytest.approx([0.3e-9] * 3, abs=1e-15)


def test_count_ends_outvote_a_multiplexer_glitch():
    clock = np.arange(0, 60e-9, PERIOD)
    ends = clock[[20, 33, 53, 69, 85]]
    outputs = ends + OUTPUT
    selected = np.sort(np.append(ends + SELECTED, ends[2] + SELECTED + 1.5e-9))
    cell3_clock = np.sort(np.append(ends + CELL3_CLOCK, ends[2] + CELL3_CLOCK + 1.5e-9))
    cell1 = np.sort(np.concatenate((clock + CELL1, clock + CELL1 + 0.25e-9)))
    traced = divider_measure.trace(outputs, [selected, cell3_clock, cell1, clock])
    assert traced[2] == pytest.approx(ends[2] + 3 * PERIOD)
    assert divider_measure.count_ends(clock, outputs, traced) == pytest.approx(ends, abs=1e-15)


def test_count_ends_follow_traces_whole_periods_apart():
    # a stage whose delay comes near its edge spacing sends traces whole periods off
    clock = np.arange(0, 60e-9, PERIOD)
    ends = clock[[20, 33, 53, 69, 85]]
    outputs = ends + OUTPUT + np.array([0.0, 1.0, -1.0, 0.5, 0.0]) * 1e-12
    for shifts in ([0, 1, 2, 3, 4], [0, 0, 0, -1, -2], [3, 0, 0, 1, 0]):
        traced = ends + np.array(shifts) * PERIOD
        found = divider_measure.count_ends(clock, outputs, traced)
        # the median traced delay sets the whole periods; each end keeps its own edge
        offset = np.median(np.array(shifts))
        assert found == pytest.approx(ends + offset * PERIOD, abs=1e-15)


def test_count_ends_need_an_output_on_one_tank_edge():
    clock = np.arange(0, 60e-9, PERIOD)
    ends = clock[[20, 33, 53, 69, 85]]
    outputs = ends + OUTPUT
    # a fifth of a period off one tank edge still has its count end
    near = outputs + np.array([0, 0, 0.2, 0, 0]) * PERIOD
    assert divider_measure.count_ends(clock, near, ends) == pytest.approx(ends, abs=1e-15)
    for late in ([0, 0, 0.3, 0, 0], [0, -0.3, 0, 0, 0]):
        with pytest.raises(ValueError, match="one tank edge"):
            divider_measure.count_ends(clock, outputs + np.array(late) * PERIOD, ends)


def test_count_ends_need_most_edges_traced():
    clock = np.arange(0, 60e-9, PERIOD)
    ends = clock[[20, 33, 53, 69, 85]]
    traced = ends.copy()
    traced[[0, 1, 3]] = np.nan
    with pytest.raises(ValueError, match="fewer than half"):
        divider_measure.count_ends(clock, ends + OUTPUT, traced)
    traced[1] = ends[1]
    assert divider_measure.count_ends(clock, ends + OUTPUT, traced) == pytest.approx(ends, abs=1e-15)


def test_a_period_is_left_out_by_its_count_not_its_output():
    clock = np.arange(0, 80e-9, PERIOD)
    moduli = [16, 13, 20, 15, 16, 14]
    ends = 5e-9 + PERIOD * np.concatenate(([0], np.cumsum(moduli)))
    outputs = ends + OUTPUT
    words = list(moduli) + [16]
    step = ends[3] + 1e-9
    # the count from ends[3] holds the step, and both its output edges come after it; the
    # delay of outputs[3] also holds the step. Both periods that these edges bound are left out
    periods, _ = divider_measure.judge(clock, outputs, words, settle=0, steps=[step], lag=OUTPUT)
    assert [p[0] for p in periods] == pytest.approx(list(outputs[1:2]) + list(outputs[4:6]))
    # read by the output edges alone, only the period from outputs[2] would be left out
    periods, _ = divider_measure.judge(clock, outputs, words, settle=0, steps=[step])
    assert [p[0] for p in periods] == pytest.approx(list(outputs[1:2]) + list(outputs[3:6]))


def test_trace_gives_nan_without_an_earlier_edge():
    found = divider_measure.trace([1e-9, 5e-9], [[2e-9, 3e-9]])
    assert np.isnan(found[0]) and found[1] == pytest.approx(3e-9)


def test_delays_by_modulus_follow_the_period_that_ends():
    clock = np.arange(0, 100e-9, PERIOD)
    moduli = [13, 20, 16, 13]
    ends = 5e-9 + PERIOD * np.concatenate(([0], np.cumsum(moduli)))
    outputs = ends + np.array([0.0, 1.0e-9, 1.2e-9, 1.1e-9, 1.05e-9])
    delays = divider_measure.delays_by_modulus(clock, ends, outputs)
    assert delays == pytest.approx({13: 1.025e-9, 20: 1.2e-9, 16: 1.1e-9}, abs=1e-15)


def test_margin_takes_the_nearer_sampling_edge_on_either_side():
    clock = np.arange(0, 20e-9, PERIOD)
    assert divider_measure.margin([1.1e-9, 3.35e-9], clock) == pytest.approx(0.1e-9)
    assert divider_measure.margin([1.35e-9, 3.1e-9], clock) == pytest.approx(0.1e-9)
    assert divider_measure.margin([1.2e-9, 3.3e-9], clock) == pytest.approx(0.2e-9)
    with pytest.raises(ValueError):
        divider_measure.margin([30e-9], clock)


def test_nearest_change_either_side():
    outputs = np.array([30e-9, 40e-9])
    assert divider_measure.nearest_change([29.5e-9, 30.8e-9], outputs) == pytest.approx(0.5e-9)
    assert divider_measure.nearest_change([29.2e-9, 30.3e-9], outputs) == pytest.approx(0.3e-9)


LONG = [16, 13, 20, 15, 16, 8, 31, 17, 17, 14, 19, 16, 18]


def test_whole_file(tmp_path):
    columns, _ = synthetic(LONG, extra=lambda modulus: 1e-12 * (modulus == 19))
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice")
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, words)
    assert wrong == []
    assert figures["judged_periods"] == 12
    assert figures["modulus_pairs"] == 11
    assert figures["delay_13_ps"] == pytest.approx(2800, abs=1)
    assert figures["delay_19_ps"] - figures["delay_18_ps"] == pytest.approx(1, abs=0.2)
    assert figures["delay_spread_ps"] == pytest.approx(1, abs=0.2)
    assert figures["first_margin_2000mhz_ps"] == pytest.approx(460, abs=2)
    assert figures["second_margin_2000mhz_ps"] == pytest.approx(220, abs=2)
    assert figures["third_margin_2000mhz_ps"] == pytest.approx(150, abs=2)
    assert figures["retime_margin_ps"] == pytest.approx(150, abs=2)
    assert figures["change_margin_ns"] == pytest.approx(1.4, abs=0.05)


def test_third_step_is_held_against_the_falling_tank_edge(tmp_path):
    # 100 ps after a rising tank edge and 150 ps before a falling one
    columns, _ = synthetic(LONG, retimed_tank=2.10e-9)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    figures, _ = divider_measure.measure(tmp_path / "waves.txt", 1.8, write_words(tmp_path / "words.spice"))
    assert figures["third_margin_2000mhz_ps"] == pytest.approx(150, abs=2)


def test_retime_margin_is_the_least_step_either_way(tmp_path):
    words = write_words(tmp_path / "words.spice")
    for retimed, retimed_tank, second, third in [(2.37e-9, 2.40e-9, 130, 150), (2.22e-9, 2.30e-9, 220, 50)]:
        columns, _ = synthetic(LONG, retimed=retimed, retimed_tank=retimed_tank)
        write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
        figures, _ = divider_measure.measure(tmp_path / "waves.txt", 1.8, words)
        assert figures["second_margin_2000mhz_ps"] == pytest.approx(second, abs=2)
        assert figures["third_margin_2000mhz_ps"] == pytest.approx(third, abs=2)
        assert figures["retime_margin_ps"] == pytest.approx(min(second, third), abs=2)


def test_whole_file_with_a_slip(tmp_path):
    columns, ends = synthetic(LONG)
    columns[divider_measure.OUTPUT] = pulses(columns["time"], np.delete(ends, 5) + OUTPUT, 2e-9, 1.8)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, write_words(tmp_path / "words.spice"))
    assert figures["wrong_periods"] >= 1


def test_whole_file_needs_every_modulus_in_every_segment(tmp_path):
    columns, _ = synthetic(LONG)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@60.000ns")
    with pytest.raises(ValueError, match="no period"):
        divider_measure.measure(tmp_path / "waves.txt", 1.8, words)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider_measure.main() != 0
    waves = tmp_path / divider_measure.WAVES
    waves.write_text("time v(div_out)\n0 0\n1e-9 1.8\n")
    assert divider_measure.main() != 0
    names = divider_measure.COLUMNS
    waves.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n"
                     + " ".join(["1e-9", "garbage"] + ["0"] * (len(names) - 2)) + "\n")
    assert divider_measure.main() != 0
    waves.write_text(" ".join(names) + "\n")
    assert divider_measure.main() != 0


def test_cpu_seconds_must_be_readable(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("Total analysis time (seconds) = 412.5\n")
    assert divider_measure.cpu_seconds(path) == pytest.approx(412.5)
    path.write_text("nothing\n")
    with pytest.raises(ValueError):
        divider_measure.cpu_seconds(path)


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


CHARACTERISED = [16] + divider_char.MODULI + [8, 16, 16]


def test_characterisation_table_gives_delay_and_latency(tmp_path):
    columns, _ = synthetic(CHARACTERISED, extra=lambda modulus: 2e-12 * (modulus == 8))
    write_table(tmp_path / "char.txt", columns, divider_char.COLUMNS)
    delays, latency = divider_char.analyse(tmp_path / "char.txt", 1.8)
    assert sorted(delays) == sorted(divider_char.MODULI)
    assert delays[13] == pytest.approx(2.8e-9, abs=0.5e-12)
    assert delays[8] - delays[20] == pytest.approx(2e-12, abs=0.3e-12)
    assert latency == 1


def test_characterisation_table_must_be_whole(tmp_path):
    columns, _ = synthetic(CHARACTERISED[:5])
    write_table(tmp_path / "char.txt", columns, divider_char.COLUMNS)
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.analyse(tmp_path / "char.txt", 1.8)
    (tmp_path / "garbled.txt").write_text("time v(div_out)\n0 x\n")
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.analyse(tmp_path / "garbled.txt", 1.8)


def test_latency_fits_one_lag_alone():
    words = [16, 13, 20, 14, 19, 15]
    assert divider_char.latency([16, 16, 13, 20, 14, 19], words) == 1
    assert divider_char.latency([16, 16, 16, 13, 20, 14], words) == 2
    with pytest.raises(divider_char.CharacterisationError):
        divider_char.latency([16, 17, 13, 20, 14, 19], words)


# every modulus of 13 to 20 ends a period before the step at 100 ns; the 31 and 8 come after it
STEPPED = [16, 13, 20, 15, 16, 14, 19, 17, 18, 16, 13, 31, 8, 20]


def test_first_segment_alone(tmp_path):
    columns, ends = synthetic(STEPPED, extra=lambda modulus: 1e-12 * (modulus == 19))
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@100.000ns")
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, words, first_segment=True)
    assert wrong == []
    assert figures["judged_periods"] == 8
    assert figures["modulus_pairs"] == 7
    assert figures["delay_spread_2000mhz_ps"] == pytest.approx(1, abs=0.2)
    assert figures["delay_19_ps"] - figures["delay_17_ps"] == pytest.approx(1, abs=0.2)
    assert figures["third_margin_2000mhz_ps"] == pytest.approx(150, abs=2)
    assert not [name for name in figures if "1600mhz" in name]
    assert "delay_spread_ps" not in figures and "retime_margin_ps" not in figures


def test_first_segment_leaves_out_a_slip_after_the_step(tmp_path):
    columns, ends = synthetic(STEPPED)
    columns[divider_measure.OUTPUT] = pulses(columns["time"], np.delete(ends, 11) + OUTPUT, 2e-9, 1.8)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@100.000ns")
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, words, first_segment=True)
    assert figures["wrong_periods"] == 0 and figures["judged_periods"] == 8
    whole = write_words(tmp_path / "whole.spice")
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, whole)
    assert figures["wrong_periods"] >= 1


def test_first_segment_needs_every_modulus_before_the_step(tmp_path):
    columns, _ = synthetic([16, 13, 20, 15, 16, 14, 19, 17, 16, 16, 18, 31, 8, 20])
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@100.000ns")
    with pytest.raises(ValueError, match=r"no period of \[18\]"):
        divider_measure.measure(tmp_path / "waves.txt", 1.8, words, first_segment=True)


def test_segment_windows_follow_the_output_delay(tmp_path):
    # the count of the period of 18 ends at 94 ns, 1 ns before the step, and its output
    # edge comes 2.8 ns later, after the step: it still belongs to the first segment
    columns, ends = synthetic(STEPPED)
    assert ends[9] == pytest.approx(94e-9)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    words = write_words(tmp_path / "words.spice", "* segments: 2.00GHz@0.000ns 1.60GHz@95.000ns")
    figures, wrong = divider_measure.measure(tmp_path / "waves.txt", 1.8, words, first_segment=True)
    assert wrong == []
    assert figures["delay_18_ps"] == pytest.approx(2800, abs=1)
    assert figures["delay_spread_2000mhz_ps"] == pytest.approx(0, abs=0.2)


# word hand-off
def test_whole_file_gives_the_lead_of_d_and_the_word_delay(tmp_path):
    columns, _ = synthetic(LONG)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    figures, _ = divider_measure.measure(tmp_path / "waves.txt", 1.8, write_words(tmp_path / "words.spice"))
    assert figures["d_lead_ns"] == pytest.approx((OUTPUT - LOAD) * 1e9, abs=0.01)
    assert figures["d_lead_least_ns"] == pytest.approx((OUTPUT - LOAD) * 1e9, abs=0.01)
    assert figures["word_delay_ns"] == pytest.approx(BUFFER * 1e9, abs=0.011)
    assert figures["word_delay_least_ns"] == pytest.approx(BUFFER * 1e9, abs=0.011)


def test_lead_takes_the_largest_and_least_over_the_edges(tmp_path):
    columns, ends = synthetic(LONG)
    shift = np.zeros(len(ends))
    shift[4], shift[8] = -0.3e-9, 0.2e-9
    columns[divider_measure.LOAD] = pulses(columns["time"], ends + LOAD + shift, 2e-9, 1.8)
    write_table(tmp_path / "waves.txt", columns, divider_measure.COLUMNS)
    figures, _ = divider_measure.measure(tmp_path / "waves.txt", 1.8, write_words(tmp_path / "words.spice"))
    assert figures["d_lead_ns"] == pytest.approx((OUTPUT - LOAD + 0.3e-9) * 1e9, abs=0.011)
    assert figures["d_lead_least_ns"] == pytest.approx((OUTPUT - LOAD - 0.2e-9) * 1e9, abs=0.011)


def word_pair(time, rises, delays):
    source = pulses(time, rises, 3e-9, 1.8)
    bit = pulses(time, np.asarray(rises) + np.asarray(delays), 3e-9, 1.8)
    return source, bit


def test_word_delay_takes_the_largest_bit_either_order():
    time = np.arange(0, 40e-9, STEP)
    first = word_pair(time, [5e-9, 20e-9], [0.1e-9, 0.1e-9])
    second = word_pair(time, [5e-9, 20e-9], [0.1e-9, 0.25e-9])
    for order in ((first, second), (second, first)):
        sources, bits = [pair[0] for pair in order], [pair[1] for pair in order]
        least, largest = divider_measure.word_delays(time, sources, bits, 0.9)
        assert largest == pytest.approx(0.25e-9, abs=5e-12)
        assert least == pytest.approx(0.1e-9, abs=5e-12)


def test_word_bit_that_does_not_follow_fails():
    time = np.arange(0, 40e-9, STEP)
    source, _ = word_pair(time, [5e-9, 20e-9], [0.1e-9, 0.1e-9])
    for bit in (np.zeros_like(time), pulses(time, [5.1e-9], 3e-9, 1.8), pulses(time, [7e-9, 22e-9], 3e-9, 1.8)):
        with pytest.raises(ValueError):
            divider_measure.word_delays(time, [source], [bit], 0.9)
    with pytest.raises(ValueError, match="no word change"):
        divider_measure.word_delays(time, [np.zeros_like(time)], [np.zeros_like(time)], 0.9)


def test_handoff_setup_and_hold():
    setup, hold = divider_measure.handoff(1.2e-9, 1.4e-9, 0.08e-9, 0.1e-9, 1.2e-9, 1.1e-9)
    assert setup == pytest.approx(5e-9 - 1.2e-9 - 1.4e-9 - 0.1e-9)
    assert hold == pytest.approx(5e-9 + 0.08e-9 - 1.1e-9 + 1.2e-9)
    # the early side of the wander and the largest lead set the setup, the late side and the least lead the hold
    swapped, _ = divider_measure.handoff(1.2e-9, 1.4e-9, 0.08e-9, 0.1e-9, 1.1e-9, 1.2e-9)
    assert swapped - setup == pytest.approx(0.1e-9)


@pytest.mark.parametrize("values", [(1.4e-9, 1.2e-9, 0.08e-9, 0.1e-9, 1.2e-9, 1.1e-9),
                                    (1.2e-9, 1.4e-9, 0.08e-9, float("nan"), 1.2e-9, 1.1e-9),
                                    (1.2e-9, 1.4e-9, 0.08e-9, 0.1e-9, -1.2e-9, 1.1e-9)])
def test_handoff_rejects_garbled_figures(values):
    with pytest.raises(ValueError):
        divider_measure.handoff(*values)


def test_whole_file_without_the_word_sources_fails(tmp_path):
    columns, _ = synthetic(LONG)
    names = [name for name in divider_measure.COLUMNS if name not in divider_measure.WORD_SOURCE]
    write_table(tmp_path / "waves.txt", columns, names)
    with pytest.raises(ValueError):
        divider_measure.measure(tmp_path / "waves.txt", 1.8, write_words(tmp_path / "words.spice"))


def record(periods, delays, margins, frequency=2.0e9, leads=(1.2e-9, 1.8e-9), word_delays=(0.09e-9, 0.14e-9), change=2.3e-9):
    wrong = [period for period in periods if period[1] != period[2]]
    return {"periods": periods, "wrong": wrong, "change_margin": change, "leads": leads, "word_delays": word_delays,
            "segments": [(frequency, delays, margins)]}


def every_modulus(delay):
    return {modulus: [delay] for modulus in divider_measure.MODULI}


def test_runs_pool_their_delays_before_the_spread():
    # 13 at 3.000 ns in one run and 3.004 ns twice in the other pools to 3.00267 ns
    first = every_modulus(3.002e-9) | {13: [3.000e-9]}
    second = {13: [3.004e-9, 3.004e-9], 20: [3.002e-9]}
    margins = {"first": 400e-12, "second": 200e-12, "third": 190e-12}
    periods = [(10e-9, 13, 13), (16.5e-9, 20, 20)]
    figures, wrong = divider_measure.combine([record(periods, first, margins), record(periods, second, margins)], slower=False)
    assert figures["delay_13_ps"] == pytest.approx(3002.667, abs=1e-3)
    assert figures["delay_spread_2000mhz_ps"] == pytest.approx(0.667, abs=1e-3)
    assert figures["judged_periods"] == 4 and figures["wrong_periods"] == 0 and not wrong
    assert "delay_spread_ps" not in figures and "retime_margin_ps" not in figures


def test_runs_join_their_pairs_and_wrong_periods():
    one = [(10e-9, 13, 13), (16.5e-9, 20, 20), (26.5e-9, 19, 20)]
    two = [(10e-9, 20, 20), (20e-9, 14, 14), (27e-9, 16, 16)]
    margins = {"first": 400e-12, "second": 200e-12, "third": 190e-12}
    figures, wrong = divider_measure.combine([record(one, every_modulus(3e-9), margins), record(two, every_modulus(3e-9), margins)])
    assert figures["modulus_pairs"] == 3 and figures["wrong_periods"] == 1 and wrong == [(26.5e-9, 19, 20)]


@pytest.mark.parametrize("order", [0, 1])
def test_runs_give_the_worst_of_each_figure_in_either_order(order):
    fast = record([(10e-9, 13, 13)], every_modulus(3e-9), {"first": 400e-12, "second": 150e-12, "third": 190e-12},
                  leads=(1.1e-9, 1.8e-9), word_delays=(0.08e-9, 0.14e-9), change=2.2e-9)
    slow = record([(10e-9, 13, 13)], every_modulus(3.5e-9) | {20: [3.5015e-9]}, {"first": 420e-12, "second": 260e-12, "third": 120e-12},
                  frequency=1.68e9, leads=(1.3e-9, 1.9e-9), word_delays=(0.09e-9, 0.2e-9), change=2.4e-9)
    records = [fast, slow] if order == 0 else [slow, fast]
    figures, _ = divider_measure.combine(records)
    assert figures["d_lead_ns"] == pytest.approx(1.9) and figures["d_lead_least_ns"] == pytest.approx(1.1)
    assert figures["word_delay_ns"] == pytest.approx(0.2) and figures["word_delay_least_ns"] == pytest.approx(0.08)
    assert figures["change_margin_ns"] == pytest.approx(2.2)
    assert figures["delay_spread_ps"] == pytest.approx(1.5) and figures["retime_margin_ps"] == pytest.approx(120)
    assert figures["second_margin_2000mhz_ps"] == pytest.approx(150) and figures["third_margin_1680mhz_ps"] == pytest.approx(120)


def test_modulus_missing_from_every_run_fails():
    margins = {"first": 400e-12, "second": 200e-12, "third": 190e-12}
    first = {modulus: [3e-9] for modulus in divider_measure.MODULI if modulus != 17}
    second = {13: [3e-9]}
    with pytest.raises(ValueError, match=r"no period of \[17\]"):
        divider_measure.combine([record([(10e-9, 13, 13)], first, margins), record([(10e-9, 13, 13)], second, margins)])
    with pytest.raises(ValueError, match="no run"):
        divider_measure.combine([])
