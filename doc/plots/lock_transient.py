"""Lock transient of the loop bench's settling run: tuning voltage and divider time error against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import loop_measure  # noqa: E402


def main(table, picture):
    columns = loop_measure.read_table(table)
    time = columns["time"]
    threshold = float(np.max(columns["v(ref)"])) / 2
    references = loop_measure.rising_edges(time, columns["v(ref)"], threshold)
    dividers = loop_measure.rising_edges(time, columns["v(div_out)"], threshold)
    after = np.searchsorted(dividers, references - 5e-9)
    keep = after < len(dividers)
    errors = dividers[after[keep]] - references[keep]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(time * 1e6, columns["v(xloop.vtune)"], linewidth=0.6)
    stepped = loop_measure.rising_edges(time, columns["v(step)"], threshold) if "v(step)" in columns else []
    for edge in stepped[:1]:
        for axes in (upper, lower):
            axes.axvline(edge * 1e6, color="0.5", linewidth=0.6, linestyle="--")
    upper.set_ylabel("vtune (V)")
    lower.plot(references[keep] * 1e6, errors * 1e12, ".", markersize=2)
    lower.set_ylabel("divider time error (ps)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
