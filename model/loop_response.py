"""Open-loop gain of the fitted loop, its unity-gain crossover and its phase margin."""

import math

import numpy as np

DESIGN_CROSSOVER_HZ = 0.95e6


class LoopError(ValueError):
    pass


def _positive(name, value, zero_allowed=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise LoopError(f"{name} must be a finite {'non-negative' if zero_allowed else 'positive'} number, not {value!r}")
    return float(value)


class Filter:
    """C1 shunt, R2 in series with C2, then R3 and C3 to the oscillator's tuning input."""

    def __init__(self, c1, r2, c2, r3, c3):
        self.c1 = _positive("c1", c1, zero_allowed=True)
        self.r2 = _positive("r2", r2, zero_allowed=True)
        self.c2 = _positive("c2", c2)
        self.r3 = _positive("r3", r3, zero_allowed=True)
        self.c3 = _positive("c3", c3, zero_allowed=True)

    @classmethod
    def from_params(cls, params):
        return cls(*(params[f"filter_{name}"] for name in ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")))

    def input_impedance(self, s):
        admittance = s * self.c1 + s * self.c2 / (1 + s * self.r2 * self.c2) + s * self.c3 / (1 + s * self.r3 * self.c3)
        return 1 / admittance

    def transimpedance(self, s):
        """Tuning voltage over pump current."""
        return self.input_impedance(s) / (1 + s * self.r3 * self.c3)


def open_loop(frequency_hz, pump_a, gain_hz_per_v, divide, loop_filter, ref_hz=100e6, sampling_delay=True):
    """Icp Z(s) Kvco / (N s), with half a reference period of sampling delay.

    The detector gives Icp / 2 pi per radian and the oscillator 2 pi Kvco / s radians per volt, so 2 pi cancels
    with Kvco in Hz/V.
    """
    pump_a = _positive("pump current", pump_a)
    gain_hz_per_v = _positive("oscillator gain", gain_hz_per_v)
    divide = _positive("division ratio", divide)
    ref_hz = _positive("reference frequency", ref_hz)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = pump_a * loop_filter.transimpedance(s) * gain_hz_per_v / (divide * s)
    if sampling_delay:
        gain = gain * np.exp(-s / (2 * ref_hz))
    return gain


def crossover_and_margin(gain_function, low_hz=1e3, high_hz=1e9, points=4001):
    """Unity-gain crossover (Hz) and phase margin (degrees) of an open-loop gain given as a function of frequency.

    The loop must cross unity exactly once in the span, falling, and start with the two integrators' phase
    of -180 degrees, so that the phase can be unwrapped from the low end.
    """
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    gain = np.asarray(gain_function(frequency), dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise LoopError("the open-loop gain is not finite over the span")
    magnitude = np.log(np.abs(gain))
    above = magnitude > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1 or not above[crossings[0]]:
        raise LoopError(f"the open-loop gain crosses unity {len(crossings)} times between {low_hz:.3g} and {high_hz:.3g} Hz, "
                        "not once falling")
    index = crossings[0]

    # bisection on log frequency
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(gain_function(np.array([math.exp(middle)]))[0]) > 1:
            low = middle
        else:
            high = middle
    crossover = math.exp(0.5 * (low + high))

    phase = np.unwrap(np.angle(gain))
    if abs(phase[0] + math.pi) > math.radians(60):
        raise LoopError(f"the open-loop phase starts at {math.degrees(phase[0]):.1f} degrees, not near -180 as a type-2 loop does")
    angle = np.angle(gain_function(np.array([crossover]))[0])
    at_crossover = angle + 2 * math.pi * round((phase[index] - angle) / (2 * math.pi))
    return crossover, 180.0 + math.degrees(at_crossover)


def loop_figures(pump_a, gain_hz_per_v, divide, loop_filter, ref_hz=100e6):
    crossover, margin = crossover_and_margin(lambda f: open_loop(f, pump_a, gain_hz_per_v, divide, loop_filter, ref_hz))
    return {"bandwidth_mhz": crossover / 1e6, "phase_margin_deg": margin}


def worst_bandwidth(values_mhz):
    """The crossover farthest, by ratio, from the design's crossover."""
    values = [_positive("bandwidth", value) for value in values_mhz]
    if not values:
        raise LoopError("no bandwidth to judge")
    return max(values, key=lambda value: abs(math.log(value * 1e6 / DESIGN_CROSSOVER_HZ)))


def worst_margin(values_deg):
    values = [float(value) for value in values_deg]
    if not values or not all(math.isfinite(value) for value in values):
        raise LoopError(f"phase margins must be finite numbers, not {values_deg!r}")
    return min(values)
