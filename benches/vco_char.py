"""The oscillator at held band codes and tuning voltages, many points in one ngspice process."""

import resource
import subprocess
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice_log, vco_measure, waves  # noqa: E402

TAPS = (0.55, 0.85, 1.15)  # force taps at 1.8 V, scaled with vdd
FASTEST_HZ = 2.0e9
STEPS_A_CYCLE = 50
SKIP_NS = (12.0, 24.0, 48.0)  # a point that has not settled runs again with the next skip
COUNT_NS = 8.0
SETTLED_HZ = 0.5e6  # a seventh of the smallest band step near the channels, 3.4 MHz at ff
LEAST_CYCLES = 10
KICK_V = 0.02
MINUTES_A_POINT = 2.0
BAND_BITS = 6
PARENT_TANK_WIRES = {"soalo.spice": ("cw_tankp", "cw_tankn"), "divider.spice": ("Cw_tankp", "Cw_tankn")}
SPICE_SCALE = {"p": 1e-12, "f": 1e-15}


class CharacterisationError(Exception):
    pass


class Unsettled(CharacterisationError):
    pass


def taps(vdd):
    """The three force-tap voltages at this supply."""
    return tuple(tap * vdd / 1.8 for tap in TAPS)


def bits(band):
    if not 0 <= band < 2**BAND_BITS:
        raise CharacterisationError(f"band {band} is outside 0 to {2**BAND_BITS - 1}")
    return [(band >> bit) & 1 for bit in reversed(range(BAND_BITS))]


def vectors():
    """Nodes written for each point: the tank, the pair, the bank and the varactor groups."""
    names = ["v(tankp)", "v(tankn)", "v(vtune)", "v(xvco.gp)", "v(xvco.gn)", "v(xvco.tail)"]
    for bit in range(BAND_BITS):
        names += [f"v(xvco.b{bit}p)", f"v(xvco.b{bit}n)", f"v(xvco.s{bit})"]
    for group in "abcdef":
        names += [f"v(xvco.v{group}p)", f"v(xvco.v{group}n)"]
    return names


def parent_tank_wires(folder=ROOT / "spice"):
    """Wire capacitance (F) that the loop and divider parents put on tankp and on tankn."""
    sides = [0.0, 0.0]
    for name, elements in PARENT_TANK_WIRES.items():
        try:
            text = (Path(folder) / name).read_text()
        except OSError as error:
            raise CharacterisationError(f"tank wires: {error}") from None
        for side, element in enumerate(elements):
            lines = [line.split(";")[0].split() for line in text.split("\n") if line.split()[:1] == [element]]
            if len(lines) != 1 or len(lines[0]) != 4:
                raise CharacterisationError(f"tank wires: {name} holds {len(lines)} lines of {element} with two nodes and a value")
            value = lines[0][3].lower()
            scale = SPICE_SCALE.get(value[-1:])
            try:
                farads = float(value[:-1]) * scale if scale else float(value)
            except ValueError:
                raise CharacterisationError(f"tank wires: {element} in {name} has no value, {value!r}") from None
            if not 0 < farads < 1e-12:
                raise CharacterisationError(f"tank wires: {element} in {name} is {farads:.3g} F")
            sides[side] += farads
    return tuple(sides)


