import os
import sys
from functools import partial
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import corner, divider_char, divider_measure, divider_stimulus, drive, mash_wander, parallel  # noqa: E402

DECK = ROOT / "benches/divider.sp"
CIRCUIT = "spice/divider.spice"
WORDS = "tests/cases/divider_words.spice"
WORDS_FILE = ROOT / WORDS
RUN = "divider_run.sp"
MINUTES = 55


class BenchError(Exception):
    pass


def deck(header, netlist, words, volts, stop=None):
    """The bench's deck with the corner's header and netlist, absolute paths, the tank's
    amplitude a side in volts, and the given stop time in place of its own."""
    if not volts > 0:
        raise BenchError(f"a tank amplitude of {volts} V a side")
    lines = DECK.read_text().splitlines()
    replaced = {CIRCUIT: 0, WORDS: 0, ".tran": 0}
    text = [lines[0], f".include {header}", f".include {netlist}", f".param drive={volts:.4f}"]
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


def held_run(folder, header, netlist, volts, vdd):
    """First edge of the sequence that anchors the word changes on this run's own load
    edges, from a short run of the start word alone; and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(divider_char.INIT) + "\n")
    (folder / divider_measure.WAVES).unlink(missing_ok=True)
    frequency = divider_stimulus.FREQUENCY
    text, _ = divider_stimulus.stimulus(divider_stimulus.held_segments(frequency), command="benches/divider.py")
    words = folder / "held_words.spice"
    words.write_text(text)
    path = folder / RUN
    path.write_text(deck(header, netlist, words, volts, divider_stimulus.held_stop(frequency)))
    seconds = run(folder, path)
    time, load = divider_measure.read_columns(folder / divider_measure.WAVES, ["time", divider_measure.LOAD])
    loads = divider_measure.rising_edges(time, load, vdd / 2)
    return divider_stimulus.anchored_first_edge(loads, frequency), seconds


def word_files(folder, first_edge, sample):
    """The bench's word sequence as parts that run side by side, each anchored on first_edge and written
    into a folder of its own: (folder, words, stop time, first and last segment measured) for each. A
    mismatch sample runs the parts at 2.0 GHz alone."""
    parts = divider_stimulus.bench_parts()
    found = []
    for index, segments in enumerate(parts[:2] if sample else parts):
        text, stop = divider_stimulus.stimulus(segments, command="benches/divider.py", first_edge=first_edge)
        place = Path(folder) / f"part{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "divider_words.spice").write_text(text)
        found.append((place, place / "divider_words.spice", stop, *((0, 1) if len(segments) == 1 else (1, None))))
    return found


def run_part(place, words, stop, first, last, header, netlist, volts, vdd):
    """Record of one part's run, and its CPU seconds."""
    (place / ".spiceinit").write_text("\n".join(divider_char.INIT) + "\n")
    for stale in (divider_measure.WAVES, divider_measure.CPU):
        (place / stale).unlink(missing_ok=True)
    path = place / RUN
    path.write_text(deck(header, netlist, words, volts, stop))
    seconds = run(place, path)
    return divider_measure.part(place / divider_measure.WAVES, vdd, words, first=first, last=last), seconds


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
    try:
        tank = drive.measure(Path(work), header, netlist, vdd)
        wander = mash_wander.figures(mash_wander.wander())
        first_edge, held_seconds = held_run(Path(work) / "held", header, netlist, tank["drive_v"], vdd)

        # a part starts whenever a processor comes free: sign-off starts the run at ss and -40 C last, and
        # with the parts taken one at a time it ended the run alone, while all three at once in the busy
        # first half of the run took 1.8 times their CPU
        parts = word_files(Path(work) / "divider", first_edge, sample)
        found = parallel.run_when_free({index: partial(run_part, *entry, header, netlist, tank["drive_v"], vdd)
                                        for index, entry in enumerate(parts)})
        records = [found[index][0] for index in range(len(parts))]
        seconds = sum(found[index][1] for index in range(len(parts)))

        figures, wrong = divider_measure.combine(records, slower=not sample)
        setup, hold = divider_measure.handoff(
            figures["d_lead_least_ns"] * 1e-9, figures["d_lead_ns"] * 1e-9, figures["word_delay_least_ns"] * 1e-9,
            figures["word_delay_ns"] * 1e-9, wander["wander_early_ns"] * 1e-9, wander["wander_late_ns"] * 1e-9)
    except (BenchError, drive.DriveError, mash_wander.WanderError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.update(wander)
    figures["handoff_margin_ns"] = setup * 1e9
    figures["handoff_hold_ns"] = hold * 1e9
    figures.update(tank)
    figures["first_edge_ns"] = first_edge * 1e9
    figures["cpu_seconds"] = seconds + held_seconds + tank["drive_cpu_seconds"]
    divider_measure.report(figures, wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
