import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cml_measure, corner, divider_char, drive  # noqa: E402

BUFFER = "sky130_fd_sc_hd__buf_2"
MINUTES = 10
RUN = "cml_run.sp"
TABLE = "cml_waves.txt"
STEPS = 50
SWING_AT = 2.0e9

# the cell divides far above the specification's 2.0 GHz, so the scan takes whole steps of
# 1 GHz and the bisection does the rest
START = 1.0e9
STEP = 1.0e9
TOP = 12.0e9
RESOLUTION = 250e6

# the next cell starts from its balanced operating point and its coupled clock level settles
# through the 20 kohm bias resistors, so the first 5 ns are not judged
SETTLE = 5e-9

# one side for each ratio, with the p level of its cell under test
SIDES = {2: "0", 3: "vdd"}

SIDE = """\
.subckt cml_side vdd vss tankp tankn level clkp clkn outp outn loadp loadn

* the coil's series elements, as in the divider bench: each half of the winding, 1.0 nH and
* 1.5 ohm, with the halves coupled by k = 0.5 as in spice/coil.spice
rtankp tankp tankpl 1.5
ltankp tankpl clkp 1n
ltankn clkn tanknl 1n
rtankn tanknl tankn 1.5
ktank ltankp ltankn 0.5

* bias block, enabled through a kit buffer
xen vdd vss vss vdd vdd en {buffer}
xbias vdd vss en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias
{fixed_bias}
xdvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the oscillator's mirror diode
xdbuf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the buffer's mirror diode
xdamp ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the amplifier's mirror diode

* cell under test, modin held asserted at a modout's levels
xp level vss vss vdd vdd p {buffer}
xrmt vdd modinp vss sky130_fd_pr__res_high_po_0p69 l=1.54 ; 1.25 kohm: modinp 0.25 V under vdd
xrmm modinp modinn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm: modinn 0.4 V lower at 200 uA
xrmb modinn vss vss sky130_fd_pr__res_high_po_0p69 l=11.07 ; 5.75 kohm: 200 uA from 1.8 V
xcell vdd vss clkp clkn modinp modinn p outp outn modoutp modoutn {cell_ib} cml_div23

* wires to the next cell and the retiming
cw_outp outp vss 3f ; 30 um to the next cell
cw_outn outn vss 3f ; 30 um to the next cell
cw_outrp outp vss 5f ; 50 um to the retiming
cw_outrn outn vss 5f ; 50 um to the retiming

* next cell, p low and modin asserted
xlrmt vdd lmodinp vss sky130_fd_pr__res_high_po_0p69 l=1.54 ; 1.25 kohm, as for the cell under test
xlrmm lmodinp lmodinn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, as for the cell under test
xlrmb lmodinn vss vss sky130_fd_pr__res_high_po_0p69 l=11.07 ; 5.75 kohm, as for the cell under test
xload vdd vss outp outn lmodinp lmodinn vss loadp loadn lmodoutp lmodoutn ib_cml2 cml_div23

* first retiming flop, data held high
xfbias fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; div_retime's bias diode
xcfbias fbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pf, as in div_retime
xfclock vss outp outn fckp fckn fbias div_retime_clock
xfmaster vdd vss vdd vss fckn fckp fmp fmn fbias div_retime_latch
xfslave vdd vss fmp fmn fckp fckn fqp fqn fbias div_retime_latch
.ends cml_side
"""

FIXED_BIAS = """\
xdcml1 ib_cml1 ib_cml1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the bias block's ib_cml1
iib vdd ib_fixed {current}"""


