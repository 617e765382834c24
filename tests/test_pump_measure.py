import numpy as np
import pytest

from benches import pump_measure


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_table_columns_by_name(tmp_path):
    table = tmp_path / "sweep.txt"
    write_table(table, ["v-sweep", "v(out)", "iout"], [[0, 1], [0.2, 1.2], [1e-4, 2e-4]])
    volts, amps = pump_measure.read_table(table, ["v(out)", "iout"])
    assert list(volts) == [0.2, 1.2]
    assert list(amps) == [1e-4, 2e-4]


def test_missing_file_and_column_and_garbled_row(tmp_path):
    with pytest.raises(ValueError):
        pump_measure.read_table(tmp_path / "absent.txt", ["iout"])
    table = tmp_path / "sweep.txt"
    write_table(table, ["v-sweep", "v(out)"], [[0, 1], [0.2, 1.2]])
    with pytest.raises(ValueError):
        pump_measure.read_table(table, ["iout"])
    table.write_text("v(out) iout\n0.2 1e-4\n0.4 nonsense\n")
    with pytest.raises(ValueError):
        pump_measure.read_table(table, ["iout"])
    table.write_text("v(out) iout\n")
    with pytest.raises(ValueError):
        pump_measure.read_table(table, ["iout"])


def test_flatness_of_a_known_slope():
    volts = np.linspace(0.0, 1.7, 86)
    amps = 150e-6 * (1 + 0.01 * (volts - 0.85))
    assert pump_measure.flatness(volts, amps, 0.25, 1.45, 0.85) == pytest.approx(0.006, rel=1e-3)
    assert pump_measure.current_at(volts, amps, 0.85) == pytest.approx(150e-6)


def test_flatness_takes_the_worse_end_either_way():
    volts = np.linspace(0.0, 1.7, 86)
    low_droop = 100e-6 * (1 - 0.05 * (volts < 0.3))
    high_droop = 100e-6 * (1 - 0.05 * (volts > 1.4))
    assert pump_measure.flatness(volts, low_droop, 0.25, 1.45, 0.85) == pytest.approx(0.05)
    assert pump_measure.flatness(volts, high_droop, 0.25, 1.45, 0.85) == pytest.approx(0.05)


def test_window_outside_the_sweep_fails():
    volts = np.linspace(0.3, 1.4, 12)
    with pytest.raises(ValueError):
        pump_measure.flatness(volts, np.ones(12), 0.25, 1.45, 0.85)


def test_compliance_span_either_side():
    volts = np.linspace(0.0, 1.7, 171)
    early = 100e-6 * (1 - 0.05 * (volts < 0.295) - 0.05 * (volts > 1.205))
    late = 100e-6 * (1 - 0.05 * (volts < 0.495) - 0.05 * (volts > 1.405))
    assert pump_measure.compliance(volts, early, 0.85, 0.01) == pytest.approx((0.3, 1.2))
    assert pump_measure.compliance(volts, late, 0.85, 0.01) == pytest.approx((0.5, 1.4))


def test_match_sign():
    assert pump_measure.match(101e-6, 99e-6) == pytest.approx(0.02)
    assert pump_measure.match(99e-6, 101e-6) == pytest.approx(-0.02)


def test_pulse_widths_and_edge_direction():
    times = np.arange(0, 40e-9, 1e-12)
    phase = np.mod(times, 10e-9)
    wave = np.where((phase > 2e-9) & (phase < 2.25e-9), 1.8, 0.0)
    widths = pump_measure.pulse_widths(times, wave, 0.9)
    assert widths == pytest.approx(np.full(4, 0.25e-9), abs=2e-12)
    inverted = 1.8 - wave
    assert pump_measure.pulse_widths(times, inverted, 0.9, start=1e-9) == pytest.approx(np.full(3, 9.75e-9), abs=2e-12)


def test_no_pulse_fails():
    times = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError):
        pump_measure.pulse_widths(times, np.zeros(100), 0.9)


