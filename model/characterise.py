"""Every block of the loop at one corner, and the real-number model's parameter file."""

import math
import re
import resource
import subprocess
import sys
import time
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice_log  # noqa: E402

REFERENCE_HZ = 100e6
BAND_BITS = 6
BANDS = 2**BAND_BITS
TUNING_CHANNEL_HZ = 1.64e9
MODULI = (8, *range(13, 21))
NOMINAL_GAIN_CODE = 26
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CharacterisationError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CharacterisationError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def run_ngspice(work, name, lines, minutes=10):
    """Runs a deck in batch mode and returns its printout and CPU seconds; any error fails."""
    path = Path(work) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{path}: ngspice ran past {minutes} minutes") from None
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    failed = ngspice_log.failures(text)
    if done.returncode or failed:
        raise CharacterisationError(f"{path}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0][:300]}")
    return text, cpu


def read_complex_table(path, count):
    """Frequency and `count` complex vectors from a wrdata file of an .ac analysis (real and imaginary columns)."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + 2 * count or len(data) < 1 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: not a table of {count} complex vectors")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


# oscillator bank and tuning curve

def bank_table(band_zero_hz, bit_hz, band_top_hz):
    """Every band's frequency from band 0, each single bit and the top band.

    1/f^2 follows the tank capacitance, and each bit takes its own share off it. The shares do not quite add,
    because the tank's swing and so the varactors' mean capacitance move with the band, which left the top band
    4.7 MHz below the sum at tt. The table takes a term in the square of the capacitance taken off, the same for
    a single bit as for any band, with its weight fitted to the top band.
    """
    if len(bit_hz) != BAND_BITS or not all(math.isfinite(hz) and hz > band_zero_hz for hz in bit_hz):
        raise CharacterisationError(f"each single bit must raise the frequency above band 0 ({band_zero_hz / 1e9:.4f} GHz)")
    if not math.isfinite(band_top_hz) or band_top_hz <= max(bit_hz):
        raise CharacterisationError(f"the top band ({band_top_hz / 1e9:.4f} GHz) must lie above every single bit")
    base = band_zero_hz**-2
    measured = np.array([base - hz**-2 for hz in bit_hz])
    top = base - band_top_hz**-2
    masks = np.array([[band >> bit & 1 for bit in range(BAND_BITS)] for band in range(BANDS)])

    # each bit's own share, for a weight of the square term, and the weight that meets the top band
    weight = 0.0
    for _ in range(100):
        if 4 * weight * measured.max() >= 1:
            raise CharacterisationError("the top band lies too far from the bits' sum for the square term")
        shares = measured if weight == 0 else (1 - np.sqrt(1 - 4 * weight * measured)) / (2 * weight)
        total = shares.sum()
        updated = (total - top) / total**2
        if abs(updated - weight) * total**2 < 1e-9 * top:
            break
        weight = updated
    else:
        raise CharacterisationError("the square term of the bank did not converge")
    taken = masks @ shares
    return (base - taken + weight * taken**2) ** -0.5


def nearest_band(table, hertz):
    return int(np.argmin(np.abs(np.asarray(table) - hertz)))


def tuning_curve(taps_v, hertz):
    """a1 and a2 of f = f_mid (1 + a1 dv + a2 dv^2) through the three tap points, dv from the middle tap."""
    low, middle, high = taps_v
    if not low < middle < high:
        raise CharacterisationError(f"the taps {taps_v} are not in rising order")
    if not all(math.isfinite(hz) and hz > 0 for hz in hertz):
        raise CharacterisationError(f"the tap frequencies {hertz} are not all positive")
    relative = np.array(hertz) / hertz[1] - 1
    dv = np.array(taps_v) - middle
    a2 = (relative[2] / dv[2] - relative[0] / dv[0]) / (dv[2] - dv[0])
    a1 = relative[2] / dv[2] - a2 * dv[2]
    return float(a1), float(a2)


def oscillator(work, header, netlist, vdd, taps_v):
    from benches import vco_char

    work = Path(work)
    began = time.process_time()
    middle = taps_v[1]

    # band 0, each bit alone and the top band at the middle tap
    points = [(0, middle)] + [(1 << bit, middle) for bit in range(BAND_BITS)] + [(BANDS - 1, middle)]
    measured = vco_char.frequencies(work / "bank", header, netlist, vdd, points, details=True)
    table = bank_table(measured[0]["hz"], [point["hz"] for point in measured[1:-1]], measured[-1]["hz"])

    # the band nearest the middle channel, run directly at the three taps
    tuned = nearest_band(table, TUNING_CHANNEL_HZ)
    direct = vco_char.frequencies(work / "check", header, netlist, vdd, [(tuned, volts) for volts in taps_v], details=True)
    curves = {tuned: [point["hz"] for point in direct]}
    a1, a2 = tuning_curve(taps_v, curves[tuned])
    cpu = sum(point["cpu_s"] for point in measured + direct)
    return {
        "table": table,
        "a1": a1,
        "a2": a2,
        "tuned_band": tuned,
        "curves": curves,
        "band_error_mhz": table_error_mhz(table, curves),
        "cpu_s": cpu + time.process_time() - began,
    }


def table_error_mhz(table, curves):
    """Largest difference between the computed table and the bands run directly at the middle tap."""
    return max(abs(hertz[1] - table[band]) for band, hertz in curves.items()) / 1e6


# passive filter

ROLES = {("in", "vss"): "c1", ("inner", "vss"): "c2", ("out", "vss"): "c3", ("in", "inner"): "r2", ("in", "out"): "r3"}


def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit, continuation lines joined and comments dropped."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacterisationError(f"{netlist}: {error}") from None
    joined = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    body, ports = None, None
    for line in joined:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            body, ports = [], [field.lower() for field in fields[2:] if "=" not in field]
        elif body is not None and fields[0].lower().startswith(".ends"):
            return ports, body
        elif body is not None:
            body.append(line)
    raise CharacterisationError(f"{netlist}: no complete subcircuit {name}")


def filter_devices(netlist):
    """The loop filter's kit devices, each with its role, from the corner's netlist."""
    ports, body = subcircuit_lines(netlist, "loop_filter")
    if len(ports) != 3:
        raise CharacterisationError(f"loop_filter has ports {ports}, not in, out and vss")
    named = dict(zip(ports, ("in", "out", "vss")))
    devices = []
    for line in body:
        fields = line.split()
        model = next((field for field in fields[1:] if "sky130_fd_pr__" in field), None)
        if not fields[0].lower().startswith("x") or model is None:
            raise CharacterisationError(f"loop_filter holds {fields[0]}, which is not a kit resistor or capacitor")
        terminals = 3 if "__res_" in model else 2 if "__cap_mim" in model else 0
        nodes = fields[1:fields.index(model)]
        if not terminals or len(nodes) != terminals or (terminals == 3 and named.get(nodes[2].lower()) != "vss"):
            raise CharacterisationError(f"loop_filter device {fields[0]} ({model}) is not connected as a kit resistor or capacitor")
        ends = tuple(named.get(node.lower(), "inner") for node in nodes[:2])
        role = ROLES.get(ends) or ROLES.get(ends[::-1])
        if role is None or (role.startswith("c") and ends[0] == ends[1]):
            raise CharacterisationError(f"loop_filter device {fields[0]} between {nodes[0]} and {nodes[1]} fits no branch of the filter")
        devices.append({"name": fields[0], "model": model, "nodes": nodes[:2], "terminals": terminals,
                        "parameters": " ".join(fields[fields.index(model) + 1:]), "role": role})
    inner = {node.lower() for device in devices for node in device["nodes"] if named.get(node.lower()) is None}
    missing = [role for role in ("c1", "r2", "c2", "r3", "c3") if role not in {device["role"] for device in devices}]
    if len(inner) != 1 or missing:
        raise CharacterisationError(f"loop_filter does not hold one C1, R2 and C2, R3, C3 network (missing {missing}, inner nodes {sorted(inner)})")
    return devices


def parent_wire_load(node):
    """Estimated wire capacitance on a node of the loop parent."""
    total = 0.0
    for line in (ROOT / "spice/soalo.spice").read_text().split("\n"):
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_") and node in (fields[1], fields[2]):
            total += spice_number(fields[3])
    return total


def pump_instance(prefix, out, bias):
    """The pump idle, up and down off and force open, at the nominal gain code."""
    gain_bits = [f"{{vdd * {(NOMINAL_GAIN_CODE >> bit) & 1}}}" for bit in reversed(range(6))]
    lines = [f"x{prefix}pump vdd 0 0 vdd 0 vdd {out} {' '.join(f'{prefix}g{bit}' for bit in reversed(range(6)))} "
             f"0 0 0 0 0 0 0 {bias} pump"]
    lines += [f"v{prefix}g{bit} {prefix}g{bit} 0 {level}" for bit, level in zip(reversed(range(6)), gain_bits)]
    return lines


def oscillator_instance(prefix, vtune, band, bias):
    band_bits = [f"{{vdd * {(band >> bit) & 1}}}" for bit in reversed(range(BAND_BITS))]
    lines = [f"x{prefix}vco vdd 0 {prefix}tankp {prefix}tankn {vtune} {' '.join(f'{prefix}b{bit}' for bit in reversed(range(6)))} {bias} vco",
             f"x{prefix}coil {prefix}tankp {prefix}tankn vdd coil"]
    lines += [f"v{prefix}b{bit} {prefix}b{bit} 0 {level}" for bit, level in zip(reversed(range(6)), band_bits)]
    return lines


def oscillator_nodesets(prefix, vdd, vtune_v):
    """Varactor nodes at their taps, without which the first iterations of the operating point overflow
    the varactor model's cosh."""
    taps = {"a": 0.40, "b": 0.61, "c": 0.83, "d": 1.04, "e": 1.26, "f": 1.47}
    nodes = [f"v(x{prefix}vco.v{group}{side})={tap:.4f}" for group, tap in taps.items() for side in "pn"]
    nodes += [f"v(x{prefix}vco.xv{group}{side}.p2)={vtune_v:.4f}" for group in taps for side in "pn"]
    nodes += [f"v({prefix}tank{side})={vdd:.4f}" for side in "pn"]
    return [".nodeset " + " ".join(nodes)]


