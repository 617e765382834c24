import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import vco_char
import vco_measure

F = 1.64e9


def sine(frequency=F, cycles=60, amplitude=None, steps=50):
    t = np.arange(cycles * steps) / (steps * frequency)
    a = np.ones_like(t) if amplitude is None else amplitude(t)
    return t, a * np.sin(2 * np.pi * frequency * t)


def test_frequency_of_a_known_sine():
    t, v = sine()
    assert vco_measure.frequency(t, v) == pytest.approx(F, rel=1e-4)
    t, v = sine(frequency=0.5 * F)
    assert vco_measure.frequency(t, v) == pytest.approx(0.5 * F, rel=1e-4)


def test_rising_edges_follow_the_sign():
    t, v = sine()
    period = 1 / F
    assert vco_measure.rising_crossings(t, v)[0] == pytest.approx(period, rel=1e-3)
    assert vco_measure.rising_crossings(t, -v)[0] == pytest.approx(0.5 * period, rel=1e-3)


def test_settling_of_a_rising_amplitude():
    tau = 5e-9
    t, v = sine(cycles=200, amplitude=lambda t: 1 - 0.9 * np.exp(-t / tau))
    assert vco_measure.settling_time(t, v) == pytest.approx(tau * np.log(18), abs=1.5 / F)


def test_settling_of_a_falling_amplitude():
    tau = 3e-9
    t, v = sine(cycles=200, amplitude=lambda t: 1 + 2.0 * np.exp(-t / tau))
    assert vco_measure.settling_time(t, v) == pytest.approx(tau * np.log(40), abs=1.5 / F)


def test_unsettled_run_fails():
    t, v = sine(cycles=100, amplitude=lambda t: 0.01 + t * 1e8)
    with pytest.raises(ValueError):
        vco_measure.settling_time(t, v)


def test_bad_waveforms_fail():
    t, v = sine(cycles=10)
    with pytest.raises(ValueError):
        vco_measure.frequency(t, v)
    with pytest.raises(ValueError):
        vco_measure.frequency(t[:2], v[:2])
    v_nan = v.copy()
    v_nan[5] = np.nan
    with pytest.raises(ValueError):
        vco_measure.rising_crossings(t, v_nan)
    with pytest.raises(ValueError):
        vco_measure.rising_crossings(t[::-1], v)
    with pytest.raises(ValueError):
        vco_measure.frequency(t, np.zeros_like(t))


def test_settled_frequency_of_a_known_sine():
    t, v = sine(cycles=40)
    assert vco_measure.settled_frequency(t, v, 0.4e6) == pytest.approx(F, rel=1e-5)
    t, v = sine(frequency=0.5 * F, cycles=40)
    assert vco_measure.settled_frequency(t, v, 0.4e6) == pytest.approx(0.5 * F, rel=1e-5)


def test_drifting_frequency_is_not_settled():
    t = np.arange(4000) * 10e-12
    drift = 5e6 / t[-1]
    v = np.sin(2 * np.pi * (F * t + 0.5 * drift * t**2))
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.settled_frequency(t, v, 0.4e6)
    assert vco_measure.settled_frequency(t, v, 4e6) == pytest.approx(F + 2.5e6, rel=1e-4)


def test_too_few_cycles_fail():
    t, v = sine(cycles=8)
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.settled_frequency(t, v, 0.4e6)


def test_pair_stress_reads_each_terminal_pair():
    t = np.linspace(0, 1e-9, 101)
    drain = 1.8 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    gate = 0.9 - 0.4 * np.sin(2 * np.pi * 1e9 * t)
    source = np.full_like(t, 0.3)
    stress = vco_measure.pair_stress([(drain, gate, source)])
    assert stress["gd"] == pytest.approx(1.8 + 0.5 - 0.9 + 0.4, abs=1e-3)
    assert stress["ds"] == pytest.approx(2.3 - 0.3, abs=1e-3)
    assert stress["gs"] == pytest.approx(0.9 + 0.4 - 0.3, abs=1e-3)


def test_pair_stress_takes_the_worse_device_in_either_order():
    low = (np.full(5, 2.0), np.full(5, 0.5), np.full(5, 0.3))
    high = (np.full(5, 2.2), np.full(5, 0.5), np.full(5, 0.3))
    for devices in ([low, high], [high, low]):
        assert vco_measure.pair_stress(devices)["ds"] == pytest.approx(1.9)
        assert vco_measure.pair_stress(devices)["gd"] == pytest.approx(1.7)


def test_switch_stress_judges_both_sides():
    one = np.array([0.9, 1.4, 0.4])
    other = np.array([0.9, 0.4, 1.5])
    gate = np.zeros(3)
    for pair in ((one, gate, other), (other, gate, one)):
        stress = vco_measure.switch_stress([pair])
        assert stress["gd"] == pytest.approx(1.5)
        assert stress["ds"] == pytest.approx(1.1)
        assert stress["db"] == pytest.approx(1.5)
    on = (np.zeros(3), np.full(3, 1.8), np.zeros(3))
    assert vco_measure.switch_stress([on])["gd"] == pytest.approx(1.8)
    assert vco_measure.switch_stress([on])["db"] == pytest.approx(0.0)