def test_charge_of_a_known_pulse_train():
    times = np.arange(0, 50e-9, 1e-12)
    phase = np.mod(times, 10e-9)
    amps = np.where((phase > 3e-9) & (phase < 4e-9), 150e-6, 0.0) - np.where((phase > 4e-9) & (phase < 4.2e-9), 150e-6, 0.0)
    charges = pump_measure.charge_per_cycle(times, amps, 10e-9, 10e-9, 3)
    assert charges == pytest.approx(np.full(3, 120e-15), rel=1e-2)
    with pytest.raises(ValueError):
        pump_measure.charge_per_cycle(times, amps, 10e-9, 10e-9, 5)


def test_source_of_a_known_tap():
    volts = np.linspace(0.0, 1.8, 91)
    amps = (0.85 - volts) / 4.5e3
    tap, ohms = pump_measure.source_of(volts, amps)
    assert tap == pytest.approx(0.85, abs=1e-6)
    assert ohms == pytest.approx(4.5e3, rel=1e-6)
    tap, ohms = pump_measure.source_of(volts, (1.15 - volts) / 2e3)
    assert tap == pytest.approx(1.15, abs=1e-6)
    assert ohms == pytest.approx(2e3, rel=1e-6)


def test_source_without_a_crossing_fails():
    volts = np.linspace(0.0, 1.8, 91)
    with pytest.raises(ValueError):
        pump_measure.source_of(volts, np.full(91, 1e-6))


def edge_train(times, edges, width=5e-9, rise=200e-12, level=1.8):
    wave = np.zeros_like(times)
    for edge in edges:
        wave += np.clip((times - edge) / rise + 0.5, 0, 1) - np.clip((times - edge - width) / rise + 0.5, 0, 1)
    return level * wave


def test_cycle_offsets_sign_and_size():
    times = np.arange(0, 40e-9, 1e-12)
    ref_edges = 5e-9 + 10e-9 * np.arange(3)
    div_edges = ref_edges + np.array([30e-12, -250e-12, 1.1e-9])
    ref, div = edge_train(times, ref_edges), edge_train(times, div_edges)
    starts = ref_edges - 3e-9
    offsets = pump_measure.cycle_offsets(times, ref, div, 0.9, starts, 10e-9)
    assert offsets == pytest.approx([30e-12, -250e-12, 1.1e-9], abs=1e-12)
    swapped = pump_measure.cycle_offsets(times, div, ref, 0.9, starts, 10e-9)
    assert swapped == pytest.approx([-30e-12, 250e-12, -1.1e-9], abs=1e-12)


def test_cycle_offsets_without_an_edge_fail():
    times = np.arange(0, 40e-9, 1e-12)
    ref = edge_train(times, [5e-9, 15e-9])
    with pytest.raises(ValueError):
        pump_measure.cycle_offsets(times, ref, np.zeros_like(times), 0.9, [2e-9, 12e-9], 10e-9)


def test_cycle_charges_of_known_pulses():
    times = np.arange(0, 30e-9, 5e-12)
    amps = np.where((times > 5e-9) & (times < 6e-9), 150e-6, 0.0) - np.where((times > 15e-9) & (times < 15.5e-9), 100e-6, 0.0)
    charges = pump_measure.cycle_charges(times, amps, [2e-9, 12e-9], 10e-9)
    assert charges == pytest.approx([150e-15, -50e-15], rel=1e-2)
    with pytest.raises(ValueError):
        pump_measure.cycle_charges(times, amps, [25e-9], 10e-9)


def test_zero_charge_offset_of_a_line():
    offsets = np.array([-50e-12, 0.0, 50e-12])
    zero, slope = pump_measure.zero_charge_offset(offsets, 120e-6 * (offsets - 12e-12))
    assert zero == pytest.approx(12e-12, abs=1e-15)
    assert slope == pytest.approx(120e-6)
    zero, _ = pump_measure.zero_charge_offset(offsets, 120e-6 * (offsets + 7e-12))
    assert zero == pytest.approx(-7e-12, abs=1e-15)
    with pytest.raises(ValueError):
        pump_measure.zero_charge_offset(offsets, -120e-6 * offsets)
    with pytest.raises(ValueError):
        pump_measure.zero_charge_offset([0.0, 0.0], [1e-15, 2e-15])


