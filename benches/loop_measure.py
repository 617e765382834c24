"""Figures of a closed-loop run from the waveforms that ngspice wrote with wrdata."""

import argparse
import sys

from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import waves  # noqa: E402


MeasureError = waves.TableError
read_table = waves.read_table
rising_edges = waves.rising_edges


def loop_figures(time, ref, div, supply_volts, supply_amps, start, cycles, threshold):
    """slips, offset_ps and power_mw over the given number of reference cycles from start.

    The time error of each reference edge is the following divider edge less it, taken
    within half a reference period, so a positive offset means that the divider lags.
    """
    ref_edges = rising_edges(time, ref, threshold)
    ref_edges = ref_edges[ref_edges >= start]
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"only {len(ref_edges)} reference edges after {start:g} s, {cycles + 1} needed")
    begin, end = ref_edges[0], ref_edges[cycles]
    period = (end - begin) / cycles
    low, high = begin - period / 2, end - period / 2
    div_edges = rising_edges(time, div, threshold)
    window_ref = ref_edges[:cycles]
    window_div = div_edges[(div_edges >= low) & (div_edges < high)]
    slips = abs(len(window_div) - len(window_ref))
    nearest = np.searchsorted(div_edges, window_ref - period / 2)
    if np.any(nearest >= len(div_edges)):
        raise MeasureError("the divider stops before the window ends")
    errors = div_edges[nearest] - window_ref
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two time points")
    power = np.trapezoid(supply_volts[inside] * supply_amps[inside], time[inside]) / (end - begin)
    return {"slips": slips, "offset_ps": float(np.mean(errors) * 1e12), "power_mw": float(abs(power) * 1e3)}


def corrections(time, ref, div, pump_node, threshold, least_error=100e-12, settle=1e-9):
    """Per reference cycle, the time error (divider less reference) and the step of the pump node across the
    cycle's pulses. A lagging divider must raise the pump node and a leading one lower it. The cycles whose
    error is over least_error are judged; returns the errors, the steps and the counts of judged cycles whose
    step has the error's sign and the other sign."""
    ref_edges = rising_edges(time, ref, threshold)
    div_edges = rising_edges(time, div, threshold)
    errors, steps = [], []
    for edge in ref_edges:
        after = div_edges[np.abs(div_edges - edge) < 5e-9]
        if not len(after) or min(edge, after[0]) - 0.3e-9 < time[0] or max(edge, after[0]) + settle > time[-1]:
            continue
        errors.append(after[0] - edge)
        before, later = min(edge, after[0]) - 0.3e-9, max(edge, after[0]) + settle
        steps.append(np.interp(later, time, pump_node) - np.interp(before, time, pump_node))
    if not errors:
        raise MeasureError("no reference cycle with a divider edge inside the run")
    errors, steps = np.array(errors), np.array(steps)
    judged = np.abs(errors) > least_error
    right = int(np.sum(judged & (np.sign(steps) == np.sign(errors))))
    return errors, steps, right, int(np.sum(judged)) - right


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges, from the trapezoid integral."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the cycles run from {edges[0]:g} to {edges[-1]:g} s, outside the table's {time[0]:g} to {time[-1]:g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


UPPER_FROM = 0.5
UPPER_TO = 0.9


def step_response(time, value, step_time, period, direction, baseline_cycles=50, average_cycles=5, final_cycles=100):
    """Figures of value's response to a step at step_time in the direction given (+1 or -1): the peak and final
    excursions, the time from the step to half the final excursion, the time from half to nine tenths of it
    (upper_time) and the mean rate over that rise (upper_rate, four tenths of the final excursion over
    upper_time).

    value is averaged over each reference period, then over a centred window of average_cycles periods,
    which takes out the modulator's wander without delaying the response, and each crossing is interpolated
    between those means. The excursion is taken from the mean of the baseline_cycles periods before the step,
    the final excursion from the last final_cycles periods. A final excursion against the direction fails.
    """
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    after = int((time[-1] - step_time) // period)
    if after < final_cycles + average_cycles:
        raise MeasureError(f"the table holds {after} periods after the step, {final_cycles + average_cycles} needed")
    edges = step_time + period * np.arange(-baseline_cycles, after + 1)
    means = cycle_means(time, value, edges)
    baseline = np.mean(means[:baseline_cycles])
    smooth = np.convolve(means, np.ones(average_cycles) / average_cycles, mode="same")
    half = average_cycles // 2
    excursion = (smooth - baseline)[baseline_cycles:len(means) - half]
    final = np.mean((means - baseline)[-final_cycles:])
    if direction * final <= 0:
        raise MeasureError(f"the final excursion {final:.4g} runs against the step's direction")
    along = direction * excursion
    final = abs(final)
    centres = (np.arange(len(along)) + 0.5) * period

    def crossing(share):
        reached = np.nonzero(along >= share * final)[0]
        if not len(reached):
            raise MeasureError(f"the response never reaches {share:g} of its final excursion")
        first = reached[0]
        if first == 0:
            return centres[0]
        return centres[first - 1] + (share * final - along[first - 1]) / (along[first] - along[first - 1]) * period

    half_time = crossing(0.5)
    upper_time = crossing(UPPER_TO) - crossing(UPPER_FROM)
    if upper_time <= 0:
        raise MeasureError(f"the response jumps from {UPPER_FROM:g} to {UPPER_TO:g} of its final excursion within a period")
    return {"peak": float(np.max(along)), "final": float(final), "half_time": float(half_time),
            "upper_time": float(upper_time), "upper_rate": float((UPPER_TO - UPPER_FROM) * final / upper_time)}


def read_model_table(path):
    """Time, vtune and the step's reference edge from the model's step table: two numbers a row, comment lines,
    and one comment `# step_s TIME`."""
    try:
        lines = [line.strip() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    steps = [line.split() for line in lines if line.startswith("# step_s")]
    rows = [line.split() for line in lines if not line.startswith("#")]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if len(steps) != 1 or len(steps[0]) != 3:
        raise MeasureError(f"{path}: {len(steps)} step lines, one `# step_s TIME` needed")
    try:
        data = np.array(rows, dtype=float)
        step = float(steps[0][2])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled row ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: rows are not pairs of time and vtune")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: a value is not finite or time does not rise")
    if not data[0, 0] < step < data[-1, 0]:
        raise MeasureError(f"{path}: the step at {step:g} s lies outside the table")
    return data[:, 0], data[:, 1], step


def drift(time, value, ref, threshold, group=5):
    """Change of value's mean from the first `group` whole reference cycles to the last `group`. The modulator's
    words on N = 16.4 repeat every five cycles, and so does their ripple, which a group of five takes out."""
    edges = rising_edges(time, ref, threshold)
    if len(edges) < group + 2:
        raise MeasureError(f"{len(edges)} reference edges, at least {group + 2} needed for a drift over groups of {group}")
    means = cycle_means(time, value, edges)
    return float(np.mean(means[-group:]) - np.mean(means[:group]))


def percent_error(model, transistors):
    """Model against transistors, as a percentage of the transistors' figure."""
    if transistors == 0:
        raise MeasureError("the transistor figure is zero")
    return 100.0 * (model - transistors) / transistors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--start", type=float, required=True, help="seconds from which the window opens")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--threshold", type=float, required=True, help="volts, half the supply")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.table)
        needed = ["time", "v(ref)", "v(div_out)", "v(vdd)", "i(vdd)"]
        if missing := [name for name in needed if name not in columns]:
            raise MeasureError(f"{args.table} lacks {', '.join(missing)}")
        figures = loop_figures(*(columns[name] for name in needed), args.start, args.cycles, args.threshold)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
