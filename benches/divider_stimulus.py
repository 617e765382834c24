"""Tank source, word sequences and change times for the divider benches.

Run from the project's root: python3 benches/divider_stimulus.py writes the
stimulus of benches/divider.sp, and with --sweep that of benches/divider_sweep.sp.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.mash import fraction_word, mash_sequence  # noqa: E402

OUTPUT = Path("tests/cases/divider_words.spice")
SWEEP_OUTPUT = Path("tests/cases/divider_sweep_words.spice")
FREQUENCY = 2.0e9
EDGE = 200e-12
GRID = 10e-12
START_WORD = 16
MODULI = list(range(13, 21))

# the word register loads on the extension's output d, whose first edge from the bench's
# initial state comes 1.6 to 3.0 ns into the run (schematic, tt, ss and ff at 2.0 GHz,
# tt at 1.6 GHz); the sequence starts two periods of the start word later
FIRST_EDGE = 2.6e-9

# from the start state a weak tank loses a few cycles before the count settles (four at ss
# with 0.30 V a side) and a strong one may begin its count part way, so a bench first runs
# the start word alone and anchors the word changes on its load edges (anchored_first_edge)

CHANNEL = 16.4
STRETCH = 8
SEED = 1
WANDER = 1.2e-9

# each slower segment opens with one period of the start word, across which the
# tank changes frequency, and then takes the eight moduli once each
MARGIN_FREQUENCIES = [1.68e9, 1.60e9]
MARGIN_MODULI = [13, 20, 14, 19, 15, 18, 16, 17]

# the run stops this long after the last edge of the extension, once div_out has followed:
# div_out comes 3.3 to 4.0 ns after the tank edge that ends its count with the extracted
# cml cells at ss (divider bench at be7b5f5), and about 1.6 ns later again at ss and -40 C
# (design review, runs at the slow and cold crossing)
TAIL = 8e-9

# the tank's amplitude a side: the divider bench's deck sets drive from the oscillator at its
# corner, while the sweep's deck keeps a fixed 0.6 V
DRIVE = "{drive}"
SWEEP_DRIVE = "0.6"

# the sweep crosses the boundary at its worst word (01111 to 10000) and spans the range
SWEEP_MODULI = [15, 16] * 16 + [13, 20] * 8


def de_bruijn_pairs(symbols):
    """Shortest sequence holding every ordered pair of symbols (length k*k + 1)."""
    count = len(symbols)
    sequence = [0]
    used = set()
    for _ in range(count * count):
        last = sequence[-1]
        for following in reversed(range(count)):
            if (last, following) not in used:
                used.add((last, following))
                sequence.append(following)
                break
        else:
            raise RuntimeError("pair walk stuck")
    return [symbols[index] for index in sequence]


def dithered_moduli(channel=CHANNEL, count=STRETCH, seed=SEED):
    integer = int(channel)
    offsets = mash_sequence(fraction_word(channel - integer), count, seed)
    return [integer + offset for offset in offsets]


class Tank:
    """A tank whose frequency steps at given times with its phase continuous."""

    def __init__(self, frequency):
        self.frequencies = [frequency]
        self.steps = []

    def cycles(self, time):
        time = np.asarray(time, dtype=float)
        total = self.frequencies[0] * time
        for step, before, after in zip(self.steps, self.frequencies, self.frequencies[1:]):
            total = total + (after - before) * np.maximum(time - step, 0.0)
        return total

    def time(self, cycles):
        """Inverse of cycles(), piece by piece."""
        cycles = np.asarray(cycles, dtype=float)
        bounds = [0.0] + self.steps
        result = np.zeros_like(cycles)
        for index, (start, frequency) in enumerate(zip(bounds, self.frequencies)):
            begin = float(self.cycles(start))
            mask = cycles >= begin
            result = np.where(mask, start + (cycles - begin) / frequency, result)
        return result

    def step(self, time, frequency):
        if self.steps and time <= self.steps[-1]:
            raise ValueError("frequency steps must follow each other")
        self.steps.append(float(time))
        self.frequencies.append(frequency)

    def lines(self, amplitude=DRIVE):
        """Differential sources of the given amplitude a side around vdd; the phase is 2 pi cycles(time)."""
        phase = f"{self.frequencies[0]:.6g}*time"
        for step, before, after in zip(self.steps, self.frequencies, self.frequencies[1:]):
            step_ns = f"{step * 1e9:.6f}n"
            phase += f" + {after - before:.6g}*(time-{step_ns})*u(time-{step_ns})"
        return [
            f"btankp tankp 0 v={{vdd}} + {amplitude}*sin(2*pi*({phase}))",
            f"btankn tankn 0 v={{vdd}} - {amplitude}*sin(2*pi*({phase}))",
        ]


def phase_wander(moduli):
    """Divider edge against an ideal reference, scaled to at most WANDER either way."""
    moduli = np.asarray(moduli, dtype=float)
    drift = np.cumsum(moduli - moduli.mean())
    drift -= (drift.max() + drift.min()) / 2
    largest = np.abs(drift).max()
    return drift * (WANDER / largest) if largest > 0 else drift


def edge_cycles(moduli, frequency=FREQUENCY, first_edge=FIRST_EDGE):
    """Tank cycle of each load edge; the word for period k is loaded on the edge that starts k-1."""
    lengths = np.concatenate(([START_WORD, START_WORD], moduli))
    return lengths, first_edge * frequency + np.concatenate(([0], np.cumsum(lengths)))


def anchored_first_edge(load_edges, frequency):
    """First edge of a sequence anchored on the held run's load edges.

    The sequence's edges 1 and 2 must be load edges of the run, a whole period of the start word apart,
    and the run's edge before edge 1 must come a tank cycle or more before the earliest first word change,
    half a period after edge 0 less the wander, so that the change falls in the period that edge 1 ends. From the start state
    a weak tank loses cycles, so the run's first period may be long, and a strong one begins its count
    part way, so it may be short (1.90, 7.06 and 15.16 ns at ff with high passives, -40 C and 1.89 V).
    The first edge that meets these conditions two periods or more into the run is taken."""
    period = START_WORD / frequency
    cycle = period / START_WORD
    tolerance = cycle / 2
    edges = np.asarray(load_edges, dtype=float)
    edges = np.sort(edges[np.isfinite(edges)])
    if not len(edges):
        raise ValueError("no load edge in the held run")
    for index in range(2, len(edges)):
        start = edges[index] - 2 * period
        whole = abs(edges[index] - edges[index - 1] - period) <= tolerance
        if start >= 0 and whole and edges[index - 2] + cycle <= start + period / 2 - WANDER:
            return float(start)
    found = ", ".join(f"{edge * 1e9:.2f}" for edge in edges)
    raise ValueError(f"no load edge of the held run ends a whole period of the start word two periods or more into "
                     f"the run with the edge before that period clear of the first word change (edges at {found} ns)")


def held_segments(frequency):
    """The start word alone: no word changes, and three periods."""
    return [(frequency, [START_WORD])]


def held_stop(frequency, first_edge=FIRST_EDGE):
    """End of the held run: half a period after the fourth edge expected, to the next nanosecond, so that a
    run whose first period is short still gives an anchor."""
    period = START_WORD / frequency
    return np.ceil((first_edge + 3.5 * period) * 1e9) * 1e-9


def sequence(segments, first_edge=FIRST_EDGE):
    """Tank and load-edge times of a run in segments of (frequency, moduli).

    Each segment after the first steps the tank's frequency in the middle of its first period.
    """
    moduli = [value for _, values in segments for value in values]
    lengths, cycles = edge_cycles(moduli, segments[0][0], first_edge)
    tank = Tank(segments[0][0])
    index = 2
    for position, (frequency, values) in enumerate(segments):
        if position:
            tank.step(float(tank.time(cycles[index] + lengths[index] / 2)), frequency)
        index += len(values)
    return moduli, lengths, tank.time(cycles), tank


def change_times(moduli, lengths, edges):
    """Time of each word change: the middle of period k-2, plus the wander."""
    count = len(moduli)
    middles = (edges[:count] + edges[1:count + 1]) / 2
    return middles + phase_wander(moduli)


def sweep_times(moduli, lengths, edges):
    """Word k put in at a point that steps from the start to the end of period k-2."""
    count = len(moduli)
    fraction = (np.arange(count) + 0.5) / count
    return edges[:count] + (edges[1:count + 1] - edges[:count]) * fraction


def pwl_lines(moduli, times, stop):
    """One source a bit; corners fall on the 10 ps grid of the run.

    An ss run whose corners fell between grid points stopped with a time step too
    small at a word edge.
    """
    lines = []
    for bit in range(4, -1, -1):
        level = (START_WORD >> bit) & 1
        points = [(0.0, level)]
        for word, time in zip(moduli, times):
            time = round(time / GRID) * GRID
            new = (word >> bit) & 1
            if new != level:
                points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
                level = new
        points.append((stop, level))
        text = " ".join(f"{t * 1e9:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"vword{bit} word{bit}_in 0 pwl({text})")
    return lines


def bench_segments():
    return [(FREQUENCY, de_bruijn_pairs(MODULI) + dithered_moduli())] + [
        (frequency, [START_WORD] + MARGIN_MODULI) for frequency in MARGIN_FREQUENCIES
    ]


def bench_parts():
    """The bench's segments as runs that go side by side: the 2.0 GHz segment in two halves, and the
    slower segments behind two periods of the start word at 2.0 GHz. Each run starts as the whole one
    does and is anchored on the same held run.

    A run's first period is not judged where the div_out edge before it comes inside the settling time,
    as it does at ss, so the second half starts two moduli before the first half ends, and every pair
    of successive moduli still has both its periods judged in one run."""
    fastest = de_bruijn_pairs(MODULI) + dithered_moduli()
    middle = int(np.searchsorted(np.cumsum(fastest), sum(fastest) / 2))
    return [[(FREQUENCY, fastest[:middle + 1])], [(FREQUENCY, fastest[middle - 1:])],
            [(FREQUENCY, [START_WORD] * 2), *bench_segments()[1:]]]


def stimulus(segments, sweep=False, command="benches/divider_stimulus.py", amplitude=DRIVE, first_edge=FIRST_EDGE):
    """Text of the include file, and the time at which the run must stop."""
    moduli, lengths, edges, tank = sequence(segments, first_edge)
    times = (sweep_times if sweep else change_times)(moduli, lengths, edges)
    stop = round((edges[-1] + TAIL) / 1e-9) * 1e-9
    header = [
        f"* generated by {command}; edit that script, not this file",
        f"* {len(moduli)} moduli from {edges[2] * 1e9:.3f} ns, last edge {edges[-1] * 1e9:.1f} ns, stop {stop * 1e9:.0f} ns",
        "* moduli: " + " ".join(str(value) for value in moduli),
        "* segments: " + " ".join(
            f"{frequency / 1e9:.2f}GHz@{start * 1e9:.3f}ns" for frequency, start in zip(tank.frequencies, [0.0] + tank.steps)
        ),
    ]
    return "\n".join(header + tank.lines(amplitude) + pwl_lines(moduli, times, stop)) + "\n", stop


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", action="store_true", help="step the change across the period")
    arguments = parser.parse_args()
    if arguments.sweep:
        output = SWEEP_OUTPUT
        text, stop = stimulus([(FREQUENCY, SWEEP_MODULI)], sweep=True,
                              command="benches/divider_stimulus.py --sweep", amplitude=SWEEP_DRIVE)
    else:
        output = OUTPUT
        text, stop = stimulus(bench_segments())
    output.write_text(text)
    print(f"{output}: run to {stop * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
