"""Counts divider periods in clock cycles and holds each against the word in force.

Reads divider_waves.txt, which benches/divider.sp writes into $SIGNOFF_DIR, and
prints wrong_periods, modulus_pairs, delay_ps and the figures beside them. With
--sweep it reads the run of benches/divider_sweep.sp and prints mixed_periods.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import waves  # noqa: E402

WAVES = "divider_waves.txt"
SWEEP_WORDS = Path("tests/cases/divider_sweep_words.spice")
CLOCK = "v(clkp,clkn)"
OUTPUT = "v(div_out)"
WORD = ["v(word4)", "v(word3)", "v(word2)", "v(word1)", "v(word0)"]

# periods that start before this are start-up and are not judged
SETTLE = 20e-9

# the word loaded on one div_out edge sets the period that starts on the next
LATENCY = 1


read_columns = waves.read_columns
rising_edges = waves.rising_edges


def crossings(time, value, threshold):
    """Times where value crosses threshold either way."""
    rises = rising_edges(time, value, threshold)
    falls = rising_edges(time, -np.asarray(value, dtype=float), -threshold)
    return np.sort(np.concatenate((rises, falls)))


def words_at(time, bits, threshold, instants):
    """Word (MSB first bits) at each instant."""
    words = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = np.interp(instants, time, bit) >= threshold
        words = 2 * words + level.astype(int)
    return words


def judge(clock_edges, output_edges, words, settle=SETTLE):
    """Length of each output period in clock cycles against the word in force for it.

    words[k] is the word loaded on output edge k. Returns the judged periods as
    (start, cycles, word) and the wrong ones.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(output_edges) != len(words):
        raise ValueError("one word is needed for each output edge")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise ValueError("edges must rise in time")
    count = np.searchsorted(clock_edges, output_edges)
    periods = []
    for index in range(LATENCY, len(output_edges) - 1):
        if output_edges[index - LATENCY] < settle or count[index] == 0:
            continue
        if count[index + 1] >= len(clock_edges):
            break
        cycles = int(count[index + 1] - count[index])
        periods.append((output_edges[index], cycles, int(words[index - LATENCY])))
    wrong = [period for period in periods if period[1] != period[2]]
    return periods, wrong


def modulus_pairs(periods):
    """Distinct ordered pairs of successive moduli whose two periods were both right."""
    pairs = set()
    for first, second in zip(periods, periods[1:]):
        if first[1] == first[2] and second[1] == second[2]:
            pairs.add((first[2], second[2]))
    return len(pairs)


def delays(clock_edges, output_edges, settle=SETTLE):
    """Time from the last clock edge to each output edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    output_edges = output_edges[output_edges >= settle]
    index = np.searchsorted(clock_edges, output_edges) - 1
    keep = index >= 0
    return output_edges[keep] - clock_edges[index[keep]]


def nearest_change(changes, output_edges, settle=SETTLE):
    """Smallest distance between a word change and an output edge, either side."""
    changes = np.sort(np.asarray(changes, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    output_edges = output_edges[output_edges >= settle]
    if len(changes) == 0 or len(output_edges) == 0:
        raise ValueError("no word change or no output edge to compare")
    index = np.searchsorted(changes, output_edges)
    before = changes[np.clip(index - 1, 0, len(changes) - 1)]
    after = changes[np.clip(index, 0, len(changes) - 1)]
    return float(np.min(np.minimum(np.abs(output_edges - before), np.abs(after - output_edges))))


def read_sequence(path):
    """First edge time and moduli from the header of a generated word file."""
    with open(path) as handle:
        lines = [handle.readline() for _ in range(3)]
    try:
        first = float(lines[1].split(" from ")[1].split()[0]) * 1e-9
        moduli = [int(value) for value in lines[2].split(":")[1].split()]
    except (IndexError, ValueError):
        raise ValueError(f"{path}: no first edge or moduli in its header") from None
    if not moduli:
        raise ValueError(f"{path}: no moduli")
    return first, moduli


def sweep_judge(clock_edges, output_edges, first, moduli, start_word=16):
    """Each period against its own word and the word before it.

    A period of the word before is late (the change came after the load); a period
    of neither word is mixed.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    begin = int(np.argmin(np.abs(output_edges - first)))
    if abs(output_edges[begin] - first) > 4e-9 or begin + len(moduli) >= len(output_edges):
        raise ValueError("output edges do not line up with the sequence")
    count = np.searchsorted(clock_edges, output_edges[begin:begin + len(moduli) + 1])
    cycles = np.diff(count)
    previous = [start_word] + list(moduli[:-1])
    late = sum(1 for c, new, old in zip(cycles, moduli, previous) if c != new and c == old)
    mixed = sum(1 for c, new, old in zip(cycles, moduli, previous) if c not in (new, old))
    return len(cycles), late, mixed


def measure_sweep(path, vdd, words=SWEEP_WORDS):
    time, clock, output = read_columns(path, ["time", CLOCK, OUTPUT])
    first, moduli = read_sequence(words)
    clock_edges = rising_edges(time, clock, 0.0)
    output_edges = rising_edges(time, output, vdd / 2)
    periods, late, mixed = sweep_judge(clock_edges, output_edges, first, moduli)
    return {"sweep_periods": periods, "late_periods": late, "mixed_periods": mixed}, []


def measure(path, vdd):
    time, clock, output, *bits = read_columns(path, ["time", CLOCK, OUTPUT] + WORD)
    clock_edges = rising_edges(time, clock, 0.0)
    output_edges = rising_edges(time, output, vdd / 2)
    if len(clock_edges) < 100 or len(output_edges) < 10:
        raise ValueError(f"{path}: {len(clock_edges)} clock and {len(output_edges)} output edges")
    words = words_at(time, bits, vdd / 2, output_edges)
    periods, wrong = judge(clock_edges, output_edges, words)
    if not periods:
        raise ValueError(f"{path}: no period to judge")
    delay = delays(clock_edges, output_edges)
    changes = np.concatenate([crossings(time, bit, vdd / 2) for bit in bits])
    return {
        "wrong_periods": len(wrong),
        "modulus_pairs": modulus_pairs(periods),
        "judged_periods": len(periods),
        "delay_ps": float(np.mean(delay)) * 1e12,
        "delay_spread_ps": float(np.ptp(delay)) * 1e12,
        "change_margin_ns": nearest_change(changes, output_edges) * 1e9,
    }, wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    run = measure_sweep if "--sweep" in sys.argv[1:] else measure
    try:
        figures, wrong = run(folder / WAVES, vdd)
    except (OSError, ValueError) as error:
        print(f"divider_measure: {error}", file=sys.stderr)
        return 1
    for start, cycles, word in wrong[:20]:
        print(f"wrong period at {start * 1e9:.2f} ns: {cycles} cycles, word {word}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
