"""Counts divider periods in tank cycles, holds each against the word in force, and
measures the output delay by modulus and the margins of the three retiming steps.

benches/divider.py runs the divider bench and measures it here. Run alone in the folder of
a plain ngspice run, this reads the divider_waves.txt of benches/divider.sp, and with
--sweep that of benches/divider_sweep.sp, whose mixed_periods it prints.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import waves  # noqa: E402

WAVES = "divider_waves.txt"
CPU = "divider_cpu.txt"
WORDS = Path("tests/cases/divider_words.spice")
SWEEP_WORDS = Path("tests/cases/divider_sweep_words.spice")
CLOCK = "v(clkp,clkn)"
OUTPUT = "v(div_out)"
WORD = ["v(word4)", "v(word3)", "v(word2)", "v(word1)", "v(word0)"]
WORD_SOURCE = ["v(word4_in)", "v(word3_in)", "v(word2_in)", "v(word1_in)", "v(word0_in)"]
LOAD = "v(xdivider.d)"
CELL1 = "v(xdivider.c2p,xdivider.c2n)"
CELL3_CLOCK = "v(xdivider.clk)"
SELECTED = "v(xdivider.xextend.mux)"
RETIMED = "v(xdivider.xretime.q1p,xdivider.xretime.q1n)"
RETIMED_TANK = "v(xdivider.xretime.q2p,xdivider.xretime.q2n)"
COLUMNS = ["time", CLOCK, CELL1, CELL3_CLOCK, SELECTED, LOAD, RETIMED, RETIMED_TANK, OUTPUT] + WORD + WORD_SOURCE
MODULI = range(13, 21)

# periods that start before this are start-up and are not judged
SETTLE = 10e-9

# the word loaded on one edge sets the period that starts on the next
LATENCY = 1

# the logic changes the word on the falling edge of the 100 MHz reference
REFERENCE_PERIOD = 10e-9

# a word bit follows its source within this, or the bench's word buffers are broken
WORD_DELAY_LIMIT = 1e-9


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


def last_before(edges, instants):
    """The last of edges before each instant; NaN where there is none."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(edges, instants) - 1
    result = np.full(len(instants), np.nan)
    keep = (index >= 0) & np.isfinite(instants)
    result[keep] = edges[index[keep]]
    return result


def trace(output_edges, stages):
    """Follow each output edge back through the stages that caused it, latest stage first.

    Each stage's delay must be shorter than the spacing of its own edges, so that the
    last edge before is the one that caused it. The result is the edge of the last stage.
    """
    instants = np.asarray(output_edges, dtype=float)
    for edges in stages:
        instants = last_before(edges, instants)
    return instants


def count_ends(clock_edges, output_edges, traced):
    """The clock edge that ends the count of each output edge.

    traced[k] is the edge that a trace through the divider's stages gives for output edge
    k. A stage whose delay comes near the spacing of its own edges sends some traces one
    or more clock periods off, and the multiplexer can give an extra rising edge in a
    period that switches between three and four cells, so traced delays may differ by
    whole periods. The median traced delay is taken as the reference, and each count
    ends at the clock edge nearest to the output edge less that delay, so that div_out
    may follow its count end by any number of clock periods. Each output edge must then
    lie within a quarter of a clock period of its count end plus the reference: an
    output that does not follow one tank edge has no count end to measure from.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    traced = np.asarray(traced, dtype=float)
    valid = np.isfinite(traced)
    if np.count_nonzero(valid) * 2 <= len(traced):
        raise ValueError("fewer than half of the output edges could be traced to the clock")
    reference = float(np.median(output_edges[valid] - traced[valid]))
    target = output_edges - reference
    index = np.clip(np.searchsorted(clock_edges, target), 1, len(clock_edges) - 1)
    nearer = np.where(target - clock_edges[index - 1] <= clock_edges[index] - target, index - 1, index)
    ends = clock_edges[nearer]
    ends[target < clock_edges[0] - 1e-15] = np.nan
    period = float(np.median(np.diff(clock_edges)))
    found = np.isfinite(ends)
    if np.any(np.abs(target[found] - ends[found]) > period / 4):
        raise ValueError("div_out does not follow one tank edge: its delay from the count end "
                         "spreads over more than a quarter of a clock period")
    return ends


def judge(clock_edges, output_edges, words, settle=SETTLE, steps=(), lag=0.0):
    """Length of each output period in clock cycles against the word in force for it.

    words[k] is the word loaded on output edge k. A period across which the clock steps
    its frequency is not judged, because the output's delay in clock cycles changes with
    the frequency: that is a period whose output edges, less lag (div_out's delay from
    its count end), hold a step between them. Returns the judged periods as (start,
    cycles, word) and the wrong ones.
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
        if any(output_edges[index] - lag < step <= output_edges[index + 1] for step in steps):
            continue
        cycles = int(count[index + 1] - count[index])
        periods.append((output_edges[index], cycles, int(words[index - LATENCY])))
    wrong = [period for period in periods if period[1] != period[2]]
    return periods, wrong


