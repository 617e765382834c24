"""Closed-loop benches: `model` runs the real-number model bench, `loop` the loop on transistors.

The whole transistor loop at 50 steps a VCO cycle costs about 2.6 CPU-seconds a simulated nanosecond at
tt (measured on ten cycles in lock), so one run through settling and the lock window needs about 3
CPU-hours. One such run was started and stopped unfinished after 65 CPU-minutes, and none has completed.
The bench `loop` therefore runs the two runs that take its place. The settling run keeps the pfd, pump,
filter and bias as transistors and puts XSPICE's event-driven oscillator, on the tuning curve measured at
this corner, into one Icarus process with the modulator and the divider fitted to this corner's
characterisation; it also runs a step of N from 16.4 to 16.5 that the real-number model repeats from the same start.
Ten reference cycles of the whole transistor loop run beside it, in lock from their first edge: the filter
at the settling run's rest, moved by the whole loop's own oscillator error there, and the modulator in the
state that the settling run reaches before its step. --whole runs the single transistor run instead.
"""

import argparse
import os
import resource
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import corner, divider_char, divider_measure, loop_measure, ngspice_log, vco_measure, waves  # noqa: E402
from model import characterise, mash  # noqa: E402

REFERENCE_HZ = 100e6

# the oscillator's taps ta to tf at tt (vco notes, Tap reference), as operating-point guesses
TAP_GUESSES_V = (0.396, 0.612, 0.827, 1.043, 1.258, 1.474)
REFERENCE_NS = 1e9 / REFERENCE_HZ
INTEGER_PART = 16
FRACTION = 6710886  # 0.4 of 2^24, so N = 16.4
# The step takes N to 16.5. The words on 16.4 repeat every five cycles and those on 16.5 every two, so the
# five-period average leaves a ripple of a few millivolts on a response of about 300 mV, where a step of
# 0.02 to 16.42 left about 4 mV on 60 mV and its slow part set the crossing times. A step down to 16.3
# made the divider lead by over 1.2 ns, and the fitted divider took a word before it had changed (loop
# notes), so the step is upwards, where the divider lags.
STEP_FRACTION = 1677722
STEP_DIRECTION = 1
CHANNEL_HZ = (INTEGER_PART + FRACTION / 2**24) * REFERENCE_HZ
STEP = 1 / (CHANNEL_HZ * 50)
MODULI = range(13, 21)

# loop design point: Kvco Icp / N held at its nominal value by the gain code
NOMINAL_GAIN_HZ_PER_V = 35e6
NOMINAL_PUMP_AMPS = 150e-6
UNIT_AMPS = 3e-6
LEAST_UNITS = 24
# the pump delivers 80% of its DC current as charge per cycle at tt (81% at ss, 79% at ff; the pump
# bench's charge_share_pct on the schematic), so the code aims that much higher, as the gain trim's does
PUMP_CHARGE_SHARE = 0.80

# table of the settling run's oscillator, the tuning curve through the three measured taps, at 1.8 V and
# scaled with vdd
CURVE_LOW_V = 0.30
CURVE_HIGH_V = 1.40
CURVE_STEP_V = 0.05

# settling run, in reference cycles from the first comparison: the start's transient, the lock window,
# then the step and its response
SETTLE_CYCLES = 80
WINDOW_CYCLES = 200
AFTER_STEP_CYCLES = 150
BASELINE_CYCLES = 50
AVERAGE_CYCLES = 5
FINAL_CYCLES = 50
PHASE_ERROR_NS = 1.0
SETTLE_STEP_PS = 500  # under half a period of the half-rate oscillator, so each of its edges is queued ahead of the step that passes it

MODEL_SAMPLE_NS = 0.1

# ten cycles of the transistor loop; the tank starts, the divider settles and the first reference edge
# comes within START_EDGE_NS
LOCKED_CYCLES = 10
START_EDGE_NS = 50
LEAST_JUDGED = 3

# the whole loop's oscillator before the reference starts, measured after its start-up
OSCILLATOR_SKIP_NS = 14
OSCILLATOR_COUNT_NS = 10
OSCILLATOR_SETTLED_HZ = 0.5e6
OSCILLATOR_CYCLES = 12

# The first reference edge reaches ref through the ring gate, half the 200 ps bridge ramp and the kit
# buffer, which took 0.10, 0.13 and 0.08 ns at tt, ss and ff (ten-cycle runs of the clean-clone run at
# ac057d7).
REFERENCE_PATH_NS = 0.001 + 0.1 + 0.1
ENABLE_LEAD_NS = 3.0
GATE_PS = 1
DIVIDER_EDGE_PS = 50
SETTLE_COSIM_PS = 500  # not below the largest analog step, so every output of the block is taken at once
WORD_COSIM_PS = 300  # clock-to-output of the falling-edge word flops
BRIDGE_PS = 1

