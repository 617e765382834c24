"""The model bench: characterisation at the corner, cold start around the fitted model, and the fitted loop."""

import math
import re
import resource
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import characterise, loop_response  # noqa: E402

INTEGER_PART = 16
CHANNELS = {"16p0": 0, "16p4": 6710886, "16p8": 13421773}
BUDGET_CHANNEL = "16p4"
BUDGET_CORNERS = ("tt",)
COLD_START_TOP = "cold_start_tb"
COLD_START_MINUTES = 10
REPORTED = ("cold_start_us", "band", "gain_code", "gain_saturated", "locked")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def cpu_seconds():
    return time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def divide_ratio(fraction):
    return INTEGER_PART + fraction / 2**24


def cold_start_sources():
    """The logic, the model and the cold-start top; the co-simulation wrapper of the modulator stays out."""
    logic = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "mash_cosim.sv")
    model = sorted((ROOT / "model").glob("loop_model*.sv"))
    top = ROOT / "tb" / f"{COLD_START_TOP}.sv"
    missing = [str(path) for path in (top, ROOT / "model/loop_model.sv") if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return [*logic, *model, top]


def compile_cold_start(work):
    output = Path(work) / "cold_start.vvp"
    command = ["iverilog", "-g2012", "-s", COLD_START_TOP, "-o", str(output), *map(str, cold_start_sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not output.is_file():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:600]}")
    return output


def parse_figures(text, names):
    """The `name = number` lines of a printout; every name asked for must be there exactly once."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(found[match.group(1)]):
                raise BenchError(f"{match.group(1)} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the printout")
    return found


def cold_start(work, program, params_path, label, fraction):
    """One cold start on a channel, from reset to locked, through the logic around the model."""
    log = Path(work) / f"cold_start_{label}.log"
    command = ["vvp", "-N", str(program), f"+params={params_path}", f"+integer={INTEGER_PART}", f"+fraction={fraction}"]
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=COLD_START_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"cold start on N = {divide_ratio(fraction):.4f} ran past {COLD_START_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        tail = " | ".join(line for line in text.strip().split("\n")[-3:])
        raise BenchError(f"cold start on N = {divide_ratio(fraction):.4f} failed (exit {done.returncode}): {tail[:400]}")
    found = parse_figures(text, REPORTED)
    if found["locked"] != 1:
        raise BenchError(f"cold start on N = {divide_ratio(fraction):.4f} ended without lock")
    return {name: (value if name == "cold_start_us" else int(value)) for name, value in found.items()}


def lock_point(taps_v, hertz, target_hz):
    """Tuning voltage at which a band reaches the target on its measured curve, and the local gain there (Hz/V)."""
    a1, a2 = characterise.tuning_curve(taps_v, hertz)
    middle_hz = hertz[1]
    roots = np.roots([a2, a1, 1 - target_hz / middle_hz]) if a2 else np.array([(target_hz / middle_hz - 1) / a1])
    roots = [root.real for root in roots if abs(root.imag) < 1e-12]
    if not roots:
        raise BenchError(f"the band's curve never reaches {target_hz / 1e9:.4f} GHz")
    dv = min(roots, key=abs)
    return taps_v[1] + dv, middle_hz * (a1 + 2 * a2 * dv)


def channel_loops(work, header, netlist, vdd, params, tap_hz, starts):
    """Crossover and margin on each channel, with the gain code that the logic chose and the local gain of the
    band it chose, from that band's own curve through the three taps."""
    from benches import vco_char

    taps_v = (params["tap_low_v"], params["tap_mid_v"], params["tap_high_v"])
    curves = dict(tap_hz)
    missing = sorted({start["band"] for start in starts.values()} - set(curves))
    if missing:
        hertz = vco_char.frequencies(Path(work) / "chosen", header, netlist, vdd, [(band, volts) for band in missing for volts in taps_v])
        curves.update({band: hertz[3 * index:3 * index + 3] for index, band in enumerate(missing)})
    loop_filter = loop_response.Filter.from_params(params)
    figures = {}
    for label, start in starts.items():
        divide = divide_ratio(CHANNELS[label])
        lock_v, gain = lock_point(taps_v, curves[start["band"]], divide * params["ref_hz"])
        pump_a = (params["pump_least_units"] + start["gain_code"]) * params["pump_unit_a"]
        loop = loop_response.loop_figures(pump_a, gain, divide, loop_filter, params["ref_hz"])
        figures[label] = {"lock_v": lock_v, "kvco_mhz_per_v": gain / 1e6, "pump_ua": pump_a * 1e6, **loop}
    table = [params[f"vco_band_hz_{band}"] for band in range(characterise.BANDS)]
    return figures, characterise.table_error_mhz(table, curves)


def starts_and_loops(work, header, netlist, vdd, params, params_path, tap_hz):
    """Cold start on each channel through the logic around the model, then the fitted loop after the gain
    code that the logic chose there."""
    figures = {}
    before = cpu_seconds()
    program = compile_cold_start(work)
    starts = {label: cold_start(work, program, params_path, label, fraction) for label, fraction in CHANNELS.items()}
    figures["cold_start_us"] = max(start["cold_start_us"] for start in starts.values())
    for label, start in starts.items():
        figures.update({f"{name}_{label}": start[name] for name in ("cold_start_us", "band", "gain_code", "gain_saturated")})
    figures["cold_start_cpu_s"] = cpu_seconds() - before

    before = cpu_seconds()
    loops, figures["band_table_error_mhz"] = channel_loops(work / "loops", header, netlist, vdd, params, tap_hz, starts)
    figures["bandwidth_mhz"] = loop_response.worst_bandwidth([loop["bandwidth_mhz"] for loop in loops.values()])
    figures["phase_margin_deg"] = loop_response.worst_margin([loop["phase_margin_deg"] for loop in loops.values()])
    for label, loop in loops.items():
        figures.update({
            f"bandwidth_{label}_mhz": loop["bandwidth_mhz"],
            f"phase_margin_{label}_deg": loop["phase_margin_deg"],
            f"kvco_{label}_mhz_per_v": loop["kvco_mhz_per_v"],
            f"lock_{label}_v": loop["lock_v"],
            f"pump_{label}_ua": loop["pump_ua"],
        })
    figures["loops_cpu_s"] = cpu_seconds() - before
    return figures, starts[BUDGET_CHANNEL]["gain_code"]


def timed(function, *args):
    before = cpu_seconds()
    return function(*args), cpu_seconds() - before


def run(work, header, netlist, vdd, corner):
    """Every figure of the model bench at one corner; raises on any failed run."""
    from benches import parallel
    from model import budget

    began = cpu_seconds()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = (str(Path(path).resolve()) for path in (header, netlist))
    figures = {}

    # characterisation and the parameter file; the budget's oscillator noise needs only the bank, so it
    # follows the oscillator in that process while the pump and the divider run
    # the trim search only serves the noise budget's charge curve
    budgeted = corner in BUDGET_CORNERS
    follow = partial(timed, budget.oscillator_noise, work / "budget", header, netlist, vdd) if budgeted else None
    params, found, charge_curve, tap_hz, followed = characterise.characterise(work / "characterise", header, netlist, vdd,
                                                                              corner, search=budgeted, after_oscillator=follow)
    params_path = work / f"params_{corner}.txt"
    characterise.write_params(params_path, params, f"generated by model/characterise.py at corner {corner}")
    figures.update(found)

    # cold starts and the fitted loops, beside the pfd's input noise, which needs no gain code
    tasks = {"loops": partial(starts_and_loops, work, header, netlist, vdd, params, params_path, tap_hz)}
    if budgeted:
        tasks["pfd"] = partial(timed, budget.input_jitter, work / "budget" / "pfd", header, netlist, vdd)
    done = parallel.run(tasks)
    loops, gain_code = done["loops"]
    figures.update(loops)

    # noise budget, an estimate, at the typical corner alone
    if budgeted:
        (vco, vco_cpu), (pfd, pfd_cpu) = followed, done["pfd"]
        before = cpu_seconds()
        estimate = budget.run(work / "budget", header, netlist, vdd, params, gain_code, charge_curve, {"vco": vco, "pfd": pfd})
        figures.update(estimate)
        figures["budget_cpu_s"] = vco_cpu + pfd_cpu + cpu_seconds() - before

    figures["cpu_s"] = cpu_seconds() - began
    return figures
