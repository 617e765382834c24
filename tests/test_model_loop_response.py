import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_response  # noqa: E402
from model.loop_response import Filter, LoopError  # noqa: E402

PUMP, GAIN, DIVIDE, R2, C2 = 100e-6, 40e6, 16.0, 20e3, 50e-12


def second_order_answer(pump, delay_s):
    """Type-2 second-order loop K (1 + s tau) / s^2: crossover and margin in closed form."""
    k = pump * GAIN / (DIVIDE * C2)
    tau = R2 * C2
    omega = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau) - omega * delay_s)


def measured(pump, sampling_delay):
    second_order = Filter(0.0, R2, C2, 0.0, 0.0)
    return loop_response.crossover_and_margin(
        lambda f: loop_response.open_loop(f, pump, GAIN, DIVIDE, second_order, sampling_delay=sampling_delay))


@pytest.mark.parametrize("pump", [PUMP, 2 * PUMP])
def test_second_order_loop_without_delay(pump):
    crossover, margin = measured(pump, sampling_delay=False)
    expected_crossover, expected_margin = second_order_answer(pump, 0.0)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_half_period_delay_takes_phase():
    crossover, margin = measured(PUMP, sampling_delay=True)
    expected_crossover, expected_margin = second_order_answer(PUMP, 5e-9)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert 0.7e6 < crossover < 0.9e6 and 76 < margin < 79


def test_transimpedance_against_nodal_solution():
    loop_filter = Filter(0.85e-12, 20.7e3, 50e-12, 4e3, 2e-12)
    for frequency in (1e4, 1e6, 3e7):
        s = 2j * math.pi * frequency
        # nodes: in, zero, out; one ampere into in
        admittance = np.array([
            [s * 0.85e-12 + 1 / 20.7e3 + 1 / 4e3, -1 / 20.7e3, -1 / 4e3],
            [-1 / 20.7e3, 1 / 20.7e3 + s * 50e-12, 0],
            [-1 / 4e3, 0, 1 / 4e3 + s * 2e-12],
        ])
        volts = np.linalg.solve(admittance, np.array([1, 0, 0]))
        assert loop_filter.input_impedance(s) == pytest.approx(volts[0], rel=1e-9)
        assert loop_filter.transimpedance(s) == pytest.approx(volts[2], rel=1e-9)


def test_design_point():
    figures = loop_response.loop_figures(150e-6, 35e6, 16.4, Filter(0.85e-12, 20.7e3, 50e-12, 4e3, 2e-12))
    assert figures["bandwidth_mhz"] == pytest.approx(0.949, abs=0.002)
    assert figures["phase_margin_deg"] == pytest.approx(58.25, abs=0.05)


@pytest.mark.parametrize("values", [(-1e-12, 20e3, 50e-12, 4e3, 2e-12), (1e-12, 20e3, 0.0, 4e3, 2e-12),
                                    (1e-12, float("nan"), 50e-12, 4e3, 2e-12), (1e-12, "20k", 50e-12, 4e3, 2e-12)])
def test_garbled_filter_fails(values):
    with pytest.raises(LoopError):
        Filter(*values)


def test_garbled_loop_fails():
    loop_filter = Filter(0.85e-12, 20.7e3, 50e-12, 4e3, 2e-12)
    with pytest.raises(LoopError):
        loop_response.loop_figures(-150e-6, 35e6, 16.4, loop_filter)
    with pytest.raises(LoopError):
        loop_response.loop_figures(150e-6, float("inf"), 16.4, loop_filter)
    with pytest.raises(LoopError):
        loop_response.crossover_and_margin(lambda f: 1e-3 / (1j * f))
    with pytest.raises(LoopError):
        loop_response.crossover_and_margin(lambda f: 1e6 / (1j * f))
    with pytest.raises(LoopError):
        loop_response.crossover_and_margin(lambda f: np.full(len(f), np.nan))


def test_worst_in_either_order():
    assert loop_response.worst_bandwidth([0.8, 1.3]) == 1.3
    assert loop_response.worst_bandwidth([1.3, 0.8]) == 1.3
    assert loop_response.worst_bandwidth([0.6, 1.2]) == 0.6
    assert loop_response.worst_bandwidth([1.2, 0.6]) == 0.6
    assert loop_response.worst_margin([55.0, 51.0]) == 51.0
    assert loop_response.worst_margin([51.0, 55.0]) == 51.0
    with pytest.raises(LoopError):
        loop_response.worst_bandwidth([])
    with pytest.raises(LoopError):
        loop_response.worst_margin([55.0, float("nan")])
