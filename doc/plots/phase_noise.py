"""Output phase noise by source at tt from the noise budget's density table (model estimate)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import caption  # noqa: E402

SOURCES = (("mash", "MASH quantisation", "tab:blue"), ("folded", "MASH folded by the pump's charge curve", "tab:orange"),
           ("vco", "oscillator", "tab:green"), ("pump", "pump", "tab:red"), ("bias", "bias", "tab:purple"),
           ("filter", "filter", "tab:brown"), ("pfd", "pfd and reference input", "tab:pink"),
           ("divider", "divider delay spread", "tab:olive"))
FLOOR_DBC = -190.0


class TableError(Exception):
    pass


def read_table(path):
    """Columns of the density table by name; the first line that is not a comment names them."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise TableError(f"{path}: no header or too few rows")
    names, rows = lines[0], lines[1:]
    wanted = ["frequency_hz", "total", "vco_free_running", *(name for name, _, _ in SOURCES)]
    if missing := [name for name in wanted if name not in names]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TableError(f"{path}: a row is garbled") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the header")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(np.isnan(data)):
        raise TableError(f"{path}: frequencies do not rise or a value is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def draw(table):
    commit, date = caption.run_of(table)
    columns = read_table(table)
    offset = columns["frequency_hz"]
    figure, axes = plt.subplots(figsize=(9.5, 5))
    axes.semilogx(offset, columns["total"], color="black", linewidth=2.0, label="total")
    for name, label, colour in SOURCES:
        axes.semilogx(offset, np.maximum(columns[name], FLOOR_DBC), color=colour, linewidth=1.0, label=label)
    axes.semilogx(offset, columns["vco_free_running"], color="tab:green", linewidth=1.0, linestyle="--",
                  label="oscillator, free-running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("output phase noise at tt, N = 16.4, total and by source: model estimate (noise budget)",
                   fontsize=10)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(max(FLOOR_DBC, float(np.min(columns["total"])) - 50), float(np.max(columns["total"])) + 30)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), title="noise budget", title_fontsize=7)
    caption.add(figure, caption.line(commit, date, "model"))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def main(table, picture):
    draw(table).savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: phase_noise.py TABLE PICTURE", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (TableError, caption.CaptionError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
