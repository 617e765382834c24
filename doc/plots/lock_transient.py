"""Lock transient of the loop bench: tuning voltage and divider time error against time, and optionally the
divider edge's error over the ten transistor cycles in lock."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import loop_measure  # noqa: E402

import caption  # noqa: E402

SEARCH_S = 5e-9
VTUNE = "v(xloop.vtune)"
NEEDED = ("time", "v(ref)", "v(div_out)", VTUNE)
TITLES = {"settling": "settling run with a fitted oscillator and divider (transistor pfd, pump, filter and bias)",
          "transistor": "whole transistor loop through settling"}


def read(table):
    columns = loop_measure.read_table(table)
    if missing := [name for name in NEEDED if name not in columns]:
        raise loop_measure.MeasureError(f"{table}: no column {', '.join(missing)}")
    return columns


def edge_errors(columns):
    """Each reference edge with the first divider edge after SEARCH_S before it, less the reference edge."""
    time = columns["time"]
    threshold = float(np.max(columns["v(ref)"])) / 2
    references = loop_measure.rising_edges(time, columns["v(ref)"], threshold)
    dividers = loop_measure.rising_edges(time, columns["v(div_out)"], threshold)
    if not len(references) or not len(dividers):
        raise loop_measure.MeasureError("no reference or no divider edge in the table")
    after = np.searchsorted(dividers, references - SEARCH_S)
    keep = after < len(dividers)
    return references[keep], dividers[after[keep]] - references[keep], threshold


def draw(table, source, commit, date, locked=None):
    columns = read(table)
    references, errors, threshold = edge_errors(columns)
    time = columns["time"]
    kinds = [source]
    figure = plt.figure(figsize=(7, 5.4 if locked is None else 8.2), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    outer = figure.add_gridspec(1 if locked is None else 2, 1, height_ratios=None if locked is None else (2, 1.1))
    upper, lower = outer[0].subgridspec(2, 1).subplots(sharex=True)
    if locked is not None:
        ten = figure.add_subplot(outer[1])
        kinds.append("transistor")

    # settling run
    upper.plot(time * 1e6, columns[VTUNE], linewidth=0.6)
    stepped = loop_measure.rising_edges(time, columns["v(step)"], threshold) if "v(step)" in columns else []
    for edge in stepped[:1]:
        for axes in (upper, lower):
            axes.axvline(edge * 1e6, color="0.5", linewidth=0.6, linestyle="--")
    upper.set_title(TITLES[source], fontsize=9)
    upper.set_ylabel("vtune (V)")
    lower.plot(references * 1e6, errors * 1e12, ".", markersize=2)
    lower.set_ylabel("divider time error (ps)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)

    # ten cycles in lock
    if locked is not None:
        cycles = read(locked)
        edges, cycle_errors, _ = edge_errors(cycles)
        ten.plot(edges * 1e9, cycle_errors * 1e12, "o-", color="tab:blue", markersize=4, linewidth=0.8)
        ten.axhline(0.0, color="0.5", linewidth=0.6)
        ten.set_ylabel("divider edge less reference (ps)", color="tab:blue", fontsize=8)
        ten.set_xlabel("time (ns)")
        ten.set_title(f"whole transistor loop in lock, {len(edges)} reference edges", fontsize=9)
        ten.grid(True, linewidth=0.3)
        tuning = ten.twinx()
        tuning.plot(cycles["time"] * 1e9, cycles[VTUNE], color="tab:orange", linewidth=0.6)
        tuning.set_ylabel("vtune (V)", color="tab:orange", fontsize=8)

    caption.add(figure, caption.line(commit, date, *kinds))
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="waveform table of the settling run (settle.txt) or of the whole transistor run")
    parser.add_argument("picture")
    parser.add_argument("--source", required=True, choices=sorted(TITLES))
    parser.add_argument("--commit", required=True, type=caption.commit_argument)
    parser.add_argument("--date", required=True, type=caption.date_argument)
    parser.add_argument("--locked", help="waveform table of the ten transistor cycles in lock (locked.txt)")
    args = parser.parse_args(argv)
    try:
        figure = draw(args.table, args.source, args.commit, args.date, args.locked)
    except loop_measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure.savefig(args.picture, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
