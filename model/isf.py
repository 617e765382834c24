import math
import re
from pathlib import Path

import numpy as np

from model.noise_sim import SimulationError, device_contributions, read_raw, run_deck

STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 60
KICKS_PER_NODE = 16
KICK_NODES = ("tankp", "gp", "tail")
CYCLES_BETWEEN_KICKS = 8
SKIPPED_CYCLES = 4
KICK_CHARGE_C = 20e-15
KICK_RISE_S = 5e-12
HARMONICS = 5
NOISE_PHASES = 16
HELD_NODES = ("tankp", "tankn", "gp", "gn", "tail")
OFFSET_HZ = 1e6


def exposed_netlist(netlist_text):
    """The netlist with the oscillator's gate and tail nodes brought out as ports."""
    pattern = re.compile(r"^(\.subckt vco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib)\s*$", re.M)
    if not pattern.search(netlist_text):
        raise SimulationError("the netlist holds no vco subcircuit with the expected ports")
    return pattern.sub(r"\1 gp gn tail", netlist_text, count=1)


def band_bits(band):
    if not 0 <= band <= 63:
        raise ValueError(f"band {band} is outside 0 to 63")
    return [(band >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def oscillator_cells(header, netlist, vdd, band, vtune):
    bits = band_bits(band)
    lines = [f".include {header}", f".include {netlist}", ".option method=trap", "",
             "* supplies and controls",
             f"vsupply vdd 0 {vdd}",
             f"ven en 0 {vdd}",
             f"vtunesource vtune_source 0 {vtune}",
             "xrtune vtune_source vtune 0 sky130_fd_pr__res_high_po_1p41 l=3.14 ; 1 kohm of filter output",
             *[f"vband{5 - k} band{5 - k} 0 {bit * vdd}" for k, bit in enumerate(bits)], "",
             "* oscillator with its loads",
             "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
             "xcoil tankp tankn vdd coil",
             "xvco vdd 0 tankp tankn vtune band5 band4 band3 band2 band1 band0 ib_vco gp gn tail vco",
             "xbuffer vdd 0 tankp tankn outp outn ib_buf lo_buffer",
             f"vmodin modinp 0 {vdd - 0.4}",
             "xcell1 vdd 0 tankp tankn modinp vdd 0 c2p c2n mod1p mod1n ib_cml1 cml_div23",
             "xc2p c2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; second cell clock input",
             "xc2n c2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; second cell clock input",
             "xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; quadrature divider and wire, 100 ff",
             "xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; quadrature divider and wire, 100 ff",
             "cw_tankp tankp 0 6f ; 40 um tank to buffer and first cell",
             "cw_tankn tankn 0 6f ; 40 um tank to buffer and first cell",
             "xdcml2 ib_cml2 ib_cml2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xdif ib_if ib_if 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58"]
    return lines


def kick_schedule(period_s):
    """Kick times and nodes: each node gets KICKS_PER_NODE phases spread over the cycle."""
    kicks = []
    start = SETTLE_CYCLES * period_s
    count = KICKS_PER_NODE * len(KICK_NODES)
    for k in range(count):
        node = KICK_NODES[k % len(KICK_NODES)]
        slot = k // len(KICK_NODES)
        phase = ((slot * 7) % KICKS_PER_NODE + 0.5) / KICKS_PER_NODE
        kicks.append((start + (k * CYCLES_BETWEEN_KICKS + phase) * period_s, node))
    stop = start + (count * CYCLES_BETWEEN_KICKS + CYCLES_BETWEEN_KICKS) * period_s
    return kicks, stop


def kick_source(name, node, times):
    amplitude = KICK_CHARGE_C / KICK_RISE_S
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_RISE_S:.6e} 0", f"{t:.6e} {amplitude:.6e}", f"{t + KICK_RISE_S:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_deck(header, netlist, vdd, band, vtune, period_s):
    kicks, stop = kick_schedule(period_s)
    step = period_s / STEPS_PER_CYCLE
    lines = ["vco impulse sensitivity from charge kicks", *oscillator_cells(header, netlist, vdd, band, vtune), "",
             "* start-up kick, then the small kicks",
             "istart 0 tankp pulse(0 1m 0.1n 20p 20p 60p)"]
    for node in KICK_NODES:
        lines.append(kick_source(f"ikick_{node}", node, [t for t, n in kicks if n == node]))
    lines += ["", ".save v(tankp) v(tankn) v(gp) v(gn) v(tail)", ".control", "set filetype=ascii",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              "wrdata isf.txt v(tankp) v(tankn) v(gp) v(gn) v(tail)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks, stop


def load_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 100:
        raise SimulationError(f"{path} does not hold {columns} vectors")
    return data[:, 0], data[:, 1::2]


def rising_crossings(t, v):
    below = (v[:-1] < 0) & (v[1:] >= 0)
    k = np.nonzero(below)[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def kick_phases(crossings, kicks, period):
    """Phase of each kick after the last rising crossing before it, in cycles."""
    phases = []
    for time, _ in kicks:
        before = crossings[crossings <= time]
        if len(before) == 0:
            raise SimulationError("a kick came before the first crossing")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def segment_offsets(crossings, kicks, stop, period_guess):
    """Crossing-time offsets of the stretches between kicks and the common period, by least squares."""
    bounds = [kick[0] for kick in kicks] + [stop]
    rows, segments, times = [], [], []
    for s in range(len(bounds)):
        low = bounds[s - 1] if s else bounds[0] - CYCLES_BETWEEN_KICKS * period_guess
        high = bounds[s]
        inside = crossings[(crossings > low) & (crossings < high)]
        used = inside[SKIPPED_CYCLES:] if s else inside
        if len(used) < 2:
            raise SimulationError("too few crossings between kicks to measure the phase")
        for c in used:
            rows.append(np.round((c - crossings[0]) / period_guess))
            segments.append(s)
            times.append(c)
    design = np.zeros((len(rows), 1 + len(bounds)))
    design[:, 0] = rows
    design[np.arange(len(rows)), 1 + np.array(segments)] = 1.0
    solution, *_ = np.linalg.lstsq(design, np.array(times) - crossings[0], rcond=None)
    residual = np.array(times) - crossings[0] - design @ solution
    return solution[0], solution[1:], float(np.max(np.abs(residual)))


def fourier_fit(phases, values, harmonics=HARMONICS):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(2 * np.pi * n * phases) + coefficients[2 * n] * np.sin(2 * np.pi * n * phases)
    return value


def measure_isf(t, columns, kicks, stop, period_guess):
    differential = columns[:, 0] - columns[:, 1]
    crossings = rising_crossings(t, differential)
    if len(crossings) < SETTLE_CYCLES:
        raise SimulationError("the oscillator did not start")
    period, offsets, residual = segment_offsets(crossings, kicks, stop, period_guess)
    # an earlier crossing is a phase advance
    shifts = -2 * np.pi * np.diff(offsets) / period
    phases = kick_phases(crossings, kicks, period)
    sensitivity = {}
    for node in KICK_NODES:
        chosen = np.array([n == node for _, n in kicks])
        sensitivity[node] = fourier_fit(phases[chosen], shifts[chosen] / KICK_CHARGE_C)
    return period, sensitivity, crossings, residual


def bias_points(t, columns, crossings, period):
    """Node voltages at NOISE_PHASES points of the last unkicked cycle, after a rising crossing."""
    first_kick = SETTLE_CYCLES * period
    start = crossings[crossings < first_kick - period][-1]
    phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    times = start + phases * period
    return phases, np.column_stack([np.interp(times, t, columns[:, c]) for c in range(columns.shape[1])])


def weights(sensitivity, phase):
    """ISF of each held node at one phase; the n side is the p side half a cycle later."""
    return {"tankp": fourier_value(sensitivity["tankp"], phase),
            "tankn": fourier_value(sensitivity["tankp"], phase + 0.5),
            "gp": fourier_value(sensitivity["gp"], phase),
            "gn": fourier_value(sensitivity["gp"], phase + 0.5),
            "tail": fourier_value(sensitivity["tail"], phase)}


def noise_deck(header, netlist, vdd, band, vtune, frequency, phases, voltages, sensitivity):
    lines = ["vco device noise at the bias points of one cycle", *oscillator_cells(header, netlist, vdd, band, vtune), "",
             "* held nodes, and their currents weighted by the impulse sensitivity"]
    for k, node in enumerate(HELD_NODES):
        lines.append(f"vhold_{node} {node} 0 dc {voltages[0][k]:.6f}")
    lines.append("vweight_input weight_input 0 dc 0 ac 1")
    lines.append("rweight_input weight_input 0 1")
    previous = "0"
    for k, node in enumerate(HELD_NODES):
        top = "weighted" if k == len(HELD_NODES) - 1 else f"weighted{k}"
        lines.append(f"hweight_{node} {top} {previous} vhold_{node} 1")
        previous = top
    lines += ["", ".control", "set filetype=ascii"]
    for p, phase in enumerate(phases):
        gain = weights(sensitivity, phase)
        for k, node in enumerate(HELD_NODES):
            lines.append(f"alter vhold_{node} dc = {voltages[p][k]:.6f}")
            lines.append(f"alter hweight_{node} gain = {gain[node]:.6e}")
        lines += [f"noise v(weighted) vweight_input lin 2 {OFFSET_HZ:.6e} {frequency:.6e} 1",
                  "setplot noise1", f"write phase{p}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_sign(device, gain):
    """Sign of a device's flicker at a phase, from the nodes it drives; None where it is not known."""
    if ".xvco.xm1." in f".{device}.":
        return np.sign(gain["tankp"] - gain["tail"])
    if ".xvco.xm2." in f".{device}.":
        return np.sign(gain["tankn"] - gain["tail"])
    if ".xvco.xmtail." in f".{device}." or ".xvco.xmref." in f".{device}." or ".xbias." in f".{device}.":
        return np.sign(gain["tail"])
    return None


def phase_noise(work, header, netlist, vdd, band, vtune, frequency_hz):
    """Free-running oscillator phase noise from the ISF and the device noise at the cycle's bias points."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    exposed = work / "cells_exposed.spice"
    exposed.write_text(exposed_netlist(Path(netlist).read_text()))
    period_guess = 1.0 / frequency_hz

    deck, kicks, stop = isf_deck(header, exposed, vdd, band, vtune, period_guess)
    _, cpu_isf = run_deck(work, "vco_isf", deck)
    t, columns = load_table(work / "isf.txt", 5)
    period, sensitivity, crossings, residual = measure_isf(t, columns, kicks, stop, period_guess)
    phases, voltages = bias_points(t, columns, crossings, period)

    deck = noise_deck(header, exposed, vdd, band, vtune, 1.0 / period, phases, voltages, sensitivity)
    _, cpu_noise = run_deck(work, "vco_noise", deck)

    white = []
    flicker_signed = {}
    flicker_bound = {}
    for p, phase in enumerate(phases):
        plots = read_raw(work / f"phase{p}.raw")
        vectors = plots[0][1]
        if "onoise_spectrum" not in vectors or len(vectors["onoise_spectrum"]) != 2:
            raise SimulationError(f"phase{p}.raw holds no two-point output spectrum")
        spectrum = vectors["onoise_spectrum"]
        if not np.all(np.isfinite(spectrum)):
            raise SimulationError(f"the noise run at phase {p} gave a non-finite output")
        white.append(spectrum[1] ** 2)
        gain = weights(sensitivity, phase)
        for device, (flicker, _) in device_contributions(vectors).items():
            sign = flicker_sign(device, gain)
            if sign is None:
                flicker_bound[device] = flicker_bound.get(device, 0.0) + flicker[0] / len(phases)
            else:
                flicker_signed[device] = flicker_signed.get(device, 0.0) + sign * flicker[0] / len(phases)

    # phase-rate densities in (rad/s)^2/Hz; L = S / (2 w^2) at the offset
    omega = 2 * np.pi * OFFSET_HZ
    white_rate = float(np.mean(white))
    flicker_rate = sum(v**2 for v in flicker_signed.values()) + sum(v**2 for v in flicker_bound.values())
    white_dbc = 10 * math.log10(white_rate / (2 * omega**2))
    total = white_rate + flicker_rate
    ranked = sorted(flicker_signed.items(), key=lambda item: -abs(item[1]))[:3]
    return {
        "frequency_hz": 1.0 / period,
        "white_phase_rad2": white_rate / omega**2,
        "flicker_phase_rad2": flicker_rate / omega**2,
        "noise_dbc": 10 * math.log10(total / (2 * omega**2)),
        "white_dbc": white_dbc,
        "isf_rms": {node: float(np.sqrt(np.mean(fourier_value(c, np.arange(64) / 64) ** 2))) for node, c in sensitivity.items()},
        "isf_mean": {node: float(c[0]) for node, c in sensitivity.items()},
        "crossing_residual_s": residual,
        "flicker_devices": ranked,
        "cpu_isf_s": cpu_isf,
        "cpu_noise_s": cpu_noise,
    }
