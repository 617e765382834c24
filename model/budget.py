import math
import os
import subprocess
from functools import partial
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from model import isf, mash
from model.characterise import read_params
from model.noise_sim import SimulationError, child_cpu_seconds, device_contributions, read_raw, run_deck

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 50e6)
INTEGER_PART = 16
FRACTION = 6710886
WORDS = 1 << 17
SEGMENT = 1 << 15
MODULI = tuple(range(13, 21))
GRID = np.geomspace(*BAND_HZ, 2001)
REFERENCE_EDGE_S = 200e-12
SHARES = ("mash", "folded", "divider", "vco", "pump", "bias", "filter", "pfd")
BINS_A_DECADE = 20
DENSITY_TABLE = "densities.txt"
STEADY_END_SLOPE = 0.05
CURVE_EXTENSION_S = 0.5e-9
CURVE_SPAN_WANTED_S = 1.5e-9


class BudgetError(Exception):
    pass


def parameter(params, name):
    if name not in params:
        raise BudgetError(f"parameter {name} is missing")
    try:
        value = float(params[name])
    except (TypeError, ValueError):
        raise BudgetError(f"parameter {name} is not a number: {params[name]!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"parameter {name} is not finite")
    return value


def lock_point(params, frequency_hz):
    """Band, tuning voltage and local gain (Hz/V) nearest the middle tap that reach frequency_hz."""
    a1, a2 = parameter(params, "vco_tune_a1"), parameter(params, "vco_tune_a2")
    low, middle, high = (parameter(params, name) for name in ("tap_low_v", "tap_mid_v", "tap_high_v"))
    best = None
    for band in range(64):
        f_band = parameter(params, f"vco_band_hz_{band}")
        roots = np.roots([a2, a1, 1.0 - frequency_hz / f_band]) if a2 else np.array([(frequency_hz / f_band - 1.0) / a1])
        for dv in roots[np.isreal(roots)].real:
            if low - middle <= dv <= high - middle and (best is None or abs(dv) < abs(best[1])):
                best = (band, dv, f_band * (a1 + 2 * a2 * dv))
    if best is None:
        raise BudgetError(f"no band reaches {frequency_hz / 1e9:.4f} GHz inside the tuning window")
    band, dv, gain = best
    return band, middle + dv, gain


class Loop:
    def __init__(self, params, gain_code, ratio):
        if isinstance(gain_code, bool) or not isinstance(gain_code, (int, np.integer)) or not 0 <= gain_code <= 63:
            raise BudgetError(f"gain code {gain_code!r} is outside 0 to 63")
        self.reference_hz = parameter(params, "ref_hz")
        self.ratio = ratio
        self.output_hz = ratio * self.reference_hz
        self.pump_a = (parameter(params, "pump_least_units") + gain_code) * parameter(params, "pump_unit_a")
        self.c1, self.r2, self.c2, self.r3, self.c3 = (parameter(params, f"filter_{name}") for name in
                                                       ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f"))
        self.band, self.tune_v, self.gain_hz_per_v = lock_point(params, self.output_hz)
        if self.pump_a <= 0 or self.gain_hz_per_v <= 0:
            raise BudgetError("pump current and oscillator gain must be positive")

    def impedances(self, f):
        """Transimpedance to vtune from the pump node, and from R2's and R3's noise currents."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = np.zeros(s.shape + (3, 3), dtype=complex)
        g2, g3 = 1 / self.r2, 1 / self.r3
        y[..., 0, 0] = s * self.c1 + g2 + g3
        y[..., 0, 1] = y[..., 1, 0] = -g2
        y[..., 0, 2] = y[..., 2, 0] = -g3
        y[..., 1, 1] = g2 + s * self.c2
        y[..., 2, 2] = g3 + s * self.c3
        z = np.linalg.inv(y)
        return z[..., 2, 0], z[..., 2, 1] - z[..., 2, 0], z[..., 2, 2] - z[..., 2, 0]

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        pump, _, _ = self.impedances(f)
        return self.pump_a * self.gain_hz_per_v * pump / (self.ratio * s) * np.exp(-s / (2 * self.reference_hz))

    def transfers(self, f):
        """Closed-loop low-pass (PFD timing to output timing) and high-pass (oscillator to output)."""
        g = self.open_loop(f)
        return g / (1 + g), 1 / (1 + g)

    def crossover(self):
        f = np.logspace(4, 8, 4001)
        g = np.abs(self.open_loop(f))
        k = np.nonzero(g < 1)[0][0]
        unity = float(np.exp(np.interp(0.0, [math.log(g[k]), math.log(g[k - 1])], [math.log(f[k]), math.log(f[k - 1])])))
        return unity, 180 + math.degrees(np.angle(self.open_loop(unity)))


def integrate(f, density, band=BAND_HZ):
    """Integral of a single-sided density over the band, trapezoidal, the band ends interpolated."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise BudgetError("frequency and density must be matching vectors")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density is negative or not finite")
    if f[0] > band[0] or f[-1] < band[1]:
        raise BudgetError(f"the densities cover {f[0]:.3g} to {f[-1]:.3g} Hz, not the band")
    inside = (f > band[0]) & (f < band[1])
    points = np.concatenate([[band[0]], f[inside], [band[1]]])
    values = np.interp(points, f, density)
    return float(np.trapezoid(values, points))


def jitter_from_phase_noise(f, phase_density, output_hz, band=BAND_HZ):
    """rms jitter in seconds from a single-sided phase noise density in rad^2/Hz."""
    return math.sqrt(integrate(f, phase_density, band)) / (2 * math.pi * output_hz)


def phase_density_from_dbc(dbc_per_hz):
    return 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)


