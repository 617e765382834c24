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
    (errors, steps, right, wrong), lags = correction_case(1e8)
    assert wrong == 0
    assert right == 8
    assert errors == pytest.approx(lags, abs=3e-12)
    assert steps[0] == pytest.approx(0.03, rel=0.05)


def test_corrections_swapped_sign_counted():
    (errors, steps, right, wrong), lags = correction_case(-1e8)
    assert right == 0
    assert wrong == 8


def test_corrections_without_divider_fail():
    time = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.corrections(time, square(time, 10e-9, 1e-9), np.zeros_like(time), np.zeros_like(time), 0.9)


PERIOD = 10e-9
STEP_TIME = 1e-6


def wander(time):
    """A zero-mean pattern that repeats every five reference cycles, as the modulator's ripple on vtune does."""
    pattern = np.array([4e-3, -7e-3, 2e-3, 6e-3, -5e-3])
    return pattern[(time // PERIOD).astype(int) % 5]


def exponential(tau=150e-9, size=0.05, sign=1):
    time = np.arange(0, 4e-6, 0.5e-9)
    after = np.clip(time - STEP_TIME, 0, None)
    return time, 0.8 + sign * size * (1 - np.exp(-after / tau)) * (time > STEP_TIME) + wander(time)


def damped(zeta=0.5, natural_hz=1e6, size=0.05):
    time = np.arange(0, 4e-6, 0.5e-9)
    after = np.clip(time - STEP_TIME, 0, None)
    omega = 2 * np.pi * natural_hz
    damped_omega = omega * np.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped_omega * after) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped_omega * after))
    return time, 0.8 + size * shape + wander(time), zeta, omega, damped_omega


def test_exponential_step():
    response = loop_measure.step_response(*exponential(), STEP_TIME, PERIOD, 1)
    assert response["final"] == pytest.approx(0.05, rel=1e-3)
    assert response["peak"] == pytest.approx(0.05, rel=3e-3)
    assert response["half_time"] == pytest.approx(150e-9 * np.log(2), rel=0.03)
    assert response["upper_time"] == pytest.approx(150e-9 * np.log(5), rel=0.03)
    assert response["upper_rate"] == pytest.approx(0.4 * 0.05 / (150e-9 * np.log(5)), rel=0.03)


def test_exponential_step_down():
    response = loop_measure.step_response(*exponential(sign=-1), STEP_TIME, PERIOD, -1)
    assert response["final"] == pytest.approx(0.05, rel=1e-3)
    assert response["half_time"] == pytest.approx(150e-9 * np.log(2), rel=0.03)
    assert response["upper_time"] == pytest.approx(150e-9 * np.log(5), rel=0.03)


def test_slower_step_in_either_order():
    fast = loop_measure.step_response(*exponential(tau=150e-9), STEP_TIME, PERIOD, 1)
    slow = loop_measure.step_response(*exponential(tau=300e-9), STEP_TIME, PERIOD, 1)
    assert slow["upper_time"] == pytest.approx(2 * fast["upper_time"], rel=0.03)
    assert loop_measure.percent_error(slow["upper_rate"], fast["upper_rate"]) == pytest.approx(-50, abs=2)
    assert loop_measure.percent_error(fast["upper_rate"], slow["upper_rate"]) == pytest.approx(100, abs=4)


def test_damped_step():
    time, vtune, zeta, omega, damped_omega = damped()
    response = loop_measure.step_response(time, vtune, STEP_TIME, PERIOD, 1)
    fine = np.linspace(0, 1e-6, 200001)
    shape = 1 - np.exp(-zeta * omega * fine) * (np.cos(damped_omega * fine) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped_omega * fine))
    assert response["peak"] == pytest.approx(0.05 * (1 + np.exp(-zeta * np.pi / np.sqrt(1 - zeta**2))), rel=0.01)
    assert response["half_time"] == pytest.approx(fine[np.argmax(shape >= 0.5)], rel=0.03)


# the linear loop: the pump's mean current Icp e fref into C1, R2 with C2 and R3 with C3, and the oscillator
# on vtune, solved exactly for a step of N at STEP_TIME
REF_HZ, DIVIDE, STEP_N, GAIN_HZ_PER_V = 100e6, 16.4, 0.1, 35e6
PUMP_A, R2_OHM = 120e-6, 20.7e3


