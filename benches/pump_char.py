import re
import resource
import subprocess
from functools import partial
from pathlib import Path

import numpy as np

from benches import ngspice_log, pump_measure, waves

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 5e-9
WINDOW_BEFORE = 3e-9
EDGE = 200e-12
ENABLE = 2e-9
STEP = 50e-12

LEAST_UNITS = 24
NOMINAL_GAIN_CODE = 26
TRIM_LOWEST = -16
TRIM_HIGHEST = 15
TAP_SHARES = (11 / 36, 17 / 36, 23 / 36)
LOCK_SHARE = TAP_SHARES[1]
BAND = 34

CURVE_OFFSETS = tuple(sign * lag * 1e-12 for lag in (1200, 1000, 800, 600, 400, 200, 100, 50, 20) for sign in (-1, 1)) + (0.0,)
ERROR_OFFSETS = tuple(lag * 1e-12 for lag in (0, 0, 20, 20, -20, -20, 50, 50, -50, -50))
QUICK_OFFSETS = (0.0, 0.0)
SPUR_CYCLES = 12
SPUR_HARMONICS = 5
MODULATED_CYCLES = 64
MODULATED_WARM = 4

# besides ngspice_log's failures, the messages of a command that names what does not exist
MISSING_PATTERN = re.compile(r"could not find|unknown subckt|no such vector", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, which keeps one mismatch sample across alter and repeated analyses."""

    def __init__(self, work, name, circuit):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / ".spiceinit").write_text("set num_threads=1\n")
        deck = self.work / f"{name}.sp"
        deck.write_text("\n".join([f"soalo pump bench {name}", *circuit, ".end"]) + "\n")
        self.name = name
        self.count = 0
        self.log = open(self.work / f"{name}.log", "w")
        self.started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7")

    def command(self, *lines):
        self.count += 1
        marker = f"{self.name}_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationError(f"{self.name}: ngspice stopped before {lines[0]!r} finished")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.write("".join(output))
        self.log.flush()
        body = [line for line in output if not PROMPT.match(line)]
        failed = ngspice_log.failures("".join(body)) + [line.strip() for line in body if MISSING_PATTERN.search(line)]
        if failed:
            raise SimulationError(f"{self.name}: {failed[0][:300]}")
        return "".join(output)

    def value(self, expression):
        text = self.command(f"let result = {expression}", "print result")
        found = re.search(r"^result = (\S+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{self.name}: no value for {expression}")
        return float(found.group(1))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait(timeout=60)
        self.log.close()
        if code:
            raise SimulationError(f"{self.name}: ngspice exited with {code}")
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.started

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.cpu_seconds = self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def trim_word(code):
    if not TRIM_LOWEST <= code <= TRIM_HIGHEST:
        raise ValueError(f"trim code {code} is outside {TRIM_LOWEST} to {TRIM_HIGHEST}")
    return bits(code % 32, 5)


def code_alters(vdd, gain_code, trim_code):
    names = [f"vgain{bit}" for bit in reversed(range(6))] + [f"vtrim{bit}" for bit in reversed(range(5))]
    levels = [*bits(gain_code, 6), *trim_word(trim_code)]
    return [f"alter {name} dc = {level * vdd:.4f}" for name, level in zip(names, levels)]


def code_sources():
    names = ([f"vgain{bit} gain{bit}" for bit in reversed(range(6))] + [f"vtrim{bit} trim{bit}" for bit in reversed(range(5))]
             + [f"vforce{bit} force{bit}" for bit in (1, 0)])
    return [f"{name} 0 0" for name in names]


def common_lines(header, netlist, vdd):
    return [
        f".include {header}",
        f".include {netlist}",
        ".option method=trap reltol=1e-4",
        f"vdd vdd 0 {vdd:.4f}",
        f"ven en 0 {vdd:.4f}",

        "* bias block, its other outputs into the input diodes of their blocks",
        "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
        *(f"xload_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58"
          for name in ("vco", "cml1", "cml2", "if", "buf")),
        *code_sources(),
    ]


def divider_pwl(vdd, offsets):
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        edge = FIRST_EDGE + cycle * PERIOD + offset
        for time, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, vdd), (edge + PERIOD / 2 - EDGE / 2, vdd),
                            (edge + PERIOD / 2 + EDGE / 2, 0)):
            points.append(f"{time * 1e9:.5f}n {level:.4f}")
    return " ".join(points)


def tran_circuit(header, netlist, vdd, lock_volts, offsets):
    lock = f"{lock_volts:.4f}"
    return [
        *common_lines(header, netlist, vdd),
        f"vdig vdig 0 {vdd:.4f}",
        f"vpfd_en pfd_en 0 pwl(0 0 {ENABLE * 1e9:.3f}n 0 {(ENABLE + EDGE) * 1e9:.3f}n {vdd:.4f})",

        "* reference and divider output through kit buffers",
        f"vrefsrc refsrc 0 pulse(0 {vdd:.4f} {(FIRST_EDGE - EDGE / 2) * 1e9:.3f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.3f}n)",
        f"vdivsrc divsrc 0 pwl({divider_pwl(vdd, offsets)})",
        "xrefbuf refsrc 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2",
        "xdivbuf divsrc 0 0 vdig vdig div sky130_fd_sc_hd__buf_2",
        "cw_ref ref 0 8f ; 60 um from the reference pad buffer",
        "cw_div div 0 8f ; 60 um from the retiming flop",

        "* pfd and pump",
        "xpfd vdd 0 pfd_en ref div up upb dn dnb pfd",
        "cw_up up 0 2f ; abutted",
        "cw_dn dn 0 2f ; abutted",
        "xpump vdd 0 up upb dn dnb cp gain5 gain4 gain3 gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 force1 force0 ib_amp pump",

        "* the pump current is read from the drop on a small kit resistor, whose value a twin gives",
        "xsense cp filt 0 sky130_fd_pr__res_high_po_5p73 l=1 mult=4",
        "vcal cal 0 1",
        "xcal cal 0 0 sky130_fd_pr__res_high_po_5p73 l=1 mult=4",

        "* filter and the oscillator's varactors, the oscillator held off",
        "xfilter filt vtune 0 loop_filter",
        "cw_vtune vtune 0 20f ; 150 um from the filter to the varactors",
        f"xvco vdd 0 tankp tankn vtune {' '.join('band_high' if bit else '0' for bit in bits(BAND, 6))} 0 vco",
        f"vband band_high 0 {vdd:.4f}",
        "xcoil tankp tankn vdd coil",
        f".ic v(cp)={lock} v(filt)={lock} v(xfilter.zero)={lock} v(vtune)={lock}",

        "* the varactor model's operating point otherwise puts the tank far below ground, and the tank",
        "* then rings into vtune through the first cycles",
        f".ic v(tankp)={vdd:.4f} v(tankn)={vdd:.4f}",
    ]


class TranBench:
    """PFD, pump and filter driven by the reference and a divider output at set offsets, one ngspice process."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0

    def run(self, gain_code, trim_code, offsets, vectors=()):
        self.runs += 1
        table = f"tran_{self.runs}.txt"
        stop = FIRST_EDGE + len(offsets) * PERIOD - WINDOW_BEFORE + 0.5e-9
        self.session.command(
            *code_alters(self.vdd, gain_code, trim_code),
            f"alter vdivsrc pwl = [ {divider_pwl(self.vdd, offsets)} ]",
            f"tran {STEP * 1e12:.0f}p {stop * 1e9:.3f}n 0 {STEP * 1e12:.0f}p",
            "let isense = -(v(cp) - v(filt)) * i(vcal)",
            f"wrdata {table} v(ref) v(div) v(up) v(dn) isense {' '.join(vectors)}",
        )
        columns = waves.read_table(self.session.work / table)
        starts = [FIRST_EDGE + cycle * PERIOD - WINDOW_BEFORE for cycle in range(len(offsets))]
        threshold = self.vdd / 2
        measured = pump_measure.cycle_offsets(columns["time"], columns["v(ref)"], columns["v(div)"], threshold, starts, PERIOD)
        charges = pump_measure.cycle_charges(columns["time"], columns["isense"], starts, PERIOD)
        return measured, charges, columns

    def phase_error(self, gain_code, trim_code):
        """Static phase error, the slope of charge against offset there, and the aligned offset and charge,
        each offset held for two cycles.

        The curve is steeper within about 20 ps of aligned edges, where the reset starts from nearly
        coincident flop outputs, so the zero is interpolated between neighbouring offsets, not fitted."""
        offsets, charges, _ = self.run(gain_code, trim_code, ERROR_OFFSETS)
        error, slope = pump_measure.zero_charge_offset(offsets[1::2], charges[1::2])
        return error, slope, offsets[1], charges[1]

    def quick_error(self, gain_code, trim_code, slope):
        offsets, charges, _ = self.run(gain_code, trim_code, QUICK_OFFSETS)
        return float(offsets[-1] - charges[-1] / slope)

    def trim_search(self, gain_code=NOMINAL_GAIN_CODE):
        """Untrimmed error, the chosen code and its error, and the estimates of every code tried.

        Every code is judged by its charge in one aligned cycle, scaled by the slope found at code zero,
        and the chosen code is measured again through five offsets."""
        untrimmed, slope, aligned, charge = self.phase_error(gain_code, 0)
        estimates = {0: float(aligned - charge / slope)}
        second = 8 if estimates[0] > 0 else -8
        estimates[second] = self.quick_error(gain_code, second, slope)
        code = pump_measure.predicted_trim(estimates, TRIM_LOWEST, TRIM_HIGHEST)
        while code is not None and len(estimates) < 8:
            if code not in estimates:
                estimates[code] = self.quick_error(gain_code, code, slope)
            code = pump_measure.next_trim(estimates, TRIM_LOWEST, TRIM_HIGHEST)
        if code is not None:
            raise SimulationError(f"the trim search did not settle in {len(estimates)} codes: {estimates}")
        chosen = pump_measure.best_trim(estimates)
        error, chosen_slope, _, _ = self.phase_error(gain_code, chosen) if chosen else (untrimmed, slope, None, None)
        return {"untrimmed_s": untrimmed, "code": chosen, "error_s": error, "slope_a": chosen_slope, "estimates": estimates}

    def curve(self, gain_code, trim_code):
        """Charge per cycle against offset, each offset held for two cycles and read in the second.

        C1 relaxes into C2 through R2 with a time constant of about 17 ns, so a cycle's charge depends on the
        cycle before; the pairs give the curve of a steady offset."""
        offsets, charges, columns = self.run(gain_code, trim_code, [offset for offset in sorted(CURVE_OFFSETS) for _ in range(2)])
        return offsets[1::2], charges[1::2], columns

    def reset_pulse(self, columns, cycle):
        start = FIRST_EDGE + cycle * PERIOD - WINDOW_BEFORE
        window = (columns["time"] >= start) & (columns["time"] < start + PERIOD)
        widths = [pump_measure.pulse_widths(columns["time"][window], columns[name][window], self.vdd / 2)[0]
                  for name in ("v(up)", "v(dn)")]
        return min(widths)

    def ripple(self, gain_code, trim_code, offset):
        offsets, charges, columns = self.run(gain_code, trim_code, [offset] * SPUR_CYCLES, ["v(vtune)"])
        start = FIRST_EDGE + (SPUR_CYCLES // 2) * PERIOD - WINDOW_BEFORE
        cycles = SPUR_CYCLES - SPUR_CYCLES // 2
        amplitudes = pump_measure.ripple_harmonics(columns["time"], columns["v(vtune)"], start, PERIOD, cycles, SPUR_HARMONICS)
        return amplitudes, charges[SPUR_CYCLES // 2:], offsets[SPUR_CYCLES // 2:]

    def modulated_ripple(self, gain_code, trim_code, lags, warm=MODULATED_WARM):
        """vtune's component at the reference over every cycle after warm, with the divider edge at each given lag
        in turn, and the charge and the lag measured at the PFD in each of those cycles."""
        offsets, charges, columns = self.run(gain_code, trim_code, list(lags), ["v(vtune)"])
        start = FIRST_EDGE + warm * PERIOD - WINDOW_BEFORE
        amplitude = pump_measure.reference_ripple(columns["time"], columns["v(vtune)"], start, PERIOD, len(lags) - warm)
        return amplitude, charges[warm:], offsets[warm:]


def dc_circuit(header, netlist, vdd, lock_volts):
    return [
        *common_lines(header, netlist, vdd),
        f"vup up 0 {vdd:.4f}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:.4f}",
        f"vhold hold 0 {lock_volts:.4f}",
        "vsense hold out 0",
        "xpump vdd 0 up upb dn dnb out gain5 gain4 gain3 gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 force1 force0 ib_amp pump",
    ]


def switch_alters(vdd, up, down):
    return [f"alter vup dc = {up * vdd:.4f}", f"alter vupb dc = {(1 - up) * vdd:.4f}",
            f"alter vdn dc = {down * vdd:.4f}", f"alter vdnb dc = {(1 - down) * vdd:.4f}"]


def dc_currents(session, vdd, gain_code, trim_code):
    """Up current out of the pump and down current into it, each alone, at the held output."""
    currents = []
    for up, down, sign in ((1, 0, -1), (0, 1, 1)):
        session.command(*code_alters(vdd, gain_code, trim_code), *switch_alters(vdd, up, down), "op")
        currents.append(sign * session.value("i(vsense)"))
    return currents


def dc_figures(session, vdd, lock_volts):
    up0, down0 = dc_currents(session, vdd, 0, 0)
    up63, down63 = dc_currents(session, vdd, 63, 0)
    up, down = dc_currents(session, vdd, NOMINAL_GAIN_CODE, 0)
    up_trim, _ = dc_currents(session, vdd, NOMINAL_GAIN_CODE, TRIM_HIGHEST)
    _, down_trim = dc_currents(session, vdd, NOMINAL_GAIN_CODE, TRIM_LOWEST)
    low, high = (up0 + down0) / 2, (up63 + down63) / 2
    unit = (high - low) / 63
    figures = {
        "dc_unit_a": unit,
        "least_units": low / unit,
        "dc_pump_a": (up + down) / 2,
        "mismatch": pump_measure.match(up, down),
        "trim_lsb_a": ((up_trim - up) / TRIM_HIGHEST + (down_trim - down) / -TRIM_LOWEST) / 2,
    }

    # force taps, pump idle, each loaded 50 mV either side of its nominal value
    session.command(*code_alters(vdd, NOMINAL_GAIN_CODE, 0), *switch_alters(vdd, 0, 0))
    taps, resistances = [], []
    for code, share in enumerate(TAP_SHARES, start=1):
        session.command(f"alter vforce1 dc = {(code >> 1) * vdd:.4f}", f"alter vforce0 dc = {(code & 1) * vdd:.4f}")
        volts = share * vdd + np.array([-0.05, 0.05])
        amps = []
        for hold in volts:
            session.command(f"alter vhold dc = {hold:.4f}", "op")
            amps.append(-session.value("i(vsense)"))
        tap, ohms = pump_measure.source_of(volts, np.array(amps))
        taps.append(tap)
        resistances.append(ohms)
    session.command("alter vforce1 dc = 0", "alter vforce0 dc = 0", f"alter vhold dc = {lock_volts:.4f}")
    figures["force_taps_v"] = taps
    figures["force_r_ohm"] = float(np.mean(resistances))
    return figures


def encoded(value):
    if isinstance(value, np.ndarray):
        return {"array": value.tolist()}
    if isinstance(value, dict):
        return {name: encoded(item) for name, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [encoded(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def decoded(value):
    if isinstance(value, dict):
        if set(value) == {"array"}:
            return np.array(value["array"], dtype=float)
        return {name: decoded(item) for name, item in value.items()}
    if isinstance(value, list):
        return [decoded(item) for item in value]
    return value


def stored(name, work, circuit, arguments, make):
    """make(), or the same part that another bench of the sign-off run has made on the same circuit
    (benches/sim_cache.py), with no CPU seconds of its own."""
    import sys

    from benches import sim_cache

    if sim_cache.folder() is None:
        return make()
    key = sim_cache.digest(sim_cache.tool_key(), sim_cache.text_key("\n".join(circuit), work), name, repr(arguments),
                           sim_cache.source_key(sys.modules[__name__], pump_measure, waves, ngspice_log))
    made = []

    def compute(keys):
        made.append(keys[0])
        return {keys[0]: encoded(make())}

    value = decoded(sim_cache.shared([key], compute)[key])
    if not made:
        value["cpu_s"] = 0.0
    return value


def dc_part(work, header, netlist, vdd):
    """Unit current, mismatch, trim step and force taps of the pump, from one DC process."""
    lock_volts = LOCK_SHARE * vdd
    circuit = dc_circuit(header, netlist, vdd, lock_volts)

    def make():
        with Session(work, "pump_dc", circuit) as session:
            dc = dc_figures(session, vdd, lock_volts)
        return dc | {"cpu_s": session.cpu_seconds}

    return stored("dc", work, circuit, (vdd,), make)


def curve_part(work, header, netlist, vdd, gain_code, trim_code):
    """Charge per cycle against offset at one trim code, and the reset pulse at the aligned offset."""
    circuit = tran_circuit(header, netlist, vdd, LOCK_SHARE * vdd, ERROR_OFFSETS)

    def make():
        with Session(work, "pump_tran", circuit) as session:
            bench = TranBench(session, vdd)
            offsets, charges, columns = bench.curve(gain_code, trim_code)
            shape = pump_measure.curve_figures(offsets, charges)
            aligned = int(np.argmin(np.abs(offsets - shape["zero_s"])))
            reset = bench.reset_pulse(columns, 2 * aligned + 1)
        return {"offsets": offsets, "charges": charges, "shape": shape, "reset": reset, "cpu_s": session.cpu_seconds}

    return stored("curve", work, circuit, (vdd, gain_code, trim_code), make)


def searched_part(work, header, netlist, vdd, gain_code, trim_code):
    """The trim code of the bench's own search, and the charge curve there unless it is trim_code."""
    circuit = tran_circuit(header, netlist, vdd, LOCK_SHARE * vdd, ERROR_OFFSETS)

    def make():
        with Session(work, "pump_search", circuit) as session:
            bench = TranBench(session, vdd)
            code = bench.trim_search(gain_code)["code"]
            curve = bench.curve(gain_code, code)[:2] if code != trim_code else None
        return {"code": code, "curve": curve, "cpu_s": session.cpu_seconds}

    return stored("search", work, circuit, (vdd, gain_code, trim_code), make)


def characterise(work, header, netlist, vdd, gain_code=NOMINAL_GAIN_CODE, trim_code=0, search=False, dc=None):
    """Parameters of the real-number model at this corner, from one DC and one or two transient processes.

    The pump gain is taken from the charge per cycle, which falls short of the DC current because the
    cascode drains share charge with the output at each switching. With search set, the returned curve
    is the one at the trim code that the bench's own search chooses, where the loop locks; the search
    runs in a process of its own beside the curve at trim_code. dc takes the result of dc_part where
    the caller has it already."""
    from benches import parallel

    work = Path(work)
    if dc is None:
        dc = dc_part(work, header, netlist, vdd)
    tasks = {"curve": partial(curve_part, work / "curve", header, netlist, vdd, gain_code, trim_code)}
    if search:
        tasks["search"] = partial(searched_part, work / "search", header, netlist, vdd, gain_code, trim_code)
    found = parallel.run(tasks)
    nominal = found["curve"]
    shape = nominal["shape"]
    offsets, charges, curve_trim = nominal["offsets"], nominal["charges"], trim_code
    if search:
        curve_trim = found["search"]["code"]
        if found["search"]["curve"] is not None:
            offsets, charges = found["search"]["curve"]
    effective = (shape["slope_late_a"] + shape["slope_early_a"]) / 2
    units = dc["least_units"] + gain_code
    return {
        "pump_unit_a": effective / units,
        "pump_least_units": dc["least_units"],
        "pump_trim_lsb_a": dc["trim_lsb_a"] * effective / dc["dc_pump_a"],
        "pump_mismatch": dc["mismatch"],
        "pump_charge_share": effective / dc["dc_pump_a"],
        "pump_dc_unit_a": dc["dc_unit_a"],
        "pfd_reset_s": nominal["reset"],
        "force_r_ohm": dc["force_r_ohm"],
        "force_taps_v": dc["force_taps_v"],
        "curve_offsets_s": offsets,
        "curve_charges_c": charges,
        "gain_code": gain_code,
        "trim_code": trim_code,
        "curve_trim_code": curve_trim,
        "cpu_s": dc["cpu_s"] + sum(part["cpu_s"] for part in found.values()),
    }