def sequence_density(values, reference_hz):
    """Single-sided density of a sequence taken once a reference period (units^2/Hz)."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * SEGMENT or not np.all(np.isfinite(values)):
        raise BudgetError(f"a sequence of at least {2 * SEGMENT} finite samples is needed")
    f, density = signal.welch(values, fs=reference_hz, window="hann", nperseg=SEGMENT, noverlap=SEGMENT // 2,
                              detrend="linear", scaling="density")
    return f[1:], density[1:]


def modulator_words(work, count=WORDS):
    """The RTL modulator's words on the channel, from Icarus, checked against the Python reference."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    before = child_cpu_seconds()
    build = subprocess.run(["iverilog", "-g2012", f"-DINTEGER_PART={INTEGER_PART}", f"-DFRACTION={FRACTION}",
                            "-o", "mash_words.vvp", str(ROOT / "rtl/mash.sv"), str(ROOT / "model/mash_words.sv")],
                           cwd=work, capture_output=True, text=True)
    if build.returncode:
        raise BudgetError(f"iverilog failed: {build.stderr.strip()[:400]}")
    words_file = work / "words.txt"
    if words_file.exists():
        words_file.unlink()
    done = subprocess.run(["vvp", "-N", "mash_words.vvp", f"+count={count}"], cwd=work, capture_output=True, text=True)
    if done.returncode:
        raise BudgetError(f"vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")
    words = np.array(mash.read_words(words_file))
    if len(words) != count:
        raise BudgetError(f"the modulator wrote {len(words)} words, not {count}")
    reference = np.array(mash.mash_sequence(FRACTION, count)) + INTEGER_PART
    if not np.array_equal(words, reference):
        raise BudgetError("the RTL modulator's words differ from its Python reference")
    if words.min() < MODULI[0] or words.max() > MODULI[-1]:
        raise BudgetError(f"moduli {words.min()} to {words.max()} fall outside 13 to 20")
    return words, child_cpu_seconds() - before


def pfd_timing(words, ratio, output_hz):
    """Divider edge time against the ideal one, in seconds, from the modulus of each period."""
    mean = np.mean(words)
    if abs(mean - ratio) > 1e-4:
        raise BudgetError(f"the words average {mean:.6f}, not N = {ratio}")
    return np.cumsum(words - mean) / output_hz


def divider_spread(params, words):
    delays = {m: parameter(params, f"div_delay_s_{m}") for m in MODULI}
    spread = np.array([delays[m] for m in words])
    return spread - spread.mean(), max(delays.values()) - min(delays.values())


