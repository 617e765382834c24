import math
import re
from pathlib import Path

import numpy as np

from model.noise_sim import SimulationError, device_contributions, read_raw, run_deck

STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 30
KICKS = 20
CYCLES_BETWEEN_KICKS = 6
KICK_CHARGE_C = 20e-15
KICK_RISE_S = 5e-12
HARMONICS = 5
PUSH_SETTLE_CYCLES = 36
PUSH_WINDOW_CYCLES = 24
PUSH_AGREEMENT = 0.05
PUSH_FLOOR_HZ = 500.0
NOISE_PHASES = 16
# ib_vco is left free: the mirror's noise reaches the held tail through the gate filter at each offset
HELD_NODES = ("tankp", "tankn", "gp", "gn", "tail")
OFFSET_HZ = 1e6
SLOW_START_HZ = 1e3
SLOW_STOP_HZ = 1e8
SLOW_POINTS_PER_DECADE = 10
REFERENCE = "_ref"

# static currents into each node, small against what the node carries
PUSHES = {"tankp": ("tankp", 100e-6), "gate": ("gp", 0.5e-6), "tail": ("tail", 30e-6)}
# into one side of each varactor group, as into gp
GROUP_PUSH_A = 0.5e-6
# the gate and group shifts of the pushed copies must tell the sensitivities apart
GROUP_CONDITION = 1e3
SUPPLIES = ("vdd", "vss")

COPY_NODES = ("vtune", "vtune_source", "tankp", "tankn", "gp", "gn", "tail", "ib_vco", "ib_cml1", "ib_cml2", "ib_if",
              "ib_buf", "ib_amp", "outp", "outn", "c2p", "c2n", "mod1p", "mod1n", "centre")


def exposed_netlist(netlist_text):
    """The netlist with the oscillator's gate and tail nodes brought out as ports."""
    pattern = re.compile(r"^(\.subckt vco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib)\s*$", re.M)
    if not pattern.search(netlist_text):
        raise SimulationError("the netlist holds no vco subcircuit with the expected ports")
    return pattern.sub(r"\1 gp gn tail", netlist_text, count=1)


def instances(netlist_text, subcircuit="vco"):
    """Instance name, nodes and model of each line of a subcircuit, continuation lines joined."""
    body, inside = [], False
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and not fields[0].startswith("*"):
            models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
            if models:
                body.append((fields[0], fields[1:models[0]], fields[models[0]]))
    return body


def varactor_network(netlist_text):
    """The varactor groups as (p node, n node) pairs and the resistors that bias them.

    A group node is a varactor's terminal other than vtune, and its side is that of the tank node that
    its coupling capacitor reaches. The network is every resistor reached from the group nodes through
    resistors, short of the supplies and the pair's gate nodes."""
    body = instances(netlist_text)
    if not body:
        raise SimulationError("the netlist holds no vco subcircuit")
    resistors = [(name, nodes[:2]) for name, nodes, model in body if "__res_" in model]
    capacitors = [(name, nodes[:2]) for name, nodes, model in body if "__cap_mim" in model]
    nodes = [nodes[0] if nodes[1] == "vtune" else nodes[1]
             for _, nodes, model in body if "__cap_var" in model and "vtune" in nodes[:2]]
    groups, sides = {}, {}
    for node in nodes:
        tanks = {end for _, ends in capacitors if node in ends for end in ends if end in ("tankp", "tankn")}
        taps = {end for _, ends in resistors if node in ends for end in ends if end != node}
        if len(tanks) != 1 or len(taps) != 1:
            raise SimulationError(f"varactor node {node} has {len(tanks)} tank couplings and {len(taps)} bias feeds")
        tap, tank = taps.pop(), tanks.pop()
        if (tap, tank) in sides:
            raise SimulationError(f"two varactor nodes on {tank} are fed from {tap}")
        sides[(tap, tank)] = node
        groups.setdefault(tap, []).append(node)
    pairs = []
    for tap, members in groups.items():
        if set((tap, tank) for tank in ("tankp", "tankn")) - set(sides):
            raise SimulationError(f"the varactor group fed from {tap} has no node on each side")
        pairs.append((sides[(tap, "tankp")], sides[(tap, "tankn")]))
    if not pairs:
        raise SimulationError("the vco subcircuit holds no varactor group")

    stops = set(SUPPLIES) | set(HELD_NODES) | {"vtune"}
    reached, frontier, network = set(nodes), list(nodes), set()
    while frontier:
        node = frontier.pop()
        for name, ends in resistors:
            if node in ends and name not in network:
                network.add(name)
                for end in ends:
                    if end not in reached and end not in stops:
                        reached.add(end)
                        frontier.append(end)
    # the gate feed keeps its own group
    return pairs, sorted(name for name in network if group_of(f"xvco.{name}") == "other")


