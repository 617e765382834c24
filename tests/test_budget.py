import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import budget, isf  # noqa: E402
from model.noise_sim import SimulationError, device_contributions, read_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_flat_phase_noise_gives_known_jitter():
    # -120 dBc/Hz from 10 kHz to 50 MHz at 1.64 GHz: sqrt(2e-12 * 49.99e6) / (2 pi 1.64e9) = 0.9704 ps
    f = np.geomspace(1e3, 1e8, 500)
    density = budget.phase_density_from_dbc(np.full_like(f, -120.0))
    jitter = budget.jitter_from_phase_noise(f, density, 1.64e9)
    assert jitter == pytest.approx(math.sqrt(2e-12 * (50e6 - 10e3)) / (2 * math.pi * 1.64e9), rel=1e-6)
    assert jitter == pytest.approx(0.9704e-12, rel=1e-3)


def test_lorentzian_integrates_to_its_arctangent():
    corner = 1e6
    f = np.geomspace(1e3, 1e9, 20001)
    density = 1e-10 / (1 + (f / corner) ** 2)
    expected = 1e-10 * corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner))
    assert budget.integrate(f, density) == pytest.approx(expected, rel=1e-4)


def test_integration_needs_the_whole_band():
    f = np.geomspace(20e3, 1e8, 100)
    with pytest.raises(budget.BudgetError):
        budget.integrate(f, np.ones_like(f))


@pytest.mark.parametrize("density", [np.array([1.0, -1.0, 1.0]), np.array([1.0, np.nan, 1.0])])
def test_integration_rejects_a_garbled_density(density):
    with pytest.raises(budget.BudgetError):
        budget.integrate(np.array([1e3, 1e6, 1e9]), density)


def test_white_sequence_density_and_tone_power():
    rng = np.random.default_rng(7)
    sigma = 1e-12
    white = rng.normal(0.0, sigma, 1 << 17)
    f, density = budget.sequence_density(white, 100e6)
    assert np.mean(density) == pytest.approx(2 * sigma**2 / 100e6, rel=0.05)
    tone = 3e-12 * np.sin(2 * np.pi * 20e6 / 100e6 * np.arange(1 << 17) + 0.3)
    f, density = budget.sequence_density(tone, 100e6)
    assert np.trapezoid(density, f) == pytest.approx(3e-12**2 / 2, rel=0.05)


def test_short_sequence_is_refused():
    with pytest.raises(budget.BudgetError):
        budget.sequence_density(np.zeros(1000), 100e6)


def test_pfd_timing_follows_the_moduli():
    words = np.array([16, 17] * 8)
    timing = budget.pfd_timing(words, 16.5, 1.65e9)
    period = 1 / 1.65e9
    assert timing[:4] == pytest.approx(np.array([-0.5, 0.0, -0.5, 0.0]) * period)
    with pytest.raises(budget.BudgetError):
        budget.pfd_timing(words, 16.4, 1.64e9)


def loop_params():
    params = {"ref_hz": 100e6, "vco_tune_a1": 0.02, "vco_tune_a2": 0.0, "tap_low_v": 0.55, "tap_mid_v": 0.85,
              "tap_high_v": 1.15, "pump_unit_a": 3e-6, "pump_least_units": 24, "filter_c1_f": 0.85e-12,
              "filter_r2_ohm": 20e3, "filter_c2_f": 50e-12, "filter_r3_ohm": 4e3, "filter_c3_f": 2e-12}
    params.update({f"vco_band_hz_{k}": 1.49e9 + k * 5e6 for k in range(64)})
    return params


def test_filter_impedance_matches_its_closed_form():
    loop = budget.Loop(loop_params(), 26, 16.4)
    f = np.array([1e4, 1e6, 3e7])
    s = 2j * np.pi * f
    inner = 1 / (s * 0.85e-12 + 1 / (20e3 + 1 / (s * 50e-12)) + 1 / (4e3 + 1 / (s * 2e-12)))
    pump, _, _ = loop.impedances(f)
    assert pump == pytest.approx(inner / (1 + s * 4e3 * 2e-12), rel=1e-9)