def checked_curve(errors, charges):
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or len(errors) < 5:
        raise BudgetError("a charge curve needs matching phase errors and charges, at least five of each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BudgetError("the charge curve holds a value that is not finite")
    if np.any(np.diff(errors) <= 0):
        raise BudgetError("the charge curve's phase errors must rise")
    return errors, charges


def read_charge_curve(path):
    """Charge a cycle against phase error, two columns in seconds and coulombs."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"charge curve {path}: {error}") from None
    if data.shape[1] != 2:
        raise BudgetError(f"charge curve {path} does not hold two columns")
    return checked_curve(data[:, 0], data[:, 1])


def kink_curve(params, pump_a, span_s=3e-9, points=601):
    """Charge against phase error of a pump whose down current differs from its up current.

    During the reset pulse both currents flow, so the reset adds a constant (up - down) * t_reset, and
    the slope changes from the up current to the down current where the error changes sign.
    """
    mismatch = parameter(params, "pump_mismatch")
    reset = parameter(params, "pfd_reset_s")
    up = pump_a
    down = pump_a * (1 + mismatch)
    error = np.linspace(-span_s, span_s, points)
    charge = np.where(error > 0, up * error, down * error) + (up - down) * reset
    return error, charge


def extended_curve(curve):
    """The curve continued in a straight line beyond each end whose last two measured slopes agree.

    Returns the curve and, for the low and the high end, whether it was extended.
    """
    errors, charges = checked_curve(*curve)
    extended = []
    for ends in (slice(0, 3), slice(-3, None)):
        e, q = errors[ends], charges[ends]
        inner, outer = np.diff(q) / np.diff(e)
        extended.append(bool(abs(outer - inner) <= STEADY_END_SLOPE * abs(outer + inner) / 2))
        if extended[-1]:
            slope, intercept = np.polyfit(e, q, 1)
            reach = e[0] - CURVE_EXTENSION_S if ends.start == 0 else e[-1] + CURVE_EXTENSION_S
            point = (reach, slope * reach + intercept)
            if ends.start == 0:
                errors, charges = np.concatenate([[point[0]], errors]), np.concatenate([[point[1]], charges])
            else:
                errors, charges = np.concatenate([errors, [point[0]]]), np.concatenate([charges, [point[1]]])
    return (errors, charges), tuple(extended)


def folded_error(curve, errors):
    """Equivalent timing error of the curve's nonlinearity, and the static offset where the charge nets zero."""
    table_error, table_charge = curve
    low, high = table_error[0] - errors.min(), table_error[-1] - errors.max()
    if low >= high:
        raise BudgetError("the charge curve is narrower than the phase error sequence")

    def net(offset):
        return np.mean(np.interp(errors + offset, table_error, table_charge))

    if net(low) * net(high) > 0:
        raise BudgetError("the charge curve does not net zero charge inside its range")
    offset = optimize.brentq(net, low, high, xtol=1e-16)
    charge = np.interp(errors + offset, table_error, table_charge)
    slope, intercept = np.polyfit(errors, charge, 1)
    if slope <= 0:
        raise BudgetError("the charge curve does not rise with phase error")
    return (charge - slope * errors - intercept) / slope, offset


def curve_use(measured, errors, offset):
    """How far the offset errors run past the measured ends of the curve, and how often."""
    shifted = errors + offset
    below, above = shifted < measured[0], shifted > measured[-1]
    return {"low_s": float(max(measured[0] - shifted.min(), 0.0)), "high_s": float(max(shifted.max() - measured[-1], 0.0)),
            "beyond": float(np.mean(below | above)), "span_s": (float(measured[0]), float(measured[-1])),
            "needed_s": (float(shifted.min()), float(shifted.max()))}


def vco_phase_density(vco, f):
    """Free-running phase density in rad^2/Hz: the tank ISF part falls as 1/f^2 from the 1 MHz offset, and the
    slow part follows the frequency noise read at each offset, so a filtered bias is seen through its filter."""
    f = np.asarray(f, dtype=float)
    fast = vco["fast_phase_rad2"] * (isf.OFFSET_HZ / f) ** 2
    try:
        slow = isf.slow_phase_density(vco["slow_offsets_hz"], vco["slow_frequency_hz2"], f)
    except SimulationError as error:
        raise BudgetError(f"oscillator slow part: {error}") from None
    return fast + slow


def share(f, density):
    return math.sqrt(integrate(f, density))


def bin_edges(band=BAND_HZ, per_decade=BINS_A_DECADE):
    count = max(1, round(per_decade * math.log10(band[1] / band[0])))
    return np.geomspace(band[0], band[1], count + 1)


def binned(f, density, edges):
    """Mean of a density over each bin, so that the bins integrate to the density's own integral."""
    return np.array([integrate(f, density, (low, high)) / (high - low) for low, high in zip(edges[:-1], edges[1:])])


def phase_noise_dbc(timing_density, output_hz):
    """L(f) in dBc/Hz of an output timing density in s^2/Hz (single-sided, L = S_phi / 2)."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(timing_density, dtype=float) * (2 * math.pi * output_hz) ** 2 / 2)


def density_table(densities, correlated, free_running, output_hz, edges=None):
    """Rows of output phase noise by source over bins of the band: the bin's geometric centre, the total (the
    correlated sequence terms plus the others), each share and the free-running oscillator, in dBc/Hz."""
    edges = bin_edges() if edges is None else np.asarray(edges, dtype=float)
    missing = [name for name in SHARES if name not in densities]
    if missing:
        raise BudgetError(f"no density for {', '.join(missing)}")
    columns = {name: binned(*densities[name], edges) for name in SHARES}
    independent = sum(columns[name] for name in SHARES if name not in ("mash", "divider", "folded"))
    total = binned(*correlated, edges) + independent
    free = binned(*free_running, edges)
    centres = np.sqrt(edges[:-1] * edges[1:])
    names = ["frequency_hz", "total", *SHARES, "vco_free_running"]
    rows = [names]
    for index, centre in enumerate(centres):
        values = [total[index], *(columns[name][index] for name in SHARES), free[index]]
        rows.append([f"{centre:.5g}", *(f"{value:.2f}" for value in phase_noise_dbc(values, output_hz))])
    return rows


def write_density_table(path, rows, output_hz):
    lines = [f"# generated by model/budget.py: output phase noise at N = 16.4 ({output_hz / 1e9:.4f} GHz) by source, "
             f"dBc/Hz averaged over bins of 1/{BINS_A_DECADE} decade, every column an estimate; vco_free_running is the "
             "oscillator without the loop"]
    lines += [" ".join(row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def format_code(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def pump_deck(header, netlist, vdd, gain_code, hold_v, states):
    gains = format_code(gain_code, 6)
    lines = ["pump output noise in its on states", f".include {header}", f".include {netlist}", "",
             "* supply, bias and codes",
             f"vsupply vdd 0 {vdd}",
             f"ven en 0 {vdd}",
             "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
             *[f"vgain{5 - k} gain{5 - k} 0 {bit * vdd}" for k, bit in enumerate(gains)],
             *[f"vtrim{k} trim{k} 0 0" for k in range(5)],
             "vforce1 force1 0 0", "vforce0 force0 0 0",
             *[f"xload{k} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58"
               for k, name in enumerate(("ib_vco", "ib_cml1", "ib_cml2", "ib_if", "ib_buf"))], "",
             "* switch levels, set for each state",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
             "xpump vdd 0 up upb dn dnb cp gain5 gain4 gain3 gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 force1 force0 ib_amp pump",
             "", "* output held at the lock voltage, its current read as a voltage",
             f"vhold cp 0 dc {hold_v:.4f}",
             "hsense current 0 vhold 1",
             "vinput input 0 dc 0 ac 1",
             "rinput input 0 1",
             "", ".control", "set filetype=ascii"]
    for name, (up, down) in states.items():
        lines += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                  f"alter vdn dc = {down * vdd}", f"alter vdnb dc = {(1 - down) * vdd}",
                  f"noise v(current) vinput dec 10 {BAND_HZ[0] / 2:.4g} {BAND_HZ[1] * 2:.4g} 1",
                  "setplot noise1", f"write pump_{name}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PUMP_STATES = {"up": (1, 0), "down": (0, 1), "both": (1, 1)}


def pump_noise(work, header, netlist, vdd, gain_code, hold_v):
    """Output current noise of the pump in each on state, split into the pump's own devices and the bias block."""
    _, cpu = run_deck(work, "pump_noise", pump_deck(header, netlist, vdd, gain_code, hold_v, PUMP_STATES))
    result = {}
    for name in PUMP_STATES:
        vectors = read_raw(Path(work) / f"pump_{name}.raw")[0][1]
        f = vectors["frequency"]
        parts = {"pump": [np.zeros_like(f), np.zeros_like(f)], "bias": [np.zeros_like(f), np.zeros_like(f)]}
        for device, (flicker, rest) in device_contributions(vectors).items():
            group = "bias" if ".xbias." in f".{device}." else "pump"
            parts[group][0] += flicker**2
            parts[group][1] += rest**2
        total = vectors["onoise_spectrum"] ** 2
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise SimulationError(f"the pump noise in state {name} is not finite and positive")
        result[name] = (f, parts)
    return result, cpu


