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


def cycle_offsets(times, ref, div, threshold, starts, length):
    """Divider edge minus reference edge, both rising through threshold, in each cycle window."""
    ref_edges = crossings(times, ref, threshold, True)
    div_edges = crossings(times, div, threshold, True)
    offsets = []
    for start in starts:
        found = [edges[(edges >= start) & (edges < start + length)] for edges in (ref_edges, div_edges)]
        if any(edges.size != 1 for edges in found):
            raise ValueError(f"the cycle from {start * 1e9:.2f} ns does not hold one edge of each input")
        offsets.append(found[1][0] - found[0][0])
    return np.array(offsets)


def cycle_charges(times, amps, starts, length):
    """Charge over each window of the given length from each start."""
    times = np.asarray(times, dtype=float)
    amps = np.asarray(amps, dtype=float)
    charges = []
    for start in starts:
        if times[0] > start or times[-1] < start + length:
            raise ValueError("the run does not cover the cycles asked for")
        inside = (times > start) & (times < start + length)
        grid = np.concatenate([[start], times[inside], [start + length]])
        charges.append(np.trapezoid(np.interp(grid, times, amps), grid))
    return np.array(charges)


def zero_charge_offset(offsets, charges):
    """Offset of zero charge and the slope there, interpolated between the two offsets that bracket it,
    or extrapolated from the two nearest to zero charge where none do."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("at least two distinct offsets are needed")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with the divider lag")
    above = np.nonzero(charges > 0)[0]
    k = int(min(max(above[0] if above.size else offsets.size - 1, 1), offsets.size - 1))
    slope = (charges[k] - charges[k - 1]) / (offsets[k] - offsets[k - 1])
    return float(offsets[k - 1] - charges[k - 1] / slope), float(slope)


def best_trim(errors):
    """Trim code with the least static phase error, from a map of code to error."""
    if not errors:
        raise ValueError("no trim code was measured")
    return min(errors, key=lambda code: (abs(errors[code]), abs(code)))


def next_trim(errors, lowest, highest):
    """Next code to measure, or None once the best code has neighbours of the other sign or sits at an end."""
    best = best_trim(errors)
    for neighbour in (best - 1, best + 1):
        if not lowest <= neighbour <= highest:
            continue
        if neighbour in errors:
            continue
        # the error falls as the code rises, so only the neighbour towards zero error can be better
        if (errors[best] > 0) == (neighbour > best):
            return neighbour
    return None


def predicted_trim(errors, lowest, highest):
    """Code at which a straight line through the measured codes puts zero error, within the range."""
    codes = np.array(sorted(errors), dtype=float)
    values = np.array([errors[int(code)] for code in codes])
    if codes.size < 2:
        raise ValueError("at least two codes are needed")
    slope, intercept = np.polyfit(codes, values, 1)
    if slope >= 0:
        raise ValueError("the error does not fall as the trim code rises")
    return int(min(max(round(-intercept / slope), lowest), highest))


def curve_zero(offsets, charges):
    """Offset at which a rising curve reaches zero charge, the middle of a flat span at zero."""
    below = np.nonzero(charges < 0)[0]
    above = np.nonzero(charges > 0)[0]
    if not below.size or not above.size or below[-1] > above[0]:
        raise ValueError("the charge does not rise through zero once")
    last, first = below[-1], above[0]
    leaving = offsets[last] - charges[last] * (offsets[last + 1] - offsets[last]) / (charges[last + 1] - charges[last])
    arriving = offsets[first - 1] - charges[first - 1] * (offsets[first] - offsets[first - 1]) / (charges[first] - charges[first - 1])
    return float((leaving + arriving) / 2)


def curve_figures(offsets, charges, near=1e-9):
    """Slopes of charge against offset: at zero, on each side over near, and the dead zone."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if offsets[0] > -near or offsets[-1] < near or np.any(np.diff(offsets) <= 0):
        raise ValueError("the curve must span the range on both sides with distinct offsets")
    zero = curve_zero(offsets, charges)
    central = np.argsort(np.abs(offsets - zero))[:4]
    at_zero = np.polyfit(offsets[central], charges[central], 1)[0]
    late = (offsets >= zero) & (offsets <= zero + near)
    early = (offsets <= zero) & (offsets >= zero - near)
    slope_late = np.polyfit(offsets[late], charges[late], 1)[0]
    slope_early = np.polyfit(offsets[early], charges[early], 1)[0]
    gain = (slope_late + slope_early) / 2
    local = np.diff(charges) / np.diff(offsets)
    middle = (offsets[:-1] + offsets[1:]) / 2
    flat = np.abs(local) < gain / 2
    width = float(np.sum(np.diff(offsets)[flat & (np.abs(middle - zero) < near)]))
    fitted = np.polyval(np.polyfit(offsets[early | late], charges[early | late], 1), offsets[early | late])
    residual = float(np.max(np.abs(charges[early | late] - fitted)) / (gain * near))
    return {"zero_s": zero, "slope_zero_a": float(at_zero), "slope_late_a": float(slope_late),
            "slope_early_a": float(slope_early), "dead_zone_s": width, "nonlinearity": residual}