def modulus_pairs(periods):
    """Distinct ordered pairs of successive moduli whose two periods were both right."""
    return len(right_pairs(periods))


def right_pairs(periods):
    pairs = set()
    for first, second in zip(periods, periods[1:]):
        if first[1] == first[2] and second[1] == second[2]:
            pairs.add((first[2], second[2]))
    return pairs


def delays_by_modulus(clock_edges, ends, output_edges):
    """Mean delay from the clock edge that ends each count to the output edge, by the
    modulus of the period that the edge ends.

    ends[k] is the clock edge that ended the count of output edge k; the modulus of the
    period is the number of clock edges between two successive ends.
    """
    found = delay_lists(clock_edges, ends, output_edges)
    return {modulus: float(np.mean(values)) for modulus, values in found.items()}


def delay_lists(clock_edges, ends, output_edges):
    """Every delay of delays_by_modulus, by modulus."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    ends = np.asarray(ends, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(ends) != len(output_edges):
        raise ValueError("one count end is needed for each output edge")
    index = np.searchsorted(clock_edges, ends)
    found = {}
    for k in range(1, len(ends)):
        if not (np.isfinite(ends[k]) and np.isfinite(ends[k - 1])):
            continue
        modulus = int(index[k] - index[k - 1])
        found.setdefault(modulus, []).append(float(output_edges[k] - ends[k]))
    return dict(sorted(found.items()))


def margin(data_edges, clock_edges):
    """Least distance from a data edge to the sampling clock edge either side of it."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    index = np.searchsorted(clock_edges, data_edges)
    keep = (index > 0) & (index < len(clock_edges))
    if not np.any(keep):
        raise ValueError("no data edge between two sampling edges")
    before = data_edges[keep] - clock_edges[index[keep] - 1]
    after = clock_edges[index[keep]] - data_edges[keep]
    return float(np.min(np.minimum(before, after)))


def nearest_change(changes, load_edges, settle=SETTLE):
    """Smallest distance between a word change and a load edge, either side."""
    changes = np.sort(np.asarray(changes, dtype=float))
    load_edges = np.asarray(load_edges, dtype=float)
    load_edges = load_edges[load_edges >= settle]
    if len(changes) == 0 or len(load_edges) == 0:
        raise ValueError("no word change or no load edge to compare")
    index = np.searchsorted(changes, load_edges)
    before = changes[np.clip(index - 1, 0, len(changes) - 1)]
    after = changes[np.clip(index, 0, len(changes) - 1)]
    return float(np.min(np.minimum(np.abs(load_edges - before), np.abs(after - load_edges))))


def word_delays(time, sources, bits, threshold):
    """Least and largest delay from a change of a word source to the change of its buffered bit.

    A change of a source in the run's last WORD_DELAY_LIMIT may not have reached its bit yet
    and is left out.
    """
    delays = []
    for source, bit in zip(sources, bits):
        launched = crossings(time, source, threshold)
        launched = launched[launched < time[-1] - WORD_DELAY_LIMIT]
        arrived = crossings(time, bit, threshold)
        index = np.searchsorted(arrived, launched)
        if np.any(index >= len(arrived)) or len(np.unique(index)) != len(index) or len(arrived) > len(launched) + 1:
            raise ValueError(f"{len(launched)} changes of a word source against {len(arrived)} of its bit")
        delay = arrived[index] - launched
        if np.any(delay > WORD_DELAY_LIMIT):
            raise ValueError(f"a word bit does not follow its source within {WORD_DELAY_LIMIT * 1e9:.1f} ns")
        delays.extend(delay)
    if not delays:
        raise ValueError("no word change to time")
    return float(min(delays)), float(max(delays))


def handoff(lead_least, lead_largest, delay_least, delay_largest, wander_early, wander_late,
            reference_period=REFERENCE_PERIOD):
    """Setup and hold of the word at the register, with div_out locked to the rising reference edge.

    The word changes half a reference period after a rising edge and reaches the register a
    word delay later. The earliest load edge that takes it is the next div_out at its earliest
    in the wander, less the largest lead of d. The latest load edge before it is the previous
    div_out at its latest, less the least lead.
    """
    values = (lead_least, lead_largest, delay_least, delay_largest, wander_early, wander_late)
    if not all(np.isfinite(values)) or min(values) < 0:
        raise ValueError(f"leads, delays and wander must be known and not negative: {values}")
    if lead_least > lead_largest or delay_least > delay_largest:
        raise ValueError("a least value above its largest")
    setup = reference_period / 2 - wander_early - lead_largest - delay_largest
    hold = reference_period / 2 + delay_least - wander_late + lead_least
    return setup, hold


