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
    low = logic_bench.variant(values, "bank_low")
    assert low["vco_band_hz_0"] == pytest.approx(1.341e9)
    assert low["vco_band_hz_63"] == pytest.approx(1.6335e9)
    assert low["vco_tune_a2"] == -0.001
    with pytest.raises(logic_bench.BenchError):
        logic_bench.variant(values, "bank_wide")


def test_search_results_read():
    output = "detail band 34\nsearch channel 268435456 band 25\ncase channel_write pass relock_us 103\n" \
             "search channel 281857229 band 42\n"
    assert logic_bench.parse_searches("channel_write", output) == [(268435456, 25), (281857229, 42)]
    assert logic_bench.parse_searches("manual_band_gain", "case manual_band_gain pass lock_us 18.8\n") == []
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_searches("cold_16_4", "search channel 275146342 band\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_searches("cold_16_4", "search channel 16.4 band 34\n")


BANK_MHZ = [1600.0, 1604.0, 1608.0, 1612.0]
COUNT_HZ = 1.5625e6


def allowed(channel_mhz, count_hz=COUNT_HZ):
    return logic_bench.allowed_bands([mhz * 1e6 for mhz in BANK_MHZ], channel_mhz * 1e6, count_hz)


def test_nearest_band_on_either_side():
    assert allowed(1605.0) == {1}
    assert allowed(1607.0) == {2}
    assert allowed(1601.0) == {0}
    assert allowed(1611.0) == {3}


def test_neighbour_allowed_within_one_count():
    # distances 1.5 and 2.5 MHz, one count apart or less in both orders
    assert allowed(1606.5) == {1, 2}
    assert allowed(1605.5) == {1, 2}
    # distances 1.0 and 3.0 MHz, more than one count apart, but within two
    assert allowed(1605.0, 2 * COUNT_HZ) == {1, 2}
    assert allowed(1606.5, COUNT_HZ / 2) == {2}


def test_band_at_the_bank_ends():
    assert allowed(1590.0) == {0}
    assert allowed(1700.0) == {3}


def bank_values():
    values = {f"vco_band_hz_{band}": 1.5e9 + 4e6 * band for band in range(64)}
    values["ref_hz"] = 100e6
    return values


def test_searches_judged_against_the_table():
    word = round(16.4 * 2**24)
    passed, lines = logic_bench.judge_searches("cold_16_4", [(word, 35)], 1, bank_values())
    assert passed and len(lines) == 1
    assert not logic_bench.judge_searches("cold_16_4", [(word, 34)], 1, bank_values())[0]
    assert not logic_bench.judge_searches("cold_16_4", [(word, 36)], 1, bank_values())[0]
    assert not logic_bench.judge_searches("channel_write", [(word, 35), (word, 36)], 2, bank_values())[0]
    assert not logic_bench.judge_searches("channel_write", [(word, 34), (word, 35)], 2, bank_values())[0]


def test_searches_missing_or_table_incomplete():
    word = round(16.4 * 2**24)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_searches("cold_16_4", [], 1, bank_values())
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_searches("cold_16_4", [(word, 35), (word, 35)], 1, bank_values())
    values = bank_values()
    del values["vco_band_hz_63"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_searches("cold_16_4", [(word, 35)], 1, values)
    values = bank_values()
    del values["ref_hz"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_searches("cold_16_4", [(word, 35)], 1, values)


def test_search_count_is_the_band_search_one():
    # 1.5 and 2.5 MHz from bands 35 and 36, then 1.0 and 3.0 MHz
    within = round(16.415 * 2**24)
    beyond = round(16.41 * 2**24)
    assert logic_bench.judge_searches("cold", [(within, 36)], 1, bank_values())[0]
    assert not logic_bench.judge_searches("cold", [(beyond, 36)], 1, bank_values())[0]
    assert logic_bench.judge_searches("cold", [(beyond, 35)], 1, bank_values())[0]
