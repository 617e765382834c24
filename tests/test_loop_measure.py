import numpy as np
import pytest

from benches import loop_measure


def square(time, period, delay, volts=1.8):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, volts, 0.0)


def waves(div_delay=30e-12, div_period=10e-9, count=400, amps=-5e-3):
    time = np.arange(0, count * 10e-9, 2e-12)
    ref = square(time, 10e-9, 1e-9)
    div = square(time, div_period, 1e-9 + div_delay)
    return time, ref, div, np.full_like(time, 1.8), np.full_like(time, amps)


def test_known_lag_and_power():
    figures = loop_measure.loop_figures(*waves(), start=1e-6, cycles=200, threshold=0.9)
    assert figures["slips"] == 0
    assert figures["offset_ps"] == pytest.approx(30, abs=2)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_lead_gives_negative_offset():
    figures = loop_measure.loop_figures(*waves(div_delay=-45e-12), start=1e-6, cycles=200, threshold=0.9)
    assert figures["offset_ps"] == pytest.approx(-45, abs=2)


def test_slow_divider_slips():
    figures = loop_measure.loop_figures(*waves(div_period=10.1e-9), start=1e-6, cycles=200, threshold=0.9)
    assert figures["slips"] == 2


def test_fast_divider_slips():
    figures = loop_measure.loop_figures(*waves(div_period=9.9e-9), start=1e-6, cycles=200, threshold=0.9)
    assert figures["slips"] == 2


def test_short_run_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.loop_figures(*waves(count=100), start=1e-6, cycles=200, threshold=0.9)


def test_garbled_and_missing_tables_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref)\n0 1 2\n1e-9 x\n")
    assert loop_measure.main([str(garbled), "--start", "0", "--threshold", "0.9"]) == 1
    assert loop_measure.main([str(tmp_path / "absent.txt"), "--start", "0", "--threshold", "0.9"]) == 1
    partial = tmp_path / "partial.txt"
    partial.write_text("time v(ref)\n0 0\n1e-9 1.8\n")
    assert loop_measure.main([str(partial), "--start", "0", "--threshold", "0.9"]) == 1
