"""Results tables of the README and the datasheet, and the datasheet's bench figures, from one whole
`signoff run` of every configuration."""

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("soalo", "cml_div23")
CORNERS = ("tt", "ss", "ff")
VERDICTS = ("PASS", "OPEN", "FAIL")
DASH = "—"

MARKERS = {
    ".md": ("<!-- begin results table -->", "<!-- end results table -->"),
    ".rst": (".. begin results table", ".. end results table"),
}
BENCH_MARKERS = (".. begin bench figures", ".. end bench figures")
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")

SETTLING = "settling run, fitted oscillator and divider"
SOURCES = {
    ("soalo", "divider"): "schematic",
    ("soalo", "vco"): "schematic",
    ("soalo", "pump"): "schematic",
    ("soalo", "quad"): "schematic",
    ("soalo", "model"): "model",
    ("soalo", "logic"): "RTL and model",
    ("soalo", "flow"): "routed logic",
    ("cml_div23", "cml"): "extracted layout",
}

# the loop bench gives figures of two runs, so its rows take their source by figure
FIGURE_SOURCES = {
    "loop.slips": "settling and transistor runs",
    "loop.offset_ps": SETTLING,
    "loop.power_mw": "transistor run",
    "loop.step_level_error_pct": "model against settling run",
    "loop.step_time_error_pct": "model against settling run",
    "loop.judged_periods": "transistor run",
    "loop.wrong_periods": "transistor run",
    "loop.right_corrections": "transistor run",
    "loop.wrong_corrections": "transistor run",
    "loop.locked_drift_mv": "transistor run",
    "cml_div23.area_um2": "layout",
    "cml_div23.wiring_fF": "extracted layout",
}

# figures of the run that no row judges but that describe the blocks, for the datasheet's second table,
# each as the quantity, its figures (several give their mean) and where they are read. A bench's figures
# come from its printout at each corner named, or from its one run when it has no corners ("run"), and a
# check's figures from report.json ("report"). The last two stand in the tt column.
DELAYS_2GHZ = tuple(f"divider.delay_{modulus}_ps" for modulus in range(13, 21))
SHARES = (("mash", "MASH quantisation"), ("folded", "MASH noise folded by the pump's charge curve"),
          ("vco", "oscillator"), ("pump", "pump"), ("filter", "filter"), ("pfd", "PFD"),
          ("divider", "divider's delay spread"), ("bias", "bias"))
BENCH_FIGURES = {
    "soalo": (
        ("div_out delay at 2.0 GHz, mean over the moduli 13 to 20 (ps)", DELAYS_2GHZ, CORNERS),
        ("PFD reset pulse (ps)", ("pump.reset_pulse_ps",), CORNERS),
        ("pump charge per cycle over its DC current (%)", ("pump.charge_share_pct",), CORNERS),
        ("ten transistor cycles: divider periods judged", ("loop.judged_periods",), CORNERS),
        ("ten transistor cycles: wrong periods", ("loop.wrong_periods",), CORNERS),
        ("ten transistor cycles: right corrections", ("loop.right_corrections",), CORNERS),
        ("ten transistor cycles: wrong corrections", ("loop.wrong_corrections",), CORNERS),
        ("ten transistor cycles: vtune drift (mV)", ("loop.locked_drift_mv",), CORNERS),
        ("routed logic: cells", ("flow.cells",), "run"),
        ("routed logic: cell area (µm²)", ("flow.area_um2",), "run"),
        *((f"jitter share: {what} (ps)", (f"model.share_{name}_ps",), ("tt",)) for name, what in SHARES),
    ),
    "cml_div23": (
        ("CML cell area (µm²)", ("cml_div23.area_um2",), "report"),
        ("CML cell extracted wiring (fF)", ("cml_div23.wiring_fF",), "report"),
    ),
}


class ResultsError(Exception):
    pass


# git