def test_loop_is_a_low_pass_and_its_error_a_high_pass():
    loop = budget.Loop(loop_params(), 26, 16.4)
    low, high = loop.transfers(np.array([1e4, 5e7]))
    assert abs(low[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(high[0]) < 0.01
    assert abs(low[1]) < 0.05
    assert abs(high[1]) == pytest.approx(1.0, abs=0.05)
    unity, margin = loop.crossover()
    assert abs(loop.open_loop(unity)) == pytest.approx(1.0, rel=1e-3)
    assert 0.5e6 < unity < 1.5e6 and 40 < margin < 70


@pytest.mark.parametrize("nearer, farther", [(20, 21), (21, 20)])
def test_lock_point_takes_the_band_nearest_the_middle_tap(nearer, farther):
    params = loop_params()
    params.update({f"vco_band_hz_{k}": 1.3e9 for k in range(64)})
    # 1.64 GHz sits 0.05 V above the middle tap in one band and 0.10 V below it in the other
    params[f"vco_band_hz_{nearer}"] = 1.64e9 / (1 + 0.02 * 0.05)
    params[f"vco_band_hz_{farther}"] = 1.64e9 / (1 - 0.02 * 0.10)
    band, tune, gain = budget.lock_point(params, 1.64e9)
    assert band == nearer
    assert tune == pytest.approx(0.90)
    assert gain == pytest.approx(params[f"vco_band_hz_{nearer}"] * 0.02)


def test_missing_or_garbled_parameters_fail(tmp_path):
    params = loop_params()
    del params["filter_r2_ohm"]
    with pytest.raises(budget.BudgetError):
        budget.Loop(params, 26, 16.4)
    with pytest.raises(budget.BudgetError):
        budget.Loop(loop_params(), 64, 16.4)


def test_linear_curve_folds_nothing_and_a_kink_folds_noise():
    rng = np.random.default_rng(3)
    errors = rng.normal(0.0, 300e-12, 4096)
    table = np.linspace(-3e-9, 3e-9, 61)
    residual, offset = budget.folded_error((table, 100e-6 * table + 2e-15), errors)
    assert np.max(np.abs(residual)) < 1e-15
    assert offset == pytest.approx(-2e-15 / 100e-6 - np.mean(errors), abs=1e-15)
    kinked = np.where(table > 0, 100e-6 * table, 110e-6 * table)
    residual, _ = budget.folded_error((table, kinked), errors)
    assert 1e-12 < np.std(residual) < 50e-12


def test_charge_curve_narrower_than_the_errors_fails():
    table = np.linspace(-0.5e-9, 0.5e-9, 11)
    with pytest.raises(budget.BudgetError):
        budget.folded_error((table, 1e-4 * table), np.array([-1e-9, 1e-9]))


def test_steady_curve_ends_are_extended_and_the_use_reported():
    table = np.linspace(-1.2e-9, 1.2e-9, 13)
    curve, extended = budget.extended_curve((table, 100e-6 * table))
    assert extended == (True, True)
    assert curve[0][0] == pytest.approx(-1.2e-9 - budget.CURVE_EXTENSION_S)
    assert curve[1][-1] == pytest.approx(100e-6 * (1.2e-9 + budget.CURVE_EXTENSION_S))
    errors = np.concatenate([np.linspace(-1.3e-9, 1.1e-9, 99), [1.1e-9]])
    residual, offset = budget.folded_error(curve, errors)
    use = budget.curve_use(table, errors, offset)
    assert use["low_s"] == pytest.approx(-1.2e-9 - errors.min() - offset, abs=1e-15)
    assert use["high_s"] == 0.0
    assert 0 < use["beyond"] < 0.1
    assert any("1.5 ns" in line for line in budget.curve_lines(use))


@pytest.mark.parametrize("end", [0, -1])
def test_a_bending_curve_end_is_not_extended(end):
    table = np.linspace(-1.2e-9, 1.2e-9, 13)
    charges = 100e-6 * table
    charges[end] *= 0.8
    curve, extended = budget.extended_curve((table, charges))
    assert extended[end] is False and extended[1 + end] is True
    reach = -1.25e-9 if end == 0 else 1.25e-9
    with pytest.raises(budget.BudgetError):
        budget.folded_error(curve, np.array([reach, 0.0, -reach]))


def test_garbled_charge_curve_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("0 0\n1e-10 1e-14\n5e-11 2e-14\n2e-10 3e-14\n3e-10 4e-14\n")
    with pytest.raises(budget.BudgetError):
        budget.read_charge_curve(path)
    path.write_text("0 0 0\n")
    with pytest.raises(budget.BudgetError):
        budget.read_charge_curve(path)


def twin_crossings(period, count, moves):
    """Reference crossings and those of a twin moved by (time, shift in rad) steps."""
    reference = (np.arange(count) + 0.2) * period
    moved = reference.copy()
    for time, shift in moves:
        moved[reference > time] -= shift / (2 * np.pi) * period
    return reference, moved


def test_twin_crossings_give_the_kick_phase_shifts():
    period = 610e-12
    shifts = [0.02, -0.01, 0.005]
    kicks = np.array([(40 + 7 * k + phase) * period for k, phase in enumerate((0.3, 0.8, 0.55))])
    reference, kicked = twin_crossings(period, 70, zip(kicks, shifts))
    phases, found, found_period = isf.kick_shifts(reference, kicked, kicks)
    assert found == pytest.approx(shifts, abs=1e-9)
    assert phases == pytest.approx([0.1, 0.6, 0.35], abs=1e-9)
    assert found_period == pytest.approx(period)


def test_a_kick_that_overlaps_a_crossing_reads_its_whole_shift():
    period = 610e-12
    reference, kicked = twin_crossings(period, 60, [(40.5 * period, 0.02)])
    kick = reference[40] + 2e-12
    # the crossing just before the kick already carries half of it
    kicked[40] -= 0.01 / (2 * np.pi) * period
    kicked[41:] = reference[41:] - 0.02 / (2 * np.pi) * period
    _, found, _ = isf.kick_shifts(reference, kicked, np.array([kick]))
    assert found == pytest.approx([0.02], abs=1e-9)


def test_twins_that_differ_before_the_kicks_fail():
    period = 610e-12
    kicks = np.array([40.3 * period])
    reference, kicked = twin_crossings(period, 60, [(5 * period, 0.01)])
    with pytest.raises(SimulationError):
        isf.kick_shifts(reference, kicked, kicks)


@pytest.mark.parametrize("shift_hz", [25e3, -60e3])
def test_pushing_reads_the_settled_frequency(shift_hz):
    period = 1 / 1.64e9
    count = isf.PUSH_SETTLE_CYCLES + isf.PUSH_WINDOW_CYCLES + 2
    reference = np.arange(count) * period
    # a copy whose frequency settles with a 10-cycle bias mode to f0 + shift
    cycles = np.arange(count)
    drift = -shift_hz * period * (cycles - 10 * (1 - np.exp(-cycles / 10)))
    pushed = reference + drift * period
    gain, halves = isf.pushing(reference, pushed, 2e-6)
    assert gain == pytest.approx(shift_hz / 2e-6, rel=0.02)
    assert halves == pytest.approx([shift_hz, shift_hz], rel=0.02)


def test_pushing_that_has_not_settled_fails():
    period = 1 / 1.64e9
    count = isf.PUSH_SETTLE_CYCLES + isf.PUSH_WINDOW_CYCLES + 2
    cycles = np.arange(count)
    reference = cycles * period
    drift = -40e3 * period * (cycles - 60 * (1 - np.exp(-cycles / 60)))
    with pytest.raises(SimulationError):
        isf.pushing(reference, reference + drift * period, 2e-6)
    with pytest.raises(SimulationError):
        isf.pushing(reference[:50], reference[:50], 2e-6)


SLOW_RAW = """Title: weighted node currents
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
Values:
 0\t{low:.6e}
\t{total_low:.6e}
\t{total_low:.6e}
\t{flicker_low:.6e}
 1\t1.0e+06
\t{total:.6e}
\t{total:.6e}
\t{flicker:.6e}
"""


def slow_raw(flicker, white, low=1e5):
    """One tail device seen through its pushing at two offsets, its flicker falling as 1/f."""
    flicker_low = flicker * math.sqrt(1e6 / low)
    return SLOW_RAW.format(low=low, total_low=math.sqrt(flicker_low**2 + white), flicker_low=flicker_low,
                           total=math.sqrt(flicker**2 + white), flicker=flicker)


def test_pushed_noise_gives_a_known_phase_noise(tmp_path):
    # flicker 0.01 and 0.03 Hz/rtHz at 1 MHz at two bias points, white 1e-4 and 3e-4 Hz^2/Hz.
    # The flicker is averaged as an amplitude, 0.02^2 = 4e-4 Hz^2/Hz at 1 MHz and ten times that at 100 kHz
    for p, (flicker, white) in enumerate(((0.01, 1e-4), (0.03, 3e-4))):
        (tmp_path / f"slow{p}.raw").write_text(slow_raw(flicker, white))
    offsets, white, flicker, devices = isf.slow_noise(tmp_path, [0.25, 0.75])
    assert offsets == pytest.approx([1e5, 1e6])
    assert sum(devices.values()) == pytest.approx([2e-4, 2e-4], rel=1e-5)
    assert white == pytest.approx([2e-4, 2e-4], rel=1e-5)
    assert sum(flicker.values()) == pytest.approx([4e-3, 4e-4], rel=1e-5)
    density = isf.slow_phase_density(offsets, white + sum(flicker.values()), np.array([1e5, 1e6]))
    assert 10 * np.log10(density[1] / 2) == pytest.approx(10 * math.log10(3e-16), abs=1e-3)
    assert density[0] == pytest.approx((4e-3 + 2e-4) / 1e10, rel=1e-5)


def test_missing_pushed_noise_fails(tmp_path):
    (tmp_path / "slow0.raw").write_text(slow_raw(0.01, 1e-4))
    with pytest.raises(SimulationError):
        isf.slow_noise(tmp_path, [0.25, 0.75])


def test_bias_points_read_at_other_offsets_fail(tmp_path):
    (tmp_path / "slow0.raw").write_text(slow_raw(0.01, 1e-4))
    (tmp_path / "slow1.raw").write_text(slow_raw(0.01, 1e-4, low=2e5))
    with pytest.raises(SimulationError):
        isf.slow_noise(tmp_path, [0.25, 0.75])


def filtered_oscillator(fast, flicker, white, corner):
    """Slow frequency noise of a mirror whose flicker (flicker / f) and resistor (white) pass a first-order
    filter, read at the offsets of the oscillator's sweep."""
    decades = math.log10(isf.SLOW_STOP_HZ / isf.SLOW_START_HZ)
    offsets = isf.SLOW_START_HZ * 10 ** (np.arange(round(decades * isf.SLOW_POINTS_PER_DECADE) + 1) / isf.SLOW_POINTS_PER_DECADE)
    density = (flicker / offsets + white) / (1 + (offsets / corner) ** 2)
    return {"fast_phase_rad2": fast, "slow_offsets_hz": offsets, "slow_frequency_hz2": density}


def filtered_integral(fast, flicker, white, corner, band=budget.BAND_HZ):
    """Closed form of the phase density of filtered_oscillator over the band."""
    def primitive(f):
        c2 = corner**2
        white_part = -1 / f - math.atan(f / corner) / corner
        flicker_part = -1 / (2 * f**2) - (math.log(f) - 0.5 * math.log(c2 + f**2)) / c2
        return -fast * 1e12 / f + white * white_part + flicker * flicker_part
    return primitive(band[1]) - primitive(band[0])


@pytest.mark.parametrize("fast, flicker, white", [(0.0, 0.0, 100.0), (0.0, 3e6, 0.0), (2e-13, 3e6, 100.0)])
def test_a_filtered_bias_integrates_to_its_closed_form(fast, flicker, white):
    # a 22 kHz filter: 100 Hz^2/Hz of resistor noise gives 4.80e-3 rad^2 over the band, 6.71 ps at 1.64 GHz free-running
    vco = filtered_oscillator(fast, flicker, white, 22e3)
    density = budget.vco_phase_density(vco, budget.GRID)
    expected = filtered_integral(fast, flicker, white, 22e3)
    assert budget.integrate(budget.GRID, density) == pytest.approx(expected, rel=0.01)
    if (fast, flicker) == (0.0, 0.0):
        assert expected == pytest.approx(4.80e-3, rel=0.01)
        jitter = budget.jitter_from_phase_noise(budget.GRID, density, 1.64e9)
        assert jitter == pytest.approx(6.71e-12, rel=0.01)


def test_the_filter_is_seen_below_its_corner():
    # an unfiltered mirror carried from 1 MHz would be 1 + (1 MHz / 22 kHz)^2 = 2067 times too high at 10 kHz
    vco = filtered_oscillator(0.0, 0.0, 100.0, 22e3)
    density = budget.vco_phase_density(vco, np.array([1e4, 1e6]))
    assert density[0] == pytest.approx(100 / (1 + (1e4 / 22e3) ** 2) / 1e8, rel=0.01)
    assert density[1] == pytest.approx(100 / (1 + (1e6 / 22e3) ** 2) / 1e12, rel=0.01)


def test_slow_noise_that_misses_the_band_or_is_garbled_fails():
    vco = filtered_oscillator(0.0, 0.0, 100.0, 22e3)
    short = dict(vco, slow_offsets_hz=vco["slow_offsets_hz"][:-15], slow_frequency_hz2=vco["slow_frequency_hz2"][:-15])
    with pytest.raises(budget.BudgetError):
        budget.vco_phase_density(short, budget.GRID)
    garbled = dict(vco, slow_frequency_hz2=np.where(np.arange(len(vco["slow_offsets_hz"])) == 20, -1.0, vco["slow_frequency_hz2"]))
    with pytest.raises(budget.BudgetError):
        budget.vco_phase_density(garbled, budget.GRID)
    with pytest.raises(budget.BudgetError):
        budget.vco_phase_density(dict(vco, slow_offsets_hz=vco["slow_offsets_hz"][::-1]), budget.GRID)


def test_fourier_fit_recovers_a_known_isf():
    phases = (np.arange(16) + 0.5) / 16
    values = 0.1 + np.cos(2 * np.pi * phases) - 0.3 * np.sin(4 * np.pi * phases)
    coefficients = isf.fourier_fit(phases, values)
    assert isf.fourier_value(coefficients, np.array([0.0, 0.25])) == pytest.approx([1.1, 0.1], abs=1e-9)


def test_rising_crossings_of_a_sine():
    t = np.linspace(0, 3e-9, 3001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.5)
    crossings = isf.rising_crossings(t, v)
    assert crossings == pytest.approx((0.5 / (2 * np.pi) + np.arange(3)) * 1e-9, abs=1e-14)


RAW = """Title: two resistors into a held source
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r1\tvoltage-density
\t2\tonoise_r1_1overf\tvoltage-density
\t3\tonoise_r1_thermal\tvoltage-density
\t4\tonoise.m.x1.msky130_fd_pr__nfet_01v8\tvoltage-density
\t5\tonoise.m.x1.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
Values:
 0\t1.0e+06
\t5.0e-12
\t3.0e-12
\t4.0e-12
\t2.0e-12
\t2.0e-12
"""


def test_raw_reader_splits_flicker_per_device(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = read_raw(path)[0][1]
    parts = device_contributions(vectors)
    assert set(parts) == {"r1", "m.x1.msky130_fd_pr__nfet_01v8"}
    assert parts["r1"][0] == pytest.approx([3e-12])
    assert parts["r1"][1] == pytest.approx([4e-12])
    assert parts["m.x1.msky130_fd_pr__nfet_01v8"][1] == pytest.approx([0.0])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[: RAW.index("\t4.0e-12")])
    with pytest.raises(SimulationError):
        read_raw(path)
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "missing.raw")


def test_the_netlist_must_hold_the_oscillator():
    with pytest.raises(SimulationError):
        isf.exposed_netlist(".subckt vco vdd vss tankp tankn vtune ib\n.ends\n")



def flat_densities(value, f):
    return {name: (f, np.full_like(f, value)) for name in budget.SHARES}


def test_density_table_gives_known_phase_noise():
    # -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz, so a timing density of 2e-10 / (2 pi f0)^2 s^2/Hz
    output_hz = 1.64e9
    f = np.geomspace(1e3, 1e8, 400)
    timing = 2e-10 / (2 * math.pi * output_hz) ** 2
    rows = budget.density_table(flat_densities(timing, f), (f, np.full_like(f, timing)), (f, np.full_like(f, 10 * timing)),
                                output_hz)
    names, body = rows[0], np.array(rows[1:], dtype=float)
    assert names[0] == "frequency_hz" and names[-1] == "vco_free_running"
    assert len(body) == round(20 * math.log10(5000))
    assert body[0, 0] == pytest.approx(math.sqrt(10e3 * 10e3 * 10 ** (1 / 20)), rel=1e-4)
    assert body[-1, 0] < 50e6
    for name in budget.SHARES:
        assert body[:, names.index(name)] == pytest.approx(-100.0, abs=0.01)
    assert body[:, names.index("vco_free_running")] == pytest.approx(-90.0, abs=0.01)
    # the correlated terms once, plus the five independent shares
    assert body[:, names.index("total")] == pytest.approx(-100 + 10 * math.log10(6), abs=0.01)


def test_density_bins_keep_the_integral():
    f = np.geomspace(1e3, 1e9, 20001)
    density = 1e-22 / (1 + (f / 1e6) ** 2)
    edges = budget.bin_edges()
    widths = np.diff(edges)
    assert np.sum(budget.binned(f, density, edges) * widths) == pytest.approx(budget.integrate(f, density), rel=1e-9)
    low, high = budget.binned(f, density, edges)[[0, -1]]
    assert low > 1000 * high


def test_density_table_takes_the_correlated_sequence_not_the_mash_share():
    output_hz = 1.64e9
    f = np.geomspace(1e3, 1e8, 400)
    densities = flat_densities(1e-36, f)
    densities["mash"] = (f, np.full_like(f, 1e-30))
    rows = budget.density_table(densities, (f, np.full_like(f, 4e-30)), (f, np.full_like(f, 1e-36)), output_hz)
    body = np.array(rows[1:], dtype=float)
    total, mash = body[:, rows[0].index("total")], body[:, rows[0].index("mash")]
    assert total - mash == pytest.approx(10 * math.log10(4), abs=0.01)


def test_density_table_needs_every_source_over_the_band():
    f = np.geomspace(1e3, 1e8, 400)
    densities = flat_densities(1e-30, f)
    del densities["pfd"]
    with pytest.raises(budget.BudgetError):
        budget.density_table(densities, (f, np.ones_like(f)), (f, np.ones_like(f)), 1.64e9)
    short = np.geomspace(20e3, 1e8, 400)
    densities = flat_densities(1e-30, f)
    densities["vco"] = (short, np.ones_like(short))
    with pytest.raises(budget.BudgetError):
        budget.density_table(densities, (f, np.ones_like(f)), (f, np.ones_like(f)), 1.64e9)


def test_density_table_file_says_it_is_generated(tmp_path):
    f = np.geomspace(1e3, 1e8, 400)
    rows = budget.density_table(flat_densities(1e-30, f), (f, np.ones_like(f) * 1e-30), (f, np.ones_like(f) * 1e-30), 1.64e9)
    path = tmp_path / "densities.txt"
    budget.write_density_table(path, rows, 1.64e9)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by model/budget.py")
    assert lines[1].split() == rows[0]
    assert len(lines) == len(rows) + 1


def test_varactor_network_read_from_the_netlist():
    pairs, network = isf.varactor_network((CASES / "vco_varactor_network.spice").read_text())
    assert pairs == [("vap", "van"), ("vbp", "vbn")]
    assert network == ["xran", "xrap", "xrbn", "xrbp", "xrlow", "xrmid", "xrtop"]
    assert isf.group_of("r.xvco.xrmid.r0", network) == "varactor bias"
    assert isf.group_of("r.xvco.xrgate.r0", network) == "gate"
    assert isf.group_of("r.xvco.xrmid.r0") == "other"


@pytest.mark.parametrize("old, new", [
    ("xrap vap ta", "xrap vap vss"),
    ("xcap tankp vap", "xcap tankn vap"),
    ("xran van ta vss", "xran van tb vss"),
    ("xvap vap vtune", "xvap vap vss"),
    (".subckt vco vdd", ".subckt oscillator vdd"),
])
def test_varactor_network_that_does_not_pair_fails(old, new):
    text = (CASES / "vco_varactor_network.spice").read_text()
    assert old in text
    broken = text.replace(old, new)
    if old.startswith("xvap"):
        broken = broken.replace("xvan van vtune", "xvan van vss").replace("xvb", "* xvb")
    with pytest.raises(SimulationError):
        isf.varactor_network(broken)


def test_bias_sensitivities_known_answer_in_both_orders():
    # the gate and two groups at -15, 8 and 1 MHz/V a side; each copy moves its own control most
    sensitivity = np.array([-15e6, 8e6, 1e6])
    shifts_v = np.array([[0.042, 0.011, 0.004], [0.003, 0.036, 0.010], [0.006, 0.012, 0.040]])
    for order in ([0, 1, 2], [2, 0, 1]):
        found = isf.bias_sensitivities(shifts_v[order], (shifts_v @ sensitivity)[order])
        assert found == pytest.approx(sensitivity, rel=1e-9)


@pytest.mark.parametrize("shifts_v, shifts_hz", [
    ([[0.04, 0.02], [0.02, 0.01]], [1e3, 2e3]),
    ([[0.04, 0.0], [0.0, 0.04]], [1e3]),
    ([[0.04, 0.0, 0.0], [0.0, 0.04, 0.0]], [1e3, 2e3]),
    ([[0.04, float("nan")], [0.0, 0.04]], [1e3, 2e3]),
])
def test_bias_sensitivities_that_cannot_be_told_apart_fail(shifts_v, shifts_hz):
    with pytest.raises(SimulationError):
        isf.bias_sensitivities(shifts_v, shifts_hz)


def test_window_mean_of_a_biased_sine():
    period = 1 / 1.6e9
    t = np.arange(0, (isf.PUSH_SETTLE_CYCLES + isf.PUSH_WINDOW_CYCLES + 3) * period, period / 50)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * t / period)
    crossings = isf.rising_crossings(t, v - 0.9)
    assert isf.window_mean(t, v, crossings) == pytest.approx(0.9, abs=1e-4)
    assert isf.window_mean(t, v + 0.01, crossings) - isf.window_mean(t, v, crossings) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(SimulationError):
        isf.window_mean(t, v, crossings[:isf.PUSH_SETTLE_CYCLES])