def read_header(path):
    """First edge time, moduli and segments (frequency, time of the step to it) from a generated word file."""
    with open(path) as handle:
        lines = [handle.readline() for _ in range(4)]
    try:
        first = float(lines[1].split(" from ")[1].split()[0]) * 1e-9
        moduli = [int(value) for value in lines[2].split(":")[1].split()]
        segments = []
        if lines[3].startswith("* segments:"):
            for item in lines[3].split(":", 1)[1].split():
                frequency, start = item.split("@")
                segments.append((float(frequency.removesuffix("GHz")) * 1e9,
                                 float(start.removesuffix("ns")) * 1e-9))
    except (IndexError, ValueError):
        raise ValueError(f"{path}: no first edge, moduli or segments in its header") from None
    if not moduli:
        raise ValueError(f"{path}: no moduli")
    return first, moduli, segments


def read_sequence(path):
    first, moduli, _ = read_header(path)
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


def windows(segments, settle=SETTLE):
    """(frequency, start, end) of each segment, the first one from settle on."""
    bounds = [max(start, settle) if index == 0 else start for index, (_, start) in enumerate(segments)]
    bounds.append(np.inf)
    return [(frequency, bounds[i], bounds[i + 1]) for i, (frequency, _) in enumerate(segments)]


def label(frequency):
    return f"{round(frequency / 1e6):d}mhz"


def measure(path, vdd, words=WORDS, first_segment=False):
    """Figures of a run, and its wrong periods.

    With first_segment, only the output edges before the first frequency step count, and
    the figures are those of the first segment alone.
    """
    record = part(path, vdd, words, last=1 if first_segment else None)
    return combine([record], slower=not first_segment)


def part(path, vdd, words=WORDS, first=0, last=None):
    """Record of one run: its judged and wrong periods, the least distance of a word change from
    a load edge, d's leads, the word buffers' delays and, for each segment from first to last of
    its word file, the delays by modulus and the three retiming margins. The periods of every
    segment are judged; the segments before first only bring the run to its state."""
    time, clock, cell1, cell3_clock, selected, load, retimed, retimed_tank, output, *levels = read_columns(path, COLUMNS)
    bits, sources = levels[:len(WORD)], levels[len(WORD):]
    _, _, segments = read_header(words)
    if not segments:
        raise ValueError(f"{words}: no segments in its header")
    measured = windows(segments)[first:last]
    if not measured:
        raise ValueError(f"{words}: no segment {first} to measure")
    clock_edges = rising_edges(time, clock, 0.0)
    output_edges = rising_edges(time, output, vdd / 2)
    load_edges = rising_edges(time, load, vdd / 2)
    if len(clock_edges) < 100 or len(output_edges) < 10:
        raise ValueError(f"{path}: {len(clock_edges)} clock and {len(output_edges)} output edges")

    # count ends: div_out, the multiplexer, cell 3's clock, cell 1's output, the tank
    stages = [rising_edges(time, selected, vdd / 2), rising_edges(time, cell3_clock, vdd / 2),
              crossings(time, cell1, 0.0), clock_edges]
    traced = trace(output_edges, stages)
    if not np.any(np.isfinite(traced)):
        raise ValueError(f"{path}: no output edge could be traced to the clock")

    # div_out follows its count end by several clock periods, so each segment's window
    # holds the output edges whose counts ended inside the segment: the segment's times
    # moved on by div_out's median traced delay
    lag = float(np.nanmedian(output_edges - traced))
    measured = [(frequency, start + lag, end + lag) for frequency, start, end in measured]
    keep = output_edges < measured[-1][2]
    output_edges, traced = output_edges[keep], traced[keep]

    # periods on div_out, each against the word in force at its load edge on d
    loads = last_before(load_edges, output_edges)
    keep = np.isfinite(loads)
    output_edges, loads, traced = output_edges[keep], loads[keep], traced[keep]
    words = words_at(time, bits, vdd / 2, loads)
    periods, wrong = judge(clock_edges, output_edges, words, steps=[start for _, start in segments[1:]], lag=lag)
    if not periods:
        raise ValueError(f"{path}: no period to judge")
    changes = np.concatenate([crossings(time, bit, vdd / 2) for bit in bits])

    # lead of each load edge over the div_out edge that follows it, over the judged edges
    judged = loads >= SETTLE
    if not np.any(judged):
        raise ValueError(f"{path}: no load edge after {SETTLE * 1e9:.0f} ns")
    leads = output_edges[judged] - loads[judged]

    # retiming margins: d against cell 1's rising output, the first flop's output against the
    # rising tank edges and the second flop's output against the falling ones
    sampled = {"first": (load_edges, rising_edges(time, cell1, 0.0)),
               "second": (rising_edges(time, retimed, 0.0), clock_edges),
               "third": (rising_edges(time, retimed_tank, 0.0), rising_edges(time, -clock, 0.0))}

    found = []
    for frequency, start, end in measured:
        inside = (output_edges >= start) & (output_edges < end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"{path}: no edges in the {label(frequency)} segment")
        ends = count_ends(clock_edges, output_edges[inside], traced[inside])
        margins = {}
        for step, (data, sampling) in sampled.items():
            margins[step] = margin(data[(data >= start) & (data < end)], sampling)
        found.append((frequency, delay_lists(clock_edges, ends, output_edges[inside]), margins))
    return {"periods": periods, "wrong": wrong, "change_margin": nearest_change(changes, loads),
            "leads": (float(np.min(leads)), float(np.max(leads))), "word_delays": word_delays(time, sources, bits, vdd / 2),
            "segments": found}