FILTER_NODES = ("cp", "vtune", "xfilter.zero")

# sign-off starts the loop bench last, so its runs go side by side even on a busy machine
LEAST_PROCESSES = 3


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def levels(values):
    return " ".join("vdd" if bit else "0" for bit in values)


def cpu_now():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


class Loop:
    def __init__(self, work, header, netlist, vdd):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.work.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def timed(self, name, function, *args):
        before = cpu_now()
        try:
            return function(*args)
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu_now() - before

    # builds

    def compile(self, output, sources, defines):
        command = ["iverilog", "-g2012", *(f"-D{name}={value}" for name, value in defines.items()),
                   "-o", str(self.work / output), *(str(ROOT / source) for source in sources)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")

    # characterisation

    def characterise(self, corner):
        """The model's parameters at this corner, written for the model's step, and the presets and tuning curve
        of the band nearest the channel."""
        try:
            found = characterise.characterise(self.work / "characterise", self.header, self.netlist, self.vdd, corner,
                                              search=False, least=LEAST_PROCESSES)
        except Exception as error:
            raise BenchError(f"characterisation: {type(error).__name__}: {error}") from None
        params = found.params
        self.params_path = self.work / f"params_{corner}.txt"
        characterise.write_params(self.params_path, params, f"generated by model/characterise.py at corner {corner} for the loop bench")

        table = [params[f"vco_band_hz_{band}"] for band in range(64)]
        band = characterise.nearest_band(table, CHANNEL_HZ)
        if band not in found.tap_hz:
            raise BenchError(f"the characterisation ran no tuning curve at band {band}")
        taps = np.array([params["tap_low_v"], params["tap_mid_v"], params["tap_high_v"]])
        low, middle, high = found.tap_hz[band]
        a1, a2 = characterise.tuning_curve(taps, (low, middle, high))
        volts = np.arange(CURVE_LOW_V, CURVE_HIGH_V + CURVE_STEP_V / 2, CURVE_STEP_V) * self.vdd / 1.8
        hertz = middle * (1 + a1 * (volts - taps[1]) + a2 * (volts - taps[1]) ** 2)
        if np.any(np.diff(hertz) <= 0):
            raise BenchError(f"the tuning curve of band {band} does not rise with vtune across the table")
        gain = (high - low) / (taps[2] - taps[0])
        lock = float(np.interp(CHANNEL_HZ, hertz, volts))
        if not taps[0] - 0.3 < lock < taps[2] + 0.3:
            raise BenchError(f"band {band} reaches the channel at {lock:.3f} V, outside the window")
        amps = NOMINAL_PUMP_AMPS / PUMP_CHARGE_SHARE * NOMINAL_GAIN_HZ_PER_V / gain * CHANNEL_HZ / REFERENCE_HZ / 16.4
        code = int(min(max(round(amps / UNIT_AMPS) - LEAST_UNITS, 0), 63))
        divider = {"delay_ps": {modulus: params[f"div_delay_s_{modulus}"] * 1e12 for modulus in MODULI},
                   "latency": int(round(params["div_latency_periods"]))}
        if divider["latency"] < 1:
            raise BenchError(f"a word latency of {divider['latency']} periods leaves the fitted divider no time to take the word")

        # the fitted divider takes its word where d comes, div_out's delay less d's lead after the count's end
        try:
            lead = divider_char.mean_lead(self.work / "characterise" / "divider" / "divider_char", self.vdd)
        except divider_char.CharacterisationError as error:
            raise BenchError(f"d's lead over div_out: {error}") from None
        delay = np.mean(list(divider["delay_ps"].values())) * 1e-12
        divider["lead_ps"] = lead * 1e12
        divider["load_cycles"] = int(round((delay - lead) * CHANNEL_HZ))
        if not 0 <= divider["load_cycles"] <= min(MODULI) - 1:
            raise BenchError(f"d comes {divider['load_cycles']} cycles after the count's end, outside the shortest period")
        preset = {"band": band, "gain_code": code, "kvco_mhz_per_v": gain / 1e6, "lock_v": lock,
                  "curve_v": volts, "curve_hz": hertz}
        return preset, divider

    def table_error_hz(self, preset):
        """Largest departure of the oscillator table's straight segments from the quadratic tuning curve."""
        volts, hertz = preset["curve_v"], preset["curve_hz"]
        middle = (volts[:-1] + volts[1:]) / 2
        curve = np.polynomial.Polynomial.fit(volts, hertz, 2)
        return float(np.max(np.abs(np.interp(middle, volts, hertz) - curve(middle))))

    # decks

    @staticmethod
    def tap_guesses(circuit):
        """Starting guesses for the oscillator's tap string and varactor group nodes where the deck holds the
        oscillator. Without them the operating point of the whole transistor oscillator at ss and ff found
        no solution, every stepping having driven a varactor's cosh out of range; the guesses leave the
        solution itself free."""
        if not any(line.split()[:1] == ["xloop"] and line.split()[-1] == "soalo" for line in circuit):
            return []
        guesses = []
        for group, volts in zip("abcdef", TAP_GUESSES_V):
            guesses += [f"v(xloop.xvco.t{group})={volts}", f"v(xloop.xvco.v{group}p)={volts}", f"v(xloop.xvco.v{group}n)={volts}"]
        guesses.append(f"v(xloop.xvco.vgate)={TAP_GUESSES_V[4]}")
        return [".nodeset " + " ".join(guesses)]

    def write_deck(self, name, circuit, ics, analysis, solver=""):
        lines = [
            f"soalo loop bench {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *circuit,
            *(f".ic v({node})={volts:.4f}" for node, volts in ics.items()),
            *self.tap_guesses(circuit),
            # 1 Tohm from every node to ground, so that no node of the kit's varactor model is
            # left without a dc path: without it the locked run at tt with the extracted cml cells
            # stopped at 108.9 ns, a Newton iterate having put 111 V across a varactor. Damped
            # integration also runs through, but it damps the tank and moves vtune's course
            # (layout notes, The extracted cell in the loop). itl4=100 lets a time point take more
            # Newton steps before the step is cut
            f".option method=trap rshunt=1e12 itl4=100 {solver}".rstrip(),
            ".control",
            "set num_threads=1",
            *analysis,
            "quit",
            ".endc",
            ".end",
        ]
        path = self.work / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, deck):
        """CPU seconds of one batch run of the deck. No run has a time limit of its own: ngspice ends a run whose
        step falls too small, and sign-off's time-out for the bench ends one that runs on. A limit in minutes
        here stopped the ten-cycle run at tt and ff on a machine half as fast as the one it was set on."""
        before = cpu_now()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, capture_output=True, text=True)
        used = cpu_now() - before
        text = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(text)
        failed = ngspice_log.failures(text)
        if done.returncode or failed:
            raise BenchError(f"{deck.name}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0][:300]}")
        return used

    def tran(self, step_s, stop_ns, table, vectors):
        return [f"tran {step_s:.4g} {stop_ns:.4f}n 0 {step_s:.4g}",
                "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(vectors)}"]

    def codes(self, preset):
        return levels([*bits(preset["band"], 6), *bits(preset["gain_code"], 6), *bits(0, 5), *bits(0, 2)])

    def start_network(self, reference_delay_ns):
        """The reference and the enable, started from the Icarus block's start output. A gated ring of
        event-driven gates gives the 100 MHz reference, whose first edge reaches ref the given time after
        start rises, and enable reaches the pfd and the modulator 3 ns ahead of it."""
        ring_delay = f"{REFERENCE_NS / 2 - GATE_PS * 1e-3:.6f}n"
        return [
            "areference_start start reference_start reference_delay",
            "aenable_start start enable enable_delay",
            "aring_gate [reference_start ring_back] reference_clock ring_gate",
            "aring_back reference_clock ring_back ring_half",
            "abridges [reference_clock enable] [refin pfd_en] start_bridge",
            "xrefbuf refin 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2",
            f".model reference_delay d_buffer rise_delay={reference_delay_ns - REFERENCE_PATH_NS:.6f}n fall_delay=1p",
            f".model enable_delay d_buffer rise_delay={reference_delay_ns - REFERENCE_PATH_NS - ENABLE_LEAD_NS:.6f}n fall_delay=1p",
            f".model ring_gate d_and rise_delay={GATE_PS}p fall_delay={GATE_PS}p",
            f".model ring_half d_inverter rise_delay={ring_delay} fall_delay={ring_delay}",
            ".model start_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f",
        ]

    # settling run

    def settling_parent(self, preset):
        """The loop parent with the oscillator and the divider replaced by the event-driven oscillator and
        the Icarus block, and the blocks that hang on the tank left out."""
        text = (ROOT / "spice/soalo.spice").read_text()
        dropped = ("xvco ", "xcoil ", "xbuffer ", "xdivider ", "cw_tankp ", "cw_tankn ")
        lines = []
        for line in text.split("\n"):
            if line.startswith(".subckt soalo "):
                line = ".subckt soalo_settle vdd vss en pfd_en ref"
            elif line.startswith("+ word4 "):
                line = "+ oscillator div_out"
            elif line.startswith(".ends"):
                break
            if not line.lower().startswith(dropped):
                lines.append(line)
        table = " ".join(f"{value:.6g}" for value in preset["curve_v"])
        frequencies = " ".join(f"{value / 2:.9g}" for value in preset["curve_hz"])
        lines += [
            "* fitted oscillator at half the tank frequency: both edges count in the divider",
            "aoscillator %v(vtune) oscillator fitted_oscillator",
            f".model fitted_oscillator d_osc cntl_array=[{table}] freq_array=[{frequencies}]",
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
            "xvaractors vtune vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 ; 0.75 pF, the varactor load that C3 counts",
            "* mirror inputs of the blocks left out",
            *(f"xload{index} {node} {node} vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the vco tail mirror input"
              for index, node in enumerate(("ib_vco", "ib_cml1", "ib_cml2", "ib_if", "ib_buf"))),
            ".ends soalo_settle",
        ]
        path = self.work / "settling_parent.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def settle(self, preset, divider):
        delays = divider["delay_ps"]
        self.compile("settle_digital.vvp",
                     ["rtl/mash.sv", "benches/behavioural/fitted_divider.sv", "benches/behavioural/loop_start.sv",
                      "benches/behavioural/settle_digital.sv"],
                     {"INTEGER_PART": INTEGER_PART, "FRACTION": FRACTION, "STEP_FRACTION": STEP_FRACTION,
                      "STEP_CYCLES": SETTLE_CYCLES + WINDOW_CYCLES, "WORD_LATENCY": divider["latency"],
                      "LOAD_CYCLES": divider["load_cycles"]})
        parent = self.settling_parent(preset)

        # each modulus line carries a cycle of the channel and its measured delay to the 50% point of div_out
        cycle_ps = 1e12 / CHANNEL_HZ
        lines = []
        for modulus in MODULI:
            seconds = (cycle_ps + delays[modulus] - DIVIDER_EDGE_PS / 2 - GATE_PS - SETTLE_COSIM_PS) * 1e-12
            if seconds <= 0:
                raise BenchError(f"the divider's delay of {delays[modulus]:.1f} ps for modulus {modulus} is below the model's own")
            lines += [f"adelay{modulus} line{modulus} delayed{modulus} delay{modulus}",
                      f".model delay{modulus} d_buffer rise_delay={seconds:.6g} fall_delay={seconds:.6g}"]
        period_ns = INTEGER_PART / CHANNEL_HZ * 1e9
        circuit = [
            f".include {parent}",
            "vdd vdd 0 {vdd}",
            "vdig vdig 0 {vdd}",
            "ven en 0 {vdd}",
            f"xloop vdd 0 en pfd_en ref {self.codes(preset)} oscillator div_out soalo_settle",
            f"adigital [oscillator reference_clock enable] [{' '.join(f'line{modulus}' for modulus in reversed(MODULI))} start stepped] settle_digital",
            *lines,
            f"adivided [{' '.join(f'delayed{modulus}' for modulus in MODULI)}] divided divider_merge",
            "aoutputs [divided stepped] [div_out step] settle_output",
            *self.start_network((cycle_ps + delays[INTEGER_PART] - SETTLE_COSIM_PS) * 1e-3 + period_ns - PHASE_ERROR_NS),
            f'.model settle_digital d_cosim simulation="ivlng" sim_args=["settle_digital.vvp"] delay={SETTLE_COSIM_PS}p queue_size=1024',
            f".model divider_merge d_or rise_delay={GATE_PS}p fall_delay={GATE_PS}p",
            f".model settle_output dac_bridge out_low=0 out_high={{vdd}} t_rise={DIVIDER_EDGE_PS}p t_fall={DIVIDER_EDGE_PS}p input_load=1f",
            "cdiv div_out 0 2f",
        ]
        ics = {f"xloop.{node}": preset["lock_v"] for node in FILTER_NODES}
        stop_ns = START_EDGE_NS + (SETTLE_CYCLES + WINDOW_CYCLES + AFTER_STEP_CYCLES + 1) * REFERENCE_NS
        vectors = ["v(ref)", "v(div_out)", "v(pfd_en)", "v(step)", *(f"v(xloop.{node})" for node in FILTER_NODES)]
        deck = self.write_deck("settle", circuit, ics, self.tran(SETTLE_STEP_PS * 1e-12, stop_ns, "settle.txt", vectors))
        cpu = self.run(deck)
        columns = loop_measure.read_table(self.work / "settle.txt")
        return columns, cpu, stop_ns

    def settled(self, columns):
        """Lock figures over the window before the step, the step response of vtune and the filter state
        before the step."""
        time = columns["time"]
        threshold = self.vdd / 2
        references = loop_measure.rising_edges(time, columns["v(ref)"], threshold)
        dividers = loop_measure.rising_edges(time, columns["v(div_out)"], threshold)
        stepped = loop_measure.rising_edges(time, columns["v(step)"], threshold)
        if not len(references) or not len(stepped):
            raise BenchError("the settling run has no reference edge or no step")
        later = references[references > stepped[0]]
        if not len(later):
            raise BenchError("the settling run ends before the step takes effect")
        step_time = later[0]
        period = REFERENCE_NS * 1e-9
        figures = loop_measure.loop_figures(time, columns["v(ref)"], columns["v(div_out)"], np.full_like(time, self.vdd),
                                            np.zeros_like(time), step_time - (WINDOW_CYCLES + 0.5) * period,
                                            WINDOW_CYCLES, threshold)
        response = loop_measure.step_response(time, columns["v(xloop.vtune)"], step_time, period, STEP_DIRECTION,
                                              BASELINE_CYCLES, AVERAGE_CYCLES, FINAL_CYCLES)
        before = (time > step_time - BASELINE_CYCLES * period) & (time < step_time)
        state = {node: float(np.mean(columns[f"v(xloop.{node})"][before])) for node in FILTER_NODES}
        first = dividers[dividers > references[0] - period / 2]
        return {
            "settle_slips": figures["slips"],
            "settle_offset_ps": figures["offset_ps"],
            "settle_first_error_ps": float((first[0] - references[0]) * 1e12),
            "settle_step_peak_mv": response["peak"] * 1e3,
            "settle_step_final_mv": response["final"] * 1e3,
            "settle_step_half_ns": response["half_time"] * 1e9,
            "settle_step_upper_ns": response["upper_time"] * 1e9,
            "settle_step_rate_mv_per_us": response["upper_rate"] * 1e-3,
        }, response, state

    # the model's step

    def model_step(self, preset):
        """The model's step from the settling run's start: its filter at the lock voltage, its first reference
        edge PHASE_ERROR_NS ahead of the divider and the same step on the same reference edge."""
        sources = [ROOT / "rtl/mash.sv", ROOT / "model/loop_model.sv", ROOT / "model/preset_step_tb.sv"]
        program = self.work / "preset_step_tb.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-s", "preset_step_tb", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed on the model's step: {(done.stdout + done.stderr).strip()[:400]}")
        table = self.work / "step_model.txt"
        table.unlink(missing_ok=True)
        arguments = [f"+params={self.params_path}", f"+out={table}", f"+band={preset['band']}",
                     f"+gain_code={preset['gain_code']}", f"+integer={INTEGER_PART}", f"+fraction={FRACTION}",
                     f"+step_fraction={STEP_FRACTION}", f"+step_cycles={SETTLE_CYCLES + WINDOW_CYCLES}",
                     f"+after_cycles={AFTER_STEP_CYCLES + 2}", f"+vtune0={preset['lock_v']:.6f}",
                     f"+lead_ns={PHASE_ERROR_NS}", f"+sample_ns={MODEL_SAMPLE_NS}"]
        # the testbench ends itself after_cycles after the step, so the run has no time limit of its own
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=self.work, capture_output=True, text=True)
        (self.work / "step_model.log").write_text(done.stdout + done.stderr)
        if done.returncode or "fatal" in (done.stdout + done.stderr).lower():
            raise BenchError(f"the model's step failed: {(done.stdout + done.stderr).strip()[-400:]}")
        time, vtune, step_time = loop_measure.read_model_table(table)
        return loop_measure.step_response(time, vtune, step_time, REFERENCE_NS * 1e-9, STEP_DIRECTION, BASELINE_CYCLES,
                                          AVERAGE_CYCLES, FINAL_CYCLES)

    # the transistor loop

    def transistor_deck(self, name, preset, volts, start, stop_ns, vectors):
        """The whole loop. The modulator starts as `start` gives (modulator_start), and the first reference
        edge leads the divider edge after two equal periods of its hold word by the start's aim."""
        self.compile(f"{name}_digital.vvp",
                     ["rtl/mash.sv", "benches/behavioural/loop_start.sv", "benches/behavioural/locked_digital.sv"],
                     {"INTEGER_PART": INTEGER_PART, "FRACTION": FRACTION, "PRESET_CYCLES": start["cycles"],
                      "HOLD_WORD": start["hold_word"], "PRESET_WORD": start["preset_word"]})
        period_ns = start["hold_word"] / CHANNEL_HZ * 1e9
        circuit = [
            f".include {ROOT / 'spice/soalo.spice'}",
            f".include {ROOT / 'spice/divider.spice'}",
            "vdd vdd 0 {vdd}",
            "vdig vdig 0 {vdd}",
            "ven en 0 {vdd}",
            f"xloop vdd 0 en pfd_en ref {self.codes(preset)} word4 word3 word2 word1 word0 div_out lo_p lo_n soalo",
            "clo_p lo_p 0 100f",
            "clo_n lo_n 0 100f",
            "cdiv div_out 0 2f",
            "ainputs [%v(div_out) %v(ref)] [divided reference] locked_input",
            "adigital [divided reference enable] [start bit4 bit3 bit2 bit1 bit0] locked_digital",
            "aword [bit4 bit3 bit2 bit1 bit0] [drive4 drive3 drive2 drive1 drive0] word_bridge",
            *(f"xword{bit} drive{bit} 0 0 vdig vdig word{bit} sky130_fd_sc_hd__buf_2" for bit in range(5)),
            *(f"cw_word{bit} word{bit} 0 20f ; 150 um from the logic to the divider" for bit in range(5)),
            *self.start_network(period_ns - start["aim_ns"] - BRIDGE_PS * 1e-3 - WORD_COSIM_PS * 1e-3),
            f".model locked_input adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={BRIDGE_PS}p fall_delay={BRIDGE_PS}p",
            f'.model locked_digital d_cosim simulation="ivlng" sim_args=["{name}_digital.vvp"] delay={WORD_COSIM_PS}p',
            ".model word_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f",
        ]
        ics = {"xloop.tankp": self.vdd + 0.02, "xloop.tankn": self.vdd - 0.02}
        ics |= {f"xloop.{node}": volts for node in FILTER_NODES}
        # the default solver: with klu and the pair's gate at 1.35 V the locked run at ff stopped at 68.9 ns
        # on a varactor's cosh in every sign-off run, and ran through without it (loop notes)
        return self.write_deck(name, circuit, ics, self.tran(STEP, stop_ns, f"{name}.txt", vectors))

    def transistor_run(self, name, preset, volts, start, cycles):
        stop_ns = START_EDGE_NS + (cycles + 1) * REFERENCE_NS + 5
        vectors = ["v(ref)", "v(div_out)", "v(pfd_en)", "v(vdd)", "i(vdd)", *(f"v(xloop.{node})" for node in FILTER_NODES),
                   "v(xloop.tankp)", "v(xloop.tankn)", "v(xloop.xdivider.d)", *(f"v(word{bit})" for bit in reversed(range(5)))]
        deck = self.transistor_deck(name, preset, volts, start, stop_ns, vectors)
        cpu = self.run(deck)
        columns = loop_measure.read_table(self.work / f"{name}.txt")
        enabled = loop_measure.rising_edges(columns["time"], columns["v(pfd_en)"], self.vdd / 2)
        if not len(enabled):
            raise BenchError(f"{name}: the divider never started the reference")
        return columns, cpu, stop_ns, enabled[0]

    def loop_oscillator(self, preset, volts, start):
        """Frequency of the whole loop's tank at the given filter voltage before the reference starts. The
        oscillator bench's circuit leaves out the divider's retiming flops and the wiring on the tank, and in
        the loop the tank ran 0.4% below it (loop notes)."""
        stop_ns = OSCILLATOR_SKIP_NS + OSCILLATOR_COUNT_NS
        deck = self.transistor_deck("oscillator_point", preset, volts, start, stop_ns,
                                    ["v(xloop.tankp)", "v(xloop.tankn)"])
        self.run(deck)
        time, tankp, tankn = waves.read_columns(self.work / "oscillator_point.txt",
                                                ["time", "v(xloop.tankp)", "v(xloop.tankn)"])
        counted = time >= OSCILLATOR_SKIP_NS * 1e-9
        try:
            return vco_measure.settled_frequency(time[counted], (tankp - tankn)[counted], OSCILLATOR_SETTLED_HZ,
                                                 OSCILLATOR_CYCLES)
        except vco_measure.MeasureError as error:
            raise BenchError(f"the whole loop's oscillator at {volts:.3f} V: {error}") from None

    def judge_periods(self, columns, settle):
        """Each div_out period in tank cycles against the word in force at its load edge, as the divider bench
        judges its own."""
        time = columns["time"]
        threshold = self.vdd / 2
        clock_edges = loop_measure.rising_edges(time, columns["v(xloop.tankp)"] - columns["v(xloop.tankn)"], 0.0)
        output_edges = loop_measure.rising_edges(time, columns["v(div_out)"], threshold)
        load_edges = loop_measure.rising_edges(time, columns["v(xloop.xdivider.d)"], threshold)
        loads = divider_measure.last_before(load_edges, output_edges)
        keep = np.isfinite(loads)
        bits = [columns[f"v(word{bit})"] for bit in reversed(range(5))]
        words = divider_measure.words_at(time, bits, threshold, loads[keep])
        try:
            return divider_measure.judge(clock_edges, output_edges[keep], words, settle=settle)
        except ValueError as error:
            raise BenchError(f"the ten-cycle run's periods: {error}") from None

    def locked(self, preset):
        """Ten cycles of the transistor loop in lock. The filter starts where the settling run comes to rest, the
        fitted curve's lock voltage, moved by the whole loop's own oscillator error there; the modulator starts
        in the state that the settling run reaches before its step, and the first reference edge comes at the
        phase error that the loop in lock has on that cycle. Starting from these rather than from the settling
        run's own end lets the two runs go side by side; the settling run prints how far from it its filter
        rests."""
        start = modulator_start(SETTLE_CYCLES + WINDOW_CYCLES)
        volts = preset["lock_v"]
        transistor = self.timed("oscillator_point", self.loop_oscillator, preset, volts, start)
        fitted = float(np.interp(volts, preset["curve_v"], preset["curve_hz"]))
        # the tank's load scales the whole curve, so the start is where the scaled curve meets the channel
        volts = float(np.interp(CHANNEL_HZ * fitted / transistor, preset["curve_hz"], preset["curve_v"]))
        columns, cpu, stop_ns, enabled = self.transistor_run("locked", preset, volts, start, LOCKED_CYCLES)
        time = columns["time"]
        running = time >= enabled
        count = loop_measure.loop_figures(time, columns["v(ref)"], columns["v(div_out)"], columns["v(vdd)"],
                                          columns["i(vdd)"], time[-1] - (LOCKED_CYCLES - 1 + 1.5) * REFERENCE_NS * 1e-9,
                                          LOCKED_CYCLES - 1, self.vdd / 2)
        errors, steps, right, wrong = loop_measure.corrections(
            *(columns[name][running] for name in ("time", "v(ref)", "v(div_out)", "v(xloop.cp)")), self.vdd / 2)
        if right + wrong < LEAST_JUDGED:
            raise BenchError(f"the ten-cycle run judged {right + wrong} corrections, at least {LEAST_JUDGED} needed")
        first_reference = loop_measure.rising_edges(time, columns["v(ref)"], self.vdd / 2)[0]
        periods, wrong_periods = self.judge_periods(columns, first_reference - 1.5 * REFERENCE_NS * 1e-9)
        if len(periods) < LOCKED_CYCLES:
            raise BenchError(f"the ten-cycle run judged {len(periods)} divider periods, {LOCKED_CYCLES} needed")
        drift = loop_measure.drift(time[running], columns["v(xloop.vtune)"][running], columns["v(ref)"][running],
                                   self.vdd / 2)
        return {
            "locked_slips": count["slips"],
            "locked_mean_error_ps": float(np.mean(errors) * 1e12),
            "locked_first_error_ps": float(errors[0] * 1e12),
            "locked_first_aim_ps": start["aim_ns"] * 1e3,
            "locked_drift_mv": drift * 1e3,
            "locked_start_v": volts,
            "locked_oscillator_error_khz": (transistor - fitted) / 1e3,
            "power_mw": count["power_mw"],
            "judged_periods": len(periods),
            "wrong_periods": len(wrong_periods),
            "right_corrections": right,
            "wrong_corrections": wrong,
            "largest_step_mv": float(np.max(np.abs(steps)) * 1e3),
            "locked_cpu_s": cpu,
            "locked_sim_us": stop_ns / 1e3,
            "oscillator_point_cpu_s": self.cpu["oscillator_point"],
        }

    def whole(self, preset):
        cycles = SETTLE_CYCLES + WINDOW_CYCLES
        start = {"cycles": 0, "hold_word": INTEGER_PART, "preset_word": INTEGER_PART, "aim_ns": PHASE_ERROR_NS}
        columns, cpu, stop_ns, _ = self.transistor_run("whole", preset, preset["lock_v"], start, cycles)
        time = columns["time"]
        figures = loop_measure.loop_figures(time, columns["v(ref)"], columns["v(div_out)"], columns["v(vdd)"], columns["i(vdd)"],
                                            time[-1] - (WINDOW_CYCLES + 1.5) * REFERENCE_NS * 1e-9, WINDOW_CYCLES, self.vdd / 2)
        return figures | {"whole_cpu_s": cpu, "whole_sim_us": stop_ns / 1e3}

    def settling(self, preset, divider):
        columns, cpu, stop_ns = self.settle(preset, divider)
        settled, transistors, state = self.settled(columns)
        model = self.timed("model", self.model_step, preset)
        return settled, transistors, state, model, {"settle_cpu_s": cpu, "settle_sim_us": stop_ns / 1e3,
                                                    "model_cpu_s": self.cpu["model"],
                                                    "settle_d_lead_ps": divider["lead_ps"],
                                                    "settle_load_cycles": divider["load_cycles"]}

    def split(self, preset, divider):
        from benches import parallel

        found = parallel.run({"settling": partial(self.settling, preset, divider), "locked": partial(self.locked, preset)}, 2)
        settled, transistors, state, model, costs = found["settling"]
        locked = found["locked"]

        # the two runs stand for the whole loop only where the transistor run counts right, every period has
        # the length of its word and every comparison moves the pump node the right way, so a wrong period or
        # a wrong correction counts as a miss here
        return {
            "slips": settled["settle_slips"] + locked["locked_slips"] + locked["wrong_periods"] + locked["wrong_corrections"],
            "offset_ps": settled["settle_offset_ps"],
            "power_mw": locked.pop("power_mw"),
            "step_level_error_pct": loop_measure.percent_error(model["upper_rate"], transistors["upper_rate"]),
            "step_time_error_pct": loop_measure.percent_error(model["upper_time"], transistors["upper_time"]),
            **settled,
            "model_step_peak_mv": model["peak"] * 1e3,
            "model_step_final_mv": model["final"] * 1e3,
            "model_step_half_ns": model["half_time"] * 1e9,
            "model_step_upper_ns": model["upper_time"] * 1e9,
            "model_step_rate_mv_per_us": model["upper_rate"] * 1e-3,
            "settle_vtune_v": state["vtune"],
            "settle_rest_offset_mv": (state["vtune"] - preset["lock_v"]) * 1e3,
            **locked,
            **costs,
        }


