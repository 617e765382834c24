import re
from pathlib import Path

import pytest

from benches import cml, divider, drive

LOW, HIGH = 0.5225, 1.0925
ROOT = Path(__file__).resolve().parent.parent


def linear_bank(start=1.40e9, step=5.0e6, gain=40e6):
    """Frequency linear in the code and in vtune, so a fit of 1/f^2 misses the crossing by a band or more."""
    return lambda band, volts: start + step * band + gain * volts


def oscillator(hertz, swing):
    calls = []

    def run(points):
        calls.append(list(points))
        return [{"band": band, "vtune": volts, "hz": hertz(band, volts), "swing_v": swing(band, volts)}
                for band, volts in points]
    return run, calls


def reaching(hertz, bottom=drive.BOTTOM_HZ, top=drive.TOP_HZ):
    return [band for band in range(64) if hertz(band, HIGH) >= bottom and hertz(band, LOW) <= top]


def test_least_swing_at_the_lowest_reaching_band_and_low_tap():
    hertz = linear_bank()
    run, calls = oscillator(hertz, lambda band, volts: 0.40 + 0.004 * band + 0.05 * volts)
    least, records = drive.search(run, LOW, HIGH)
    bands = reaching(hertz)
    assert (least["band"], least["vtune"]) == (bands[0], LOW)
    assert least["swing_v"] == pytest.approx(0.40 + 0.004 * bands[0] + 0.05 * LOW)
    assert len(records) <= 20 and sum(len(points) for points in calls) == len(records)


def test_least_swing_at_the_highest_reaching_band_and_high_tap():
    hertz = linear_bank()
    run, _ = oscillator(hertz, lambda band, volts: 0.90 - 0.004 * band - 0.05 * volts)
    least, _ = drive.search(run, LOW, HIGH)
    assert (least["band"], least["vtune"]) == (reaching(hertz)[-1], HIGH)


@pytest.mark.parametrize("start", [1.30e9, 1.35e9, 1.40e9, 1.45e9])
def test_window_is_bracketed_wherever_the_bank_lies(start):
    hertz = linear_bank(start=start)
    run, _ = oscillator(hertz, lambda band, volts: 0.4 + 0.001 * band)
    least, records = drive.search(run, LOW, HIGH)
    bands = reaching(hertz)
    assert least["band"] == bands[0]
    run_bands = {record["band"] for record in records}
    assert {bands[0], bands[-1]} <= run_bands
    assert bands[0] == 0 or bands[0] - 1 in run_bands
    assert bands[-1] == 63 or bands[-1] + 1 in run_bands


def test_swing_outside_the_window_is_left_out():
    hertz = linear_bank()
    bands = reaching(hertz)
    run, _ = oscillator(hertz, lambda band, volts: 0.1 if band not in bands else 0.5 + 0.001 * band)
    least, _ = drive.search(run, LOW, HIGH)
    assert least["swing_v"] == pytest.approx(0.5 + 0.001 * bands[0])


@pytest.mark.parametrize("start", [1.0e9, 1.9e9])
def test_bank_that_misses_the_range_fails(start):
    run, _ = oscillator(linear_bank(start=start), lambda band, volts: 0.5)
    with pytest.raises(drive.DriveError, match="no band reaches|not bracketed"):
        drive.search(run, LOW, HIGH)


def test_bank_whose_frequency_falls_with_the_code_fails():
    run, _ = oscillator(lambda band, volts: 2.0e9 - 5e6 * band, lambda band, volts: 0.5)
    with pytest.raises(drive.DriveError, match="bank ends"):
        drive.search(run, LOW, HIGH)


def test_records_that_do_not_match_the_points_fail():
    def shuffled(points):
        return [{"band": band + 1, "vtune": volts, "hz": 1.6e9, "swing_v": 0.5} for band, volts in points]
    with pytest.raises(drive.DriveError, match="stands for"):
        drive.search(shuffled, LOW, HIGH)

    def short(points):
        return []
    with pytest.raises(drive.DriveError, match="records for"):
        drive.search(short, LOW, HIGH)


def test_window_points_stay_inside_the_bank():
    assert (-1, HIGH) not in drive.window_points(0, 5, LOW, HIGH)
    assert (64, LOW) not in drive.window_points(60, 63, LOW, HIGH)
    assert set(drive.window_points(10, 20, LOW, HIGH)) == {
        (10, LOW), (10, HIGH), (20, LOW), (20, HIGH), (9, HIGH), (21, LOW)}


def test_measure_gives_half_the_differential_peak(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cml_div23 vdd vss\n.ends\n.subckt bias vdd\n.ends\n")
    hertz = linear_bank()
    seen = []

    def frequencies(work, header, cells, vdd, points, details=False, processes=1):
        seen.append(Path(cells).read_text())
        return [{"band": band, "vtune": volts, "hz": hertz(band, volts), "swing_v": 0.44 + 0.002 * band}
                for band, volts in points]
    monkeypatch.setattr(drive.vco_char, "frequencies", frequencies)
    found = drive.measure(tmp_path, "header.spice", netlist, 1.71)
    first = reaching(hertz)[0]
    assert found["drive_v"] == pytest.approx((0.44 + 0.002 * first) / 2)
    assert found["drive_band"] == first and found["drive_cpu_seconds"] >= 0
    included = [line.split()[1] for line in seen[0].splitlines()]
    assert included[0] == str(netlist.resolve())
    assert sorted(Path(path).stem for path in included[1:]) == ["coil", "div_retime", "lo_buffer", "vco"]


def test_oscillator_that_fails_is_an_error(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")

    def frequencies(*arguments, **options):
        raise drive.vco_char.CharacterisationError("ngspice failed")
    monkeypatch.setattr(drive.vco_char, "frequencies", frequencies)
    with pytest.raises(drive.DriveError, match="ngspice failed"):
        drive.measure(tmp_path, "header.spice", netlist, 1.8)


def series_elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if re.match(r"\s*[rlk]tank", line)}


def spice_value(text):
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_source_takes_the_coil_halves():
    coil = {line.split()[0]: line.split()[1:] for line in (ROOT / "spice/coil.spice").read_text().splitlines()
            if line.strip() and not line.startswith("*")}
    elements = series_elements(divider.DECK.read_text())
    assert elements == series_elements(cml.SIDE)
    for source, winding in (("rtankp", "ra"), ("rtankn", "rb"), ("ltankp", "la"), ("ltankn", "lb")):
        assert spice_value(elements[source][-1]) == pytest.approx(spice_value(coil[winding][-1]))
    assert elements["ktank"] == ["ltankp", "ltankn", coil["kab"][-1]]

    # the differential current runs along both inductors, so the coupling adds as in the coil
    assert elements["ltankp"][:2] == ["tankpl", "clkp"] and elements["ltankn"][:2] == ["clkn", "tanknl"]


def test_cml_deck_takes_the_drive(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cml_div23 vdd vss\n.ends\n")
    text = cml.deck("/corner/header.spice", netlist, 2.0e9, 0.2137)
    assert "vtankp tankp 0 sin({vdd} 0.2137 2e+09)" in text
    assert "vtankn tankn 0 sin({vdd} -0.2137 2e+09)" in text
    assert "res_high_po_2p85" not in text