def gated_pump_density(noise, duties, pump_a, reference_hz, group, f_out):
    """Timing-error density at the PFD of one group's pump noise, gated by the on time of each state.

    The flicker part follows the gate's mean (duty squared); the white part aliases down from every
    harmonic of the gate (duty).
    """
    density = np.zeros_like(f_out)
    for name, duty in duties.items():
        f, parts = noise[name]
        flicker, rest = parts[group]
        gated = duty**2 * flicker + duty * rest
        density += np.exp(np.interp(np.log(f_out), np.log(f), np.log(np.maximum(gated, 1e-60))))
    return density / (pump_a * reference_hz) ** 2


def input_sweep_deck(header, netlist, vdd):
    return "\n".join([
        "reference buffer and pfd inputs, transfer and edges", f".include {header}", f".include {netlist}", "",
        *input_cells(vdd, vdd / 2, vdd / 2, vdd / 2), "",
        ".control", "set filetype=ascii",
        f"dc vreference 0 {vdd} 10m",
        "wrdata buffer_transfer.txt v(xrefbuf.a_27_47#)",
        "destroy all",
        f"dc vcompare 0 {vdd} 10m",
        "wrdata pfd_transfer.txt v(xpfd_alone.refb) v(xpfd_alone.divb)",
        "destroy all",
        f"alter @vreference[pulse] = [ 0 {vdd} 1n {REFERENCE_EDGE_S / 0.8:.4e} {REFERENCE_EDGE_S / 0.8:.4e} 4n 10n ]",
        "tran 2p 3n 0 2p",
        "wrdata buffer_edge.txt v(xrefbuf.a_27_47#) v(xpfd.refb)",
        ".endc", ".end"]) + "\n"


