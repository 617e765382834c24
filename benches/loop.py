"""Closed-loop bench: presets from a short oscillator sweep, then the whole loop from those presets."""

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
TAPS = {1: 0.55, 2: 0.85, 3: 1.15}  # force code: tap volts at 1.8 V

# loop design point: Kvco Icp / N held at its nominal value by the gain code
NOMINAL_GAIN_HZ_PER_V = 35e6
NOMINAL_PUMP_AMPS = 150e-6
UNIT_AMPS = 3e-6
# the pump delivers about 86% of its DC current as charge per cycle (cascode drains follow C1), so the
# code aims that much higher
PUMP_CHARGE_SHARE = 0.86
LEAST_UNITS = 24

SWEEP_NS = 60
ENABLE_NS = 150
SETTLE_US = 2.0
WINDOW_CYCLES = 200
PHASE_ERROR_NS = 1.0
REFERENCE_BUFFER_NS = 0.2  # kit buffer on the reference, 50% to 50%


# blocks with a behavioural stand-in, for bringing the loop up one block at a time
STAND_INS = ("vco", "divider", "pfd", "pump", "bias", "loop_filter")


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


class Loop:
    def __init__(self, work, header, netlist, vdd, stand_ins=()):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.stand_ins = set(stand_ins)
        self.behavioural = "divider" in self.stand_ins
        self.work.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = 0.0

    def build_modulator(self):
        command = ["iverilog", "-g2012", f"-DINTEGER_PART={INTEGER_PART}", f"-DFRACTION={FRACTION}",
                   "-o", str(self.work / "mash_cosim.vvp"), str(ROOT / "rtl/mash.sv"), str(ROOT / "rtl/mash_cosim.sv")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
        if self.behavioural:
            # Icarus serves one d_cosim instance a process, so the stand-in divider runs in Verilator
            source = ROOT / "benches/behavioural/div_behav.v"
            done = subprocess.run(["ngspice", "vlnggen", str(source)], cwd=self.work, capture_output=True, text=True)
            if done.returncode or not (self.work / "div_behav.so").is_file():
                raise BenchError(f"vlnggen failed: {(done.stdout + done.stderr).strip()[-400:]}")

    def cells(self):
        if not self.stand_ins:
            return [f".include {self.netlist}"]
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
        if not self.behavioural:
            return [f".include {ROOT / 'benches/mash_cosim.spice'}", "xmash ref run vdig 0 word4 word3 word2 word1 word0 mash_cosim"]
        # a Verilator divider beside the Icarus modulator crashes ngspice, so the stand-ins run the integer channel
        return [f"vword{bit} word{bit} 0 {{vdd * {(INTEGER_PART >> bit) & 1}}}" for bit in range(5)]

    def deck(self, name, band, gain, force, ref_delay_ns, enable_ns, ics, analysis):
        codes = " ".join("vdd" if bit else "0" for bit in [*bits(band, 6), *bits(gain, 6), *bits(0, 5), *bits(force, 2)])
        lines = [
            f"soalo loop bench {name}",
            f".include {self.header}",
            *self.cells(),
            f".include {ROOT / 'spice/soalo.spice'}",
            *self.modulator(),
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

    def frequency(self, band, force):
        """Oscillator frequency at a band code with vtune held on a force tap, the pfd off."""
        name = f"sweep_b{band}_f{force}"
        table = self.work / f"{name}.txt"
        analysis = [f"tran {STEP:.4g} {SWEEP_NS}n {SWEEP_NS - 20}n {STEP:.4g}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(xloop.tankp) v(xloop.tankn)"]
        deck = self.deck(name, band, 0, force, 1.0, 10 * SWEEP_NS, self.start_ics(), analysis)
        self.run(deck)
        columns = loop_measure.read_table(table)
        edges = loop_measure.rising_edges(columns["time"], columns["v(xloop.tankp)"] - columns["v(xloop.tankn)"], 0.0)
        if len(edges) < 10:
            raise BenchError(f"{name}: the oscillator gave {len(edges)} cycles in 20 ns")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def presets(self):
        """Band nearest the channel at the middle tap, gain code from the chord, and the lock voltage."""
        target = self.channel_hz()
        low, high = self.frequency(0, 2), self.frequency(63, 2)
        if not low < target < high:
            raise BenchError(f"the bank spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz at the middle tap, which misses the channel")
        measured = {0: low, 63: high}
        band = int(round(63 * (target - low) / (high - low)))
        for _ in range(8):
            band = min(max(band, 0), 63)
            if band not in measured:
                measured[band] = self.frequency(band, 2)
            below = max((code for code in measured if measured[code] <= target), default=None)
            above = min((code for code in measured if measured[code] > target), default=None)
            if below is not None and above is not None and above - below == 1:
                break
            lower_code, upper_code = below, above
            slope = (measured[upper_code] - measured[lower_code]) / (upper_code - lower_code)
            band = lower_code + int(np.floor((target - measured[lower_code]) / slope))
            band = band + 1 if band == lower_code else band
            band = min(band, upper_code - 1)
        else:
            raise BenchError("the band search did not bracket the channel in 8 steps")
        band = min((below, above), key=lambda code: abs(measured[code] - target))
        scale = self.vdd / 1.8
        volts = np.array([TAPS[code] * scale for code in (1, 2, 3)])
        hertz = np.array([self.frequency(band, 1), measured[band], self.frequency(band, 3)])
        gain = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
        if gain <= 0:
            raise BenchError(f"the oscillator gain at band {band} is {gain / 1e6:.1f} MHz/V")
        fit = np.polynomial.Polynomial.fit(volts, hertz, 2)
        roots = [root.real for root in (fit - target).roots() if abs(root.imag) < 1e-9 and 0.2 < root.real < self.vdd - 0.2]
        if not roots:
            raise BenchError(f"band {band} does not reach the channel between 0.2 V and vdd - 0.2 V")
        lock_volts = min(roots, key=lambda root: abs(root - volts[1]))
        amps = NOMINAL_PUMP_AMPS / PUMP_CHARGE_SHARE * NOMINAL_GAIN_HZ_PER_V / gain * target / REFERENCE_HZ / 16.4
        code = int(min(max(round(amps / UNIT_AMPS) - LEAST_UNITS, 0), 63))
        return {"band": band, "gain_code": code, "kvco_mhz_per_v": gain / 1e6, "lock_v": float(lock_volts),
                "band_hz": {str(key): value for key, value in sorted(measured.items())}, "taps_hz": hertz.tolist()}

    def start_ics(self, volts=None):
        """Filter nodes at the preset voltage, and the tank 0.2 V out of balance, since ngspice has no noise to start it."""
        found = {"xloop.tankp": self.vdd + 0.1, "xloop.tankn": self.vdd - 0.1}
        if volts is not None:
            found |= {f"xloop.{node}": volts for node in ("cp", "vtune", "xfilter.zero")}
        return found

    def channel_hz(self):
        return INTEGER_PART * REFERENCE_HZ if self.behavioural else CHANNEL_HZ

    def closed_loop(self, preset):
        """First run: pfd off and the modulator held, to find the divider's edge. Second: the whole loop."""
        ics = self.start_ics(preset["lock_v"])
        table = self.work / "edges.txt"
        analysis = [f"tran {STEP:.4g} {ENABLE_NS + 40}n {ENABLE_NS - 40}n {STEP:.4g}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(div_out)"]
        self.run(self.deck("enable", preset["band"], preset["gain_code"], 0, 1.0, 10 * ENABLE_NS, ics, analysis))
        columns = loop_measure.read_table(table)
        edges = loop_measure.rising_edges(columns["time"], columns["v(div_out)"], self.vdd / 2)
        edges = edges[edges > (ENABLE_NS + 3) * 1e-9]
        if not len(edges):
            raise BenchError("the divider gave no edge after the enable time")
        # the pfd and the modulator start between the divider's previous edge and the reference edge
        # that leads the next one, so the first comparison sees exactly the preset phase error
        enable_ns = edges[0] * 1e9 - 3.0
        ref_delay = (edges[0] * 1e9 - PHASE_ERROR_NS - REFERENCE_BUFFER_NS) % 10.0
        stop_ns = ENABLE_NS + SETTLE_US * 1e3 + (WINDOW_CYCLES + 2) * 10
        waves = self.work / "waves.txt"
        analysis = [f"tran {STEP:.4g} {stop_ns}n 0 {STEP:.4g}",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {waves.name} v(ref) v(div_out) v(vdd) i(vdd) v(xloop.vtune)"]
        deck = self.deck("loop", preset["band"], preset["gain_code"], 0, ref_delay, enable_ns, ics, analysis)
        cpu = self.run(deck, minutes=160)
        start = (stop_ns - (WINDOW_CYCLES + 1.5) * 10) * 1e-9
        columns = loop_measure.read_table(waves)
        figures = loop_measure.loop_figures(columns["time"], columns["v(ref)"], columns["v(div_out)"], columns["v(vdd)"],
                                            columns["i(vdd)"], start, WINDOW_CYCLES, self.vdd / 2)
        return figures | {"loop_cpu_s": cpu, "loop_sim_us": stop_ns / 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser()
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
        loop.build_modulator()
        preset = loop.presets()
        for name in ("band", "gain_code", "kvco_mhz_per_v", "lock_v"):
            print(f"preset_{name} = {preset[name]:.6g}")
        figures = loop.closed_loop(preset)
    except (BenchError, loop_measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {loop.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