def git(root, *args):
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResultsError(f"git {' '.join(args)}: {error}") from None
    if done.returncode != 0:
        message = done.stderr.decode(errors="replace").strip().splitlines()
        raise ResultsError(f"git {' '.join(args)}: {message[-1] if message else f'exit {done.returncode}'}")
    return done.stdout


def tracked(root, commit):
    return set(git(root, "ls-tree", "-r", "--name-only", "-z", commit).decode().split("\0")) - {""}


def show(root, commit, path):
    return git(root, "cat-file", "blob", f"{commit}:{path}")


def load_config(root, commit, path):
    """Rows and goals of a configuration at the commit, through its includes."""
    try:
        config = tomllib.loads(show(root, commit, path).decode())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path} at {commit[:7]}: {error}") from None
    found = {"spec": [], "goal": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(root, commit, include)
        found["spec"] += inner["spec"]
        found["goal"] += inner["goal"]
    found["spec"] += config.get("spec", [])
    found["goal"] += config.get("goal", [])
    return found


# the run's files

def read_record(folder):
    path = folder / "commit.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: no record of the run's commit ({error.strerror})") from None
    record = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S*)", line.strip())
        if not match:
            raise ResultsError(f"{path}: unreadable line {line!r}")
        record[match.group(1)] = match.group(2)
    for key, pattern in (("commit", r"[0-9a-f]{40}"), ("date", r"\d{4}-\d\d-\d\d"), ("tree", r"clean|modified"),
                         ("config", r"\S+")):
        if not re.fullmatch(pattern, record.get(key, "")):
            raise ResultsError(f"{path}: no readable {key}")
    if record["tree"] != "clean":
        raise ResultsError(f"{path}: the run started on a tree with uncommitted changes to {record['commit'][:7]}")
    return record


def read_report(folder, name):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path}: no report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: garbled report ({error})") from None
    try:
        if report["name"] != name:
            raise ResultsError(f"{path}: a report of {report['name']}, not of {name}")
        if report["verdict"] not in VERDICTS or report["not_run"]:
            raise ResultsError(f"{path}: verdict {report['verdict']}, not that of a whole run")
        spec = report["checks"]["spec"]
        names = [item["name"] for item in spec["items"]]
        statuses = [item["status"] for item in spec["items"]]
        if not all(isinstance(value, str) for value in names + statuses + list(spec["notes"])):
            raise ResultsError(f"{path}: garbled items of the spec check")
        goals = report["checks"].get("goals", {"items": []})["items"]
        if not all(isinstance(item["name"], str) and isinstance(item["status"], str) for item in goals):
            raise ResultsError(f"{path}: garbled items of the goals check")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in report["figures"].values()):
            raise ResultsError(f"{path}: garbled figures")
        if not all(isinstance(value, str) for value in report["inputs"].values()):
            raise ResultsError(f"{path}: garbled inputs")
    except (KeyError, TypeError) as error:
        raise ResultsError(f"{path}: garbled report (no {error})") from None
    return report


