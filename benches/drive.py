"""Least tank swing of the oscillator at one corner, which sets the drive of the divider and cml benches."""

import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import divider_char, vco_char, vco_measure  # noqa: E402

BOTTOM_HZ = 1.58e9
TOP_HZ = 1.70e9
ENDS = (0, 63)
ROUNDS = 4
CELLS = ("bias", "vco", "coil", "lo_buffer", "cml_div23", "div_retime")
FOLDER = "drive"

class DriveError(Exception):
    pass


def netlist_with_oscillator(work, netlist):
    """A netlist that adds the schematic of every oscillator cell that the corner's netlist lacks."""
    defined = divider_char.subckt_names(netlist)
    lines = [f".include {Path(netlist).resolve()}"]
    lines += [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS if cell not in defined]
    path = Path(work) / "oscillator_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def window_points(first, last, low_volts, high_volts):
    """The window's corners, the lowest and highest reaching bands at both taps, and the bands just
    outside them at the tap that decides whether they reach."""
    points = [(first, low_volts), (first, high_volts), (last, low_volts), (last, high_volts)]
    if first > ENDS[0]:
        points.append((first - 1, high_volts))
    if last < ENDS[1]:
        points.append((last + 1, low_volts))
    return points


def crossing(hertz, target):
    """Band code at which the bank crosses target, from the two bands run nearest to it on either
    side, or the two nearest to it where all lie on one side. hertz maps bands to frequencies."""
    below = [band for band in hertz if hertz[band] < target]
    above = [band for band in hertz if hertz[band] >= target]
    if below and above:
        pair = [max(below), min(above)]
    else:
        pair = sorted(hertz, key=lambda band: abs(hertz[band] - target))[:2]
    try:
        return vco_measure.crossing_band(pair, [hertz[band] for band in pair], target)
    except vco_measure.MeasureError as error:
        raise DriveError(f"bands {pair[0]} and {pair[1]}: {error}") from None


def search(run, low_volts, high_volts, bottom=BOTTOM_HZ, top=TOP_HZ, rounds=ROUNDS):
    """The record of least swing over the bands that reach bottom to top, and every record run.

    run(points) gives a record (band, vtune, hz, swing_v) for each (band, volts) point. The swing
    changes monotonically with the band code and with vtune, so the least lies at one of the four
    corners of the window: the lowest and the highest reaching band, each at both taps.
    """
    found = {}

    def take(points):
        wanted = [point for point in dict.fromkeys(points) if point not in found]
        if not wanted:
            return
        records = run(wanted)
        if len(records) != len(wanted):
            raise DriveError(f"{len(records)} oscillator records for {len(wanted)} points")
        for point, record in zip(wanted, records):
            if (record["band"], record["vtune"]) != point:
                raise DriveError(f"a record of band {record['band']} at {record['vtune']:.3f} V "
                                 f"stands for band {point[0]} at {point[1]:.3f} V")
            found[point] = record

    def at(volts):
        return {band: record["hz"] for (band, tap), record in found.items() if tap == volts}

    take([(band, volts) for band in ENDS for volts in (low_volts, high_volts)])
    high, low = at(high_volts), at(low_volts)
    if not high[ENDS[0]] < high[ENDS[1]] or not low[ENDS[0]] < low[ENDS[1]]:
        raise DriveError("bank ends: the frequency does not rise with the band code")
    if high[ENDS[1]] < bottom or low[ENDS[0]] > top:
        raise DriveError(f"no band reaches {bottom / 1e9:.2f} to {top / 1e9:.2f} GHz")

    for _ in range(rounds):
        high, low = at(high_volts), at(low_volts)
        first = min(max(math.ceil(crossing(high, bottom)), ENDS[0]), ENDS[1])
        last = min(max(math.floor(crossing(low, top)), ENDS[0]), ENDS[1])
        if first > last:
            raise DriveError(f"no band reaches {bottom / 1e9:.2f} to {top / 1e9:.2f} GHz")
        take(window_points(first, last, low_volts, high_volts))
        high, low = at(high_volts), at(low_volts)
        if (high[first] >= bottom and (first == ENDS[0] or high[first - 1] < bottom)
                and low[last] <= top and (last == ENDS[1] or low[last + 1] > top)):
            reaching = [record for (band, _), record in found.items() if first <= band <= last]
            return min(reaching, key=lambda record: record["swing_v"]), list(found.values())
    raise DriveError(f"the bands reaching {bottom / 1e9:.2f} to {top / 1e9:.2f} GHz were not bracketed "
                     f"in {rounds} rounds")


def measure(work, header, netlist, vdd):
    """Least swing a side (V) of the oscillator over the bands that reach the range, with the band,
    vtune and frequency where it lies, the number of points run and their CPU seconds."""
    work = Path(work) / FOLDER
    work.mkdir(parents=True, exist_ok=True)
    cells = netlist_with_oscillator(work, netlist)
    low_volts, _, high_volts = vco_char.taps(vdd)
    rounds = []

    def run(points):
        rounds.append(points)
        return vco_char.frequencies(work / f"round{len(rounds)}", header, cells, vdd, points, details=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        least, records = search(run, low_volts, high_volts)
    except vco_char.CharacterisationError as error:
        raise DriveError(f"oscillator: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "drive_v": least["swing_v"] / 2,
        "drive_band": least["band"],
        "drive_vtune_v": least["vtune"],
        "drive_ghz": least["hz"] / 1e9,
        "drive_points": len(records),
        "drive_cpu_seconds": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
    }