def test_zero_charge_offset_of_a_kinked_curve_and_beyond_the_points():
    offsets = np.array([-50e-12, -20e-12, 0.0, 20e-12, 50e-12])
    kinked = np.where(np.abs(offsets) <= 20e-12, 300e-6 * offsets, np.sign(offsets) * (6e-15 + 120e-6 * (np.abs(offsets) - 20e-12)))
    zero, slope = pump_measure.zero_charge_offset(offsets, kinked - 1.5e-15)
    assert zero == pytest.approx(5e-12, abs=1e-15)
    assert slope == pytest.approx(300e-6)
    zero, _ = pump_measure.zero_charge_offset(offsets[::-1], (kinked + 1.5e-15)[::-1])
    assert zero == pytest.approx(-5e-12, abs=1e-15)
    zero, slope = pump_measure.zero_charge_offset(offsets, kinked - 9.6e-15)
    assert zero == pytest.approx(50e-12, abs=1e-15)
    assert slope == pytest.approx(120e-6)
    zero, _ = pump_measure.zero_charge_offset(offsets, kinked + 13.2e-15)
    assert zero == pytest.approx(-80e-12, abs=1e-15)


def test_trim_choice_either_way():
    assert pump_measure.best_trim({0: 15e-12, 8: -3e-12, 6: 1e-12}) == 6
    assert pump_measure.best_trim({0: -15e-12, -8: 3e-12, -6: -1e-12}) == -6
    with pytest.raises(ValueError):
        pump_measure.best_trim({})


def test_next_trim_walks_towards_zero_and_stops():
    assert pump_measure.next_trim({0: 15e-12, 8: 2e-12}, -16, 15) == 9
    assert pump_measure.next_trim({0: -15e-12, -8: -2e-12}, -16, 15) == -9
    assert pump_measure.next_trim({0: 15e-12, 8: 2e-12, 9: -0.5e-12}, -16, 15) is None
    assert pump_measure.next_trim({0: 40e-12, 8: 20e-12, 15: 5e-12}, -16, 15) is None


def test_predicted_trim_from_a_line():
    assert pump_measure.predicted_trim({0: 15e-12, 8: -1e-12}, -16, 15) == 8
    assert pump_measure.predicted_trim({0: 16e-12, -8: 32e-12}, -16, 15) == 8
    assert pump_measure.predicted_trim({0: 90e-12, 8: 60e-12}, -16, 15) == 15
    with pytest.raises(ValueError):
        pump_measure.predicted_trim({0: 1e-12, 8: 5e-12}, -16, 15)


def folded_curve(offsets, early, late, zero=0.0, dead=0.0):
    shifted = np.asarray(offsets) - zero
    outside = np.sign(shifted) * np.maximum(np.abs(shifted) - dead / 2, 0)
    return np.where(outside > 0, late * outside, early * outside)


def test_curve_slopes_on_each_side():
    offsets = np.round(np.linspace(-1.2e-9, 1.2e-9, 49), 15)
    figures = pump_measure.curve_figures(offsets, folded_curve(offsets, 100e-6, 140e-6))
    assert figures["slope_late_a"] == pytest.approx(140e-6, rel=1e-3)
    assert figures["slope_early_a"] == pytest.approx(100e-6, rel=1e-3)
    assert figures["dead_zone_s"] == 0
    figures = pump_measure.curve_figures(offsets, folded_curve(offsets, 140e-6, 100e-6))
    assert figures["slope_late_a"] == pytest.approx(100e-6, rel=1e-3)
    assert figures["slope_early_a"] == pytest.approx(140e-6, rel=1e-3)


def test_curve_dead_zone_and_offset():
    offsets = np.round(np.linspace(-1.2e-9, 1.2e-9, 241), 15)
    figures = pump_measure.curve_figures(offsets, folded_curve(offsets, 120e-6, 120e-6, zero=30e-12, dead=100e-12))
    assert figures["dead_zone_s"] == pytest.approx(100e-12, abs=20e-12)
    assert figures["zero_s"] == pytest.approx(30e-12, abs=10e-12)


def test_curve_too_narrow_fails():
    offsets = np.linspace(-0.5e-9, 0.5e-9, 11)
    with pytest.raises(ValueError):
        pump_measure.curve_figures(offsets, 1e-4 * offsets)


