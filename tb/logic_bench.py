"""Self-checking logic bench: the RTL closed around the real-number model in Icarus, and the reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mash.sv", "rtl/divider_counter.sv", "rtl/band_search.sv", "rtl/gain_trim.sv",
       "rtl/lock_detect.sv", "rtl/registers.sv", "rtl/sequencer.sv", "rtl/soalo_logic.sv"]
MODEL = ["model/loop_model.sv"]
PARAMETERS = ROOT / "model" / "params_tt.txt"

sys.path.insert(0, str(ROOT))
from model.characterise import CharacterisationError, read_params, write_params  # noqa: E402

# case, parameter file variant, searches whose band is judged
CASES = [
    ("cold_16_0", None, 1),
    ("cold_16_4", None, 1),
    ("cold_16_8", None, 1),
    ("calibration_failure", "bank_high", 0),
    ("calibration_failure_top", "bank_low", 0),
    ("gain_saturated", "gain_high", 1),
    ("residual_3mhz", None, 1),
    ("lock_hold", None, 1),
    ("channel_write", None, 2),
    ("channel_write_held", None, 2),
    ("reset_band_search", None, 1),
    ("reset_gain_trim", None, 1),
    ("mash_1_1", None, 1),
    ("manual_band_gain", None, 0),
    ("manual_gain", None, 1),
]

# the whole bank moved 10% up, out of reach of the lowest channel, or 10% down, out of reach of the highest
BANK_SHIFTS = {"bank_high": 1.10, "bank_low": 0.90}
# three times the oscillator gain, beyond the lowest gain code
GAIN_SCALE = 3.0

# the band search counts divider edges at modulus 8 over 512 reference cycles
SEARCH_MODULUS = 8
SEARCH_COUNT_CYCLES = 512
BANDS = 64

RESULT = re.compile(r"^case (\w+) (pass|fail) (\w+) (\S+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
SEARCH = re.compile(r"^search channel (\d+) band (\d+)$")


class BenchError(Exception):
    pass


def variant(values, kind):
    changed = dict(values)
    if kind in BANK_SHIFTS:
        for name in values:
            if name.startswith("vco_band_hz_"):
                changed[name] = values[name] * BANK_SHIFTS[kind]
    elif kind == "gain_high":
        changed["vco_tune_a1"] = values["vco_tune_a1"] * GAIN_SCALE
        changed["vco_tune_a2"] = values["vco_tune_a2"] * GAIN_SCALE
    else:
        raise BenchError(f"unknown parameter variant {kind}")
    return changed


def parse_case(name, output):
    """The one result line of a case run, as (passed, figure, value)."""
    found = []
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if match.group(1) != name:
                raise BenchError(f"case {name} reported a result for {match.group(1)}")
            found.append((match.group(2) == "pass", match.group(3), float(match.group(4))))
    if len(found) != 1:
        raise BenchError(f"case {name} printed {len(found)} results")
    return found[0]


def parse_searches(name, output):
    """Channel word and chosen band of every search that the case reported."""
    found = []
    for line in output.splitlines():
        if line.strip().startswith("search"):
            match = SEARCH.match(line.strip())
            if not match:
                raise BenchError(f"case {name} printed an unreadable search result: {line.strip()!r}")
            found.append((int(match.group(1)), int(match.group(2))))
    return found


def band_table(values):
    try:
        return [values[f"vco_band_hz_{band}"] for band in range(BANDS)]
    except KeyError as error:
        raise BenchError(f"the parameter file has no {error.args[0]}") from None


def allowed_bands(table, channel_hz, count_hz):
    """The band nearest the channel, and a neighbour whose distance exceeds the nearest one's by at most one
    count of the band search, which the search cannot tell apart."""
    distances = [abs(hertz - channel_hz) for hertz in table]
    nearest = min(range(len(table)), key=distances.__getitem__)
    return {band for band in (nearest - 1, nearest, nearest + 1)
            if 0 <= band < len(table) and distances[band] - distances[nearest] <= count_hz}


def judge_searches(name, searches, expected, values):
    """Whether every band reported was an allowed one, with a line for each search."""
    if len(searches) != expected:
        raise BenchError(f"case {name} reported {len(searches)} searches, {expected} expected")
    table = band_table(values)
    if "ref_hz" not in values:
        raise BenchError("the parameter file has no ref_hz")
    reference_hz = values["ref_hz"]
    count_hz = SEARCH_MODULUS * reference_hz / SEARCH_COUNT_CYCLES
    passed, lines = True, []
    for word, band in searches:
        channel_hz = word / 2**24 * reference_hz
        allowed = allowed_bands(table, channel_hz, count_hz)
        passed &= band in allowed
        lines.append(f"  band {band} at {channel_hz / 1e9:.6f} GHz, {'allowed' if band in allowed else 'WRONG'} "
                     f"(allowed {', '.join(map(str, sorted(allowed)))})")
    return passed, lines


def parse_unknown(output):
    counts = [int(match.group(1)) for match in map(UNKNOWN.match, output.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} counts of unknown outputs")
    return counts[0]


def compile_top(work, output, sources):
    command = ["iverilog", "-g2012", "-o", str(work / output), *(str(ROOT / source) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed for {output}:\n{done.stderr}")


def run(work, image, arguments):
    done = subprocess.run(["vvp", "-n", str(work / image), *arguments], capture_output=True, text=True,
                          cwd=work)
    if done.returncode:
        raise BenchError(f"vvp {image} {' '.join(arguments)} exited with {done.returncode}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMETERS, help="model parameter file")
    arguments = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    work.mkdir(parents=True, exist_ok=True)
    source = arguments.params.resolve()
    if not source.exists():
        raise BenchError(f"{source} is missing")
    try:
        values = read_params(source)
    except CharacterisationError as error:
        raise BenchError(str(error)) from None

    compile_top(work, "logic_tb.vvp", RTL + MODEL + ["tb/logic_tb.sv"])
    compile_top(work, "reset_tb.vvp", RTL + ["tb/reset_tb.sv"])

    files, tables = {None: source}, {None: values}
    for kind in {kind for _, kind, _ in CASES if kind}:
        files[kind] = work / f"params_{kind}.txt"
        tables[kind] = variant(values, kind)
        write_params(files[kind], tables[kind], f"generated by tb/logic_bench.py from {source.name}")

    def one(case):
        name, kind, _ = case
        return run(work, "logic_tb.vvp", [f"+params={files[kind]}", f"+case={name}"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(one, CASES))

    failures = 0
    for (name, kind, expected), output in zip(CASES, outputs):
        passed, figure, value = parse_case(name, output)
        bands_passed, lines = judge_searches(name, parse_searches(name, output), expected, tables[kind])
        passed &= bands_passed
        failures += not passed
        print(f"case {name}: {'pass' if passed else 'FAIL'}, {figure} {value:g}")
        for line in lines:
            print(line)

    unknown = parse_unknown(run(work, "reset_tb.vvp", []))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"parameters from {source.name}")
    print(f"Icarus CPU {children.ru_utime + children.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
