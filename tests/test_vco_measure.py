import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bias_corners
import vco_measure
import vco_sweep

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


def test_bias_output_parse():
    text = "\n".join(f"{name} = {k + 1}.0e-05" for k, name in enumerate(bias_corners.NAMES))
    values = bias_corners.parse(text)
    assert values["i_vco"] == pytest.approx(1e-5)
    assert values["i_amp"] == pytest.approx(6e-5)
    with pytest.raises(ValueError):
        bias_corners.parse(text.replace("i_buf", "i_xyz"))


def test_waveform_file_needs_every_vector(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.zeros((10, 6)))
    with pytest.raises(ValueError):
        vco_sweep.load(str(path))
