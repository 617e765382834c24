import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import lfsr_step, mash_sequence, read_words  # noqa: E402

CHANNEL_16_4 = 6710886


# known answers worked by hand
def test_half_fraction_without_dither():
    assert mash_sequence(1 << 23, 8, seed=0, mode="11") == [0, 1, 1, 0, 0, 1, 1, 0]
    assert mash_sequence(1 << 23, 8, seed=0, mode="111") == [0, 2, -1, 1, 0, 2, -1, 1]


def test_dither_lands_on_first_lsb():
    assert mash_sequence(0xFFFFFF, 3, seed=1, mode="11") == [1, 0, 2]
    assert mash_sequence(0xFFFFFF, 3, seed=0, mode="11") == [0, 2, 1]


def test_lfsr_is_maximal_length():
    state = 1
    for step in range(1, 1 << 22):
        state = lfsr_step(state)
        if state == 1:
            break
    assert step == (1 << 22) - 1


# range and mean
def test_swing_and_mean():
    count = 100_000
    for mode, values in (("111", range(-3, 5)), ("11", range(-1, 3))):
        offsets = mash_sequence(CHANNEL_16_4, count, seed=1, mode=mode)
        assert set(offsets) == set(values)
        error = sum(offsets) / count - CHANNEL_16_4 / 2**24
        assert abs(error) <= 4 / count + 2**-24


# bad inputs
def test_rejects_garbled_arguments():
    for arguments in ((-1, 10), (1 << 24, 10), (0.4, 10), (0, -1)):
        with pytest.raises((ValueError, TypeError)):
            mash_sequence(*arguments)
    with pytest.raises(ValueError):
        mash_sequence(0, 10, seed=1 << 22)
    with pytest.raises(ValueError):
        mash_sequence(0, 10, mode="1-1-1")


def test_rejects_garbled_dump(tmp_path):
    for name, text in (("empty", ""), ("text", "16\n1x\n"), ("wide", "16\n32\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            read_words(path)
    with pytest.raises(FileNotFoundError):
        read_words(tmp_path / "missing")


# the RTL against the model
def test_rtl_matches_model(tmp_path):
    image = tmp_path / "mash_tb.vvp"
    dump = tmp_path / "words.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "rtl/mash.sv"), str(ROOT / "tb/mash_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+dump={dump}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().splitlines()[-1].endswith(" 0 failed")
    words = read_words(dump)
    assert len(words) == 2000
    assert words == [16 + offset for offset in mash_sequence(CHANNEL_16_4, 2000, seed=1, mode="111")]


def test_cosim_wrapper_builds_and_rejects_a_bad_mode(tmp_path):
    sources = [str(ROOT / "rtl/mash.sv"), str(ROOT / "rtl/mash_cosim.sv")]
    for mode, status in (("111", 0), ("11", 0), ("12", 1)):
        image = tmp_path / f"mash_cosim_{mode}.vvp"
        subprocess.run(["iverilog", "-g2012", "-DINTEGER_PART=17", "-DFRACTION=1677722", f"-DMODE={mode}",
                        "-o", str(image), *sources], check=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        assert result.returncode == status, result.stdout
