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