def test_group_nodes_weigh_the_slow_sweep_only():
    deck = isf.noise_deck("h", "n", 1.8, 33, 0.85, 1.6e9, [0.5], [[0.1] * 5], np.zeros(11),
                          {"tankp": 1.0, "gate": 2.0, "tail": 3.0}, {"xvco.vap": 4e6, "xvco.van": 4e6})
    fast, slow = deck.split("write fast0.raw")
    assert "eweight_vap weighted5 weighted4 xvco.vap 0 0" in deck
    assert "eweight_van weighted weighted5 xvco.van 0 0" in deck
    assert "alter eweight_vap gain = 0.000000e+00" in fast
    assert "alter eweight_van gain = 4.000000e+06" in slow


def test_group_copies_push_into_the_copy_own_node():
    deck = isf.push_deck("h", "n", 1.8, 33, 0.85, 6e-10, [("vap", "van")])
    assert f"ipush_group_vap 0 xvco_group_vap.vap dc {isf.GROUP_PUSH_A:.4e}" in deck
    assert "v(xvco_ref.van)" in deck and "v(gn_gate)" in deck
    assert "v(xvco_tail.vap)" not in deck


def test_pushing_of_a_slower_copy_whose_last_crossing_falls_past_the_stop():
    # as the tt run of group c's copy: 63 reference crossings and 62 of the copy, which lags by
    # 0.26 ps a cycle, so its partner of the reference's last crossing falls past the run's stop
    period = 1 / 1.6448e9
    count = isf.PUSH_SETTLE_CYCLES + isf.PUSH_WINDOW_CYCLES + 3
    reference = (np.arange(count) + 1) * period
    lag = 0.26e-12
    pushed = (reference + lag * np.arange(count))[:-1]
    gain, halves = isf.pushing(reference, pushed, 0.5e-6)
    shift_hz = -lag / period / period
    assert gain == pytest.approx(shift_hz / 0.5e-6, rel=1e-3)
    matched = isf.paired_crossings(reference, pushed)
    assert np.isnan(matched[-1]) and not np.any(np.isnan(matched[:-1]))


def test_pairing_without_partners_in_the_window_fails():
    period = 1 / 1.64e9
    count = isf.PUSH_SETTLE_CYCLES + isf.PUSH_WINDOW_CYCLES + 3
    reference = (np.arange(count) + 1) * period
    # a copy that stopped oscillating after 40 cycles leaves the window without partners
    with pytest.raises(SimulationError):
        isf.pushing(reference, reference[:40], 2e-6)
    # a copy that drifts by a third of a cycle over the run
    with pytest.raises(SimulationError, match="quarter cycle"):
        isf.pushing(reference, reference + np.linspace(0, period / 3, count), 2e-6)