def checked_wave(times, values, start, stop, period):
    """Times and values as arrays, refused unless they are finite, in time order, cover start to stop and are
    sampled at least twenty times a period there."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("the times and the values must be two runs of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a time or a value is not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("time runs backwards")
    if times[0] > start or times[-1] < stop:
        raise ValueError("the run does not cover the cycles asked for")
    inside = times[(times >= start) & (times <= stop)]
    steps = np.diff(np.concatenate([[start], inside, [stop]]))
    if np.max(steps) > period / 20:
        raise ValueError(f"the run is sampled too sparsely, {np.max(steps) * 1e12:.0f} ps in a {period * 1e9:.1f} ns period")
    return times, values


def ripple_harmonics(times, volts, start, period, cycles, count):
    """Amplitudes of the first count harmonics of a waveform over whole periods, after removing the straight line
    between the window's ends."""
    if not period > 0 or cycles < 1 or count < 1:
        raise ValueError("the period, the cycles and the harmonics must be positive")
    stop = start + cycles * period
    times, volts = checked_wave(times, volts, start, stop, period)
    grid = np.linspace(start, stop, cycles * 2000, endpoint=False)
    wave = np.interp(grid, times, volts)
    end = np.interp(stop, times, volts)
    wave = wave - (wave[0] + (end - wave[0]) * (grid - start) / (stop - start))
    spectrum = np.fft.rfft(wave) / grid.size
    return np.array([2 * abs(spectrum[k * cycles]) for k in range(1, count + 1)])


def reference_ripple(times, volts, start, period, cycles):
    """Amplitude of the component at 1/period over whole cycles from start.

    The window is rectangular, so every cycle weighs the same, as in the spectral line of a long run. Joining the
    window's ends removes the leakage of the slow wander's offset, and a tone at any other whole number of cycles
    in the window reads zero."""
    return float(ripple_harmonics(times, volts, start, period, cycles, 1)[0])


def divider_lags(words, ratio, reference_hz):
    """Lag of each divider edge behind its reference edge, each period lasting its word in oscillator periods,
    with the oscillator at ratio times the reference and the first edge aligned."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size < 2 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("the words must be a run of at least two integers")
    if not ratio > 0 or not reference_hz > 0:
        raise ValueError("the ratio and the reference must be positive")
    return np.concatenate([[0.0], np.cumsum(words[:-1] - ratio)]) / (ratio * reference_hz)


def typical_span(lags, cycles, first=0):
    """First start, from first on, of a span of cycles lags whose mean square about its own mean reaches the
    average of that figure over every span of the sequence, with the rms of that span and the average's root."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or not np.all(np.isfinite(lags)):
        raise ValueError("the lags must be one run of finite values")
    if cycles < 2 or first < 0 or lags.size < first + cycles:
        raise ValueError(f"{lags.size} lags hold no span of {cycles} from {first}")
    sums = np.concatenate([[0.0], np.cumsum(lags)])
    squares = np.concatenate([[0.0], np.cumsum(lags**2)])
    count = lags.size - cycles + 1
    means = (sums[cycles:] - sums[:count]) / cycles
    spreads = np.maximum((squares[cycles:] - squares[:count]) / cycles - means**2, 0)
    target = float(np.mean(spreads))
    found = np.nonzero(spreads[first:] >= target)[0]
    if not found.size:
        raise ValueError("no span from the first start wanders as much as the average")
    start = first + int(found[0])
    return start, float(np.sqrt(spreads[start])), float(np.sqrt(target))


def checked_curve(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError("a curve needs matching offsets and charges, at least two of each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("the curve holds a value that is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the curve's offsets must be distinct")
    return offsets, charges


def lock_offset(offsets, charges, wander):
    """Shift that, added to every lag of wander, brings the mean charge of the curve over them to zero, with the
    mean slope of the curve there."""
    offsets, charges = checked_curve(offsets, charges)
    wander = np.asarray(wander, dtype=float)
    if wander.ndim != 1 or not wander.size or not np.all(np.isfinite(wander)):
        raise ValueError("the wander must be one run of finite lags")
    low, high = offsets[0] - wander.min(), offsets[-1] - wander.max()
    if low >= high:
        raise ValueError("the wander is wider than the curve")

    def net(shift):
        return float(np.mean(np.interp(wander + shift, offsets, charges)))

    if not net(low) < 0 < net(high):
        raise ValueError("the curve's mean charge over the wander does not rise through zero")
    for _ in range(80):
        middle = (low + high) / 2
        if net(middle) < 0:
            low = middle
        else:
            high = middle
    shift = (low + high) / 2
    slopes = np.diff(charges) / np.diff(offsets)
    lags = np.clip(wander + shift, offsets[0], offsets[-1])
    inside = np.clip(np.searchsorted(offsets, lags, side="right") - 1, 0, slopes.size - 1)
    return shift, float(np.mean(slopes[inside]))


def next_lock_offset(tried, slope):
    """Next shift from the (shift, mean charge) pairs tried so far, by the secant through the last two, or from
    the last with slope where the secant does not rise."""
    if not tried or not slope > 0:
        raise ValueError("a shift tried and a rising slope are needed")
    shift, charge = tried[-1]
    if len(tried) > 1:
        before, charge_before = tried[-2]
        if shift != before and (charge - charge_before) / (shift - before) > 0:
            slope = (charge - charge_before) / (shift - before)
    return shift - charge / slope


def spur_dbc(amplitudes, gain_hz_per_v, reference_hz):
    """Sidebands of narrowband FM, 20 log10(Kvco A_k / (2 k f_ref)), summed in power over the harmonics."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if gain_hz_per_v <= 0 or reference_hz <= 0 or amplitudes.size == 0:
        raise ValueError("the gain, the reference and the ripple must be given")
    harmonics = np.arange(1, amplitudes.size + 1)
    sidebands = gain_hz_per_v * amplitudes / (2 * harmonics * reference_hz)
    return float(10 * np.log10(np.sum(sidebands**2)))
