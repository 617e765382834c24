"""Frequency, swing and settling measurements on sampled oscillator waveforms."""
import numpy as np


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("time and signal must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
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
        raise ValueError(f"only {len(edges)} rising crossings, {cycles + 1} needed")
    return cycles / (edges[-1] - edges[-1 - cycles])


def cycle_peaks(t, v):
    """Peak of |v| in each period between rising crossings, with the period's end time."""
    t, v = _check(t, v)
    edges = rising_crossings(t, v)
    if len(edges) < 2:
        raise ValueError("fewer than two rising crossings")
    index = np.searchsorted(t, edges)
    peaks = np.array([np.max(np.abs(v[a:b])) for a, b in zip(index[:-1], index[1:])])
    return edges[1:], peaks


def settling_time(t, v, tolerance=0.05, cycles=20):
    """First time after which every cycle peak stays within tolerance of the final peak."""
    ends, peaks = cycle_peaks(t, v)
    if len(peaks) < cycles:
        raise ValueError(f"only {len(peaks)} cycles, {cycles} needed for the final amplitude")
    final = np.mean(peaks[-cycles:])
    outside = np.where(np.abs(peaks - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] >= len(peaks) - cycles:
        raise ValueError("amplitude has not settled within the run")
    return float(ends[outside[-1]])