def test_ripple_harmonics_of_a_known_wave_with_drift():
    period = 10e-9
    times = np.arange(0, 8 * period, 5e-12)
    wave = 0.85 + 1e-3 * times / period + 40e-6 * np.sin(2 * np.pi * times / period) + 10e-6 * np.cos(4 * np.pi * times / period)
    amplitudes = pump_measure.ripple_harmonics(times, wave, 2 * period, period, 5, 3)
    assert amplitudes == pytest.approx([40e-6, 10e-6, 0.0], abs=0.5e-6)
    with pytest.raises(ValueError):
        pump_measure.ripple_harmonics(times, wave, 4 * period, period, 5, 3)


def test_spur_of_a_known_ripple():
    assert pump_measure.spur_dbc([100e-6], 40e6, 100e6) == pytest.approx(20 * np.log10(40e6 * 100e-6 / 200e6))
    one = pump_measure.spur_dbc([100e-6], 40e6, 100e6)
    assert pump_measure.spur_dbc([100e-6], 80e6, 100e6) == pytest.approx(one + 6.0206, abs=1e-3)
    both = pump_measure.spur_dbc([100e-6, 200e-6], 40e6, 100e6)
    assert both == pytest.approx(one + 10 * np.log10(2), abs=1e-3)
    with pytest.raises(ValueError):
        pump_measure.spur_dbc([], 40e6, 100e6)


def vtune_like(times, period, cycles, seed=3):
    """Drift plus thirty tones between 0.2 and 45 MHz, none at a whole number of cycles in the window."""
    rng = np.random.default_rng(seed)
    frequencies = rng.uniform(0.2e6, 45e6, 30)
    phases = rng.uniform(0, 2 * np.pi, 30)
    amplitudes = rng.uniform(0.2e-3, 1e-3, 30)
    wave = 0.85 + 2e-4 * times / period
    for frequency, phase, amplitude in zip(frequencies, phases, amplitudes):
        wave += amplitude * np.sin(2 * np.pi * frequency * times + phase)
    return wave


def test_reference_ripple_of_a_known_tone_under_wander():
    period, cycles = 10e-9, 64
    times = np.arange(0, (cycles + 6) * period, 20e-12)
    wander = vtune_like(times, period, cycles)
    for phase in (0.0, 0.7, 2.5):
        ripple = 200e-6 * np.cos(2 * np.pi * times / period + phase)
        found = pump_measure.reference_ripple(times, wander + ripple, 3 * period, period, cycles)
        assert found == pytest.approx(200e-6, rel=0.03)
    assert pump_measure.reference_ripple(times, wander, 3 * period, period, cycles) < 6e-6


def test_reference_ripple_leaves_other_tones_out():
    period, cycles = 10e-9, 64
    times = np.arange(0, (cycles + 6) * period, 20e-12)
    ripple = 50e-6 * np.sin(2 * np.pi * times / period)
    neighbour = 1e-3 * np.sin(2 * np.pi * (1 + 1 / cycles) * times / period)
    harmonic = 1e-3 * np.sin(4 * np.pi * times / period)
    assert pump_measure.reference_ripple(times, ripple + neighbour + harmonic, 3 * period, period, cycles) == pytest.approx(50e-6, rel=1e-3)
    for hertz in (20e6, 80e6, 120e6):
        tone = 1e-3 * np.sin(2 * np.pi * hertz * times + 0.3)
        assert pump_measure.reference_ripple(times, tone, 3 * period, period, cycles) < 25e-6


def test_reference_ripple_refuses_short_garbled_or_sparse_runs():
    period, cycles = 10e-9, 64
    times = np.arange(0, (cycles + 6) * period, 20e-12)
    wave = 0.85 + 50e-6 * np.sin(2 * np.pi * times / period)
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times[:len(times) // 2], wave[:len(times) // 2], 3 * period, period, cycles)
    garbled = wave.copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times, garbled, 3 * period, period, cycles)
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times[::-1], wave, 3 * period, period, cycles)
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times, wave[:-1], 3 * period, period, cycles)
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times[::50], wave[::50], 3 * period, period, cycles)
    with pytest.raises(ValueError):
        pump_measure.reference_ripple(times, wave, 3 * period, period, 0)