def read_values(folder):
    """Figures of each row by corner, from the run's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: no figures ({error.strerror})") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path}: no heading row,where,value")
    values = {}
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(lines[0]):
            raise ResultsError(f"{path}, line {line_number}: {len(line)} fields under {len(lines[0])} headings")
        row, where, text = line[:3]
        corner = where.split(" ")[0]
        if corner not in CORNERS:
            raise ResultsError(f"{path}, line {line_number}: corner {corner!r} is none of {', '.join(CORNERS)}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"{path}, line {line_number}: unreadable figure {text!r}")
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


def check_inputs(root, commit, report, name):
    """Each input that the commit holds must have the digest that the run read."""
    held = tracked(root, commit)
    for path, digest in report["inputs"].items():
        if path in held and hashlib.sha256(show(root, commit, path)).hexdigest() != digest:
            raise ResultsError(f"{name}: the run read another {path} than the one of {commit[:7]}, "
                               "so it ran on another commit than its record names")


# table rows

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(entry, unit=""):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"±{high}" if low == -high else f"{low} to {high}"
    elif high is not None:
        text = f"≤ {high}"
    elif low is not None:
        text = f"≥ {low}"
    else:
        text = DASH
    return f"{text} {unit}".strip() if text != DASH else text


def conditions(entry):
    parts = []
    for key, given in entry.get("at", {}).items():
        given = given if isinstance(given, list) else [given]
        unit = {"temp": " °C", "vdd": " V"}.get(key, "")
        parts.append(" and ".join(f"{value:g}{unit}" if key in ("temp", "vdd") else f"{key} {value}"
                                  for value in given))
    return parts


def source(config, figure):
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if (config, bench) not in SOURCES:
        raise ResultsError(f"{config}: no source is known for the figure {figure}")
    return SOURCES[(config, bench)]


def status_word(item):
    if item["status"] == "pass":
        return None
    if item.get("pending"):
        return "unmet"
    return {"fail": "missed"}.get(item["status"], item["status"])


def cells(found, corners):
    row = {}
    for corner in CORNERS:
        if corner not in corners:
            row[corner] = DASH
        elif not found.get(corner):
            row[corner] = "no figure"
        elif len(found[corner]) == 1:
            row[corner] = number(found[corner][0])
        else:
            row[corner] = f"{number(min(found[corner]))} to {number(max(found[corner]))}"
    return row


def spec_rows(name, config, report, values):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    rows, corners_of, sources_of = [], {}, {}
    for entry in config["spec"]:
        row = entry["name"]
        if "statistic" in entry:
            raise ResultsError(f"{name}: row {row} gives a {entry['statistic']}, which the table has no place for")
        found = values.get(row, {})
        qualifiers = conditions(entry)
        if "samples" in entry:
            qualifiers.append(f"{entry['samples']} samples")
        if entry.get("stretch"):
            qualifiers.append("stretch")
            if not found and not any(note.startswith(f"stretch row {row},") for note in notes):
                raise ResultsError(f"{name}: the report holds no stretch row {row}")
        else:
            if row not in items:
                raise ResultsError(f"{name}: the report holds no row {row}")
            word = status_word(items[row])
            if word:
                qualifiers.append(word)
            if items[row]["status"] == "pass" and (not found or f"spec.{row}" not in report["figures"]):
                raise ResultsError(f"{name}: row {row} passed with no figure in the report")
        if f"spec.{row}" in report["figures"]:
            worst = report["figures"][f"spec.{row}"]
            if not any(math.isclose(worst, value, rel_tol=1e-9, abs_tol=1e-12)
                       for corner in found.values() for value in corner):
                raise ResultsError(f"{name}: row {row}'s figure {worst} in report.json is none of values.csv's")
        corners = entry.get("corners", list(CORNERS))
        corners_of[row] = corners
        sources_of[row] = source(name, entry["figure"])
        rows.append({"row": row, "qualifiers": qualifiers, "limit": limit(entry, entry.get("unit", "")),
                     **cells(found, corners), "source": sources_of[row]})
    return rows, corners_of, sources_of


def goal_rows(name, config, report, corners_of, sources_of):
    items = {item["name"]: item for item in report["checks"].get("goals", {"items": []})["items"]}
    rows = []
    for entry in config["goal"]:
        goal = entry["figure"]
        used = re.findall(r"\bspec\.(\w+)", entry.get("value", ""))
        if not used or any(row not in corners_of for row in used):
            raise ResultsError(f"{name}: goal {goal} names no row of the configuration")
        corner_sets = {tuple(corners_of[row]) for row in used}
        if len(corner_sets) != 1 or len(next(iter(corner_sets))) != 1:
            raise ResultsError(f"{name}: goal {goal} takes rows at more than one corner, which no column holds")
        corner = next(iter(corner_sets))[0]
        if goal not in report["figures"]:
            raise ResultsError(f"{name}: the report holds no goal {goal}")
        qualifiers = ["goal"]
        if "min" in entry or "max" in entry:
            if goal not in items:
                raise ResultsError(f"{name}: the report holds no judged goal {goal}")
            if word := status_word(items[goal]):
                qualifiers.append(word)
        sources = list(dict.fromkeys(sources_of[row] for row in used))
        rows.append({"row": goal, "qualifiers": qualifiers, "limit": limit(entry),
                     **cells({corner: [report["figures"][goal]]}, [corner]),
                     "source": " and ".join(sources)})
    return rows


# figures that no row judges

def read_printout(path):
    """Every figure that a bench printed as 'name = value', with the lines it stands on."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ResultsError(f"{path}: no printout of the bench ({error.strerror})") from None
    printed = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if match := FIGURE_LINE.fullmatch(line.strip()):
            printed.setdefault(match.group(1), []).append((line_number, match.group(2)))
    return printed


