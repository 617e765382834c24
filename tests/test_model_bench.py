import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench  # noqa: E402
from model.bench import BenchError  # noqa: E402

PRINTOUT = """loop_model: parameters read
cold_start_us = 98.25
band = 34
gain_code = 27
gain_saturated = 0
locked = 1
"""


def test_printout_figures():
    found = bench.parse_figures(PRINTOUT, bench.REPORTED)
    assert found == {"cold_start_us": 98.25, "band": 34, "gain_code": 27, "gain_saturated": 0, "locked": 1}


@pytest.mark.parametrize("edit", [("band = 34\n", ""), ("band = 34", "band = thirty"), ("locked = 1", "locked = 1\nlocked = 1"),
                                  ("cold_start_us = 98.25", "cold_start_us = nan"), (PRINTOUT, "")])
def test_garbled_printout_fails(edit):
    with pytest.raises(BenchError):
        bench.parse_figures(PRINTOUT.replace(*edit), bench.REPORTED)


def test_lock_point_on_a_known_curve():
    taps = (0.55, 0.85, 1.15)
    a1, a2 = 0.0214, -0.004
    hertz = [1.64e9 * (1 + a1 * (volts - 0.85) + a2 * (volts - 0.85) ** 2) for volts in taps]
    dv = 0.12
    target = 1.64e9 * (1 + a1 * dv + a2 * dv**2)
    lock_v, gain = bench.lock_point(taps, hertz, target)
    assert lock_v == pytest.approx(0.85 + dv, abs=1e-9)
    assert gain == pytest.approx(1.64e9 * (a1 + 2 * a2 * dv), rel=1e-9)

    # a falling curve reaches the same target at the mirrored voltage, with a negative gain
    falling = [1.64e9 * (1 - a1 * (volts - 0.85) + a2 * (volts - 0.85) ** 2) for volts in taps]
    lock_v, gain = bench.lock_point(taps, falling, target)
    assert lock_v == pytest.approx(0.85 - dv, abs=1e-9)
    assert gain < 0


def test_lock_point_out_of_reach_fails():
    taps = (0.55, 0.85, 1.15)
    hertz = [1.64e9 * (1 - 0.5 * (volts - 0.85) ** 2) for volts in taps]
    with pytest.raises(BenchError):
        bench.lock_point(taps, hertz, 1.70e9)


def test_channels():
    assert [bench.divide_ratio(fraction) for fraction in bench.CHANNELS.values()] == pytest.approx([16.0, 16.4, 16.8], abs=1e-7)