def group_pushes(pairs):
    """One pushed copy for each varactor group, its current into the group's tankp side."""
    return {f"group_{p}": (f"xvco.{p}", GROUP_PUSH_A) for p, _ in pairs}


def copy_node(node, suffix):
    """A node of a renamed copy: a port takes the suffix, an internal node the copy's own vco."""
    if node.startswith("xvco."):
        return f"xvco{suffix}.{node[5:]}"
    return f"{node}{suffix}"


def band_bits(band):
    if not 0 <= band <= 63:
        raise ValueError(f"band {band} is outside 0 to 63")
    return [(band >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def supply_lines(header, netlist, vdd, band):
    bits = band_bits(band)
    return [f".include {header}", f".include {netlist}", ".option method=trap", "",
            "* supplies and controls",
            f"vsupply vdd 0 {vdd}",
            f"ven en 0 {vdd}",
            *[f"vband{5 - k} band{5 - k} 0 {bit * vdd}" for k, bit in enumerate(bits)],
            f"vmodin modinp 0 {vdd - 0.4}"]


def copy_lines(vtune, suffix=""):
    """One oscillator with its coil, bias, buffer and first divider cell; suffix renames its own nodes."""
    lines = [
        f"vtunesource vtune_source 0 {vtune}",
        "xrtune vtune_source vtune 0 sky130_fd_pr__res_high_po_1p41 l=3.14 ; 1 kohm of filter output",
        "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
        "vcentre vdd centre 0",
        "xcoil tankp tankn centre coil",
        "xvco vdd 0 tankp tankn vtune band5 band4 band3 band2 band1 band0 ib_vco gp gn tail vco",
        "xbuffer vdd 0 tankp tankn outp outn ib_buf lo_buffer",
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
    if not suffix:
        return lines
    renamed = []
    for line in lines:
        body, _, comment = line.partition(" ;")
        fields = body.split()
        fields = [fields[0] + suffix] + [f + suffix if f in COPY_NODES else f for f in fields[1:]]
        renamed.append(" ".join(fields) + (" ;" + comment if comment else ""))
    return renamed


def start_lines(suffix):
    return [f"istart{suffix} 0 tankp{suffix} pulse(0 1m 0.1n 20p 20p 60p)"]


def oscillator_cells(header, netlist, vdd, band, vtune):
    return [*supply_lines(header, netlist, vdd, band), "", "* oscillator with its loads", *copy_lines(vtune)]


def kick_schedule(period_s):
    """Kick times into tankp, the phases spread over the cycle in a scrambled order."""
    start = SETTLE_CYCLES * period_s
    kicks = []
    for k in range(KICKS):
        phase = ((k * 7) % KICKS + 0.5) / KICKS
        kicks.append(start + (k * CYCLES_BETWEEN_KICKS + phase) * period_s)
    stop = start + (KICKS * CYCLES_BETWEEN_KICKS + 1) * period_s
    return np.array(kicks), stop


def kick_source(name, node, times):
    amplitude = KICK_CHARGE_C / KICK_RISE_S
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_RISE_S:.6e} 0", f"{t:.6e} {amplitude:.6e}", f"{t + KICK_RISE_S:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_deck(header, netlist, vdd, band, vtune, period_s, kicks, stop):
    """Two identical oscillators on one time grid, of which only the first is kicked."""
    step = period_s / STEPS_PER_CYCLE
    held = [f"v({node}{REFERENCE})" for node in HELD_NODES]
    saved = " ".join(["v(tankp)", "v(tankn)", f"v(tankp{REFERENCE})", f"v(tankn{REFERENCE})", *held[2:],
                      f"i(vcentre{REFERENCE})"])
    lines = ["vco tank impulse sensitivity against an unkicked twin", *supply_lines(header, netlist, vdd, band), "",
             "* kicked oscillator", *copy_lines(vtune), *start_lines(""),
             kick_source("ikick", "tankp", kicks), "",
             "* reference oscillator", *copy_lines(vtune, REFERENCE), *start_lines(REFERENCE), "",
             f".save {saved}", ".control", "set filetype=ascii",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             f"wrdata isf.txt {saved}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_vectors(suffix, pairs):
    """The gate and group nodes of one copy, whose means give its bias shifts."""
    nodes = ["gp", "gn", *(f"xvco.{node}" for pair in pairs for node in pair)]
    return [f"v({copy_node(node, suffix)})" for node in nodes]


def push_deck(header, netlist, vdd, band, vtune, period_s, pairs=()):
    """A reference oscillator and one copy for each static current, on one time grid. The gate and group
    copies and the reference also save their gate and group nodes."""
    step = period_s / STEPS_PER_CYCLE
    stop = (PUSH_SETTLE_CYCLES + PUSH_WINDOW_CYCLES + 3) * period_s
    lines = ["vco frequency pushing by static currents", *supply_lines(header, netlist, vdd, band), "",
             "* reference oscillator", *copy_lines(vtune, REFERENCE), *start_lines(REFERENCE)]
    saved = [f"v(tankp{REFERENCE})", f"v(tankn{REFERENCE})"]
    biased = list(bias_vectors(REFERENCE, pairs)) if pairs else []
    for name, (node, current) in {**PUSHES, **group_pushes(pairs)}.items():
        suffix = f"_{name}"
        lines += ["", f"* {name} copy", *copy_lines(vtune, suffix), *start_lines(suffix),
                  f"ipush{suffix} 0 {copy_node(node, suffix)} dc {current:.4e}"]
        saved += [f"v(tankp{suffix})", f"v(tankn{suffix})"]
        if pairs and (name == "gate" or name.startswith("group_")):
            biased += bias_vectors(suffix, pairs)
    saved += biased
    lines += ["", f".save {' '.join(saved)}", ".control", "set filetype=ascii",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"wrdata push.txt {' '.join(saved)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def paired_crossings(reference, other):
    """The other oscillator's crossings matched one to one with the reference's, by nearest time.

    A reference crossing more than half a period before the other's first or after its last has no
    partner and is NaN: a copy that runs a little slower can leave its last crossing past the run's stop."""
    if len(reference) < 2 or len(other) < 2:
        raise SimulationError("an oscillator did not start")
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(other, reference), 1, len(other) - 1)
    nearest = np.where(np.abs(other[index] - reference) < np.abs(other[index - 1] - reference), index, index - 1)
    covered = (reference >= other[0] - period / 2) & (reference <= other[-1] + period / 2)
    judged = covered & (np.arange(len(reference)) >= len(reference) // 2)
    if not np.any(judged):
        raise SimulationError("the oscillators share no crossings in the second half of the run")
    matched = np.where(covered, other[nearest], np.nan)
    if np.max(np.abs(matched[judged] - reference[judged])) > period / 4:
        raise SimulationError("the oscillators drifted apart by more than a quarter cycle")
    return matched


def kick_shifts(reference, kicked, kicks):
    """Phase shift of each kick: the twins' crossing difference before the next kick less that before this one."""
    difference = paired_crossings(reference, kicked) - reference
    period = float(np.median(np.diff(reference)))
    before = reference < kicks[0] - period
    if not np.any(before) or not np.all(np.abs(difference[before]) <= 1e-15):
        raise SimulationError("the twins differ before the first kick")
    # read each level a whole kick width before the kick, since a kick that overlaps a crossing moves it
    bounds = np.append(kicks, reference[-1] + period)
    levels = []
    for low in bounds:
        earlier = np.nonzero(reference < low - 2 * KICK_RISE_S)[0]
        if len(earlier) == 0:
            raise SimulationError("a kick came before the first crossing")
        if np.isnan(difference[earlier[-1]]):
            raise SimulationError("the kicked twin has no crossing beside the reference's at the end of a kick")
        levels.append(difference[earlier[-1]])
    phases = np.array([((k - reference[reference <= k][-1]) / period) % 1.0 for k in kicks])
    # an earlier crossing is a phase advance
    return phases, -2 * np.pi * np.diff(levels) / period, period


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


def pushing(reference, copy, current):
    """Frequency change per ampere from the slope of the crossing difference over the settled window.

    The window's two halves must give slopes that agree within PUSH_AGREEMENT of the larger one, or
    within PUSH_FLOOR_HZ, so that a bias still recovering is not read as a frequency.
    """
    difference = paired_crossings(reference, copy) - reference
    period = float(np.median(np.diff(reference)))
    if len(reference) < PUSH_SETTLE_CYCLES + PUSH_WINDOW_CYCLES:
        raise SimulationError("too few crossings for the pushing window")
    window = slice(PUSH_SETTLE_CYCLES, PUSH_SETTLE_CYCLES + PUSH_WINDOW_CYCLES)
    times, values = reference[window], difference[window]
    if np.any(np.isnan(values)):
        raise SimulationError("a pushed copy lacks a crossing beside the reference's in the pushing window")
    half = PUSH_WINDOW_CYCLES // 2
    slopes = [np.polyfit(times[part], values[part], 1)[0] for part in (slice(None, half), slice(half, None))]
    whole = np.polyfit(times, values, 1)[0]
    frequencies = [-slope / period for slope in (whole, *slopes)]
    if abs(frequencies[1] - frequencies[2]) > max(PUSH_AGREEMENT * max(abs(frequencies[1]), abs(frequencies[2])), PUSH_FLOOR_HZ):
        raise SimulationError(f"the frequency of a pushed copy has not settled: {frequencies[1]:.4g} against "
                              f"{frequencies[2]:.4g} Hz")
    return frequencies[0] / current, frequencies[1:]


def window_mean(t, v, crossings):
    """Mean of a node over the pushing window of its own oscillator's crossings."""
    if len(crossings) < PUSH_SETTLE_CYCLES + PUSH_WINDOW_CYCLES + 1:
        raise SimulationError("too few crossings for the pushing window")
    start, stop = crossings[PUSH_SETTLE_CYCLES], crossings[PUSH_SETTLE_CYCLES + PUSH_WINDOW_CYCLES]
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


def bias_sensitivities(shifts_v, shifts_hz):
    """Frequency change per volt on one side of each bias control, from copies that each moved several.

    shifts_v holds a row for each pushed copy and a column for each control, the shift of the control's
    two sides added; shifts_hz the copies' frequency changes. The sides of a control are taken as equal
    by the oscillator's symmetry."""
    shifts_v = np.asarray(shifts_v, dtype=float)
    shifts_hz = np.asarray(shifts_hz, dtype=float)
    if shifts_v.ndim != 2 or shifts_v.shape[0] != shifts_v.shape[1] or shifts_hz.shape != (shifts_v.shape[0],):
        raise SimulationError("the bias shifts need one copy for each control")
    if not (np.all(np.isfinite(shifts_v)) and np.all(np.isfinite(shifts_hz))):
        raise SimulationError("a bias or frequency shift is not finite")
    condition = np.linalg.cond(shifts_v)
    if not condition < GROUP_CONDITION:
        raise SimulationError(f"the pushed copies move their controls too much alike (condition {condition:.3g})")
    return np.linalg.solve(shifts_v, shifts_hz)


def bias_points(t, columns, crossings, period):
    """Held node voltages of the reference at NOISE_PHASES points of its last whole cycle."""
    start = crossings[crossings < t[-1] - period][-1]
    phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    times = start + phases * period
    return phases, np.column_stack([np.interp(times, t, columns[:, c]) for c in range(columns.shape[1])])


def tank_weights(sensitivity, phase):
    """Tank ISF less its mean at one phase; tankn is tankp half a cycle later."""
    return {"tankp": fourier_value(sensitivity, phase) - sensitivity[0],
            "tankn": fourier_value(sensitivity, phase + 0.5) - sensitivity[0]}


def push_weights(gains):
    return {"tankp": gains["tankp"], "tankn": gains["tankp"], "gp": gains["gate"], "gn": gains["gate"],
            "tail": gains["tail"]}


def noise_deck(header, netlist, vdd, band, vtune, frequency, phases, voltages, sensitivity, gains, groups=None):
    """Held nodes at each bias point; tank currents weighted by the ISF, then node currents by the pushing
    and the varactor group nodes by their sensitivities (groups, Hz/V for each node)."""
    groups = groups or {}
    lines = ["vco device noise at the bias points of one cycle", *oscillator_cells(header, netlist, vdd, band, vtune), "",
             "* held nodes, and their currents weighted"]
    for k, node in enumerate(HELD_NODES):
        lines.append(f"vhold_{node} {node} 0 dc {voltages[0][k]:.6f}")
    lines.append("vweight_input weight_input 0 dc 0 ac 1")
    lines.append("rweight_input weight_input 0 1")
    chain = [(f"hweight_{node}", f"vhold_{node} 1") for node in HELD_NODES]
    chain += [(f"eweight_{node.split('.')[-1]}", f"{node} 0 0") for node in groups]
    previous = "0"
    for k, (name, control) in enumerate(chain):
        top = "weighted" if k == len(chain) - 1 else f"weighted{k}"
        lines.append(f"{name} {top} {previous} {control}")
        previous = top
    lines += ["", ".control", "set filetype=ascii"]
    slow = push_weights(gains)
    for p, phase in enumerate(phases):
        fast = tank_weights(sensitivity, phase)
        for k, node in enumerate(HELD_NODES):
            lines.append(f"alter vhold_{node} dc = {voltages[p][k]:.6f}")
        sweeps = (("fast", fast, f"lin 2 {frequency:.6e} {frequency * 1.001:.6e}"),
                  ("slow", slow, f"dec {SLOW_POINTS_PER_DECADE} {SLOW_START_HZ:.6e} {SLOW_STOP_HZ:.6e}"))
        for name, weights, sweep in sweeps:
            for node in HELD_NODES:
                lines.append(f"alter hweight_{node} gain = {weights.get(node, 0.0):.6e}")
            for node, weight in groups.items():
                lines.append(f"alter eweight_{node.split('.')[-1]} gain = {weight if name == 'slow' else 0.0:.6e}")
            lines += [f"noise v(weighted) vweight_input {sweep} 1",
                      "setplot noise1", f"write {name}{p}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum_at(path):
    vectors = read_raw(path)[0][1]
    spectrum = vectors.get("onoise_spectrum")
    if spectrum is None or len(spectrum) != 2 or not np.all(np.isfinite(spectrum)):
        raise SimulationError(f"{path} holds no two-point output spectrum")
    return vectors, float(spectrum[0])


def slow_noise(work, phases):
    """Frequency noise at each offset of the sweep, in Hz^2/Hz: the white part averaged over the cycle as a
    density, each device's flicker averaged over the cycle as an amplitude, since its sign does not change.

    Returns the offsets, the white part, and each device's flicker and other noise, each a vector over the offsets.
    """
    offsets, white, amplitude, devices = None, [], {}, {}
    for p in range(len(phases)):
        path = Path(work) / f"slow{p}.raw"
        vectors = read_raw(path)[0][1]
        frequency, spectrum = vectors.get("frequency"), vectors.get("onoise_spectrum")
        if frequency is None or spectrum is None or len(frequency) < 2 or len(spectrum) != len(frequency):
            raise SimulationError(f"{path} holds no output spectrum over the offsets")
        if not (np.all(np.isfinite(spectrum)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
            raise SimulationError(f"{path} holds offsets or densities that are not finite and rising")
        if offsets is None:
            offsets = frequency
        elif len(frequency) != len(offsets) or not np.allclose(frequency, offsets, rtol=1e-9, atol=0):
            raise SimulationError(f"{path} was read at other offsets than the first bias point")
        flicker = np.zeros_like(offsets)
        for device, (part, rest) in device_contributions(vectors).items():
            amplitude[device] = amplitude.get(device, 0.0) + part / len(phases)
            devices[device] = devices.get(device, 0.0) + rest**2 / len(phases)
            flicker += part**2
        white.append(np.maximum(spectrum**2 - flicker, 0.0))
    if offsets is None:
        raise SimulationError("no bias points were read")
    return offsets, np.mean(white, axis=0), {device: value**2 for device, value in amplitude.items()}, devices


def slow_phase_density(offsets, frequency_density, f):
    """Phase density in rad^2/Hz at f from frequency noise in Hz^2/Hz read at the offsets, interpolated in
    log-log between them, S_phi = S_f / f^2."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(frequency_density, dtype=float)
    f = np.asarray(f, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or len(offsets) < 2:
        raise SimulationError("offsets and frequency noise must be matching vectors")
    if not (np.all(np.isfinite(offsets)) and np.all(offsets > 0) and np.all(np.diff(offsets) > 0)):
        raise SimulationError("the offsets must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError("a frequency noise density is not finite and positive")
    if np.min(f) < offsets[0] * (1 - 1e-9) or np.max(f) > offsets[-1] * (1 + 1e-9):
        raise SimulationError(f"the frequency noise covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, "
                              f"not {np.min(f):.3g} to {np.max(f):.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(offsets), np.log(density))) / f**2


def fast_noise(work, phases):
    """Phase-rate density from the tank ISF less its mean, (rad/s)^2/Hz, averaged over the cycle."""
    return float(np.mean([spectrum_at(Path(work) / f"fast{p}.raw")[1] ** 2 for p in range(len(phases))]))


def group_of(device, network=()):
    """Source group of a noise generator, by the instance path in its name; network names the resistors of
    the varactor bias network."""
    name = f".{device}."
    for marks, group in (((".xvco.xm1.", ".xvco.xm2."), "pair"), ((".xvco.xmtail.",), "tail"),
                         ((".xvco.xmref.", ".xbias."), "mirror"), ((".xvco.xrfilter.", ".xvco.xmbypass."), "tail filter"),
                         ((".xvco.xrgp.", ".xvco.xrgn.", ".xvco.xrgate."), "gate"),
                         (tuple(f".xvco.{resistor}." for resistor in network), "varactor bias")):
        if any(mark in name for mark in marks):
            return group
    return "other"


def phase_noise(work, header, netlist, vdd, band, vtune, frequency_hz):
    """Free-running oscillator phase noise: the tank ISF with the device noise near the carrier's harmonics,
    and the frequency pushing of static node currents with the device noise near zero frequency.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    pairs, network = varactor_network(text)
    exposed = work / "cells_exposed.spice"
    exposed.write_text(exposed_netlist(text))
    period_guess = 1.0 / frequency_hz

    # frequency pushing of static node currents, the varactor groups' copies among them
    pushes = {**PUSHES, **group_pushes(pairs)}
    _, cpu_push = run_deck(work, "vco_push", push_deck(header, exposed, vdd, band, vtune, period_guess, pairs))
    biased = ["reference", "gate", *(name for name in pushes if name.startswith("group_"))]
    width = 2 + 2 * len(pairs)
    t, columns = load_table(work / "push.txt", 2 + 2 * len(pushes) + width * len(biased))
    base = rising_crossings(t, columns[:, 0] - columns[:, 1])
    gains, halves, crossings = {}, {}, {"reference": base}
    for k, (name, (_, current)) in enumerate(pushes.items()):
        crossings[name] = rising_crossings(t, columns[:, 2 + 2 * k] - columns[:, 3 + 2 * k])
        gains[name], halves[name] = pushing(base, crossings[name], current)

    # each copy's gate and group shifts, the two sides of a control added
    first = 2 + 2 * len(pushes)
    means = {}
    for c, name in enumerate(biased):
        values = [window_mean(t, columns[:, first + c * width + v], crossings[name]) for v in range(width)]
        means[name] = np.array(values[0::2]) + np.array(values[1::2])
    shifts_v = [means[name] - means["reference"] for name in biased[1:]]
    shifts_hz = [gains[name] * pushes[name][1] for name in biased[1:]]
    sensitivity_v = bias_sensitivities(shifts_v, shifts_hz)
    group_weights = {f"xvco.{node}": float(k) for (p, n), k in zip(pairs, sensitivity_v[1:]) for node in (p, n)}
    group_gains = {p: gains.pop(f"group_{p}") for p, _ in pairs}
    for p, _ in pairs:
        halves.pop(f"group_{p}")

    # tank ISF against the unkicked twin, kicked on the period that the same step gives
    kick_period = float(np.median(np.diff(base[PUSH_SETTLE_CYCLES:])))
    kicks, stop = kick_schedule(kick_period)
    _, cpu_isf = run_deck(work, "vco_isf", isf_deck(header, exposed, vdd, band, vtune, kick_period, kicks, stop))
    t, columns = load_table(work / "isf.txt", 4 + len(HELD_NODES) - 2 + 1)
    kicked = rising_crossings(t, columns[:, 0] - columns[:, 1])
    reference = rising_crossings(t, columns[:, 2] - columns[:, 3])
    if len(reference) < SETTLE_CYCLES:
        raise SimulationError("the oscillator did not start")
    phases_kicked, shifts, period = kick_shifts(reference, kicked, kicks)
    sensitivity = fourier_fit(phases_kicked, shifts / KICK_CHARGE_C)
    fit_residual = float(np.max(np.abs(fourier_value(sensitivity, phases_kicked) - shifts / KICK_CHARGE_C)))
    held = columns[:, 2:2 + len(HELD_NODES)]
    phases, voltages = bias_points(t, held, reference, period)
    last = (t > reference[-1] - 10 * period) & (t <= reference[-1])
    centre_a = float(np.trapezoid(columns[last, -1], t[last]) / (t[last][-1] - t[last][0]))

    deck = noise_deck(header, exposed, vdd, band, vtune, 1.0 / period, phases, voltages, sensitivity, gains,
                      group_weights)
    _, cpu_noise = run_deck(work, "vco_noise", deck)
    fast_rate = fast_noise(work, phases)
    offsets, slow_white, slow_flicker, slow_devices = slow_noise(work, phases)
    slow_total = slow_white + sum(slow_flicker.values())

    # phase densities at the offset in rad^2/Hz; L = S / 2
    omega = 2 * np.pi * OFFSET_HZ

    def at_offset(frequency_density):
        return float(slow_phase_density(offsets, np.maximum(frequency_density, 1e-300), OFFSET_HZ))

    fast_phase = fast_rate / omega**2
    white_phase = at_offset(slow_white)
    flicker_phase = at_offset(sum(slow_flicker.values()))
    groups = {}
    for device in set(slow_flicker) | set(slow_devices):
        name = group_of(device, network)
        groups[name] = groups.get(name, 0.0) + slow_devices.get(device, 0.0) + slow_flicker.get(device, 0.0)
    groups = {name: at_offset(value) for name, value in groups.items()}
    ranked = sorted(((device, at_offset(value)) for device, value in slow_flicker.items()), key=lambda item: -item[1])[:3]
    total = fast_phase + at_offset(slow_total)
    power_w = vdd * centre_a
    noise_dbc = 10 * math.log10(total / 2)
    figure_of_merit = -noise_dbc + 20 * math.log10(1.0 / period / OFFSET_HZ) - 10 * math.log10(power_w / 1e-3)
    return {
        "frequency_hz": 1.0 / period,
        "fast_phase_rad2": fast_phase,
        "slow_white_phase_rad2": white_phase,
        "slow_flicker_phase_rad2": flicker_phase,
        "noise_dbc": noise_dbc,
        "fast_dbc": 10 * math.log10(fast_phase / 2),
        "slow_white_dbc": 10 * math.log10(max(white_phase, 1e-300) / 2),
        "slow_flicker_dbc": 10 * math.log10(max(flicker_phase, 1e-300) / 2),
        "slow_groups_dbc": {name: 10 * math.log10(value / 2) for name, value in groups.items() if value > 0},
        "slow_flicker_devices_dbc": {device: 10 * math.log10(max(value, 1e-300) / 2) for device, value in ranked},
        "slow_offsets_hz": offsets,
        "slow_frequency_hz2": slow_total,
        "core_power_w": power_w,
        "figure_of_merit_db": figure_of_merit,
        "isf_rms": float(np.sqrt(np.mean(fourier_value(sensitivity, np.arange(64) / 64) ** 2))),
        "isf_mean": float(sensitivity[0]),
        "isf_fit_residual": fit_residual,
        "kick_phase_gap": float(np.max(np.diff(np.append(np.sort(phases_kicked), np.min(phases_kicked) + 1)))),
        "pushing_hz_per_a": gains,
        "group_pushing_hz_per_a": group_gains,
        "gate_hz_per_v": float(2 * sensitivity_v[0]),
        "group_hz_per_v": {p: float(2 * k) for (p, _), k in zip(pairs, sensitivity_v[1:])},
        "varactor_network": network,
        "pushing_halves_hz": halves,
        "cpu_isf_s": cpu_isf,
        "cpu_push_s": cpu_push,
        "cpu_noise_s": cpu_noise,
    }