def circuit(header, netlist, vdd):
    wire_p, wire_n = parent_tank_wires()
    return [
        "soalo oscillator characterisation",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {vdd:.4f}",
        f"ven en 0 {vdd:.4f}",
        *(f"vband{bit} band{bit} 0 0" for bit in reversed(range(BAND_BITS))),
        "vtuneset tuneset 0 0.85",
        "xtune tuneset vtune 0 sky130_fd_pr__res_high_po_0p35 l=3.5",
        "xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias",
        "xvco vdd 0 tankp tankn vtune band5 band4 band3 band2 band1 band0 ib_vco vco",
        "xcoil tankp tankn vdd coil",
        "xbuffer vdd 0 tankp tankn lo_p lo_n ib_buf lo_buffer",
        "xcell vdd 0 tankp tankn modp modn 0 outp outn modoutp modoutn ib_cml1 cml_div23",
        f"vmodp modp 0 {vdd - 0.4:.4f}",
        f"vmodn modn 0 {vdd:.4f}",
        "xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; second cell's clock input, 30 ff",
        "xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; matches xloadp",
        "xretime vdd 0 tankp tankn outp outn 0 retimed ib_if div_retime",
        f"cwparentp tankp 0 {wire_p:.4g}",
        f"cwparentn tankn 0 {wire_n:.4g}",
        "clo_p lo_p 0 100f",
        "clo_n lo_n 0 100f",
        "rif ib_if 0 40k",
        "rcml ib_cml2 0 40k",
        "ramp ib_amp 0 40k",
    ]


