import pytest

from benches import mash_wander
from model.mash import mash_sequence

PERIOD = 10e-9 / 16.5


# a repeated pattern on 16.5 whose edges lie 0, 3.5, 2 and 0.5 cycles late, and its reverse
@pytest.mark.parametrize("moduli, early, late", [([20, 15, 15, 16] * 2, 12 / 9, 3.5 - 12 / 9),
                                                 ([16, 15, 15, 20] * 2, 3.5 - 12 / 9, 12 / 9)])
def test_known_sequence_both_ways(moduli, early, late):
    found = mash_wander.displacement(moduli, 16, 1 << 23)
    assert found == pytest.approx((early * PERIOD, late * PERIOD), rel=1e-9)


def test_too_few_moduli_fail():
    with pytest.raises(mash_wander.WanderError):
        mash_wander.displacement([16], 16, 0)


def test_rtl_gives_the_model_words(tmp_path):
    image = mash_wander.build(tmp_path)
    words = mash_wander.simulate(image, 16, 6710886, 2000)
    assert words == [16 + offset for offset in mash_sequence(6710886, 2000, seed=1)]


def test_wander_at_16_4_and_16_0():
    found = mash_wander.wander([16.0, 16.4])
    assert found[16.4][0] == pytest.approx(1.098e-9, abs=5e-12)
    assert found[16.0][0] == pytest.approx(10e-9 / 16, abs=5e-12)
    figures = mash_wander.figures(found)
    assert figures["wander_early_ns"] == pytest.approx(1.098, abs=0.005)
    assert figures["wander_16_00_ns"] == pytest.approx(0.625, abs=0.005)


def test_missing_source_or_garbled_dump_fails(tmp_path, monkeypatch):
    image = mash_wander.build(tmp_path)
    with pytest.raises(mash_wander.WanderError):
        mash_wander.simulate(image, 16, 1 << 24, 0)
    monkeypatch.setattr(mash_wander, "SOURCES", [tmp_path / "missing.sv"])
    with pytest.raises(mash_wander.WanderError):
        mash_wander.build(tmp_path / "other")
    with pytest.raises(mash_wander.WanderError):
        mash_wander.figures({})
