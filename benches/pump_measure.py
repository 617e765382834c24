"""Measurements on the pump benches' ngspice tables."""

import numpy as np

from benches import waves


def read_table(path, names):
    return waves.read_columns(path, names)


def current_at(volts, amps, target):
    """Current at one output voltage, interpolated along a rising sweep."""
    volts = np.asarray(volts, dtype=float)
    if np.any(np.diff(volts) <= 0):
        raise ValueError("output voltage does not rise along the sweep")
    if not volts[0] <= target <= volts[-1]:
        raise ValueError(f"{target:.3f} V lies outside the sweep")
    return float(np.interp(target, volts, amps))


def flatness(volts, amps, low, high, centre):
    """Largest relative departure from the current at centre, over low to high."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    reference = current_at(volts, amps, centre)
    if reference == 0:
        raise ValueError("no current at the centre of the window")
    ends = [current_at(volts, amps, low), current_at(volts, amps, high)]
    inside = (volts > low) & (volts < high)
    values = np.concatenate([ends, amps[inside]])
    return float(np.max(np.abs(values - reference)) / abs(reference))


def compliance(volts, amps, centre, tolerance):
    """Lowest and highest output voltage of the span around centre where the current stays within tolerance."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    reference = current_at(volts, amps, centre)
    good = np.abs(amps / reference - 1) <= tolerance
    middle = int(np.argmin(np.abs(volts - centre)))
    if not good[middle]:
        raise ValueError("the current at the centre is out of tolerance")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < len(volts) - 1 and good[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def source_of(volts, amps):
    """Open-circuit voltage and resistance of a source from a load sweep, at its zero-current point."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    sign = np.sign(amps)
    changes = np.nonzero(sign[1:] != sign[:-1])[0]
    if changes.size != 1:
        raise ValueError("the load current does not change sign exactly once")
    k = int(changes[0])
    slope = (volts[k + 1] - volts[k]) / (amps[k + 1] - amps[k])
    return float(volts[k] - amps[k] * slope), float(-slope)


def match(up, down):
    """Up minus down as a share of their mean."""
    mean = (up + down) / 2
    if mean == 0:
        raise ValueError("both currents are zero")
    return (up - down) / mean


def crossings(times, values, threshold, rising):
    """Interpolated times at which values cross threshold in one direction."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[k + 1]) != rising:
            continue
        fraction = (threshold - values[k]) / (values[k + 1] - values[k])
        found.append(times[k] + fraction * (times[k + 1] - times[k]))
    return np.array(found)


def pulse_widths(times, values, threshold, start=0.0):
    """Width of every complete high pulse that begins after start."""
    rises = crossings(times, values, threshold, True)
    falls = crossings(times, values, threshold, False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


def charge_per_cycle(times, amps, start, period, count):
    """Charge in each of count cycles of length period from start."""
    times = np.asarray(times, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if times[0] > start or times[-1] < start + count * period:
        raise ValueError("the run does not cover the cycles asked for")
    charges = []
    for index in range(count):
        low = start + index * period
        grid = np.linspace(low, low + period, 4001)
        charges.append(np.trapezoid(np.interp(grid, times, amps), grid))
    return np.array(charges)
