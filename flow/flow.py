"""The logic through the stock OpenROAD flow for sky130hd, with slack, violations and power of the routed block."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORES = 2
CORNERS = ("slow", "fast")
DESIGN = "soalo_logic"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_BOX = re.compile(r"^bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+$")
ROUTE_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LOG = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0*%$")
LIMITS = {"slew": "slew", "capacitance": "cap", "fanout": "fanout"}
LIMIT_HEADING = re.compile(r"^max (slew|capacitance|fanout)$")
LIMIT_COLUMNS = re.compile(r"^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$")
LIMIT_ENTRY = re.compile(rf"^\S+\s+{NUMBER}\s+{NUMBER}(?:\s+{NUMBER})?\s+\(VIOLATED\)$")
LIMIT_COUNT = re.compile(r"^max (slew|cap|fanout) violation count (\d+)$")


class FlowError(Exception):
    pass


def worst_slack(text, side):
    """The one 'worst slack max|min' value of an OpenSTA report, in ns."""
    found = [match.group(2) for match in map(SLACK.match, text.splitlines()) if match and match.group(1) == side]
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of worst {side} slack")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst {side} slack reads {found[0]}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst {side} slack reads {found[0]}: nothing is timed")
    return value


def worst(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def route_violations(report, log):
    """Violations left by the detailed router: its report's entries, which must agree with its last count."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the router's report is cut short")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:") and ROUTE_BOX.match(box)):
            raise FlowError(f"unexpected entry in the router's report: {kind!r}")
    entries = len(lines) // 3
    counts = ROUTE_LOG.findall(log)
    if not counts:
        raise FlowError("the router's log has no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {entries}")
    return entries


def antenna_violations(log):
    """Nets over the antenna ratio in the last check of the routing step."""
    counts = ANTENNA_LOG.findall(log)
    if not counts:
        raise FlowError("the routing log has no antenna check")
    return int(counts[-1])


def drc_violations(lyrdb):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report does not parse: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no item list")
    return len(items.findall("item"))


def electrical_violations(text):
    """Pins over the slew, capacitance and fanout limits: the violator tables, which must agree with STA's counts."""
    listed = {}
    counted = {}
    section = None
    for line in (line.strip() for line in text.splitlines()):
        heading = LIMIT_HEADING.match(line)
        count = LIMIT_COUNT.match(line)
        columns = LIMIT_COLUMNS.match(line)
        if not line or set(line) == {"-"} or (columns and section and columns.group(1).lower() == LIMITS[section]):
            continue
        if heading:
            section = heading.group(1)
            if section in listed:
                raise FlowError(f"two tables of max {section} in the electrical report")
            listed[section] = 0
        elif count:
            if count.group(1) in counted:
                raise FlowError(f"two counts of max {count.group(1)} in the electrical report")
            counted[count.group(1)] = int(count.group(2))
            section = None
        elif section and LIMIT_ENTRY.match(line):
            listed[section] += 1
        else:
            raise FlowError(f"unexpected line in the electrical report: {line!r}")
    violations = {}
    for limit, short in LIMITS.items():
        if short not in counted:
            raise FlowError(f"the electrical report has no count of max {short} violations")
        if listed.get(limit, 0) != counted[short]:
            raise FlowError(f"STA counted {counted[short]} max {short} violations and its report lists "
                            f"{listed.get(limit, 0)}")
        violations[limit] = counted[short]
    return violations


def worst_electrical(corners):
    """The larger count of each limit over the corners' reports."""
    if not corners:
        raise FlowError("no corner was checked for slew, capacitance and fanout")
    return {limit: max(corner[limit] for corner in corners) for limit in LIMITS}


def total_power_mw(text):
    """Total of the Total row of report_power, in mW."""
    found = [match for match in map(POWER_TOTAL.match, (line.strip() for line in text.splitlines())) if match]
    if len(found) != 1:
        raise FlowError(f"{len(found)} total rows in the power report")
    total = float(found[0].group(4))
    if total <= 0:
        raise FlowError(f"total power reads {total}")
    return total * 1e3


