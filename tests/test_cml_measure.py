import numpy as np
import pytest

from benches import cml, cml_measure

PERIOD = 0.5e-9
STEP = 5e-12
RAMP = 40e-12
DELAY = 0.15e-9
STOP = 30e-9
SETTLE = 1e-9


def levels(time, rises, falls):
    """0 to 1, rising through one half at each of rises and falling at each of falls."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall + RAMP / 2) / RAMP, 0, 1)
    return level


def side(time, ratio, cycles=None, inverted=False, load_ratio=2, stop=STOP):
    """Columns of a side that divides the input by cycles (by ratio unless told), high for one
    input cycle, into a load that divides its output by load_ratio; the output stops at stop."""
    cycles = cycles or ratio
    rises = np.arange(PERIOD, stop, cycles * PERIOD) + DELAY
    output = levels(time, rises, rises + PERIOD)
    load_rises = rises[::load_ratio] + DELAY
    load_falls = load_rises + load_ratio * cycles * PERIOD / 2
    outp, outn = 1.8 - 0.4 * (1 - output), 1.8 - 0.4 * output
    if inverted:
        outp, outn = outn, outp
    clock, positive, negative, load = cml_measure.columns(ratio)
    return {clock: 0.4 * np.sin(2 * np.pi * time / PERIOD), positive: outp, negative: outn,
            load: 0.8 * levels(time, load_rises, load_falls) - 0.4}


def write(path, sides):
    time = np.arange(0, STOP, STEP)
    table = {"time": time}
    for ratio in (2, 3):
        table |= side(time, ratio, **sides.get(ratio, {}))
    lines = [" ".join(table)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*table.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_division_by_2_and_by_3_passes(tmp_path):
    judged = cml_measure.judge_run(write(tmp_path / "waves.txt", {}), SETTLE)
    assert [judged[ratio].passed for ratio in (2, 3)] == [True, True]
    assert judged[2].periods >= 12 and judged[3].periods >= 12
    assert judged[2].load_periods >= 6 and judged[3].load_periods >= 6
    assert judged[3].swing_v == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("ratio", [2, 3])
def test_twice_the_ratio_fails(tmp_path, ratio):
    judged = cml_measure.judge_run(write(tmp_path / "waves.txt", {ratio: {"cycles": 2 * ratio}}), SETTLE)
    assert not judged[ratio].passed and judged[5 - ratio].passed
    assert any(f"periods not {ratio} cycles" in fault for fault in judged[ratio].faults)


def test_inverted_output_fails(tmp_path):
    judged = cml_measure.judge_run(write(tmp_path / "waves.txt", {3: {"inverted": True}}), SETTLE)
    assert len(judged[3].faults) == 1 and judged[3].faults[0].endswith("high phases not 1 cycles (found [2])")


@pytest.mark.parametrize("load_ratio", [1, 4])
def test_load_must_divide_by_2(tmp_path, load_ratio):
    judged = cml_measure.judge_run(write(tmp_path / "waves.txt", {2: {"load_ratio": load_ratio}}), SETTLE)
    assert not judged[2].passed and judged[3].passed
    assert all(fault.startswith("load: ") for fault in judged[2].faults)


def test_output_that_stops_fails(tmp_path):
    judged = cml_measure.judge_run(write(tmp_path / "waves.txt", {3: {"stop": 15e-9}}), SETTLE)
    assert any("no rising edge in the last" in fault for fault in judged[3].faults)
    assert any("periods judged, 12 needed" in fault for fault in judged[3].faults)


def test_missing_or_garbled_table_raises(tmp_path):
    with pytest.raises(ValueError):
        cml_measure.judge_run(tmp_path / "missing.txt", SETTLE)
    path = write(tmp_path / "waves.txt", {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1.0e-9 garbled"] + lines[100:]) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        cml_measure.judge_run(path, SETTLE)
    path.write_text("\n".join([lines[0].replace("v(loadp3,loadn3)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="no column"):
        cml_measure.judge_run(path, SETTLE)


def test_run_too_short_to_judge_raises(tmp_path):
    path = write(tmp_path / "waves.txt", {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(cml_measure.MeasureError, match="too few"):
        cml_measure.judge_run(path, SETTLE)


def test_search_bisects_below_the_first_failure():
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency < 3.456e9

    highest, reached_top = cml.search(passes)
    assert tried[:5] == [1e9, 2e9, 3e9, 4e9, 3.5e9]
    assert 3.456e9 - cml.RESOLUTION <= highest < 3.456e9 and not reached_top
    assert all(frequency >= 3.456e9 for frequency in tried if frequency > highest)
    assert cml.search(lambda frequency: False) == (0.0, False)
