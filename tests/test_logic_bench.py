import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic_bench  # noqa: E402


def test_case_result_read():
    output = "detail band 34\ncase cold_16_4 pass cold_start_us 106.2\n"
    assert logic_bench.parse_case("cold_16_4", output) == (True, "cold_start_us", 106.2)
    assert logic_bench.parse_case("mash_1_1", "case mash_1_1 fail word_span 1\n") == (False, "word_span", 1.0)


def test_case_result_missing_or_foreign():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case("cold_16_0", "detail band 26\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case("cold_16_0", "case cold_16_8 pass cold_start_us 106.1\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case("cold_16_0", "case cold_16_0 pass cold_start_us 1\ncase cold_16_0 fail x 2\n")


def test_unknown_outputs_count():
    assert logic_bench.parse_unknown("unknown_outputs = 3\n") == 3
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_unknown("unknown_outputs = \n")


def test_variants_move_the_right_figures():
    values = {"vco_band_hz_0": 1.49e9, "vco_band_hz_63": 1.815e9, "vco_tune_a1": 0.02, "vco_tune_a2": -0.001}
    bank = logic_bench.variant(values, "bank_high")
    assert bank["vco_band_hz_0"] == pytest.approx(1.639e9)
    assert bank["vco_tune_a1"] == 0.02
    gain = logic_bench.variant(values, "gain_high")
    assert gain["vco_tune_a1"] == pytest.approx(0.06)
    assert gain["vco_band_hz_63"] == 1.815e9
    with pytest.raises(logic_bench.BenchError):
        logic_bench.variant(values, "bank_low")