def bias_instance(prefix):
    outputs = ("vco", "cml1", "cml2", "if", "buf", "amp")
    lines = [f"x{prefix}bias vdd 0 vdd {' '.join(f'{prefix}ib_{name}' for name in outputs)} bias"]
    lines += [f"r{prefix}{name} {prefix}ib_{name} 0 40k" for name in ("vco", "cml1", "cml2", "if", "buf")]
    return lines


def filter_parts(work, header, netlist, devices):
    """Each filter device alone at this corner: resistance from the real part of its admittance at 1 kHz,
    capacitance from the imaginary part at 1 MHz."""
    lines = ["soalo loop filter devices", f".include {header}", f".include {netlist}"]
    for index, device in enumerate(devices):
        sub = " 0" if device["terminals"] == 3 else ""
        lines += [f"vpart{index} part{index} 0 dc 0 ac 1",
                  f"xpart{index} part{index} 0{sub} {device['model']} {device['parameters']}"]
    currents = " ".join(f"i(vpart{index})" for index in range(len(devices)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac lin 1 1k 1k", f"wrdata parts_1k.txt {currents}",
              "ac lin 1 1meg 1meg", f"wrdata parts_1meg.txt {currents}", "quit", ".endc", ".end"]
    _, cpu = run_ngspice(work, "filter_parts", lines)
    _, low = read_complex_table(Path(work) / "parts_1k.txt", len(devices))
    _, high = read_complex_table(Path(work) / "parts_1meg.txt", len(devices))
    # devices of one branch lie in parallel, so conductances and capacitances add
    sums = {"c1": 0.0, "r2": 0.0, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    for device, current_low, current_high in zip(devices, low, high):
        admittance_low, admittance_high = -current_low[0], -current_high[0]
        if device["role"].startswith("r"):
            if admittance_low.real <= 0:
                raise CharacterisationError(f"{device['name']} draws no current at 1 kHz")
            sums[device["role"]] += admittance_low.real
        else:
            if admittance_high.imag <= 0:
                raise CharacterisationError(f"{device['name']} shows no capacitance at 1 MHz")
            sums[device["role"]] += admittance_high.imag / (2 * math.pi * 1e6)
    values = {role: 1 / total if role.startswith("r") else total for role, total in sums.items()}
    return values, cpu


def filter_loads(work, header, netlist, vdd, vtune_v, band):
    """The bare loop filter, the pump's idle output and the oscillator's tuning input, in one .ac run.

    1 Gohm sets the operating point of the bare filter and counts in the comparison. The oscillator core is
    left without bias, so that the operating point is the balanced tank, whose nodes sit at vdd as they do
    on average when it runs.
    """
    lines = ["soalo loop filter and its loads", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
             "ibare 0 bare_in dc 0 ac 1", "rbare bare_in 0 1g", "xbare bare_in bare_out 0 loop_filter",
             *bias_instance("a"), f"vpump pump_out 0 dc {vtune_v:.4f} ac 1", *pump_instance("a", "pump_out", "aib_amp"),
             f"vtune tune_in 0 dc {vtune_v:.4f} ac 1", f"cwtune tune_in 0 {parent_wire_load('vtune'):.4g}",
             *oscillator_instance("a", "tune_in", band, "0"), *oscillator_nodesets("a", vdd, vtune_v),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 20 10k 100meg", "wrdata filter_ac.txt v(bare_in) v(bare_out) i(vpump) i(vtune)",
             "quit", ".endc", ".end"]
    _, cpu = run_ngspice(work, "filter_loads", lines)
    frequency, (bare_in, bare_out, pump_current, tune_current) = read_complex_table(Path(work) / "filter_ac.txt", 4)
    return {"frequency": frequency, "bare_in": bare_in, "bare_out": bare_out,
            "pump_admittance": -pump_current, "tune_admittance": -tune_current, "cpu_s": cpu}


def loaded_transimpedance(frequency, values, input_admittance, output_admittance):
    """Tuning voltage over pump current of the filter with measured admittances across its input and output."""
    s = 2j * math.pi * np.asarray(frequency)
    g2 = s * values["c2"] / (1 + s * values["r2"] * values["c2"])
    g3 = 1 / values["r3"]
    y_in = s * values["c1"] + g2 + g3 + input_admittance
    y_out = s * values["c3"] + g3 + output_admittance
    return g3 / (y_in * y_out - g3 * g3)


def filter_error(frequency, measured, expected, upper_hz=50e6):
    """Largest error of a transimpedance against the expected one, relative to its magnitude."""
    inside = np.asarray(frequency) <= upper_hz
    return float(np.max(np.abs(measured[inside] - expected[inside]) / np.abs(expected[inside])) * 100)


def loop_filter(work, header, netlist, vdd, vtune_v, band):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    drawn, parts_cpu = filter_parts(work, header, netlist, filter_devices(netlist))
    loads = filter_loads(work, header, netlist, vdd, vtune_v, band)
    frequency = loads["frequency"]
    omega = 2 * math.pi * frequency
    middle = int(np.argmin(np.abs(frequency - 1e6)))
    pump_c = float(loads["pump_admittance"][middle].imag / omega[middle])
    tune_c = float(loads["tune_admittance"][middle].imag / omega[middle])
    if not 0 <= pump_c < 1e-12 or not 0 < tune_c < 5e-12:
        raise CharacterisationError(f"implausible loads at 1 MHz: pump output {pump_c * 1e15:.1f} fF, vtune {tune_c * 1e15:.1f} fF")
    loaded = dict(drawn, c1=drawn["c1"] + pump_c, c3=drawn["c3"] + tune_c)

    # the bare filter against its devices, then the lumped loads against the measured ones
    bare = loaded_transimpedance(frequency, drawn, 1e-9, 0.0)
    measured = loaded_transimpedance(frequency, drawn, loads["pump_admittance"], loads["tune_admittance"])
    lumped = loaded_transimpedance(frequency, loaded, 0.0, 0.0)
    return {
        "drawn": drawn,
        "loaded": loaded,
        "pump_c": pump_c,
        "tune_c": tune_c,
        "bare_error_pct": filter_error(frequency, loads["bare_out"], bare),
        "loaded_error_pct": filter_error(frequency, measured, lumped),
        "cpu_s": parts_cpu + loads["cpu_s"],
    }


# pump, detector and divider

def pump(work, header, netlist, vdd, search=False, dc=None):
    from benches import pump_char

    began = time.process_time()
    found = pump_char.characterise(work, header, netlist, vdd, search=search, dc=dc)
    names = ("pump_unit_a", "pump_least_units", "pump_trim_lsb_a", "pump_mismatch", "pfd_reset_s", "force_r_ohm")
    values = {name: float(found[name]) for name in names}
    values["charge_share"] = float(found["pump_charge_share"])
    values["charge_curve"] = (np.asarray(found["curve_offsets_s"], dtype=float), np.asarray(found["curve_charges_c"], dtype=float))
    values["curve_trim_code"] = int(found["curve_trim_code"])
    values["cpu_s"] = float(found["cpu_s"]) + time.process_time() - began
    return values


def force_taps(found):
    taps_v = [float(volts) for volts in found["force_taps_v"]]
    if len(taps_v) != 3:
        raise CharacterisationError(f"the pump characterisation gave {len(taps_v)} force taps, not 3")
    return dict(zip(("tap_low_v", "tap_mid_v", "tap_high_v"), taps_v))


def divider(work, header, netlist, vdd, least=1):
    from benches import divider_char

    began = time.process_time()
    found = divider_char.characterise(work, header, netlist, vdd, least=least)
    values = {f"div_delay_s_{modulus}": float(found["delay"][modulus]) for modulus in MODULI}
    values["div_latency_periods"] = int(found["latency"])
    values["cpu_s"] = float(found["cpu_seconds"]) + time.process_time() - began
    return values


# the whole corner

PARAMETER_NAMES = (
    "vdd", "ref_hz", *(f"vco_band_hz_{band}" for band in range(BANDS)), "vco_tune_a1", "vco_tune_a2",
    "tap_low_v", "tap_mid_v", "tap_high_v", "force_r_ohm", *(f"div_delay_s_{modulus}" for modulus in MODULI),
    "div_latency_periods", "pump_unit_a", "pump_least_units", "pump_trim_lsb_a", "pump_mismatch", "pfd_reset_s",
    "filter_c1_f", "filter_r2_ohm", "filter_c2_f", "filter_r3_ohm", "filter_c3_f",
)


class Characterisation(NamedTuple):
    params: dict
    figures: dict
    charge_curve: tuple
    tap_hz: dict
    followed: object = None


def bank_params(bank):
    return {**{f"vco_band_hz_{band}": float(hertz) for band, hertz in enumerate(bank["table"])},
            "vco_tune_a1": bank["a1"], "vco_tune_a2": bank["a2"]}


def oscillator_then(work, header, netlist, vdd, taps_v, params, follow):
    """The oscillator, and then follow, if given, with the parameters known so far and the bank's."""
    bank = oscillator(work, header, netlist, vdd, taps_v)
    return bank, (follow(params | bank_params(bank)) if follow else None)


def characterise(work, header, netlist, vdd, corner, search=False, after_oscillator=None, least=1):
    """The model's parameters at this corner, the figures of the characterisation, the pump's charge per cycle
    against phase error (seconds, coulombs) at the nominal gain code, and the frequencies (Hz) at the three taps
    of the band nearest 1.64 GHz. With search set, the curve is taken at the trim code of the pump's own search,
    where the loop locks, rather than at code 0. after_oscillator, if given, runs in the oscillator's process
    once the bank is known, with the parameters that exist by then, and its result is returned as followed.
    least sets how many of the block runs go side by side however busy the machine is."""
    from benches import parallel, pump_char

    work = Path(work)
    params = {"vdd": float(vdd), "ref_hz": REFERENCE_HZ}
    figures = {}

    # the force taps first, since the oscillator runs at them; then the three blocks side by side
    dc = pump_char.dc_part(work / "pump", header, netlist, vdd)
    params.update(force_taps(dc))
    taps_v = (params["tap_low_v"], params["tap_mid_v"], params["tap_high_v"])
    found = parallel.run({
        "pump": partial(pump, work / "pump", header, netlist, vdd, search, dc),
        "oscillator": partial(oscillator_then, work / "oscillator", header, netlist, vdd, taps_v, dict(params), after_oscillator),
        "divider": partial(divider, work / "divider", header, netlist, vdd, least),
    }, least)

    pumped = found["pump"]
    figures["pump_cpu_s"] = pumped.pop("cpu_s")
    figures["pump_charge_share"] = pumped.pop("charge_share")
    charge_curve = pumped.pop("charge_curve")
    figures["pump_trim_code"] = pumped.pop("curve_trim_code")
    params.update(pumped)

    bank, followed = found["oscillator"]
    params.update(bank_params(bank))
    figures.update(band_table_error_mhz=bank["band_error_mhz"], tuned_band=bank["tuned_band"],
                   tuning_gain_mhz_per_v=bank["a1"] * bank["table"][bank["tuned_band"]] / 1e6, oscillator_cpu_s=bank["cpu_s"])

    divided = found["divider"]
    figures["divider_cpu_s"] = divided.pop("cpu_s")
    params.update(divided)

    shaped = loop_filter(work / "filter", header, netlist, vdd, params["tap_mid_v"], bank["tuned_band"])
    params.update({f"filter_{name}_{'ohm' if name.startswith('r') else 'f'}": value for name, value in shaped["loaded"].items()})
    figures.update(filter_error_pct=max(shaped["bare_error_pct"], shaped["loaded_error_pct"]),
                   varactor_load_pf=shaped["tune_c"] * 1e12, pump_output_pf=shaped["pump_c"] * 1e12,
                   filter_cpu_s=shaped["cpu_s"])

    check(params)
    figures["characterise_cpu_s"] = sum(value for name, value in figures.items() if name.endswith("_cpu_s"))
    return Characterisation(params, figures, charge_curve, bank["curves"], followed)


def check(params):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise CharacterisationError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETER_NAMES if not isinstance(params[name], (int, float)) or not math.isfinite(params[name])]
    if bad:
        raise CharacterisationError(f"not a finite number: {', '.join(bad)}")


def write_params(path, params, first_line):
    check(params)
    lines = [f"# {first_line}"] + [f"{name} {params[name]:.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a name and a number: {line!r}") from None
    check(params)
    return params