def deck(header, netlist, frequency, volts, cell_bias=None):
    defined = divider_char.subckt_names(netlist)
    lines = [f"cml bench at {frequency / 1e9:.3f} GHz", f".include {header}", f".include {netlist}"]
    if BUFFER not in defined:
        lines += divider_char.kit_cells([BUFFER])
    lines += [f".include {ROOT / 'spice/bias.spice'}", f".include {ROOT / 'spice/div_retime.spice'}", ""]
    if cell_bias is None:
        lines.append(SIDE.format(buffer=BUFFER, fixed_bias="", cell_ib="ib_cml1"))
    else:
        lines.append(SIDE.format(buffer=BUFFER, fixed_bias=FIXED_BIAS.format(current=cell_bias), cell_ib="ib_fixed"))
    period = 1 / frequency
    stop = SETTLE + (cml_measure.LEAST_PERIODS + 2) * max(SIDES) * period
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* tank, common mode vdd and the oscillator's least swing at the corner a side",
        f"vtankp tankp 0 sin({{vdd}} {volts:.4f} {frequency:.9g})",
        f"vtankn tankn 0 sin({{vdd}} {-volts:.4f} {frequency:.9g})",
    ]
    columns = []
    lines += ["", "* one side for each ratio"]
    for ratio, level in SIDES.items():
        lines.append(f"xside{ratio} vdd 0 tankp tankn {level} clkp{ratio} clkn{ratio} outp{ratio} outn{ratio} "
                     f"loadp{ratio} loadn{ratio} cml_side")
        columns += [f"v(clkp{ratio},clkn{ratio})", f"v(outp{ratio})", f"v(outn{ratio})", f"v(loadp{ratio},loadn{ratio})"]
    lines += [
        "",
        ".option method=trap klu",
        f".tran {period / STEPS:.9g} {stop:.9g} 0 {period / STEPS:.9g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class BenchError(Exception):
    pass


def run_at(work, header, netlist, frequency, volts, cell_bias=None):
    """Judgements of one run at frequency, by ratio, and its CPU seconds."""
    folder = Path(work) / f"cml_{frequency / 1e6:.0f}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(divider_char.INIT) + "\n")
    (folder / TABLE).unlink(missing_ok=True)
    path = folder / RUN
    path.write_text(deck(header, netlist, frequency, volts, cell_bias))
    try:
        user, system = divider_char.ngspice(folder, path, MINUTES)
    except divider_char.CharacterisationError as error:
        raise BenchError(str(error)) from None
    return cml_measure.judge_run(folder / TABLE, SETTLE), user + system


def search(passes, start=START, step=STEP, top=TOP, resolution=RESOLUTION):
    """Highest frequency below which passes(frequency) held at every frequency tried, and
    whether the scan reached its top."""
    last, failed = 0.0, None
    frequency = start
    while frequency <= top:
        if not passes(frequency):
            failed = frequency
            break
        last = frequency
        frequency += step
    if failed is None:
        return last, True
    if last == 0.0:
        return last, False

    while failed - last > resolution:
        middle = round((last + failed) / 2, -6)
        if passes(middle):
            last = middle
        else:
            failed = middle
    return last, False


def main():
    parser = argparse.ArgumentParser(
        description="Highest input frequency at which cml_div23 divides by 2 and by 3 into the next cell.")
    parser.add_argument(
        "--cell-bias", type=float, default=os.environ.get("CML_CELL_BIAS"), metavar="AMPS",
        help="Feed the ib of the cell under test from an ideal current in amperes, such as 12e-6, instead of "
             "the bias block's ib_cml1. The default comes from CML_CELL_BIAS. This is a design check outside "
             "sign-off, which sets neither. The next cell and the retiming flop stay on the bias block.")
    arguments = parser.parse_args()
    if arguments.cell_bias is not None and not arguments.cell_bias > 0:
        parser.error("--cell-bias takes a positive current in amperes")
    try:
        work, header, netlist, vdd = corner.environment("build/cml_cmd")
    except corner.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        tank = drive.measure(work, header, netlist, vdd)
    except (drive.DriveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drive {tank['drive_v']:.3f} V a side: band {tank['drive_band']} at {tank['drive_vtune_v']:.3f} V, "
          f"{tank['drive_ghz']:.3f} GHz, {tank['drive_points']} points in {tank['drive_cpu_seconds']:.1f} CPU seconds")
    runs, seconds, swings = [], tank["drive_cpu_seconds"], {}

    def passes(frequency):
        nonlocal seconds
        judgements, cpu = run_at(work, header, netlist, frequency, tank["drive_v"], arguments.cell_bias)
        seconds += cpu
        runs.append(frequency)
        if abs(frequency - SWING_AT) < 1e3:
            swings.update({ratio: judgement.swing_v for ratio, judgement in judgements.items()})
        verdict = "pass" if all(judgement.passed for judgement in judgements.values()) else "fail"
        print(f"{frequency / 1e9:.3f} GHz {verdict} in {cpu:.1f} CPU seconds")
        for ratio, judgement in judgements.items():
            print(f"  by {ratio}: {judgement.periods} periods, load {judgement.load_periods}, "
                  f"swing {judgement.swing_v:.3f} V a side" + "".join(f"; {fault}" for fault in judgement.faults))
        return verdict == "pass"

    try:
        highest, reached_top = search(passes)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if highest == 0:
        print(f"note: the cell failed at the lowest frequency, {START / 1e9:.2f} GHz", file=sys.stderr)
    if reached_top:
        print(f"note: every run passed up to the top of the scan, {TOP / 1e9:.2f} GHz", file=sys.stderr)
    print(f"highest_ghz = {highest / 1e9:.3f}")
    print(f"drive_v = {tank['drive_v']:.4f}")
    if arguments.cell_bias is not None:
        print(f"cell_bias_ua = {arguments.cell_bias * 1e6:.1f}")
    if swings:
        for ratio, swing in swings.items():
            print(f"swing_2ghz_by{ratio}_v = {swing:.3f}")
    else:
        print(f"note: no run at {SWING_AT / 1e9:.1f} GHz, so no swing is given", file=sys.stderr)
    print(f"runs = {len(runs)}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
