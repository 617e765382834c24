import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import corner, divider_char, divider_measure, divider_stimulus  # noqa: E402

DECK = ROOT / "benches/divider.sp"
CIRCUIT = "spice/divider.spice"
WORDS = "tests/cases/divider_words.spice"
WORDS_FILE = ROOT / WORDS
RUN = "divider_run.sp"
MINUTES = 55


class BenchError(Exception):
    pass


def segment_stop(words):
    """Time at which a run of the first segment alone may stop: the tail after the last
    load edge before the first frequency step, up to the next whole nanosecond."""
    first, moduli, segments = divider_measure.read_header(words)
    if len(segments) < 2:
        raise ValueError(f"{words}: no frequency step in its header")
    frequency, step = segments[0][0], segments[1][1]
    edges = first + np.cumsum(moduli) / frequency
    inside = edges[edges < step]
    if not len(inside):
        raise ValueError(f"{words}: no period ends before the step at {step * 1e9:.3f} ns")
    return math.ceil((inside[-1] + divider_stimulus.TAIL) * 1e9 - 1e-6) * 1e-9


def deck(header, netlist, words, stop=None):
    """The bench's deck with the corner's header and netlist, absolute paths, and the
    given stop time in place of its own."""
    lines = DECK.read_text().splitlines()
    replaced = {CIRCUIT: 0, WORDS: 0, ".tran": 0}
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if fields[:2] == [".include", CIRCUIT]:
            line = f".include {ROOT / CIRCUIT}"
            replaced[CIRCUIT] += 1
        elif fields[:2] == [".include", WORDS]:
            line = f".include {words}"
            replaced[WORDS] += 1
        elif fields[:1] == [".tran"]:
            if len(fields) != 3:
                raise BenchError(f"{DECK}: a .tran line other than step and stop: {line}")
            if stop is not None:
                line = f".tran {fields[1]} {stop * 1e9:.0f}n"
            replaced[".tran"] += 1
        text.append(line)
    if wrong := [name for name, count in replaced.items() if count != 1]:
        raise BenchError(f"{DECK}: not one line each of {', '.join(wrong)}")
    return "\n".join(text) + "\n"


def run(work, path):
    """One ngspice run of path in work; CPU seconds of the run."""
    try:
        user, system = divider_char.ngspice(work, path, MINUTES)
    except divider_char.CharacterisationError as error:
        raise BenchError(str(error)) from None
    return user + system


def main():
    try:
        work, header, netlist, vdd = corner.environment("build/divider_cmd")
    except corner.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # a mismatch sample runs the 2.0 GHz segment alone. The slower segments serve the
    # retiming-margin row, which holds at the corners; under mismatch the fastest clock,
    # with every pair of moduli, is where a period goes wrong
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    words = WORDS_FILE
    try:
        stop = segment_stop(words) if sample else None

        # the divider bench's own ngspice settings, in a folder of their own
        folder = Path(work) / "divider"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(divider_char.INIT) + "\n")
        for stale in (divider_measure.WAVES, divider_measure.CPU):
            (folder / stale).unlink(missing_ok=True)
        path = folder / RUN
        path.write_text(deck(header, netlist, words, stop))
        seconds = run(folder, path)

        figures, wrong = divider_measure.measure(folder / divider_measure.WAVES, vdd, words, first_segment=sample)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = seconds
    divider_measure.report(figures, wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