def linear_step(pump=PUMP_A, r2=R2_OHM, c1=0.83e-12, c2=50e-12, r3=4e3, c3=2e-12):
    matrix = np.array([
        [-(1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 1 / (r3 * c1), pump * REF_HZ / c1],
        [1 / (r2 * c2), -1 / (r2 * c2), 0, 0],
        [1 / (r3 * c3), 0, -1 / (r3 * c3), 0],
        [0, 0, -GAIN_HZ_PER_V / (DIVIDE * REF_HZ), 0],
    ])
    values, vectors = np.linalg.eig(matrix)
    drive = np.linalg.solve(vectors, np.array([0, 0, 0, STEP_N / DIVIDE]))
    time = np.arange(0, 3e-6, 0.5e-9)
    after = np.clip(time - STEP_TIME, 0, None)
    states = (np.expm1(np.outer(after, values)) / values * drive) @ vectors.T
    return time, 0.8 + states[:, 2].real + wander(time)


def linear_response(**changes):
    return loop_measure.step_response(*linear_step(**changes), STEP_TIME, PERIOD, 1, final_cycles=50)


def test_linear_loop_final_excursion():
    assert linear_response()["final"] == pytest.approx(STEP_N * REF_HZ / GAIN_HZ_PER_V, rel=0.05)


@pytest.mark.parametrize("changes", [{"pump": 0.7 * PUMP_A}, {"pump": 1.3 * PUMP_A}])
def test_pump_current_moves_both_figures(changes):
    nominal, changed = linear_response(), linear_response(**changes)
    assert abs(loop_measure.percent_error(changed["upper_rate"], nominal["upper_rate"])) > 20
    assert abs(loop_measure.percent_error(changed["upper_time"], nominal["upper_time"])) > 20


@pytest.mark.parametrize("changes", [{"r2": 0.7 * R2_OHM}, {"r2": 1.3 * R2_OHM}])
def test_zero_resistor_moves_the_rate(changes):
    nominal, changed = linear_response(), linear_response(**changes)
    assert abs(loop_measure.percent_error(changed["upper_rate"], nominal["upper_rate"])) > 20


def test_higher_gain_rises_faster():
    nominal, stronger = linear_response(), linear_response(pump=1.3 * PUMP_A)
    assert stronger["upper_rate"] > nominal["upper_rate"]
    assert stronger["upper_time"] < nominal["upper_time"]


def test_step_against_its_direction_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.step_response(*exponential(sign=-1), STEP_TIME, PERIOD, 1)


def test_step_too_short_fails():
    time, vtune = exponential()
    keep = time < STEP_TIME + 0.5e-6
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.step_response(time[keep], vtune[keep], STEP_TIME, PERIOD, 1)


def test_percent_error_in_both_orders():
    assert loop_measure.percent_error(1.1, 1.0) == pytest.approx(10)
    assert loop_measure.percent_error(1.0, 1.1) == pytest.approx(-9.0909, rel=1e-4)


MODEL_TABLE = "# time_s vtune_v\n1e-8 0.8\n2e-8 0.81\n# step_s 2.5e-8\n3e-8 0.83\n"


def test_model_table(tmp_path):
    table = tmp_path / "step.txt"
    table.write_text(MODEL_TABLE)
    time, vtune, step = loop_measure.read_model_table(table)
    assert list(time) == [1e-8, 2e-8, 3e-8]
    assert list(vtune) == [0.8, 0.81, 0.83]
    assert step == 2.5e-8


@pytest.mark.parametrize("edit", [("2e-8 0.81", "2e-8 volts"), ("2e-8 0.81", "2e-8"), ("# step_s 2.5e-8\n", ""),
                                  ("# step_s 2.5e-8", "# step_s soon"), ("# step_s 2.5e-8", "# step_s 4e-8"),
                                  ("\n3e-8", "\n# step_s 2.6e-8\n3e-8"), ("3e-8 0.83", "1.5e-8 0.83")])
def test_garbled_model_tables_fail(tmp_path, edit):
    table = tmp_path / "step.txt"
    table.write_text(MODEL_TABLE.replace(*edit))
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_model_table(table)


def test_missing_model_table_fails(tmp_path):
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_model_table(tmp_path / "absent.txt")


def test_drift_of_a_ramp_under_ripple():
    time = np.arange(0, 105e-9, 2e-12)
    ref = square(time, 10e-9, 1e-9)
    ramp = 0.8 - 1e6 * time
    assert loop_measure.drift(time, ramp, ref, 0.9) == pytest.approx(-0.05, rel=1e-3)
    assert loop_measure.drift(time, ramp + wander(time), ref, 0.9) == pytest.approx(-0.05, rel=1e-3)


def test_drift_of_a_short_run_fails():
    time = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.drift(time, np.full_like(time, 0.8), square(time, 10e-9, 1e-9), 0.9)
