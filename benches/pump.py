import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import corner, pump_char, pump_measure, vco_char, vco_measure, waves  # noqa: E402
from model import budget  # noqa: E402

CHANNELS_HZ = (1.60e9, 1.68e9)
ENDS = (0, 63)

# the gain trim's own target, so the spur run sees the pump current that the logic sets for this gain
NOMINAL_GAIN_HZ_PER_V = 35e6
NOMINAL_PUMP_A = 150e-6
NOMINAL_N = 16.4
GAIN_UNIT_A = 3e-6 * 0.80  # the gain trim's unit: 3 uA times the pump's charge share at tt

# the modulated run is redone from the last two until the mean charge a cycle is this small
LOCK_CHARGE_C = 0.2e-15
LOCK_RUNS = 5


def oscillator_gains(work, header, netlist, vdd):
    """Gain over the tuning window of the band nearest each end channel, with the band and its middle frequency."""
    low, middle, high = vco_char.taps(vdd)
    ends = vco_char.frequencies(work / "bank", header, netlist, vdd, [(band, middle) for band in ENDS])
    bands = [int(round(vco_measure.crossing_band(ENDS, ends, hertz))) for hertz in CHANNELS_HZ]
    points = [(band, volts) for band in bands for volts in (low, middle, high)]
    found = vco_char.frequencies(work / "channels", header, netlist, vdd, points)
    gains = []
    for index, (band, hertz) in enumerate(zip(bands, CHANNELS_HZ)):
        at_low, at_middle, at_high = found[3 * index:3 * index + 3]
        gains.append({"band": band, "channel_hz": hertz, "middle_hz": at_middle, "gain": (at_high - at_low) / (high - low)})
    return gains


def trimmed_gain_code(gain, channel_hz):
    units = NOMINAL_GAIN_HZ_PER_V * NOMINAL_PUMP_A / NOMINAL_N * (channel_hz / pump_char.REFERENCE_HZ) / (gain * GAIN_UNIT_A)
    return int(min(max(round(units) - pump_char.LEAST_UNITS, 0), 63))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def nominal_figures(bench, work, header, netlist, vdd, trim_code, zero_offset):
    figures = {}
    offsets, charges, columns = bench.curve(pump_char.NOMINAL_GAIN_CODE, trim_code)
    shape = pump_measure.curve_figures(offsets, charges)
    aligned = int(np.argmin(np.abs(offsets - shape["zero_s"])))
    late = int(np.argmin(np.abs(offsets - 1e-9)))
    print(f"charge per cycle against divider lag, gain code {pump_char.NOMINAL_GAIN_CODE}, trim code {trim_code}")
    print(f"{'lag_ps':>9} {'charge_fc':>10}")
    for offset, charge in zip(offsets, charges):
        print(f"{offset * 1e12:9.1f} {charge * 1e15:10.3f}")
    figures.update({
        "curve_zero_ps": shape["zero_s"] * 1e12,
        "dead_zone_ps": shape["dead_zone_s"] * 1e12,
        "slope_zero_ua": shape["slope_zero_a"] * 1e6,
        "slope_late_ua": shape["slope_late_a"] * 1e6,
        "slope_early_ua": shape["slope_early_a"] * 1e6,
        "curve_nonlinearity_pct": 100 * shape["nonlinearity"],
        "charge_late_1ns_fc": charges[late] * 1e15,
        "reset_pulse_ps": bench.reset_pulse(columns, 2 * aligned + 1) * 1e12,
        "pump_effective_ua": (shape["slope_late_a"] + shape["slope_early_a"]) / 2 * 1e6,
    })

    lock_volts = pump_char.LOCK_SHARE * vdd
    with pump_char.Session(work, "pump_dc", pump_char.dc_circuit(header, netlist, vdd, lock_volts)) as session:
        up, down = pump_char.dc_currents(session, vdd, pump_char.NOMINAL_GAIN_CODE, trim_code)
    figures.update({
        "dc_up_ua": up * 1e6,
        "dc_down_ua": down * 1e6,
        "charge_share_pct": 100 * figures["pump_effective_ua"] / ((up + down) / 2 * 1e6),
    })

    gains = oscillator_gains(work / "oscillator", header, netlist, vdd)
    for index, found in enumerate(gains):
        figures[f"kvco_band_{index}"] = found["band"]
        figures[f"kvco_{index}_mhz_per_v"] = found["gain"] / 1e6
        figures[f"kvco_{index}_middle_ghz"] = found["middle_hz"] / 1e9
    worst = max(gains, key=lambda found: found["gain"])
    gain_code = trimmed_gain_code(worst["gain"], worst["channel_hz"])

    # the ripple's harmonics k f_ref each give narrowband FM sidebands of Kvco A_k / (2 k f_ref), summed here in power
    amplitudes, spur_charges, _ = bench.ripple(gain_code, trim_code, zero_offset)
    figures.update({
        "spur_integer_dbc": pump_measure.spur_dbc(amplitudes, worst["gain"], pump_char.REFERENCE_HZ),
        "spur_integer_first_dbc": pump_measure.spur_dbc(amplitudes[:1], worst["gain"], pump_char.REFERENCE_HZ),
        "ripple_integer_first_uv": amplitudes[0] * 1e6,
        "ripple_integer_second_uv": amplitudes[1] * 1e6,
        "spur_integer_net_charge_fc": float(np.mean(spur_charges)) * 1e15,
        "spur_gain_mhz_per_v": worst["gain"] / 1e6,
        "spur_gain_code": gain_code,
    })
    figures.update(modulated_figures(bench, work, worst["gain"], gain_code, trim_code, offsets, charges))
    return figures


