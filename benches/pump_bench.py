"""Runs pump_dc.sp and pump_tran.sp at one corner and prints their figures (schematic)."""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import pump_measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SPICE = HERE.parent / "spice"
COMBINED = "/opt/pdk/sky130A/libs.tech/combined"
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", "high", "high", 1.71, 85),
    "ff": ("ff", "low", "low", "low", "low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", "high", "high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", "low", "low", 1.71, 85),
}
GAINS = (0, 32, 63)
TRIMS = (0, -16, 15)
PERIOD = 10e-9
LATE = 1e-9


def model_lines(corner):
    fet, res, cap, rescap_res, rescap_cap, _, _ = CORNERS[corner]
    if corner == "tt":
        return [f".lib {COMBINED}/sky130.lib.spice tt"]
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/parameters_{kind}.spice" for kind in (f"fet_{fet}", f"res_{res}", f"cap_{cap}")]
    lines += [f".include {COMBINED}/continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {COMBINED}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
    ]
    return lines


def deck_for(corner, name, late=LATE):
    supply, temperature = CORNERS[corner][5:]
    lines = []
    for line in (HERE / name).read_text().splitlines():
        if line.startswith(".lib ") and "sky130.lib.spice" in line:
            lines += model_lines(corner)
        elif line.startswith(".param vsup="):
            lines.append(f".param vsup={supply}")
        elif line.startswith(".param late="):
            lines.append(f".param late={late}")
        elif line.startswith(".temp "):
            lines.append(f".temp {temperature}")
        else:
            lines.append(line.replace("../spice/", f"{SPICE}/").replace("let supply = 1.8", f"let supply = {supply}"))
    return "\n".join(lines) + "\n"


