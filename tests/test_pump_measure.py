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
