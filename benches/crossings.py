"""Table of the crossing runs that make crossings leaves in build/crossings.

Each run is one `signoff sim CONFIG BENCH --corner NAME --samples 0 --out build/crossings/NAME.BENCH`,
beside which the Makefile writes NAME.BENCH.log (the printout), .rc (exit status), .time (user, system
and wall seconds) and .commit. The verdicts are signoff's own, read from spec/table.md of the run.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"cml": "crossings/cml_div23.toml"}
CONFIG = "crossings/soalo.toml"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
TAIL = 15


class RunError(Exception):
    pass


def config_of(bench):
    return CONFIGS.get(bench, CONFIG)


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


def corners(path):
    """Corners that the crossing configuration itself adds, by name."""
    found = {}
    for entry in load(path).get("corner", []):
        found[entry["name"]] = entry
    if not found:
        raise RunError(f"{path}: no [[corner]]")
    return found


def row_names(path, root=ROOT):
    """Row names by their about text, through the configuration's includes."""
    config = load(path)
    names = {}
    if "include" in config:
        names.update(row_names(root / config["include"], root))
    for entry in config.get("spec", []):
        names[entry.get("about", entry["name"])] = entry["name"]
    return names


def describe(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def record(runs, name):
    """Exit status, user and system CPU seconds, wall seconds and commit of one run."""
    try:
        status = (runs / f"{name}.rc").read_text().strip()
        # GNU time puts a line about a non-zero exit ahead of its own
        lines = (runs / f"{name}.time").read_text().strip().splitlines()
        times = lines[-1].split() if lines else []
        commit = (runs / f"{name}.commit").read_text().strip()
    except OSError as error:
        raise RunError(f"{name}: no record of the run ({error.strerror}: {error.filename})") from None
    try:
        status = int(status)
        user, system, wall = (float(value) for value in times)
    except ValueError:
        raise RunError(f"{name}: unreadable status or times") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise RunError(f"{name}: unreadable commit")
    return {"status": status, "cpu": user + system, "wall": wall, "commit": commit[:7]}


def figures(path):
    """Every 'name = value' line that the bench printed, in order."""
    found = []
    for line in Path(path).read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            found.append((match.group(1), match.group(2)))
    return found


def rows(path):
    """Rows of signoff's spec/table.md: about, limit, worst, unit, where and status."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise RunError(f"{path}: no table")
    heading = [cell.strip() for cell in lines[0].strip("|").split("|")]
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heading):
            raise RunError(f"{path}: a row of {len(cells)} cells under {len(heading)} headings")
        found.append(dict(zip(heading, cells)))
    return found


def run_report(runs, corner, bench, names):
    """Lines about one run, and whether it ended in an error."""
    name = f"{corner}.{bench}"
    folder = runs / name
    done = record(runs, name)
    head = (f"{corner} {bench}: exit {done['status']}, {done['cpu']:.0f} CPU s, {done['wall']:.0f} s wall, "
            f"at {done['commit']} ({config_of(bench)})")
    lines, errors = [head], []
    try:
        printout = (runs / f"{name}.log").read_text().splitlines()
    except OSError:
        printout = []
        errors.append("no printout")

    # the first line repeats the figures, cut short, and the row lines repeat the table below
    lines += [f"  printed: {line}" for line in printout
              if line.strip() and not line.startswith((f"{bench} {corner}", "row "))]

    table = folder / "spec/table.md"
    statuses = []
    try:
        for row in rows(table):
            statuses.append(row.get("Status", ""))
            label = names.get(row.get("Row", ""), row.get("Row", ""))
            worst = f"{row['Worst']} {row.get('Unit', '')}".strip() if row.get("Worst") else "none"
            lines.append(f"  row {label}: {row.get('Status', '')}, worst {worst} ({row.get('Limit', '')})")
    except OSError:
        errors.append("no spec/table.md")
    except RunError as error:
        errors.append(str(error))

    # the run's folder is the corner's name, with the conditions that the make rule sets after it
    logs = sorted((folder / "spec" / bench).glob(f"{corner}*/command.log"))
    log = logs[0] if len(logs) == 1 else folder / "spec" / bench / corner / "command.log"
    if len(logs) > 1:
        errors.append(f"{len(logs)} runs of {bench} at {corner}")
    try:
        found = figures(log)
        if not found:
            errors.append(f"no figure in {log.relative_to(runs)}")
        for start in range(0, len(found), 4):
            lines.append("  figures: " + ", ".join(f"{key} = {value}" for key, value in found[start:start + 4]))
    except OSError:
        errors.append(f"no {log.relative_to(runs)}")

    # signoff sim exits with 1 when a row is missed, which the rows above give
    if done["status"] != 0 and all(status.startswith("met") for status in statuses):
        errors.append(f"exit status {done['status']} with no row missed")
    if errors:
        lines.append("  error: " + "; ".join(errors))
        lines += [f"  log: {line}" for line in printout[-TAIL:]]
    return lines, bool(errors)


def summary(runs, corner, bench, names):
    """One cell of the overview: counts of signoff's statuses and the rows not met, or the error."""
    try:
        found = rows(runs / f"{corner}.{bench}/spec/table.md")
    except (OSError, RunError):
        return "error"
    counts, other = {}, []
    for row in found:
        status = row.get("Status", "")
        counts[status] = counts.get(status, 0) + 1
        if not status.startswith("met"):
            worst = f"{row['Worst']} {row.get('Unit', '')}".strip() if row.get("Worst") else status
            other.append(f"{names.get(row.get('Row', ''), row.get('Row', ''))} {worst}")
    text = ", ".join(f"{count} {status}" for status, count in counts.items()) or "no row"
    return text + (f" ({'; '.join(other)})" if other else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    arguments = parser.parse_args(argv)

    try:
        defined = {bench: corners(ROOT / config_of(bench)) for bench in arguments.benches}
        names = {bench: row_names(ROOT / config_of(bench)) for bench in arguments.benches}
        if missing := [(c, b) for b in arguments.benches for c in arguments.corners if c not in defined[b]]:
            raise RunError(f"corners not in the crossing configurations: {missing}")
        sections, failed, total = [], False, 0.0
        for corner in arguments.corners:
            for bench in arguments.benches:
                lines, error = run_report(arguments.runs, corner, bench, names[bench])
                failed |= error
                total += record(arguments.runs, f"{corner}.{bench}")["cpu"]
                sections.append("\n".join(lines))
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print("# generated by make crossings (benches/crossings.py) from the runs of "
          "signoff sim CONFIG BENCH --corner NAME --samples 0 in build/crossings")
    print()
    print("| crossing | corner | " + " | ".join(arguments.benches) + " |")
    print("|---|---|" + "---|" * len(arguments.benches))
    for corner in arguments.corners:
        cells = [summary(arguments.runs, corner, bench, names[bench]) for bench in arguments.benches]
        print(f"| {corner} | {describe(defined[arguments.benches[0]][corner])} | " + " | ".join(cells) + " |")
    print()
    print(f"CPU of all runs: {total:.0f} s")
    print()
    print("\n\n".join(sections))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
