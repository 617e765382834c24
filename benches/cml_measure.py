from dataclasses import dataclass, field

import numpy as np

from benches import waves

# the differential output is high for one input cycle of its two or three
HIGH_CYCLES = 1

LOAD_RATIO = 2
LEAST_PERIODS = 12

# a signal that moves less than this is still, and the crossings of its ripple are not counted
STILL_V = 0.02


class MeasureError(ValueError):
    pass


@dataclass
class Judgement:
    ratio: int
    periods: int = 0
    load_periods: int = 0
    swing_v: float = float("nan")
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def columns(ratio):
    """Input, both output sides and the load's output of the side that divides by ratio."""
    return [f"v(clkp{ratio},clkn{ratio})", f"v(outp{ratio})", f"v(outn{ratio})", f"v(loadp{ratio},loadn{ratio})"]


def crossings(time, value, settle):
    """Rising and falling crossings from settle on, at the middle of the swing.

    The next cell and the retiming flop take the output through coupling capacitors, so
    they do not switch at zero. Near the top frequency the short high phase of a division
    by 3 no longer reaches zero, while the next cell still counts it.
    """
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no samples after {settle * 1e9:.1f} ns")
    if np.ptp(value[late]) < STILL_V:
        return np.array([]), np.array([])
    level = (np.max(value[late]) + np.min(value[late])) / 2
    rises = waves.rising_edges(time, value, level)
    falls = waves.rising_edges(time, -value, -level)
    return rises[rises >= settle], falls[falls >= settle]


def counts(clock_edges, starts, stops):
    """Clock edges after each start up to and including its stop."""
    return np.searchsorted(clock_edges, stops, side="right") - np.searchsorted(clock_edges, starts, side="right")


def divides(clock_edges, rises, falls, ratio, high, least):
    """Faults of an output with the given edges that should divide the clock edges by ratio,
    high for high clock cycles of each period.

    Every period must hold ratio clock edges, at least least periods must be judged, and
    no more than ratio clock edges may follow the last rising edge, so an output that
    stops is caught.
    """
    if len(rises) < 2 or len(clock_edges) < 2:
        return 0, [f"{len(rises)} rising edges against {len(clock_edges)} clock edges"]
    faults = []
    lengths = counts(clock_edges, rises[:-1], rises[1:])
    if wrong := np.count_nonzero(lengths != ratio):
        faults.append(f"{wrong} of {len(lengths)} periods not {ratio} cycles (found {sorted(set(lengths.tolist()))})")

    # high phases in clock cycles, rounded, so a skew between the rise and fall delays passes
    index = np.searchsorted(falls, rises, side="right")
    judged = index < len(falls)
    phases = np.rint((falls[index[judged]] - rises[judged]) / np.median(np.diff(clock_edges))).astype(int)
    if wrong := np.count_nonzero(phases != high):
        faults.append(f"{wrong} of {len(phases)} high phases not {high} cycles (found {sorted(set(phases.tolist()))})")

    if len(lengths) < least:
        faults.append(f"{len(lengths)} periods judged, {least} needed")
    if (tail := np.count_nonzero(clock_edges > rises[-1])) > ratio:
        faults.append(f"no rising edge in the last {tail} cycles")
    return len(lengths), faults


def judge(path, ratio, settle, least=LEAST_PERIODS):
    """Whether the side that divides by ratio did so from settle on, with its load dividing
    the output by 2."""
    time, clock, outp, outn, load = waves.read_columns(path, ["time"] + columns(ratio))
    clock_edges = waves.rising_edges(time, clock, 0.0)
    clock_edges = clock_edges[clock_edges >= settle]
    if len(clock_edges) < (least + 1) * ratio:
        raise MeasureError(f"{path}: {len(clock_edges)} input cycles after {settle * 1e9:.1f} ns, "
                           f"too few to judge {least} periods of {ratio}")
    result = Judgement(ratio)

    rises, falls = crossings(time, outp - outn, settle)
    result.periods, faults = divides(clock_edges, rises, falls, ratio, HIGH_CYCLES, least)
    result.faults += [f"output: {fault}" for fault in faults]

    load_rises, load_falls = crossings(time, load, settle)
    result.load_periods, faults = divides(rises, load_rises, load_falls, LOAD_RATIO, 1, least // LOAD_RATIO)
    result.faults += [f"load: {fault}" for fault in faults]

    late = time >= settle
    result.swing_v = float(min(np.ptp(outp[late]), np.ptp(outn[late])))
    return result


def judge_run(path, settle, ratios=(2, 3), least=LEAST_PERIODS):
    """Judgements of both sides of a run, by ratio."""
    return {ratio: judge(path, ratio, settle, least) for ratio in ratios}
