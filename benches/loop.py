"""Closed-loop bench: presets from a short oscillator sweep, then the loop from those presets.

The whole transistor loop at 50 steps a VCO cycle runs for about an hour and a half of CPU at tt
(recorded in benches/results/loop_whole_tt.txt), over the 30 minutes a corner that sign-off allows,
so the bench runs the two runs that take its place: the settling run with the oscillator and the
dividers behavioural, the oscillator fitted to this corner's sweep, and ten reference cycles of the
whole transistor loop started in lock. --whole runs the single transistor run instead.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_measure  # noqa: E402

REFERENCE_HZ = 100e6
INTEGER_PART = 16
FRACTION = 6710886  # 0.4 of 2^24, so N = 16.4
CHANNEL_HZ = (INTEGER_PART + FRACTION / 2**24) * REFERENCE_HZ
STEP = 1 / (CHANNEL_HZ * 50)
TAPS = (0.55, 0.85, 1.15)  # window ends and middle at 1.8 V, scaled with vdd

# loop design point: Kvco Icp / N held at its nominal value by the gain code
NOMINAL_GAIN_HZ_PER_V = 35e6
NOMINAL_PUMP_AMPS = 150e-6
UNIT_AMPS = 3e-6
LEAST_UNITS = 24
# the pump delivers about 86% of its DC current as charge per cycle (cascode drains follow C1), so the
# code aims that much higher
PUMP_CHARGE_SHARE = 0.86

SWEEP_NS = 60
ENABLE_NS = 100
SETTLE_US = 2.0
WINDOW_CYCLES = 200
LOCKED_CYCLES = 10
PHASE_ERROR_NS = 1.0
LOCKED_ERROR_NS = 0.2
REFERENCE_BUFFER_NS = 0.2  # kit buffer on the reference, 50% to 50%

# blocks with a behavioural stand-in, for bringing the loop up one block at a time
STAND_INS = ("vco", "divider", "pfd", "pump", "bias", "loop_filter")
FILTER_NODES = ("cp", "vtune", "xfilter.zero")


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def levels(values):
    return " ".join("vdd" if bit else "0" for bit in values)


class Loop:
    def __init__(self, work, header, netlist, vdd, stand_ins=()):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.stand_ins = set(stand_ins)
        self.integer_only = "divider" in self.stand_ins
        self.work.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = 0.0

    # builds

    def compile(self, output, sources):
        command = ["iverilog", "-g2012", f"-DINTEGER_PART={INTEGER_PART}", f"-DFRACTION={FRACTION}",
                   "-o", str(self.work / output), *(str(ROOT / source) for source in sources)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")

    def build(self):
        self.compile("mash_cosim.vvp", ["rtl/mash.sv", "rtl/mash_cosim.sv"])
        self.compile("loop_digital.vvp", ["rtl/mash.sv", "rtl/mash_cosim.sv", "benches/behavioural/div_behav.v",
                                        "benches/behavioural/loop_digital.sv"])
        if self.integer_only:
            # Icarus serves one d_cosim instance a process, so the stand-in divider runs in Verilator
            source = ROOT / "benches/behavioural/div_behav.v"
            done = subprocess.run(["ngspice", "vlnggen", str(source)], cwd=self.work, capture_output=True, text=True)
            if done.returncode or not (self.work / "div_behav.so").is_file():
                raise BenchError(f"vlnggen failed: {(done.stdout + done.stderr).strip()[-400:]}")

    # netlists

    def cells(self):
        if not self.stand_ins:
            return [f".include {self.netlist}", f".include {ROOT / 'spice/divider.spice'}"]
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        chosen = [ROOT / ("benches/behavioural" if block in self.stand_ins else "spice") / f"{block}.spice" for block in STAND_INS]
        if "vco" not in self.stand_ins:
            chosen.append(ROOT / "spice/coil.spice")
        if "bias" not in self.stand_ins:
            chosen.append(ROOT / "spice/lo_buffer.spice")
        if "divider" not in self.stand_ins:
            chosen += [ROOT / f"spice/{cell}.spice" for cell in ("cml_div23", "div_interface", "cmos_div23", "div_extend")]
        return [f".include {path}" for path in chosen] + [f".include {kit}"]

    def modulator(self):
        if self.integer_only:
            # a Verilator divider beside the Icarus modulator crashes ngspice, so the stand-ins run the integer channel
            return [f"vword{bit} word{bit} 0 {{vdd * {(INTEGER_PART >> bit) & 1}}}" for bit in range(5)]
        return [f".include {ROOT / 'benches/mash_cosim.spice'}", "xmash ref run vdig 0 word4 word3 word2 word1 word0 mash_cosim"]

    def settling_parent(self, fit):
        """The loop parent with a fitted oscillator and the modulator and divider in one Icarus process."""
        text = (ROOT / "spice/soalo.spice").read_text()
        lines = []
        for line in text.split("\n"):
            if line.startswith("xdivider "):
                lines += [
                    "adivin [%vd(tankp tankn) %v(ref) %v(pfd_en)] [vco_digital ref_digital run_digital] settle_in",
                    "adivider [vco_digital ref_digital run_digital] [div_digital] settle_digital",
                    "adivout [div_digital] [div_out] settle_out",
                    *(f"rdummy{index} {node} vss 40k" for index, node in enumerate(("ib_cml1", "ib_cml2", "ib_if"))),
                ]
            elif line.startswith("xcoil "):
                continue
            else:
                lines.append(line.replace(" vco", " vco_fitted") if line.startswith("xvco ") else line)
        coefficients = " + ".join(f"{value:.9g}*pwr(v(vtune),{power})" for power, value in enumerate(fit.convert().coef))
        lines += [
            ".model settle_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p",
            '.model settle_digital d_cosim simulation="ivlng" sim_args=["loop_digital.vvp"] delay=100p',
            ".model settle_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f",
            ".subckt vco_fitted vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib",
            f"bw w 0 v = 6.283185307e-9*({coefficients})",
            "cx x 0 1p",
            "cy y 0 1p",
            "bx 0 x i = 1p*(-v(w)*1e9*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))",
            "by 0 y i = 1p*(v(w)*1e9*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))",
            "ikick 0 x pulse(0 1m 0 10p 10p 100p 1)",
            "bp pdrive 0 v = v(vdd) + 0.6*v(x)",
            "bn ndrive 0 v = v(vdd) - 0.6*v(x)",
            "rp pdrive tankp 50",
            "rn ndrive tankn 50",
            "rib ib vss 40k",
            "cvaractor vtune vss 0.75p",
            ".ends",
        ]
        path = self.work / "settling_parent.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def deck(self, name, band, gain, ref_delay_ns, enable_ns, ics, analysis, parent=None):
        codes = levels([*bits(band, 6), *bits(gain, 6), *bits(0, 5), *bits(0, 2)])
        lines = [
            f".include {parent or ROOT / 'spice/soalo.spice'}",
            *([] if parent else self.modulator()),
            "vdd vdd 0 {vdd}",
            "vdig vdig 0 {vdd}",
            "ven en 0 {vdd}",
            f"vpfd pfd_en 0 pwl(0 0 {enable_ns:.4f}n 0 {enable_ns + 0.2:.4f}n {{vdd}})",
            f"vrun run 0 pwl(0 0 {enable_ns:.4f}n 0 {enable_ns + 0.2:.4f}n {{vdd}})",
            f"vrefin refin 0 pulse(0 {{vdd}} {ref_delay_ns:.4f}n 200p 200p 4.8n 10n)",
            "xrefbuf refin 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2",
            f"xloop vdd 0 en pfd_en ref {codes} word4 word3 word2 word1 word0 div_out lo_p lo_n soalo",
            "clo_p lo_p 0 100f",
            "clo_n lo_n 0 100f",
            "cdiv div_out 0 2f",
        ]
        return self.write_deck(name, lines, ics, analysis)

    def write_deck(self, name, circuit, ics, analysis):
        lines = [
            f"soalo loop bench {name}",
            f".include {self.header}",
            *self.cells(),
            *circuit,
            *(f".ic v({node})={volts:.4f}" for node, volts in ics.items()),
            ".option method=trap",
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

    def run(self, deck, minutes=60):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, capture_output=True, text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu_seconds += used
        text = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(text)
        failed = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if done.returncode or failed:
            raise BenchError(f"{deck.name}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0][:300]}")
        return used

    def tran(self, stop_ns, start_ns, table, vectors):
        return [f"tran {STEP:.4g} {stop_ns:.4f}n {start_ns:.4f}n {STEP:.4g}",
                "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(vectors)}"]

    # presets

    def frequency(self, band, volts):
        """Oscillator frequency at a band code with vtune held, loaded by the LO buffer and the first divider cell."""
        name = f"sweep_b{band}_v{volts:.3f}"
        table = self.work / f"{name}.txt"
        lines = [
            "vdd vdd 0 {vdd}",
            "ven en 0 {vdd}",
            f"vtuneset tuneset 0 {volts:.4f}",
            "xtune tuneset vtune 0 sky130_fd_pr__res_high_po_0p35 l=3.5",
            "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
            f"xvco vdd 0 tankp tankn vtune {levels(bits(band, 6))} ib_vco vco",
            "xcoil tankp tankn vdd coil",
            "xbuffer vdd 0 tankp tankn lo_p lo_n ib_buf lo_buffer",
            "xcell vdd 0 tankp tankn modp modn 0 outp outn modoutp modoutn ib_cml1 cml_div23",
            "vmodp modp 0 {vdd - 0.4}",
            "vmodn modn 0 {vdd}",
            "rif ib_if 0 40k",
            "rcml ib_cml2 0 40k",
            "ramp ib_amp 0 40k",
            "clo_p lo_p 0 100f",
            "clo_n lo_n 0 100f",
        ]
        ics = {"tankp": self.vdd + 0.02, "tankn": self.vdd - 0.02}
        self.run(self.write_deck(name, lines, ics, self.tran(SWEEP_NS, SWEEP_NS - 20, table.name, ["v(tankp)", "v(tankn)"])))
        columns = loop_measure.read_table(table)
        edges = loop_measure.rising_edges(columns["time"], columns["v(tankp)"] - columns["v(tankn)"], 0.0)
        if len(edges) < 10:
            raise BenchError(f"{name}: the oscillator gave {len(edges)} cycles in 20 ns")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def target_hz(self):
        return INTEGER_PART * REFERENCE_HZ if self.integer_only else CHANNEL_HZ

    def presets(self):
        """Band nearest the channel at the middle tap, gain code from the chord, and the lock voltage."""
        target = self.target_hz()
        volts = np.array(TAPS) * self.vdd / 1.8
        measured = {0: self.frequency(0, volts[1]), 63: self.frequency(63, volts[1])}
        if not measured[0] < target < measured[63]:
            raise BenchError(f"the bank spans {measured[0] / 1e9:.4f} to {measured[63] / 1e9:.4f} GHz at the middle tap, which misses the channel")
        band = int(round(63 * (target - measured[0]) / (measured[63] - measured[0])))
        for _ in range(8):
            if band not in measured:
                measured[band] = self.frequency(band, volts[1])
            below = max(code for code in measured if measured[code] <= target)
            above = min(code for code in measured if measured[code] > target)
            if above - below == 1:
                break
            slope = (measured[above] - measured[below]) / (above - below)
            band = min(max(below + int(round((target - measured[below]) / slope)), below + 1), above - 1)
        else:
            raise BenchError("the band search did not bracket the channel in 8 steps")
        band = min((below, above), key=lambda code: abs(measured[code] - target))
        hertz = np.array([self.frequency(band, volts[0]), measured[band], self.frequency(band, volts[2])])
        gain = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
        if gain <= 0:
            raise BenchError(f"the oscillator gain at band {band} is {gain / 1e6:.1f} MHz/V")
        fit = np.polynomial.Polynomial.fit(volts, hertz, 2)
        roots = [root.real for root in (fit - target).roots() if abs(root.imag) < 1e-9 and 0.2 < root.real < self.vdd - 0.2]
        if not roots:
            raise BenchError(f"band {band} does not reach the channel between 0.2 V and vdd - 0.2 V")
        amps = NOMINAL_PUMP_AMPS / PUMP_CHARGE_SHARE * NOMINAL_GAIN_HZ_PER_V / gain * target / REFERENCE_HZ / 16.4
        code = int(min(max(round(amps / UNIT_AMPS) - LEAST_UNITS, 0), 63))
        return {"band": band, "gain_code": code, "kvco_mhz_per_v": gain / 1e6,
                "lock_v": float(min(roots, key=lambda root: abs(root - volts[1]))), "fit": fit}

    # runs

    def start_ics(self, volts):
        """Tank 40 mV out of balance, since ngspice has no noise to start it, and the filter at the preset."""
        found = {"xloop.tankp": self.vdd + 0.02, "xloop.tankn": self.vdd - 0.02}
        return found | {f"xloop.{node}": volts for node in FILTER_NODES}

    def first_edge(self, preset, ics, parent=None):
        """The divider's first edge after the enable time, with the pfd off and the modulator held."""
        name = "settle_enable" if parent else "enable"
        table = self.work / f"{name}_edges.txt"
        analysis = self.tran(ENABLE_NS + 40, ENABLE_NS - 40, table.name, ["v(div_out)"])
        self.run(self.deck(name, preset["band"], preset["gain_code"], 1.0, 10 * ENABLE_NS, ics, analysis, parent))
        columns = loop_measure.read_table(table)
        edges = loop_measure.rising_edges(columns["time"], columns["v(div_out)"], self.vdd / 2)
        edges = edges[edges > (ENABLE_NS + 3) * 1e-9]
        if not len(edges):
            raise BenchError(f"{name}: the divider gave no edge after the enable time")
        return edges[0] * 1e9

    def closed(self, name, preset, ics, error_ns, cycles, parent=None, edge_ns=None):
        """The loop from the preset, with the pfd and the modulator started between two divider edges so that
        the first comparison sees the given phase error."""
        edge_ns = edge_ns if edge_ns is not None else self.first_edge(preset, ics, parent)
        enable_ns = edge_ns - 3.0
        ref_delay = (edge_ns - error_ns - REFERENCE_BUFFER_NS) % 10.0
        stop_ns = edge_ns + cycles * 10 + 15
        waves = self.work / f"{name}.txt"
        vectors = ["v(ref)", "v(div_out)", "v(vdd)", "i(vdd)", *(f"v(xloop.{node})" for node in FILTER_NODES)]
        deck = self.deck(name, preset["band"], preset["gain_code"], ref_delay, enable_ns, ics,
                         self.tran(stop_ns, 0, waves.name, vectors), parent)
        cpu = self.run(deck, minutes=160)
        return loop_measure.read_table(waves), cpu, stop_ns, edge_ns

    def figures(self, columns, cycles):
        start = columns["time"][-1] - (cycles + 1.5) * 10e-9
        return loop_measure.loop_figures(columns["time"], columns["v(ref)"], columns["v(div_out)"], columns["v(vdd)"],
                                         columns["i(vdd)"], start, cycles, self.vdd / 2)

    def whole(self, preset):
        cycles = int(SETTLE_US * 100) + WINDOW_CYCLES
        columns, cpu, stop_ns, _ = self.closed("loop", preset, self.start_ics(preset["lock_v"]), PHASE_ERROR_NS, cycles)
        return self.figures(columns, WINDOW_CYCLES) | {"loop_cpu_s": cpu, "loop_sim_us": stop_ns / 1e3}

    def split(self, preset):
        """Settling run on the fitted oscillator and ideal dividers, then ten cycles of the transistor loop in lock."""
        cycles = int(SETTLE_US * 100) + WINDOW_CYCLES
        parent = self.settling_parent(preset["fit"])
        ics = self.start_ics(preset["lock_v"])
        columns, settle_cpu, settle_ns, _ = self.closed("settle", preset, ics, PHASE_ERROR_NS, cycles, parent,
                                                     self.first_edge(preset, ics, parent))
        settled = self.figures(columns, WINDOW_CYCLES)

        # the fitted oscillator settles some 60 mV from the transistor one (its own integration error), so the
        # transistor run starts from the lock voltage of the sweep
        locked, lock_cpu, lock_ns, edge_ns = self.closed("locked", preset, self.start_ics(preset["lock_v"]),
                                                         LOCKED_ERROR_NS, LOCKED_CYCLES)
        count = self.figures(locked, LOCKED_CYCLES - 1)
        running = locked["time"] >= (edge_ns - 3) * 1e-9
        errors, steps, wrong = loop_measure.corrections(*(locked[name][running] for name in ("time", "v(ref)", "v(div_out)", "v(xloop.cp)")),
                                                        self.vdd / 2)

        # the two runs stand for the whole loop only where the transistor run counts right and every
        # comparison moves the pump node the right way, so a wrong correction counts as a miss here
        return {
            "slips": settled["slips"] + count["slips"] + wrong,
            "offset_ps": settled["offset_ps"],
            "power_mw": count["power_mw"],
            "settle_slips": settled["slips"],
            "locked_slips": count["slips"],
            "locked_offset_ps": count["offset_ps"],
            "wrong_corrections": wrong,
            "corrected_cycles": int(np.sum(np.abs(errors) > 100e-12)),
            "largest_step_mv": float(np.max(np.abs(steps)) * 1e3),
            "settle_cpu_s": settle_cpu,
            "settle_sim_us": settle_ns / 1e3,
            "loop_cpu_s": lock_cpu,
            "loop_sim_us": lock_ns / 1e3,
        }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="one transistor run through settling and the window")
    parser.add_argument("--stand-in", action="append", default=[], choices=STAND_INS,
                        help="a block whose behavioural stand-in replaces its cells; the others come from spice/")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (header and Path(header).is_file()) or not (args.stand_in or netlist and Path(netlist).is_file()) or not np.isfinite(vdd):
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must name the corner's header, netlist and supply", file=sys.stderr)
        return 2
    loop = Loop(work, header, netlist, vdd, args.stand_in)
    try:
        loop.build()
        preset = loop.presets()
        for name in ("band", "gain_code", "kvco_mhz_per_v", "lock_v"):
            print(f"preset_{name} = {preset[name]:.6g}")
        figures = loop.whole(preset) if args.whole or args.stand_in else loop.split(preset)
    except (BenchError, loop_measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {loop.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
