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


def pump_node(time, ref_edges, div_edges, gain):
    """A node that steps by gain times the time error at each comparison, as a pump into C1 does."""
    node = np.zeros_like(time)
    for ref_edge, div_edge in zip(ref_edges, div_edges):
        node += gain * (div_edge - ref_edge) * (time > max(ref_edge, div_edge) + 0.2e-9)
    return node


def correction_case(gain):
    time = np.arange(0, 100e-9, 2e-12)
    lags = np.array([300, -200, 150, -400, 50, 250, -300, 120, -150, 80]) * 1e-12
    ref_edges = 1e-9 + 10e-9 * np.arange(10)
    div_edges = ref_edges + lags
    ref = square(time, 10e-9, 1e-9)
    div = np.zeros_like(time)
    for edge in div_edges:
        div[(time >= edge) & (time < edge + 5e-9)] = 1.8
    return loop_measure.corrections(time, ref, div, pump_node(time, ref_edges, div_edges, gain), 0.9), lags


def test_corrections_right_sign():
    (errors, steps, wrong), lags = correction_case(1e8)
    assert wrong == 0
    assert errors == pytest.approx(lags[:len(errors)], abs=3e-12)
    assert steps[0] == pytest.approx(0.03, rel=0.05)


def test_corrections_swapped_sign_counted():
    (errors, steps, wrong), lags = correction_case(-1e8)
    assert wrong == int(np.sum(np.abs(lags[:len(errors)]) > 100e-12))


def test_corrections_without_divider_fail():
    time = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.corrections(time, square(time, 10e-9, 1e-9), np.zeros_like(time), np.zeros_like(time), 0.9)