def input_cells(vdd, reference_v, compare_v, divider_v):
    return [f"vsupply vdd 0 {vdd}",
            f"ven en 0 {vdd}",
            f"vreference refin 0 dc {reference_v:.6f} ac 1",
            f"vcompare compare 0 dc {compare_v:.6f} ac 1",
            f"vdivider div 0 dc {divider_v:.6f}",
            "* the reference through its kit buffer into the pfd",
            "xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
            "xpfd vdd 0 en ref div up upb dn dnb pfd",
            "* a second pfd whose input gates both sit at their trip point",
            "xpfd_alone vdd 0 en compare compare up2 upb2 dn2 dnb2 pfd",
            "cw_ref ref 0 8f ; 60 um from the reference pad buffer to the pfd",
            *[f"xgates_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; pump switch gates, 50 ff"
              for node in ("up", "upb", "dn", "dnb", "up2", "upb2", "dn2", "dnb2")]]


def trip_point(path, vdd, column=0):
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise SimulationError(f"{path} holds no transfer curve")
    v_in, v_out = data[:, 0], data[:, 2 * column + 1]
    k = np.nonzero(np.diff(np.sign(v_out - vdd / 2)))[0]
    if len(k) != 1:
        raise SimulationError(f"{path}: the output crosses half the supply {len(k)} times")
    k = k[0]
    trip = v_in[k] + (vdd / 2 - v_out[k]) * (v_in[k + 1] - v_in[k]) / (v_out[k + 1] - v_out[k])
    gain = abs((v_out[k + 1] - v_out[k]) / (v_in[k + 1] - v_in[k]))
    return trip, gain