def test_divider_lags_follow_the_words():
    lags = pump_measure.divider_lags([16, 17, 16, 17, 16, 17], 16.4, 100e6)
    step = 1 / (16.4 * 100e6)
    assert lags == pytest.approx(step * np.array([0, -0.4, 0.2, -0.2, 0.4, 0.0]), abs=1e-18)
    assert pump_measure.divider_lags([17, 16], 16.4, 100e6)[1] == pytest.approx(0.6 * step)
    with pytest.raises(ValueError):
        pump_measure.divider_lags([16.4, 16.4], 16.4, 100e6)
    with pytest.raises(ValueError):
        pump_measure.divider_lags([16], 16.4, 100e6)


def test_typical_span_is_the_first_that_wanders_as_much_as_the_whole():
    quiet = np.tile([-1e-12, 1e-12], 50)
    busy = np.tile([-3e-12, 3e-12], 50)
    start, rms, typical = pump_measure.typical_span(np.concatenate([quiet, busy]), 10)
    spreads = [np.var(np.concatenate([quiet, busy])[k:k + 10]) for k in range(191)]
    assert typical == pytest.approx(np.sqrt(np.mean(spreads)))
    assert 90 < start <= 100
    assert rms >= typical
    start, _, _ = pump_measure.typical_span(np.concatenate([busy, quiet]), 10, first=4)
    assert start == 4
    with pytest.raises(ValueError):
        pump_measure.typical_span(quiet, 200)
    with pytest.raises(ValueError):
        pump_measure.typical_span(np.concatenate([busy, [np.nan]]), 10)


def test_lock_offset_of_a_line_and_of_unequal_slopes():
    offsets = np.linspace(-1.2e-9, 1.2e-9, 25)
    wander = np.array([-400e-12, 100e-12, 300e-12, -200e-12, 200e-12])
    shift, slope = pump_measure.lock_offset(offsets, 120e-6 * (offsets - 15e-12), wander)
    assert shift == pytest.approx(15e-12, abs=1e-15)
    assert slope == pytest.approx(120e-6)

    # a lag costs more charge on the steeper side, so the lock point moves towards it
    wander = np.array([-400e-12, 200e-12, -200e-12, 400e-12])
    late = pump_measure.lock_offset(offsets, folded_curve(offsets, 100e-6, 140e-6), wander)[0]
    early = pump_measure.lock_offset(offsets, folded_curve(offsets, 140e-6, 100e-6), wander)[0]
    assert late == pytest.approx(-50e-12, abs=1e-15)
    assert early == pytest.approx(50e-12, abs=1e-15)


def test_lock_offset_refuses_what_it_cannot_lock():
    offsets = np.linspace(-0.5e-9, 0.5e-9, 11)
    with pytest.raises(ValueError):
        pump_measure.lock_offset(offsets, 1e-4 * offsets, np.array([-0.6e-9, 0.6e-9]))
    with pytest.raises(ValueError):
        pump_measure.lock_offset(offsets, 1e-4 * offsets + 1e-12, np.array([-0.1e-9, 0.1e-9]))
    with pytest.raises(ValueError):
        pump_measure.lock_offset(offsets, -1e-4 * offsets, np.array([-0.1e-9, 0.1e-9]))
    with pytest.raises(ValueError):
        pump_measure.lock_offset(offsets[:-1], 1e-4 * offsets, np.array([0.0]))


def test_next_lock_offset_by_slope_then_secant():
    assert pump_measure.next_lock_offset([(10e-12, 1.2e-15)], 120e-6) == pytest.approx(0.0, abs=1e-18)
    assert pump_measure.next_lock_offset([(-10e-12, -1.2e-15)], 120e-6) == pytest.approx(0.0, abs=1e-18)
    tried = [(10e-12, 1.5e-15), (0.0, 0.5e-15)]
    assert pump_measure.next_lock_offset(tried, 120e-6) == pytest.approx(-5e-12)
    falling = [(10e-12, 0.5e-15), (0.0, 1.0e-15)]
    assert pump_measure.next_lock_offset(falling, 100e-6) == pytest.approx(-10e-12)
    with pytest.raises(ValueError):
        pump_measure.next_lock_offset([], 120e-6)
