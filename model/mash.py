FRACTION_BITS = 24
LFSR_BITS = 22
MODES = ("111", "11")


def lfsr_step(state: int) -> int:
    # x^22 + x^21 + 1, shifting towards the MSB
    feedback = ((state >> 21) ^ (state >> 20)) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def mash_sequence(frac24: int, count: int, seed: int = 1, mode: str = "111") -> list[int]:
    """Offsets of rtl/mash.sv, bit for bit.

    Element k is the offset that the word register loads on the falling edge after the
    (k+1)-th rising edge out of reset. seed is the LFSR's reset value (DITHER_SEED), and
    0 stands for dither disabled, since an all-zero LFSR only ever gives 0.
    """
    if isinstance(frac24, bool) or not isinstance(frac24, int):
        raise TypeError(f"frac24 must be an int, not {type(frac24).__name__}")
    if not 0 <= frac24 < 1 << FRACTION_BITS:
        raise ValueError(f"frac24 {frac24} is outside 0 to 2^24-1")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative int, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 1 << LFSR_BITS:
        raise ValueError(f"seed {seed!r} is outside 0 to 2^22-1")
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")

    third = mode == "111"
    lfsr = seed
    first = second = third_residue = 0
    second_carry_delayed = 0
    third_carry_delayed = third_carry_delayed2 = 0
    offsets = []

    for _ in range(count):
        dither = lfsr & 1

        # accumulators
        sum1 = first + frac24 + dither
        carry1, first = sum1 >> 24, sum1 & 0xFFFFFF
        sum2 = second + (first >> 8)
        carry2, second = sum2 >> 16, sum2 & 0xFFFF
        if third:
            sum3 = third_residue + (second >> 8)
            carry3, third_residue = sum3 >> 8, sum3 & 0xFF
        else:
            carry3 = 0

        # noise-shaping recombination
        offset = (carry1
                  + carry2 - second_carry_delayed
                  + carry3 - 2 * third_carry_delayed + third_carry_delayed2)
        offsets.append(offset)

        second_carry_delayed = carry2
        third_carry_delayed2 = third_carry_delayed
        third_carry_delayed = carry3
        lfsr = lfsr_step(lfsr)

    return offsets


def fraction_word(fraction: float) -> int:
    """Nearest 24-bit fraction word for a fractional part in [0, 1)."""
    if not 0.0 <= fraction < 1.0:
        raise ValueError(f"fraction {fraction} is outside [0, 1)")
    return min(round(fraction * (1 << FRACTION_BITS)), (1 << FRACTION_BITS) - 1)


def read_words(path) -> list[int]:
    """Words (0 to 31), one a line, as dumped by the benches."""
    words = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.strip()
            if not text:
                continue
            try:
                value = int(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {text!r} is not a word") from None
            if not 0 <= value < 32:
                raise ValueError(f"{path}:{number}: word {value} is outside 0 to 31")
            words.append(value)
    if not words:
        raise ValueError(f"{path} holds no words")
    return words


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="print MASH offsets, one a line")
    parser.add_argument("frac24", type=int)
    parser.add_argument("count", type=int)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mode", default="111", choices=MODES)
    arguments = parser.parse_args()
    for value in mash_sequence(arguments.frac24, arguments.count, arguments.seed, arguments.mode):
        print(value)