def edge_slope(path, vdd, column):
    """Largest slope magnitude of the first transition of a column through half the supply (V/s)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise SimulationError(f"{path} holds no edge")
    t, v = data[:, 0], data[:, 2 * column + 1]
    k = np.nonzero(np.diff(np.sign(v - vdd / 2)))[0]
    if len(k) == 0:
        raise SimulationError(f"{path}: column {column} never crosses half the supply")
    k = k[0]
    return abs((v[k + 1] - v[k]) / (t[k + 1] - t[k]))


def input_jitter(work, header, netlist, vdd):
    """rms timing noise of the reference buffer and the pfd's two input gates, referred to their inputs.

    Each gate sits at its trip point, and its output noise, integrated to 100 GHz, is divided by the
    slope of its output edge in a transition of the reference path. The divider gate's edge is taken
    as steep as the reference gate's.
    """
    work = Path(work)
    _, cpu_sweep = run_deck(work, "input_sweep", input_sweep_deck(header, netlist, vdd))
    buffer_trip, _ = trip_point(work / "buffer_transfer.txt", vdd)
    compare_trip, _ = trip_point(work / "pfd_transfer.txt", vdd)
    buffer_slope = edge_slope(work / "buffer_edge.txt", vdd, 0)
    gate_slope = edge_slope(work / "buffer_edge.txt", vdd, 1)
    deck = "\n".join(["reference buffer and pfd input noise at the trip points", f".include {header}",
                      f".include {netlist}", "", *input_cells(vdd, buffer_trip, compare_trip, vdd / 2), "",
                      ".control", "set filetype=ascii"]
                     + [f"noise v({node}) {source} dec 20 1e6 1e11\nsetplot noise2\nwrite input_{name}.raw\ndestroy all"
                        for name, node, source in (("buffer", "xrefbuf.a_27_47#", "vreference"),
                                                   ("reference", "xpfd_alone.refb", "vcompare"),
                                                   ("divider", "xpfd_alone.divb", "vcompare"))]
                     + [".endc", ".end"]) + "\n"
    _, cpu_noise = run_deck(work, "input_noise", deck)
    sigmas = {}
    for name in ("buffer", "reference", "divider"):
        vectors = read_raw(work / f"input_{name}.raw")[0][1]
        total = vectors.get("onoise_total", vectors.get("v(onoise_total)"))
        if total is None or not np.isfinite(total[0]) or total[0] <= 0:
            raise SimulationError(f"input_{name}.raw holds no integrated output noise")
        sigmas[name] = float(total[0])
    timing = {"buffer": sigmas["buffer"] / buffer_slope,
              "reference": sigmas["reference"] / gate_slope,
              "divider": sigmas["divider"] / gate_slope}
    return math.sqrt(sum(v**2 for v in timing.values())), cpu_sweep + cpu_noise, timing


def resolved(work, header, netlist):
    work = Path(work).resolve()
    header, netlist = (str(Path(path).resolve()) for path in (header, netlist))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BudgetError(f"{path} does not exist")
    work.mkdir(parents=True, exist_ok=True)
    return work, header, netlist


def oscillator_noise(work, header, netlist, vdd, params):
    """The oscillator's phase noise at the lock point of N = 16.4."""
    work, header, netlist = resolved(work, header, netlist)
    output_hz = (INTEGER_PART + FRACTION / 2**24) * parameter(params, "ref_hz")
    band, tune_v, _ = lock_point(params, output_hz)
    return isf.phase_noise(work / "vco", header, netlist, vdd, band, tune_v, output_hz)


def device_noise(work, header, netlist, vdd, params):
    """The simulations that the gain code leaves alone, side by side: the oscillator's phase noise and the
    pfd's input timing noise."""
    from benches import parallel

    work, header, netlist = resolved(work, header, netlist)
    return parallel.run({
        "vco": partial(oscillator_noise, work, header, netlist, vdd, params),
        "pfd": partial(input_jitter, work / "pfd", header, netlist, vdd),
    })