def test_varactor_stress_is_the_largest_magnitude():
    vtune = np.full(4, 1.0)
    below = np.array([0.2, -0.3, 0.5, 0.8])
    above = np.array([1.5, 2.1, 1.9, 1.2])
    assert vco_measure.varactor_stress(vtune, [below, above]) == pytest.approx(1.3)
    assert vco_measure.varactor_stress(vtune, [above, below]) == pytest.approx(1.3)
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.varactor_stress(vtune, [])
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.varactor_stress(vtune, [np.array([0.1, np.nan, 0.2, 0.3])])
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.varactor_stress(vtune, [np.zeros(3)])


def capacitor_bank(codes, hertz_at_zero=1.5e9, share=0.2):
    return {code: hertz_at_zero / np.sqrt(1 + share * (63 - code) / 63) * np.sqrt(1 + share) for code in codes}


def test_crossing_band_of_a_linear_bank():
    bank = capacitor_bank(range(64))
    found = vco_measure.crossing_band([0, 63], [bank[0], bank[63]], bank[40])
    assert found == pytest.approx(40, abs=1e-6)
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.crossing_band([0, 63], [bank[63], bank[0]], bank[40])
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.crossing_band([0], [bank[0]], bank[40])


def test_reaching_bands_meet_the_range():
    low = {0: 1.50e9, 1: 1.55e9, 2: 1.60e9, 3: 1.65e9, 4: 1.72e9}
    high = {band: hertz + 0.04e9 for band, hertz in low.items()}
    assert vco_measure.reaching_bands(low, high, 1.58e9, 1.70e9) == [1, 2, 3]
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.reaching_bands(low, {0: 1.54e9}, 1.58e9, 1.70e9)


def test_least_overlap_in_frequency_order():
    low = {10: 1.600e9, 11: 1.605e9, 12: 1.610e9}
    high = {10: 1.620e9, 11: 1.606e9, 12: 1.630e9}
    share, band = vco_measure.least_overlap(low, high, [10, 11, 12])
    assert share == pytest.approx(-0.8)
    assert band == 11
    high[11] = 1.625e9
    share, band = vco_measure.least_overlap(low, high, [12, 11, 10])
    assert share == pytest.approx(3.0)
    assert band == 10
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.least_overlap(low, high, [10])


def test_largest_names_its_band_and_vtune_in_either_order():
    records = [{"band": 4, "vtune": 0.55, "pair_ds_v": 1.7}, {"band": 40, "vtune": 0.25, "pair_ds_v": 1.9}]
    assert vco_measure.largest(records, "pair_ds_v") == (1.9, 40, 0.25)
    assert vco_measure.largest(records[::-1], "pair_ds_v") == (1.9, 40, 0.25)
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.largest([], "pair_ds_v")


def test_largest_refuses_a_garbled_record():
    good = {"band": 4, "vtune": 0.55, "pair_ds_v": 1.7}
    for bad in ({"band": 40, "vtune": 0.25, "pair_ds_v": np.nan}, {"band": 40, "pair_ds_v": 1.9}, {"band": 40, "vtune": 0.25}):
        for records in ([good, bad], [bad, good]):
            with pytest.raises(vco_measure.MeasureError):
                vco_measure.largest(records, "pair_ds_v")


def test_force_taps_scale_with_the_supply():
    assert vco_char.taps(1.8) == pytest.approx((0.55, 0.85, 1.15))
    assert vco_char.taps(1.89) == pytest.approx((0.5775, 0.8925, 1.2075))


def test_band_codes_outside_the_bank_fail():
    assert vco_char.bits(37) == [1, 0, 0, 1, 0, 1]
    with pytest.raises(vco_char.CharacterisationError):
        vco_char.bits(64)
    with pytest.raises(vco_char.CharacterisationError):
        vco_char.bits(-1)


def test_missing_point_table_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    with pytest.raises(vco_char.CharacterisationError):
        vco_char.frequencies(tmp_path, str(header), str(header), 1.8, [(0, 0.55)])


def test_supply_slope_of_a_known_line():
    hertz = {1.75: 1.64e9 + 3e6 * -0.05, 1.80: 1.64e9, 1.85: 1.64e9 + 3e6 * 0.05}
    assert vco_measure.supply_slope(hertz) == pytest.approx(3e6, rel=1e-6)


def test_supply_slope_keeps_its_sign_whatever_the_order():
    falling = {1.85: 1.63714e9, 1.75: 1.64067e9, 1.80: 1.63888e9}
    rising = dict(reversed(list(falling.items())))
    assert vco_measure.supply_slope(falling) == pytest.approx(-35.3e6, rel=0.01)
    assert vco_measure.supply_slope(rising) == pytest.approx(-35.3e6, rel=0.01)


@pytest.mark.parametrize("hertz", [
    {1.75: 1.64e9, 1.85: 1.64e9},
    {1.75: 1.64e9, 1.80: float("nan"), 1.85: 1.64e9},
    {1.75: 1.64e9, 1.80: -1.0, 1.85: 1.64e9},
    {},
])
def test_supply_slope_fails_on_a_missing_or_garbled_point(hertz):
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.supply_slope(hertz)


def test_nearest_band_by_window_centre():
    low = {10: 1.600e9, 11: 1.630e9, 12: 1.645e9}
    high = {10: 1.620e9, 11: 1.650e9, 12: 1.665e9}
    assert vco_measure.nearest_band(low, high, 1.64e9) == 11
    assert vco_measure.nearest_band(dict(reversed(low.items())), dict(reversed(high.items())), 1.655e9) == 12
    with pytest.raises(vco_measure.MeasureError):
        vco_measure.nearest_band(low, {10: 1.62e9}, 1.64e9)