def printout_path(folder, bench, where):
    if where != "run":
        return folder / "spec" / bench / where / "command.log"

    # a bench without corners runs once, in a folder that signoff names
    found = sorted((folder / "spec" / bench).glob("*/command.log"))
    if len(found) != 1:
        raise ResultsError(f"{folder / 'spec' / bench}: {len(found)} printouts of a bench that runs once")
    return found[0]


def printed_figure(path, printed, figure):
    name = figure.split(".", 1)[1]
    if name not in printed:
        raise ResultsError(f"{path}: the bench printed no figure {figure}")
    if len(printed[name]) > 1:
        lines = ", ".join(str(line_number) for line_number, _ in printed[name])
        raise ResultsError(f"{path}: {figure} printed more than once (lines {lines})")
    line_number, text = printed[name][0]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ResultsError(f"{path}, line {line_number}: unreadable figure {figure} = {text}")
    return value


def bench_rows(name, folder, report):
    rows, printouts = [], {}
    for quantity, figures, where in BENCH_FIGURES.get(name, ()):
        corners = list(where) if isinstance(where, tuple) else ["tt"]
        found = {}
        for corner in corners:
            values = []
            for figure in figures:
                if where == "report":
                    if figure not in report["figures"]:
                        raise ResultsError(f"{name}: the report holds no figure {figure}")
                    values.append(report["figures"][figure])
                    continue
                path = printout_path(folder, figure.split(".")[0], "run" if where == "run" else corner)
                if path not in printouts:
                    printouts[path] = read_printout(path)
                values.append(printed_figure(path, printouts[path], figure))
            found[corner] = [statistics.fmean(values)]
        printed_as = figures[0] if len(figures) == 1 else f"mean of {figures[0]} to {figures[-1]}"
        sources = dict.fromkeys(source(name, figure) for figure in figures)
        rows.append({"quantity": quantity, "figure": printed_as, **cells(found, corners), "source": " and ".join(sources)})
    return rows


def collect(runs, root=ROOT, expected=None):
    """Rows of every configuration, the run's commit and date, and each verdict."""
    records, reports, values = {}, {}, {}
    for name in CONFIGS:
        folder = runs / name
        reports[name] = read_report(folder, name)
        records[name] = read_record(folder)
        values[name] = read_values(folder)
        if records[name]["config"] != f"signoff/{name}.toml":
            raise ResultsError(f"{folder}: a record of {records[name]['config']}")

    commits = {record["commit"] for record in records.values()}
    if len(commits) != 1:
        raise ResultsError("the configurations ran on different commits: "
                           + ", ".join(f"{name} {record['commit'][:7]}" for name, record in records.items()))
    commit = commits.pop()
    if expected and not commit.startswith(expected.lower()):
        raise ResultsError(f"the run is of {commit[:7]}, not of {expected}")

    git(root, "cat-file", "-e", f"{commit}^{{commit}}")
    rows, figures = [], []
    for name in CONFIGS:
        check_inputs(root, commit, reports[name], name)
        config = load_config(root, commit, f"signoff/{name}.toml")
        found, corners_of, sources_of = spec_rows(name, config, reports[name], values[name])
        rows += found + goal_rows(name, config, reports[name], corners_of, sources_of)
        figures += bench_rows(name, runs / name, reports[name])
    dates = sorted(record["date"] for record in records.values())
    return {"rows": rows, "figures": figures, "commit": commit, "date": dates[0],
            "verdicts": {name: reports[name]["verdict"] for name in CONFIGS}}


