"""Delay by modulus, word latency and lead of the load edge d of the transistor divider at one corner.

characterise() runs the divider bench's circuit, with its loads, bias block, tank drive and
start state, at one input frequency with the eight moduli 13 to 20 and the calibration
modulus 8, shared between two short ngspice runs side by side. The model bench and the loop
bench's fitted behavioural divider call it at their own corner.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import divider_measure, divider_stimulus, ngspice_log, sim_cache  # noqa: E402

BENCH = ROOT / "benches/divider.sp"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
PARTS = ([13, 20, 14, 19, 15], [18, 16, 17, 8])
MODULI = [modulus for part in PARTS for modulus in part]
FREQUENCY = 1.64e9
MINUTES = 10
TABLE = "divider_char.txt"

# the settings of the divider bench's own runs
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
COLUMNS = ["time", divider_measure.CLOCK, divider_measure.CELL1, divider_measure.CELL3_CLOCK,
           divider_measure.SELECTED, divider_measure.LOAD, divider_measure.OUTPUT] + divider_measure.WORD


class CharacterisationError(Exception):
    pass


def bench_body():
    """The divider bench between its word file and its run: supply, the tank's series
    elements, the bias block, word buffers, the divider, its load and its start state."""
    lines = BENCH.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith(".include tests/cases/"))
        stop = next(i for i, line in enumerate(lines) if line.startswith(".option method=trap"))
    except StopIteration:
        raise CharacterisationError(f"{BENCH}: no word file or no run options") from None
    return lines[start + 1:stop]


def subckt_names(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def kit_cells(missing):
    """The named standard cells, taken from the kit's library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
    try:
        text = library.read_text()
    except OSError as error:
        raise CharacterisationError(f"{library}: {error}") from None
    cells = []
    for name in missing:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise CharacterisationError(f"{library}: no cell {name}")
        cells.append(found.group(0))
    return cells