def run(work, header, netlist, vdd, params, gain_code, charge_curve=None, simulated=None):
    """Integrated jitter of the loop on N = 16.4 and each source's share, in ps; every figure an estimate.
    simulated takes the result of device_noise where the caller ran it already."""
    work, header, netlist = resolved(work, header, netlist)
    ratio = INTEGER_PART + FRACTION / 2**24
    loop = Loop(params, gain_code, ratio)
    if simulated is None:
        simulated = device_noise(work, header, netlist, vdd, params)
    low_pass, high_pass = loop.transfers(GRID)
    low_pass2, high_pass2 = np.abs(low_pass) ** 2, np.abs(high_pass) ** 2
    cpu = {}

    # modulator sequence and the timing errors it makes at the pfd
    words, cpu["modulator"] = modulator_words(work / "modulator")
    timing = pfd_timing(words, ratio, loop.output_hz)
    spread, spread_span = divider_spread(params, words)
    if charge_curve is None:
        curve, curve_source = kink_curve(params, loop.pump_a), "kink of the pump mismatch parameter"
    elif isinstance(charge_curve, (str, Path)):
        curve, curve_source = read_charge_curve(charge_curve), str(charge_curve)
    else:
        curve, curve_source = checked_curve(*charge_curve), "pump bench charge against phase error"
    measured = curve[0]
    curve, curve_extended = extended_curve(curve)
    folded, offset = folded_error(curve, timing + spread)
    curve_used = curve_use(measured, timing + spread, offset)
    curve_used["extended"] = curve_extended

    densities = {}
    sequence_grid = None
    for name, sequence in (("mash", timing), ("divider", spread), ("folded", folded)):
        f, density = sequence_density(sequence, loop.reference_hz)
        lp, _ = loop.transfers(f)
        densities[name] = (f, density * np.abs(lp) ** 2)
        sequence_grid = f
    f, density = sequence_density(timing + spread + folded, loop.reference_hz)
    lp, _ = loop.transfers(f)
    correlated = (f, density * np.abs(lp) ** 2)

    # filter resistors
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    _, zero_branch, pole_branch = loop.impedances(GRID)
    tune_density = 4 * BOLTZMANN * temperature * (np.abs(zero_branch) ** 2 / loop.r2 + np.abs(pole_branch) ** 2 / loop.r3)
    densities["filter"] = (GRID, (loop.gain_hz_per_v / (GRID * loop.output_hz)) ** 2 * tune_density / (2 * np.pi) ** 2
                           * high_pass2)

    # oscillator
    vco = simulated["vco"]
    cpu["vco kicks"], cpu["vco pushing"], cpu["vco noise"] = vco["cpu_isf_s"], vco["cpu_push_s"], vco["cpu_noise_s"]
    densities["vco"] = (GRID, vco_phase_density(vco, GRID) * high_pass2 / (2 * np.pi * loop.output_hz) ** 2)

    # pump and bias, gated by the on time of each state
    errors = timing + spread + offset
    reset = parameter(params, "pfd_reset_s")
    duties = {"both": reset * loop.reference_hz,
              "up": float(np.mean(np.maximum(errors, 0))) * loop.reference_hz,
              "down": float(np.mean(np.maximum(-errors, 0))) * loop.reference_hz}
    noise, cpu["pump noise"] = pump_noise(work / "pump", header, netlist, vdd, gain_code, loop.tune_v)
    for group in ("pump", "bias"):
        densities[group] = (GRID, gated_pump_density(noise, duties, loop.pump_a, loop.reference_hz, group, GRID)
                            * low_pass2)

    # pfd and reference input
    pfd_sigma, cpu["pfd noise"], _ = simulated["pfd"]
    densities["pfd"] = (GRID, 2 * pfd_sigma**2 / loop.reference_hz * low_pass2)

    shares = {name: share(*densities[name]) for name in SHARES}
    independent = sum(shares[name] ** 2 for name in ("vco", "pump", "bias", "filter", "pfd"))
    jitter = math.sqrt(share(*correlated) ** 2 + independent)
    bandwidth, margin = loop.crossover()

    figures = {"jitter_ps": jitter * 1e12, "vco_noise_dbc": vco["noise_dbc"]}
    figures.update({f"share_{name}_ps": shares[name] * 1e12 for name in SHARES})
    details = {
        "band": loop.band, "tune_v": loop.tune_v, "gain_hz_per_v": loop.gain_hz_per_v, "pump_a": loop.pump_a,
        "bandwidth_hz": bandwidth, "phase_margin_deg": margin, "static_offset_s": offset,
        "divider_spread_s": spread_span, "charge_curve": curve_source, "curve_use": curve_used, "duties": duties,
        "vco": vco, "pfd_sigma_s": pfd_sigma, "cpu_s": cpu,
        "root_sum_of_shares_ps": math.sqrt(sum(v**2 for v in shares.values())) * 1e12,
    }
    write_summary(work / "budget.txt", figures, details)
    free_running = (GRID, vco_phase_density(vco, GRID) / (2 * np.pi * loop.output_hz) ** 2)
    write_density_table(work / DENSITY_TABLE, density_table(densities, correlated, free_running, loop.output_hz),
                        loop.output_hz)
    return figures