# documents

def label(row):
    return f"{row['row']} ({', '.join(row['qualifiers'])})" if row["qualifiers"] else row["row"]


def heading(run, code):
    verdicts = ", ".join(f"{name} {verdict}" for name, verdict in run["verdicts"].items())
    return (f"The table below is generated by {code('make results')} from the reports of {code('signoff run')} "
            f"on both configurations at {run['commit'][:7]} on {run['date']} ({verdicts}).")


def markdown(run):
    lines = [heading(run, lambda text: f"`{text}`"), "", "| row | limit | tt | ss | ff | source |",
             "|---|---|---|---|---|---|"]
    for row in run["rows"]:
        fields = [label(row), row["limit"], *(row[corner] for corner in CORNERS), row["source"]]
        lines.append("| " + " | ".join(field.replace("|", "\\|") for field in fields) + " |")
    return lines


def restructured(run):
    lines = [heading(run, lambda text: f"``{text}``"), "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 30 16 12 12 12 18", "", "   * - Row", "     - Limit", "     - tt", "     - ss", "     - ff",
             "     - Source"]
    for row in run["rows"]:
        fields = [label(row), row["limit"], *(row[corner] for corner in CORNERS), row["source"]]
        lines.append(f"   * - {fields[0]}")
        lines += [f"     - {field}" for field in fields[1:]]
    return lines


def bench_table(run):
    lines = [f"The figures below describe the blocks, and no row judges them. They are generated by ``make results`` "
             f"from the benches' printouts and the reports of the same run, at {run['commit'][:7]} on {run['date']}.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 22 10 10 10 14", "", "   * - Quantity",
             "     - Figure", "     - tt", "     - ss", "     - ff", "     - Source"]
    for row in run["figures"]:
        fields = [row["quantity"], row["figure"], *(row[corner] for corner in CORNERS), row["source"]]
        lines.append(f"   * - {fields[0]}")
        lines += [f"     - {field}" for field in fields[1:]]
    return lines


def place(text, path, block, markers):
    """The document with the lines between the two markers replaced by the block."""
    begin, end = markers
    lines = text.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise ResultsError(f"{path}: needs exactly one line {begin!r} and, after it, one line {end!r}")
    return "\n".join(lines[:lines.index(begin) + 1] + block + lines[lines.index(end):]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("documents", nargs="+", type=Path, help="README.md and doc/datasheet.rst")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff", help="signoff's output folders")
    parser.add_argument("--root", type=Path, default=ROOT, help="the repository that the runs ran in")
    parser.add_argument("--commit", help="the commit that the runs must have run on")
    args = parser.parse_args(argv)
    try:
        run = collect(args.runs, args.root, args.commit)
        written = {}
        for path in args.documents:
            if path.suffix not in MARKERS:
                raise ResultsError(f"{path}: neither Markdown (.md) nor reStructuredText (.rst)")
            try:
                text = path.read_text()
            except OSError as error:
                raise ResultsError(f"{path}: {error.strerror}") from None
            if path.suffix == ".md":
                written[path] = place(text, path, ["", *markdown(run), ""], MARKERS[".md"])
            else:
                text = place(text, path, ["", *restructured(run), ""], MARKERS[".rst"])
                written[path] = place(text, path, ["", *bench_table(run), ""], BENCH_MARKERS)
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # every document is written only once all of them are ready
    for path, text in written.items():
        path.write_text(text)
        count = f"{len(run['rows'])} rows" + (f" and {len(run['figures'])} bench figures" if path.suffix == ".rst" else "")
        print(f"{path}: {count} from the run at {run['commit'][:7]} on {run['date']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
