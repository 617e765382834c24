"""Frequency, swing and settling measurements on sampled oscillator waveforms."""
import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("time and signal must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    return t, v


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, linearly interpolated."""
    t, v = _check(t, v)
    x = v - level
    k = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def frequency(t, v, cycles=20):
    """Mean frequency over the last `cycles` periods of a differential signal."""
    edges = rising_crossings(t, v)
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} rising crossings, {cycles + 1} needed")
    return cycles / (edges[-1] - edges[-1 - cycles])


def cycle_peaks(t, v):
    """Peak of |v| in each period between rising crossings, with the period's end time."""
    t, v = _check(t, v)
    edges = rising_crossings(t, v)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings")
    index = np.searchsorted(t, edges)
    peaks = np.array([np.max(np.abs(v[a:b])) for a, b in zip(index[:-1], index[1:])])
    return edges[1:], peaks


def settling_time(t, v, tolerance=0.05, cycles=20):
    """First time after which every cycle peak stays within tolerance of the final peak."""
    ends, peaks = cycle_peaks(t, v)
    if len(peaks) < cycles:
        raise MeasureError(f"only {len(peaks)} cycles, {cycles} needed for the final amplitude")
    final = np.mean(peaks[-cycles:])
    outside = np.where(np.abs(peaks - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] >= len(peaks) - cycles:
        raise MeasureError("amplitude has not settled within the run")
    return float(ends[outside[-1]])


def settled_frequency(t, v, tolerance_hz, least_cycles=16):
    """Mean frequency over every whole cycle of v, once the two halves of the run agree within tolerance_hz."""
    edges = rising_crossings(t, v)
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"only {len(edges)} rising crossings, {least_cycles + 1} needed")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second - first) > tolerance_hz:
        raise MeasureError(f"frequency still moves by {abs(second - first) / 1e6:.3f} MHz between the halves of the run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peak_swing(t, v):
    """Largest magnitude of a differential signal."""
    t, v = _check(t, v)
    return float(np.max(np.abs(v)))


def _largest(pairs):
    values = []
    for a, b in pairs:
        a = np.asarray(a, dtype=float)
        b = np.asarray(b, dtype=float)
        if a.shape != b.shape or a.size == 0 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
            raise MeasureError("node voltages must be finite arrays of one length")
        values.append(np.max(np.abs(a - b)))
    if not values:
        raise MeasureError("no device to judge")
    return float(max(values))


def pair_stress(devices):
    """Largest gate-drain, drain-source and gate-source voltages over (drain, gate, source) waveforms."""
    devices = list(devices)
    return {
        "gd": _largest((gate, drain) for drain, gate, source in devices),
        "ds": _largest((drain, source) for drain, gate, source in devices),
        "gs": _largest((gate, source) for drain, gate, source in devices),
    }


def switch_stress(devices, body=0.0):
    """Largest gate-to-terminal, terminal-to-terminal and terminal-to-body voltages over (one side, gate,
    other side) waveforms of symmetric switches whose body sits at body."""
    devices = list(devices)
    sides = [(side, gate) for one, gate, other in devices for side in (one, other)]
    return {
        "gd": _largest((gate, side) for side, gate in sides),
        "ds": _largest((one, other) for one, gate, other in devices),
        "db": _largest((side, np.full_like(np.asarray(side, dtype=float), body)) for side, gate in sides),
    }


def varactor_stress(vtune, gates):
    """Largest voltage across any varactor, from its gate waveform to the tuning node."""
    return _largest((gate, vtune) for gate in gates)


def crossing_band(codes, hertz, target):
    """Band code at which a linear fit of 1/f^2 against the code reaches target, the tank
    capacitance being linear in the code."""
    codes = np.asarray(codes, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if codes.shape != hertz.shape or len(codes) < 2 or not np.all(hertz > 0):
        raise MeasureError("need two or more bands with positive frequencies")
    slope, offset = np.polyfit(codes, hertz**-2.0, 1)
    if slope >= 0:
        raise MeasureError("the frequency does not rise with the band code")
    return (target**-2.0 - offset) / slope


def reaching_bands(low, high, bottom, top):
    """Bands whose window, from low[band] to high[band] in Hz, meets bottom to top."""
    if set(low) != set(high) or not low:
        raise MeasureError("every band needs both ends of the window")
    return sorted(band for band in low if high[band] >= bottom and low[band] <= top)


def least_overlap(low, high, bands):
    """Least overlap of bands adjacent in frequency, as a share of the step between their low ends,
    with the lower band of that pair."""
    bands = sorted(bands, key=lambda band: low[band])
    if len(bands) < 2:
        raise MeasureError("overlap needs two or more bands")
    shares = []
    for below, above in zip(bands[:-1], bands[1:]):
        step = low[above] - low[below]
        if step <= 0:
            raise MeasureError(f"bands {below} and {above} start at the same frequency")
        shares.append(((high[below] - low[above]) / step, below))
    return min(shares)


def largest(records, key):
    """Largest value of key over the records, with the band and the vtune of the record that holds it."""
    records = list(records)
    if not records:
        raise MeasureError("no records")
    for record in records:
        if not all(name in record for name in (key, "band", "vtune")) or not np.isfinite(record[key]):
            raise MeasureError(f"a record lacks a finite {key}, its band or its vtune")
    top = max(records, key=lambda record: record[key])
    return top[key], top["band"], top["vtune"]


def supply_slope(hertz_by_vdd, least_points=3):
    """Least-squares slope in Hz per volt of frequency against supply, from a dict of supply (V) to
    frequency (Hz) that holds points on both sides of its middle supply."""
    if len(hertz_by_vdd) < least_points:
        raise MeasureError(f"{len(hertz_by_vdd)} supply points, {least_points} needed")
    supplies = np.array(sorted(hertz_by_vdd), dtype=float)
    hertz = np.array([hertz_by_vdd[vdd] for vdd in sorted(hertz_by_vdd)], dtype=float)
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(hertz)) and np.all(hertz > 0)):
        raise MeasureError("supply points need finite supplies and positive frequencies")
    if np.ptp(supplies) <= 0:
        raise MeasureError("the supply points do not span a range")
    slope, _ = np.polyfit(supplies, hertz, 1)
    return float(slope)


def nearest_band(low, high, target):
    """Band whose window centre, the mean of low[band] and high[band] in Hz, lies nearest target."""
    if set(low) != set(high) or not low:
        raise MeasureError("every band needs both ends of the window")
    return min(sorted(low), key=lambda band: abs((low[band] + high[band]) / 2 - target))