def combine(records, slower=True):
    """Figures of the runs of one sequence, and their wrong periods. Delays of one frequency are
    pooled over the runs before their spread is taken, and each modulus must come at each
    frequency. With slower, the bench's two row figures are given over every frequency."""
    if not records:
        raise ValueError("no run to measure")
    pairs = set().union(*(right_pairs(record["periods"]) for record in records))
    figures = {
        "wrong_periods": sum(len(record["wrong"]) for record in records),
        "modulus_pairs": len(pairs),
        "judged_periods": sum(len(record["periods"]) for record in records),
        "change_margin_ns": min(record["change_margin"] for record in records) * 1e9,
        "d_lead_ns": max(record["leads"][1] for record in records) * 1e9,
        "d_lead_least_ns": min(record["leads"][0] for record in records) * 1e9,
        "word_delay_ns": max(record["word_delays"][1] for record in records) * 1e9,
        "word_delay_least_ns": min(record["word_delays"][0] for record in records) * 1e9,
    }

    pooled = {}
    for record in records:
        for frequency, delays, margins in record["segments"]:
            entry = pooled.setdefault(round(frequency), ({}, {}))
            for modulus, values in delays.items():
                entry[0].setdefault(modulus, []).extend(values)
            for step, value in margins.items():
                entry[1][step] = min(entry[1].get(step, np.inf), value)

    first = round(records[0]["segments"][0][0])
    spreads, margins = [], []
    for frequency, (delays, least) in pooled.items():
        if missing := [m for m in MODULI if m not in delays]:
            raise ValueError(f"no period of {missing} at {label(frequency)}")
        means = {m: float(np.mean(delays[m])) for m in MODULI}
        spreads.append(max(means.values()) - min(means.values()))
        figures[f"delay_spread_{label(frequency)}_ps"] = spreads[-1] * 1e12
        if frequency == first:
            for modulus in MODULI:
                figures[f"delay_{modulus}_ps"] = means[modulus] * 1e12
        for step, value in least.items():
            margins.append(value)
            figures[f"{step}_margin_{label(frequency)}_ps"] = value * 1e12
    if slower:
        figures["delay_spread_ps"] = max(spreads) * 1e12
        figures["retime_margin_ps"] = min(margins) * 1e12
    wrong = sorted(period for record in records for period in record["wrong"])
    return figures, wrong


def cpu_seconds(path):
    """Analysis time that ngspice's rusage wrote."""
    try:
        text = Path(path).read_text()
        return float(text.split("Total analysis time (seconds) =")[1].split()[0])
    except (IndexError, ValueError):
        raise ValueError(f"{path}: no analysis time") from None


def report(figures, wrong):
    for start, cycles, word in wrong[:20]:
        print(f"wrong period at {start * 1e9:.2f} ns: {cycles} cycles, word {word}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    run = measure_sweep if "--sweep" in sys.argv[1:] else measure
    try:
        figures, wrong = run(folder / WAVES, vdd)
        figures["cpu_seconds"] = cpu_seconds(folder / CPU)
    except (OSError, ValueError) as error:
        print(f"divider_measure: {error}", file=sys.stderr)
        return 1
    report(figures, wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