def modulator_start(count, fraction=FRACTION, window=WINDOW_CYCLES):
    """Start of the ten-cycle run in the settling run's lock: the modulator clocked through `count` reference
    edges, its word before the last of them, which the divider holds until the start, its word after it, and
    the phase error (ns) of the loop in lock on the reference edge after it.

    The word that the modulator gives on edge j sets the period that ends on divider edge j + 3, so each
    error is the last one plus that period's departure from N. The mean error over the `window` edges up to
    `count` is taken as zero.
    """
    if count < window + 2 or window < 1:
        raise BenchError(f"a preset of {count} cycles leaves no lock window of {window}")
    words = INTEGER_PART + np.array([0, *mash.mash_sequence(fraction, count - 1)])
    divide = INTEGER_PART + fraction / 2**24
    lengths = words[:count - 2] - divide
    errors = np.concatenate(([0.0], np.cumsum(lengths))) / CHANNEL_HZ * 1e9
    return {"cycles": count, "hold_word": int(words[count - 2]), "preset_word": int(words[count - 1]),
            "aim_ns": float(errors[-1] - np.mean(errors[-1 - window:-1]))}


def run_model(work, header, netlist, vdd, corner):
    work.mkdir(parents=True, exist_ok=True)
    try:
        from model import bench

        figures = bench.run(work, header, netlist, vdd, corner)
        lines = [f"{name} = {float(value):.6g}" for name, value in figures.items()]
    except Exception as error:
        print(f"error: model bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if not lines:
        print("error: the model bench returned no figures", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--whole", action="store_true", help="one transistor run through settling and the window")
    args = parser.parse_args(argv)
    try:
        work, header, netlist, vdd = corner.environment(f"build/{args.bench}")
    except corner.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    if args.bench == "model":
        return run_model(work, header, netlist, vdd, corner_name)

    began = cpu_now()
    loop = Loop(work, header, netlist, vdd)
    try:
        preset, divider = loop.timed("characterisation", loop.characterise, corner_name)
        for name in ("band", "gain_code", "kvco_mhz_per_v", "lock_v"):
            print(f"preset_{name} = {preset[name]:.6g}")
        print(f"oscillator_table_error_hz = {loop.table_error_hz(preset):.4g}")
        figures = loop.whole(preset) if args.whole else loop.split(preset, divider)
    except (BenchError, loop_measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"characterisation_cpu_s = {loop.cpu['characterisation']:.1f}")
    print(f"cpu_s = {cpu_now() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