def run(corner, name, folder, late=LATE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / name
    deck.write_text(deck_for(corner, name, late))
    for stale in folder.glob("pump_*.txt"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} at {corner}, see {folder / deck.stem}.log")


def supply_of(corner):
    return CORNERS[corner][5]


def dc_figures(corner, folder):
    scale = CORNERS[corner][5] / 1.8
    low, high, centre = 0.25 * scale, 1.45 * scale, 0.85 * scale
    print(f"pump_dc.sp at {corner} (schematic), window {low:.3f} to {high:.3f} V, currents at {centre:.3f} V")
    print(f"{'gain':>4} {'trim':>4} {'up uA':>8} {'dn uA':>8} {'match %':>8} {'up flat %':>9} {'dn flat %':>9}")
    table = {}
    worst = 0.0
    reach = [0.0, supply_of(corner)]
    for gain_index, gain in enumerate(GAINS):
        for trim_index, trim in enumerate(TRIMS):
            currents = []
            for side in ("up", "dn"):
                volts, amps = pump_measure.read_table(folder / f"pump_dc_{side}_{gain_index}{trim_index}.txt", ["v(out)", "iout"])
                currents.append((pump_measure.current_at(volts, amps, centre), pump_measure.flatness(volts, amps, low, high, centre)))
                span = pump_measure.compliance(volts, amps, centre, 0.01)
                reach = [max(reach[0], span[0]), min(reach[1], span[1])]
            (up, up_flat), (down, down_flat) = currents
            table[gain, trim] = (up, down)
            worst = max(worst, up_flat, down_flat)
            print(f"{gain:4d} {trim:4d} {up * 1e6:8.2f} {down * 1e6:8.2f} {100 * pump_measure.match(up, down):8.3f} {100 * up_flat:9.3f} {100 * down_flat:9.3f}")
    print(f"worst departure over the window: {100 * worst:.3f} %")
    print(f"every current within 1 % from {reach[0]:.3f} to {reach[1]:.3f} V at {supply_of(corner)} V")
    for gain in GAINS:
        up, down = table[gain, 0]
        pump = (up + down) / 2
        raise_lsb = (table[gain, 15][0] - up) / 15 / pump
        lower_lsb = (table[gain, -16][1] - down) / 16 / pump
        print(f"gain {gain:2d}: pump {pump * 1e6:.1f} uA (nominal {(24 + gain) * 3} uA at tt), trim lsb {100 * raise_lsb:.3f} % up and {100 * lower_lsb:.3f} % down, range {-100 * 16 * lower_lsb:+.1f} to {100 * 15 * raise_lsb:+.1f} %")


def force_figures(corner, folder):
    supply = supply_of(corner)
    filter_farads = 0.85e-12 + 50e-12 + 2e-12
    for code, tap in ((1, 0.55), (2, 0.85), (3, 1.15)):
        volts, amps = pump_measure.read_table(folder / f"pump_force_{code}.txt", ["v(out)", "iout"])
        open_volts, ohms = pump_measure.source_of(volts, amps)
        print(f"force {code:02b}: tap {open_volts:.4f} V (nominal {tap * supply / 1.8:.4f} V), {ohms / 1e3:.2f} kohm, settles the filter with tau {ohms * filter_farads * 1e6:.2f} us")


def skew(time, true, complement, threshold, start):
    falls = pump_measure.crossings(time, true, threshold, False)
    rises = pump_measure.crossings(time, complement, threshold, True)
    falls = falls[falls >= start]
    if not falls.size or not rises.size:
        raise ValueError("no complementary edges after the start")
    return np.array([fall - rises[np.argmin(np.abs(rises - fall))] for fall in falls])


def tran_figures(corner, folder, late=LATE):
    supply = CORNERS[corner][5]
    names = ["time", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "ipump", "isupply"]
    time, up, down, up_bar, down_bar, amps, supply_amps = pump_measure.read_table(folder / "pump_tran.txt", names)
    start = 6 * PERIOD + 4e-9
    count = 5
    half = supply / 2
    up_width = pump_measure.pulse_widths(time, up, half, start)[:count]
    down_width = pump_measure.pulse_widths(time, down, half, start)[:count]
    up_skew = skew(time, up, up_bar, half, start)[:count]
    down_skew = skew(time, down, down_bar, half, start)[:count]
    charge = pump_measure.charge_per_cycle(time, amps, start, PERIOD, count)
    window = (time >= start) & (time <= start + count * PERIOD)
    power = supply * np.trapezoid(supply_amps[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"pump_tran.sp at {corner} (schematic), gain 26, div {late * 1e9:.2f} ns late, cycles 7 to 11")
    print(f"up pulse {np.mean(up_width) * 1e12:.1f} ps, dn pulse (reset) {np.mean(down_width) * 1e12:.1f} ps")
    print(f"falling-edge skew up-upb {np.mean(up_skew) * 1e12:+.1f} ps, dn-dnb {np.mean(down_skew) * 1e12:+.1f} ps")
    print(f"charge per cycle {np.mean(charge) * 1e15:.2f} fC (spread {np.ptp(charge) * 1e15:.2f} fC)")
    print(f"pfd and pump supply power {power * 1e3:.3f} mW")
    return float(np.mean(charge))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--run", choices=("dc", "tran", "all"), default="all")
    parser.add_argument("--late", type=float, default=LATE, help="divider delay after the reference, in seconds")
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path("/tmp/soalo_pump"))
    options = parser.parse_args()
    folder = options.folder / options.corner
    if options.run in ("dc", "all"):
        run(options.corner, "pump_dc.sp", folder / "dc")
        dc_figures(options.corner, folder / "dc")
        force_figures(options.corner, folder / "dc")
    if options.run in ("tran", "all"):
        run(options.corner, "pump_tran.sp", folder / "tran", options.late)
        late_charge = tran_figures(options.corner, folder / "tran", options.late)
        if options.late != 0:
            run(options.corner, "pump_tran.sp", folder / "aligned", 0.0)
            aligned_charge = tran_figures(options.corner, folder / "aligned", 0.0)
            pump = (late_charge - aligned_charge) / options.late
            print(f"effective pump current {pump * 1e6:.1f} uA, zero net charge at {-aligned_charge / pump * 1e12:+.1f} ps of divider delay (untrimmed)")


if __name__ == "__main__":
    main()