def vcd_annotation(text):
    """Pins whose activity the VCD gave. Only antenna diodes, which the simulated netlist leaves out, may lack it."""
    counts = {}
    unannotated = []
    for line in text.splitlines():
        fields = line.split()
        if line.strip() == "Unannotated pins:":
            continue
        if len(fields) == 1 and "/" in fields[0]:
            unannotated.append(fields[0])
        elif len(fields) == 2 and fields[1].isdigit() and fields[0] not in counts:
            counts[fields[0]] = int(fields[1])
        else:
            raise FlowError(f"unexpected line in the activity report: {line!r}")
    if counts.get("vcd", 0) == 0:
        raise FlowError("the VCD annotated no pin")
    if counts.get("unannotated", 0) != len(unannotated):
        raise FlowError(f"{counts.get('unannotated', 0)} pins unannotated and {len(unannotated)} listed")
    others = [pin for pin in unannotated if not pin.endswith("/DIODE")]
    if others:
        raise FlowError(f"{len(others)} pins have no activity from the VCD, {others[0]} first")
    return counts["vcd"]


def cell_figures(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("cells", "area_um2") or fields[0] in values:
            raise FlowError(f"unexpected line in the cell report: {line!r}")
        values[fields[0]] = float(fields[1])
    if set(values) != {"cells", "area_um2"}:
        raise FlowError("the cell report lacks cells or area")
    return int(values["cells"]), values["area_um2"]


def activity_run(output):
    """Lock time, window and word range that the activity testbench printed; the modulator must move the word."""
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(locked_us|window_us|words) = (.+)$", line.strip())
        if match:
            figures[match.group(1)] = [float(value) for value in match.group(2).split()]
    if set(figures) != {"locked_us", "window_us", "words"} or len(figures["words"]) != 2:
        raise FlowError("the activity run printed no lock, window or word range")
    lowest, highest = figures["words"]
    if not lowest < 16 < highest:
        raise FlowError(f"the word stayed within {lowest:.0f} to {highest:.0f}: the modulator did not run")
    return figures["locked_us"][0], figures["window_us"][0]


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(open(log, errors="replace").readlines()[-20:])
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n{tail}")
    return read(Path(log))


def logic_sources():
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "-f", "Makefile", "--eval", "print-logic-rtl: ; @echo $(LOGIC_RTL)",
         "print-logic-rtl"], cwd=ROOT, capture_output=True, text=True)
    sources = result.stdout.split()
    if result.returncode != 0 or not sources:
        raise FlowError(f"LOGIC_RTL unread from the Makefile: {result.stderr.strip()}")
    return " ".join(str(ROOT / source) for source in sources)


def main():
    started = time.monotonic()
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise FlowError("give the run folder as SIGNOFF_DIR or as the argument")
    out = Path(folder).resolve()
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    # make follows the sources but not the configuration, so every run starts empty
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    orfs = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"SOALO_RTL={logic_sources()}"]
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    # synthesis to the routed layout, its GDS and the KLayout DRC
    run(orfs + ["finish", "drc"], out / "flow.log", work)

    # activity: the routed netlist in lock
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(out / "activity.vvp")]
        + [str(models / name) for name in CELL_MODELS] + [str(results / "6_final.v"), str(FLOW / "activity_tb.sv")],
        out / "activity_compile.log", out)
    vcd = out / "activity.vcd"
    activity = run(["vvp", "-n", str(out / "activity.vvp"), f"+vcd={vcd}"], out / "activity.log", out)
    locked_us, window_us = activity_run(activity)

    # timing at each corner, power at the typical one
    for corner in CORNERS + ("typical",):
        environment = dict(os.environ, SOALO_REPORTS=str(out), SOALO_VCD=str(vcd), SOALO_CORNER=corner)
        run(orfs + [f"RUN_SCRIPT={FLOW / 'report.tcl'}", f"RUN_LOG_NAME_STEM=7_report_{corner}", "run"],
            out / f"report_{corner}.log", work, environment)

    setup = worst([worst_slack(read(out / f"timing_{corner}.rpt"), "max") for corner in CORNERS])
    hold = worst([worst_slack(read(out / f"timing_{corner}.rpt"), "min") for corner in CORNERS])
    routing = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antennas = antenna_violations(read(logs / "5_2_route.log"))
    drc = drc_violations(read(reports / "6_drc.lyrdb"))
    electrical = worst_electrical([electrical_violations(read(out / f"electrical_{corner}.rpt"))
                                   for corner in CORNERS])
    vcd_annotation(read(out / "activity.rpt"))
    power = total_power_mw(read(out / "power.rpt"))
    cells, area = cell_figures(read(out / "cells.rpt"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = {"routing": routing, "antenna": antennas, "drc": drc, **electrical}
    print(f"# locked at {locked_us:.1f} us, {window_us:.1f} us of activity; {CORES} cores")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for kind, count in counts.items():
        print(f"{kind}_violations = {count}")
    print(f"violations = {sum(counts.values())}")
    print(f"power_mw = {power:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
