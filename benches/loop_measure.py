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
    cycle's pulses. A lagging divider must raise the pump node and a leading one lower it; returns the errors,
    the steps and the count of cycles whose error is over least_error and whose step has the other sign."""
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
    wrong = int(np.sum(judged & (np.sign(steps) != np.sign(errors))))
    return errors, steps, wrong


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges, from the trapezoid integral."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the cycles run from {edges[0]:g} to {edges[-1]:g} s, outside the table's {time[0]:g} to {time[-1]:g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def step_response(time, value, step_time, period, direction, baseline_cycles=50, average_cycles=5, final_cycles=100):
    """Peak excursion, final excursion and time to half the final excursion of value after a step at
    step_time, in the direction given (+1 or -1).

    value is averaged over each reference period, then over a centred window of average_cycles periods,
    which takes out the modulator's wander without delaying the response. The excursion is taken from
    the mean of the baseline_cycles periods before the step, the final excursion from the last
    final_cycles periods. A final excursion against the direction fails.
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
    reached = np.nonzero(along >= abs(final) / 2)[0]
    if not len(reached):
        raise MeasureError("the response never reaches half its final excursion")
    centres = (np.arange(len(along)) + 0.5) * period
    first = reached[0]
    if first == 0:
        half_time = centres[0]
    else:
        share = (abs(final) / 2 - along[first - 1]) / (along[first] - along[first - 1])
        half_time = centres[first - 1] + share * period
    return {"peak": float(np.max(along)), "final": float(abs(final)), "half_time": float(half_time)}


def read_model_table(path):
    """Time and vtune from the model's step table, two numbers a row after comment lines."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled row ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: rows are not pairs of time and vtune")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: a value is not finite or time does not rise")
    return data[:, 0], data[:, 1]


def drift(time, value, ref, threshold):
    """Change of value from the first to the last whole reference cycle, each averaged over its cycle."""
    edges = rising_edges(time, ref, threshold)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} reference edges, at least 3 needed for a drift")
    means = cycle_means(time, value, edges)
    return float(means[-1] - means[0])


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