def deck(work, header, netlist, vdd, points, skip_ns, count_ns):
    step = 1 / (FASTEST_HZ * STEPS_A_CYCLE)
    stop_ns = skip_ns + count_ns
    lines = circuit(header, netlist, vdd)

    # the tank starts out of balance, since ngspice has no noise to start it. The operating point goes
    # straight to gmin stepping: plain Newton steps from the first guess once drove a varactor's charge
    # past the range of cosh, at ss with low passives, 85 C and 1.71 V in band 63 at the pump's floor
    lines += [f".ic v(tankp)={vdd + KICK_V:.4f} v(tankn)={vdd - KICK_V:.4f}", ".option method=trap noopiter", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, volts) in enumerate(points):
        lines += [f"alter vband{bit} dc = {vdd * level:.4f}" for bit, level in zip(reversed(range(BAND_BITS)), bits(band))]
        lines += [f"alter vtuneset dc = {volts:.4f}",
                  f"tran {step:.4g} {stop_ns:.3f}n {skip_ns:.3f}n {step:.4g}",
                  f"wrdata point{index}.txt {' '.join(vectors())}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path = Path(work) / "oscillator.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(work, header, netlist, vdd, points, skip_ns=SKIP_NS[0], count_ns=COUNT_NS, processes=1):
    """The waveform table of each point, the points dealt in turn to up to the given number of ngspice
    processes, each in a folder of its own."""
    from benches import parallel

    parts = [points[index::processes] for index in range(min(processes, len(points)))]
    if len(parts) <= 1:
        return simulate_part(work, header, netlist, vdd, points, skip_ns, count_ns)
    found = parallel.run({index: partial(simulate_part, Path(work) / f"part{index}", header, netlist, vdd, part, skip_ns, count_ns)
                          for index, part in enumerate(parts)})
    tables = [None] * len(points)
    for index in range(len(parts)):
        tables[index::len(parts)] = found[index]
    return tables


def simulate_part(work, header, netlist, vdd, points, skip_ns, count_ns):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("point*.txt"):
        stale.unlink()
    path = deck(work, header, netlist, vdd, points, skip_ns, count_ns)
    minutes = 1 + MINUTES_A_POINT * len(points)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{path}: ngspice ran past {minutes:.0f} minutes") from None
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    failed = ngspice_log.failures(text)
    if done.returncode or failed:
        raise CharacterisationError(f"{path}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0][:300]}")
    tables = []
    for index, point in enumerate(points):
        try:
            tables.append(waves.read_columns(work / f"point{index}.txt", ["time", *vectors()]))
        except waves.TableError as error:
            raise CharacterisationError(f"band {point[0]} at {point[1]:.3f} V: {error}") from None
    return tables


def measure(columns, band, volts):
    time, tankp, tankn, vtune, gp, gn, tail = columns[:7]
    bank = columns[7:7 + 3 * BAND_BITS]
    groups = columns[7 + 3 * BAND_BITS:]
    try:
        hertz = vco_measure.settled_frequency(time, tankp - tankn, SETTLED_HZ, LEAST_CYCLES)
    except vco_measure.MeasureError as error:
        raise Unsettled(f"band {band} at {volts:.3f} V: {error}") from None
    pair = vco_measure.pair_stress([(tankp, gp, tail), (tankn, gn, tail)])
    switches = vco_measure.switch_stress([(bank[3 * bit], bank[3 * bit + 2], bank[3 * bit + 1]) for bit in range(BAND_BITS)])
    return {
        "band": band,
        "vtune": volts,
        "hz": hertz,
        "swing_v": vco_measure.peak_swing(time, tankp - tankn),
        "tank_top_v": float(max(tankp.max(), tankn.max())),
        "pair_gd_v": pair["gd"],
        "pair_ds_v": pair["ds"],
        "pair_gs_v": pair["gs"],
        "switch_gd_v": switches["gd"],
        "switch_ds_v": switches["ds"],
        "switch_db_v": switches["db"],
        "varactor_v": vco_measure.varactor_stress(vtune, groups),
    }


def point_keys(work, header, netlist, vdd, points):
    """Key of each point's measured record: the circuit, the run's settings, the point, and the code that runs
    and measures it."""
    from benches import sim_cache

    settings = (FASTEST_HZ, STEPS_A_CYCLE, SKIP_NS, COUNT_NS, SETTLED_HZ, LEAST_CYCLES, KICK_V, vectors())
    base = sim_cache.digest(sim_cache.tool_key(), sim_cache.text_key("\n".join(circuit(header, netlist, vdd)), work),
                            repr(float(vdd)), repr(settings),
                            sim_cache.source_key(sys.modules[__name__], vco_measure, waves, ngspice_log))
    return [sim_cache.digest(base, repr(point)) for point in points]


def frequencies(work, header, netlist, vdd, points, details=False, processes=1):
    """Frequency in Hz at each (band, vtune) point, or with details a dict a point that adds the
    differential tank peak and the device voltages. processes sets how many ngspice processes share
    the points. A point that another bench of the same sign-off run has measured is taken from the
    run's store (sim_cache), with no CPU seconds of its own."""
    from benches import sim_cache

    points = [(int(band), float(volts)) for band, volts in points]
    if not points:
        raise CharacterisationError("no points to run")
    made = set()

    def compute(missing):
        made.update(missing)
        return dict(zip(missing, run_points(work, header, netlist, vdd, [wanted[key] for key in missing], processes)))

    try:
        # keys only where a store is named, since each takes ngspice's version and the circuit's files
        keys = point_keys(work, header, netlist, vdd, points) if sim_cache.folder() else list(range(len(points)))
        wanted = dict(zip(keys, points))
        found = sim_cache.shared(keys, compute)
    except sim_cache.CacheError as error:
        raise CharacterisationError(f"stored points: {error}") from None
    results = []
    for key, point in zip(keys, points):
        record = dict(found[key], band=point[0], vtune=point[1])
        if key not in made:
            record["cpu_s"] = 0.0
        results.append(record)
    return results if details else [result["hz"] for result in results]


def run_points(work, header, netlist, vdd, points, processes):
    """Measured record of each point, run in ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    results = [None] * len(points)
    waiting = list(range(len(points)))
    for skip_ns in SKIP_NS:
        tables = simulate(work, header, netlist, vdd, [points[index] for index in waiting], skip_ns, processes=processes)
        unsettled = []
        for index, columns in zip(waiting, tables):
            try:
                results[index] = measure(columns, *points[index])
            except Unsettled as error:
                unsettled.append(index)
                last_error = error
        waiting = unsettled
        if not waiting:
            break
    else:
        raise CharacterisationError(f"{len(waiting)} points did not settle after {SKIP_NS[-1]:.0f} ns, {last_error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for result in results:
        result["cpu_s"] = cpu / len(results)
    return results


def tap_frequencies(work, header, netlist, vdd, band):
    """Frequency in Hz of one band at the three force taps, lowest tap first."""
    return frequencies(work, header, netlist, vdd, [(band, volts) for volts in taps(vdd)])