def deck(work, header, netlist, frequency, volts, moduli=MODULI, first_edge=divider_stimulus.FIRST_EDGE, stop=None):
    defined = subckt_names(netlist)
    lines = [f"divider characterisation at {frequency / 1e9:.3f} GHz", f".include {header}", f".include {netlist}",
             f".param drive={volts:.4f}"]
    lines += kit_cells([name for name in KIT_CELLS if name not in defined])
    if "div_retime" not in defined:
        lines.append(f".include {ROOT / 'spice/div_retime.spice'}")
    lines.append(f".include {ROOT / 'spice/divider.spice'}")
    text, end = divider_stimulus.stimulus([(frequency, list(moduli))], command="benches/divider_char.py",
                                          first_edge=first_edge)
    stop = end if stop is None else stop
    words = Path(work) / "divider_char_words.spice"
    words.write_text(text)
    lines.append(f".include {words.name}")
    lines += bench_body()
    step = 1 / frequency / 50
    vectors = " ".join(COLUMNS[1:])
    lines += [
        ".option method=trap klu",
        ".save v(clkp) v(clkn) v(xdivider.c2p) v(xdivider.c2n) v(xdivider.clk) v(xdivider.xextend.mux)",
        ".save v(xdivider.d) v(div_out) v(word4) v(word3) v(word2) v(word1) v(word0)",
        f".tran {step:.4g} {stop * 1e9:.1f}n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    path = Path(work) / "divider_char.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, words


def latency(cycles, words):
    """Periods between the edge that loads a word and the period that it sets.

    cycles[k] is the length of the period that starts on edge k, words[k] the word loaded
    on edge k. Exactly one latency from 0 to 3 must fit every period.
    """
    fits = [lag for lag in range(4)
            if len(cycles) > lag and all(cycles[k] == words[k - lag] for k in range(lag, len(cycles)))]
    if len(fits) != 1:
        raise CharacterisationError(f"word latency is not one of 0 to 3 periods alone: {fits}")
    return fits[0]


def analyse(path, vdd, settle=divider_measure.SETTLE, moduli=MODULI):
    """Delay by modulus from the tank edge that ends the count, and the word latency."""
    try:
        time, clock, cell1, cell3_clock, selected, load, output, *bits = divider_measure.read_columns(path, COLUMNS)
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    clock_edges = divider_measure.rising_edges(time, clock, 0.0)
    output_edges = divider_measure.rising_edges(time, output, vdd / 2)
    load_edges = divider_measure.rising_edges(time, load, vdd / 2)
    output_edges = output_edges[output_edges >= settle]
    stages = [divider_measure.rising_edges(time, selected, vdd / 2),
              divider_measure.rising_edges(time, cell3_clock, vdd / 2),
              divider_measure.crossings(time, cell1, 0.0), clock_edges]
    try:
        ends = divider_measure.count_ends(clock_edges, output_edges, divider_measure.trace(output_edges, stages))
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if len(output_edges) < len(moduli) + 2 or not np.all(np.isfinite(ends)):
        raise CharacterisationError(f"{path}: {len(output_edges)} output edges, too few to cover the moduli")
    loads = divider_measure.last_before(load_edges, output_edges)
    words = divider_measure.words_at(time, bits, vdd / 2, loads)
    count = np.searchsorted(clock_edges, ends)
    cycles = list(np.diff(count))
    delays = divider_measure.delays_by_modulus(clock_edges, ends, output_edges)
    if missing := [m for m in moduli if m not in delays]:
        raise CharacterisationError(f"{path}: no period of {missing}")
    return {m: delays[m] for m in sorted(moduli)}, latency(cycles, list(words[:len(cycles)]))


def leads(path, vdd, settle=divider_measure.SETTLE):
    """Lead of each load edge on d over the div_out edge that follows it, from settle on."""
    try:
        time, load, output = divider_measure.read_columns(path, ["time", divider_measure.LOAD, divider_measure.OUTPUT])
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    output_edges = divider_measure.rising_edges(time, output, vdd / 2)
    output_edges = output_edges[output_edges >= settle]
    loads = divider_measure.last_before(divider_measure.rising_edges(time, load, vdd / 2), output_edges)
    found = output_edges[np.isfinite(loads)] - loads[np.isfinite(loads)]
    if len(found) < 2:
        raise CharacterisationError(f"{path}: {len(found)} load edges ahead of a div_out edge")
    return found


def mean_lead(work, vdd):
    """Mean lead of d over div_out over the parts of a characterisation in work."""
    return float(np.mean(np.concatenate([leads(Path(work) / f"part{index}" / TABLE, vdd)
                                         for index in range(len(PARTS))])))


def ngspice(work, path, minutes, shared=False):
    """One batch run of the deck at path in work, its log written beside it; user and system CPU seconds.
    A shared run, one that another bench of the sign-off run may make too, is taken from the run's store
    (sim_cache) where it is there, with no CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done, _ = sim_cache.run_ngspice(path, work, minutes * 60, shared)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{path.name}: ngspice ran past {minutes} minutes") from None
    except sim_cache.CacheError as error:
        raise CharacterisationError(f"{path.name}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    failed = ngspice_log.failures(text)
    if done.returncode or failed:
        raise CharacterisationError(f"{path.name}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0][:300]}")
    return after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime


def held_run(work, header, netlist, vdd, frequency, volts):
    """First edge of the sequence that anchors the word changes on the load edges of a short
    run of the start word alone, as in the divider bench; and its CPU seconds."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (work / TABLE).unlink(missing_ok=True)
    path, _ = deck(work, header, netlist, frequency, volts, [divider_stimulus.START_WORD],
                   stop=divider_stimulus.held_stop(frequency))
    user, _ = ngspice(work, path, MINUTES, shared=True)
    try:
        time, load = divider_measure.read_columns(work / TABLE, ["time", divider_measure.LOAD])
        first_edge = divider_stimulus.anchored_first_edge(divider_measure.rising_edges(time, load, vdd / 2), frequency)
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    return first_edge, user


def run_part(work, header, netlist, vdd, frequency, volts, first_edge, moduli):
    """Delays and word latency over one part of the moduli, in its own folder, so that its settings reach
    no other run."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(INIT) + "\n")
    path, _ = deck(work, header, netlist, frequency, volts, moduli, first_edge)
    user, _ = ngspice(work, path, MINUTES, shared=True)
    delays, lag = analyse(work / TABLE, vdd, moduli=moduli)
    return delays, lag, user


def merged(parts):
    """Delays of every part in one table, and the word latency, which every part must agree on."""
    lags = sorted({lag for _, lag, _ in parts})
    if len(lags) != 1:
        raise CharacterisationError(f"the parts of the run give different word latencies: {lags}")
    delays = {}
    for found, _, _ in parts:
        delays.update(found)
    return {m: delays[m] for m in sorted(delays)}, lags[0], sum(cpu for _, _, cpu in parts)


def characterise(work, header, netlist, vdd, frequency=FREQUENCY, least=1):
    """Delay (s) after the tank edge that ends the count, by modulus, the word latency in periods,
    and the tank's amplitude a side, the oscillator's least swing at the corner as in the divider bench."""
    from benches import drive, parallel

    work = Path(work) / "divider_char"
    try:
        tank = drive.measure(work, header, netlist, vdd)
    except drive.DriveError as error:
        raise CharacterisationError(str(error)) from None
    volts = tank["drive_v"]
    first_edge, held_cpu = held_run(work / "held", header, netlist, vdd, frequency, volts)
    found = parallel.run({index: partial(run_part, work / f"part{index}", header, netlist, vdd, frequency, volts, first_edge, moduli)
                          for index, moduli in enumerate(PARTS)}, min(least, len(PARTS)))
    delays, lag, cpu = merged([found[index] for index in range(len(PARTS))])
    return {"delay": delays, "latency": lag, "lead": mean_lead(work, vdd), "drive_v": volts, "first_edge": first_edge,
            "cpu_seconds": cpu + held_cpu + tank["drive_cpu_seconds"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="input frequency in Hz")
    arguments = parser.parse_args()
    try:
        work = os.environ.get("SIGNOFF_DIR", ".")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = characterise(work, header, netlist, vdd, arguments.frequency)
    except KeyError as error:
        print(f"divider_char: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (CharacterisationError, OSError) as error:
        print(f"divider_char: {error}", file=sys.stderr)
        return 1
    for modulus, delay in result["delay"].items():
        print(f"char_delay_{modulus}_ps = {delay * 1e12:.2f}")
    print(f"char_drive_v = {result['drive_v']:.4f}")
    print(f"char_first_edge_ns = {result['first_edge'] * 1e9:.3f}")
    print(f"char_latency_periods = {result['latency']}")
    print(f"char_lead_ps = {result['lead'] * 1e12:.2f}")
    print(f"char_cpu_seconds = {result['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