def curve_lines(use):
    low, high = use["span_s"]
    needed_low, needed_high = use["needed_s"]
    lines = [f"charge curve measured from {low * 1e9:.3f} to {high * 1e9:.3f} ns, "
             f"phase errors with the static offset from {needed_low * 1e9:.3f} to {needed_high * 1e9:.3f} ns"]
    if use["low_s"] > 0 or use["high_s"] > 0:
        ends = [f"{name} end by {reach * 1e12:.0f} ps" for name, reach in (("low", use["low_s"]), ("high", use["high_s"])) if reach > 0]
        lines.append(f"charge curve extended in a straight line past its {' and '.join(ends)}, where its last two slopes "
                     f"agree within {STEADY_END_SLOPE:.0%}. {use['beyond']:.2%} of the cycles fall there. "
                     f"The curve should span {CURVE_SPAN_WANTED_S * 1e9:.1f} ns each side")
    return lines


def write_summary(path, figures, details):
    vco = details["vco"]
    rows = [("jitter_ps", figures["jitter_ps"], "modulator, divider and folded terms together, other sources in root sum of squares")]
    rows += [(f"share_{name}_ps", figures[f"share_{name}_ps"], "") for name in SHARES]
    rows.append(("vco_noise_dbc", figures["vco_noise_dbc"], "free-running, 1 MHz offset, tank ISF and pushing parts together"))
    lines = ["every figure below is an estimate from simulated sensitivities and device noise, not a noisy simulation",
             f"loop: band {details['band']}, vtune {details['tune_v']:.3f} V, {details['gain_hz_per_v'] / 1e6:.1f} MHz/V, "
             f"pump {details['pump_a'] * 1e6:.1f} uA, crossover {details['bandwidth_hz'] / 1e6:.3f} MHz, "
             f"phase margin {details['phase_margin_deg']:.1f} deg",
             f"charge curve: {details['charge_curve']}, static offset {details['static_offset_s'] * 1e12:.1f} ps",
             *curve_lines(details["curve_use"]),
             f"divider delay spread over moduli 13 to 20: {details['divider_spread_s'] * 1e12:.1f} ps",
             f"pump duties: " + ", ".join(f"{k} {v:.4f}" for k, v in details["duties"].items()),
             f"pfd and reference input timing noise: {details['pfd_sigma_s'] * 1e15:.1f} fs rms an edge",
             f"oscillator at {vco['frequency_hz'] / 1e9:.4f} GHz, tank ISF rms {vco['isf_rms'] * 1e-12:.3f} rad/pC, "
             f"mean {vco['isf_mean'] * 1e-12:.3f} rad/pC",
             "oscillator pushing (kHz/uA): " + ", ".join(f"{k} {v * 1e-9:.4g}" for k, v in vco["pushing_hz_per_a"].items()),
             "oscillator bias sensitivity, both sides of a control (MHz/V): "
             + ", ".join(f"{k} {v * 1e-6:.4g}" for k, v in {"gate": vco["gate_hz_per_v"], **vco["group_hz_per_v"]}.items()),
             f"oscillator noise at 1 MHz: tank ISF part {vco['fast_dbc']:.1f}, slow white part {vco['slow_white_dbc']:.1f}, "
             f"slow flicker part {vco['slow_flicker_dbc']:.1f} dBc/Hz",
             "oscillator slow part by source group at 1 MHz (dBc/Hz): "
             + ", ".join(f"{k} {v:.1f}" for k, v in sorted(vco["slow_groups_dbc"].items(), key=lambda item: -item[1])),
             "largest flicker generators at 1 MHz (dBc/Hz): "
             + ", ".join(f"{k} {v:.1f}" for k, v in vco["slow_flicker_devices_dbc"].items()),
             f"oscillator core power {vco['core_power_w'] * 1e3:.2f} mW, figure of merit {vco['figure_of_merit_db']:.1f} dBc/Hz",
             f"root sum of squares of the shares: {details['root_sum_of_shares_ps']:.3f} ps",
             "cpu seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in details["cpu_s"].items()), ""]
    lines += [f"{name} = {value:.4g}  (estimate{'; ' + note if note else ''})" for name, value, note in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="noise budget of the loop on N = 16.4 (estimate)")
    parser.add_argument("params")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("--work", default="build/budget/run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--gain-code", type=int, required=True)
    parser.add_argument("--charge-curve")
    arguments = parser.parse_args()
    result = run(arguments.work, arguments.header, arguments.netlist, arguments.vdd, read_params(arguments.params),
                 arguments.gain_code, arguments.charge_curve)
    print(Path(arguments.work, "budget.txt").read_text(), end="")
