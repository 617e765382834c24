import pytest

from benches import vco, vco_char

GAIN_HZ_PER_V = 35e6


def band_hertz(band):
    return 1.5e9 + band * 4.5e6


def fake_frequencies(calls):
    def frequencies(work, header, netlist, vdd, points, details=False, processes=1):
        calls.append(list(points))
        records = []
        for band, volts in points:
            records.append({
                "band": band,
                "vtune": volts,
                "hz": band_hertz(band) + GAIN_HZ_PER_V * volts,
                "swing_v": 0.5 + 0.005 * band + 0.1 * volts,
                "tank_top_v": vdd + 0.3 + 0.004 * band,
                "pair_gd_v": 1.2 + 0.004 * band + 0.1 * volts,
                "pair_ds_v": 1.3 + 0.003 * band,
                "pair_gs_v": 1.0,
                "switch_gd_v": vdd - 0.001 * band,
                "switch_ds_v": 0.9,
                "switch_db_v": 1.3,
                "varactor_v": 0.4 + 0.005 * band + (vdd - volts) * 0.8,
            })
        return records if details else [record["hz"] for record in records]
    return frequencies


@pytest.fixture
def bench(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(vco_char, "frequencies", fake_frequencies(calls))
    return vco.Bank(tmp_path, "header", "netlist", 1.89), calls


def test_compliance_ends_scale_with_the_supply():
    assert vco.compliance_ends(1.8) == pytest.approx((0.25, 1.45))
    assert vco.compliance_ends(1.71) == pytest.approx((0.2375, 1.3775))


def test_bank_ends_run_once_at_the_window_and_compliance_ends(bench):
    bank, calls = bench
    bank.figures()
    floor, ceiling = vco.compliance_ends(1.89)
    low, _, high = vco_char.taps(1.89)
    assert sorted(calls[0]) == sorted((band, volts) for band in (0, 63) for volts in (low, high, floor, ceiling))
    later = [point for call in calls[1:-3] for point in call]
    assert all(volts in (low, high) for _, volts in later)
    assert len(later) == len(set(later))
    assert [len(call) for call in calls[-3:]] == [1, 1, 1]
    assert {call[0][1] for call in calls[-3:]} == {vco_char.taps(1.89)[1]}


def test_stress_is_read_at_the_compliance_ends(bench):
    bank, _ = bench
    figures = bank.figures()
    floor, ceiling = vco.compliance_ends(1.89)
    assert figures["varactor_v"] == pytest.approx(0.4 + 0.005 * 63 + (1.89 - floor) * 0.8)
    assert (figures["varactor_band"], figures["varactor_vtune"]) == (63, floor)
    assert figures["pair_gd_v"] == pytest.approx(1.2 + 0.004 * 63 + 0.1 * ceiling)
    assert (figures["pair_gd_band"], figures["pair_gd_vtune"]) == (63, ceiling)
    assert (figures["switch_gd_band"], figures["switch_gd_v"]) == (0, pytest.approx(1.89))


def test_window_figures_leave_the_compliance_points_out(bench):
    bank, _ = bench
    figures = bank.figures()
    low, _, high = vco_char.taps(1.89)
    assert figures["band_low_ghz"] == pytest.approx((band_hertz(0) + GAIN_HZ_PER_V * low) / 1e9)
    assert figures["band_high_ghz"] == pytest.approx((band_hertz(63) + GAIN_HZ_PER_V * high) / 1e9)
    assert figures["swing_min_v"] == pytest.approx(0.5 + 0.1 * low)
    assert figures["gain_min_mhz_per_v"] == pytest.approx(GAIN_HZ_PER_V / 1e6)


def pushed_frequencies(pushing_hz_per_v, nominal):
    plain = fake_frequencies([])

    def frequencies(work, header, netlist, vdd, points, details=False, processes=1):
        records = plain(work, header, netlist, vdd, points, details=True)
        for record in records:
            record["hz"] += pushing_hz_per_v * (vdd - nominal)
        return records if details else [record["hz"] for record in records]
    return frequencies


@pytest.mark.parametrize("pushing", [-35.3e6, 4e6])
def test_pushing_at_the_middle_tap_in_the_band_nearest_the_middle_channel(monkeypatch, tmp_path, pushing):
    monkeypatch.setattr(vco_char, "frequencies", pushed_frequencies(pushing, 1.8))
    figures = vco.Bank(tmp_path, "header", "netlist", 1.8).figures()
    middle = vco_char.taps(1.8)[1]
    nearest = min(range(64), key=lambda band: abs(band_hertz(band) + GAIN_HZ_PER_V * middle - 1.64e9))
    assert figures["pushing_mhz_per_v"] == pytest.approx(pushing / 1e6, rel=1e-3)
    assert figures["pushing_band"] == nearest
    assert figures["pushing_ghz"] == pytest.approx((band_hertz(nearest) + GAIN_HZ_PER_V * middle) / 1e9)


def test_pushing_holds_vtune_while_the_supply_moves(monkeypatch, tmp_path):
    plain = fake_frequencies([])

    def frequencies(work, header, netlist, vdd, points, details=False, processes=1):
        if "supply" in str(work):
            (tmp_path / f"{vdd:.3f}.txt").write_text(repr(list(points)))
        return plain(work, header, netlist, vdd, points, details)

    monkeypatch.setattr(vco_char, "frequencies", frequencies)
    vco.Bank(tmp_path, "header", "netlist", 1.71).figures()
    seen = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert seen == ["1.660.txt", "1.710.txt", "1.760.txt"]
    held = {(tmp_path / name).read_text() for name in seen}
    assert len(held) == 1 and f"{vco_char.taps(1.71)[1]!r}" in held.pop()


def test_a_failed_supply_point_fails_the_bench(monkeypatch, tmp_path):
    plain = fake_frequencies([])

    def frequencies(work, header, netlist, vdd, points, details=False, processes=1):
        if "supply" in str(work) and vdd > 1.8:
            raise vco_char.CharacterisationError("ngspice failed")
        return plain(work, header, netlist, vdd, points, details)

    monkeypatch.setattr(vco_char, "frequencies", frequencies)
    with pytest.raises(vco_char.CharacterisationError):
        vco.Bank(tmp_path, "header", "netlist", 1.8).figures()