def modulated_figures(bench, work, gain, gain_code, trim_code, offsets, charges):
    """Reference spur with the divider edge at the modulator's own lags on N = 16.4, about the loop's lock point."""
    words, _ = budget.modulator_words(work / "mash")
    ratio = budget.INTEGER_PART + budget.FRACTION / 2**24
    lags = pump_measure.divider_lags(words, ratio, pump_char.REFERENCE_HZ)
    warm, cycles = pump_char.MODULATED_WARM, pump_char.MODULATED_CYCLES

    # a short span is taken where the lags wander as much as over the whole sequence, since the line at the
    # reference grows with their mean square and the first thousands of words from reset wander less
    start, span_rms, typical_rms = pump_measure.typical_span(lags, cycles, first=warm)
    span = lags[start - warm:start + cycles]
    centred = span - np.mean(span[warm:])

    # the curve's lags are read at the PFD, so the buffers' skew is taken off the source's lags, and the curve was
    # taken at the nominal gain code, so its slope is scaled to the spur's
    skew = float(np.mean(offsets - np.array(sorted(pump_char.CURVE_OFFSETS))))
    shift, slope = pump_measure.lock_offset(offsets, charges, centred[warm:])
    shift -= skew
    predicted = shift
    slope *= (pump_char.LEAST_UNITS + gain_code) / (pump_char.LEAST_UNITS + pump_char.NOMINAL_GAIN_CODE)
    tried = []
    while True:
        amplitude, run_charges, measured = bench.modulated_ripple(gain_code, trim_code, centred + shift)
        net = float(np.mean(run_charges))
        tried.append((shift, net))
        if abs(net) <= LOCK_CHARGE_C:
            break
        if len(tried) == LOCK_RUNS:
            found = ", ".join(f"{charge * 1e15:.3f} fC at {offset * 1e12:.1f} ps" for offset, charge in tried)
            raise pump_char.SimulationError(f"the modulated run nets {net * 1e15:.3f} fC a cycle after {LOCK_RUNS} runs ({found})")
        shift = pump_measure.next_lock_offset(tried, slope)

    return {
        "spur_dbc": pump_measure.spur_dbc([amplitude], gain, pump_char.REFERENCE_HZ),
        "ripple_reference_uv": amplitude * 1e6,
        "spur_net_charge_fc": net * 1e15,
        "spur_charge_rms_fc": float(np.std(run_charges)) * 1e15,
        "spur_lock_offset_ps": shift * 1e12,
        "spur_predicted_offset_ps": predicted * 1e12,
        "buffer_skew_ps": skew * 1e12,
        "spur_mean_lag_ps": float(np.mean(measured)) * 1e12,
        "spur_wander_ps": float(np.std(measured)) * 1e12,
        "spur_words_wander_ps": span_rms * 1e12,
        "spur_typical_wander_ps": typical_rms * 1e12,
        "spur_span_start": start,
        "spur_cycles": len(run_charges),
        "spur_runs": len(tried),
    }


def main():
    try:
        work, header, netlist, vdd = corner.environment("build/pump")
    except corner.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # signoff sets a seed only for a mismatch sample, which runs the trim search alone
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    lock_volts = pump_char.LOCK_SHARE * vdd
    try:
        with pump_char.Session(work, "pump_tran", pump_char.tran_circuit(header, netlist, vdd, lock_volts, pump_char.ERROR_OFFSETS)) as session:
            bench = pump_char.TranBench(session, vdd)
            search = bench.trim_search()
            figures = {
                "phase_error_ps": search["error_s"] * 1e12,
                "untrimmed_ps": search["untrimmed_s"] * 1e12,
                "trim_code": search["code"],
                "trim_shift_ps": (search["untrimmed_s"] - search["error_s"]) * 1e12,
                "codes_tried": len(search["estimates"]),
                "slope_ua": search["slope_a"] * 1e6,
                "lock_v": lock_volts,
            }
            if not sample:
                figures.update(nominal_figures(bench, work, header, netlist, vdd, search["code"], search["error_s"]))
    except (pump_char.SimulationError, budget.BudgetError, vco_char.CharacterisationError, vco_measure.MeasureError,
            waves.TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
