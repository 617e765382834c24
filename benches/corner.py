import math
import os
import re
from pathlib import Path

NO_MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MERGED = "cells_merged.spice"


class CornerError(Exception):
    pass


def environment(default_work):
    """Work folder, header, netlist and supply of the corner that signoff sets up."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        vdd = math.nan
    if not (header and Path(header).is_file() and netlist and Path(netlist).is_file()) or not vdd > 0:
        raise CornerError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must name the corner's header, netlist and supply")
    work = Path(os.environ.get("SIGNOFF_DIR", default_work))
    if NO_MISMATCH.search(Path(header).read_text(errors="replace")):
        netlist = str(merged(netlist, work))
    return work, header, netlist, vdd


def finger(fields):
    """Key of a transistor line by what it is electrically, with drain and source in a fixed order, and its
    line in that order; or None for a transistor whose every terminal is one node, which carries nothing."""
    nodes, model, values = fields[1:5], fields[5], fields[6:]
    if len(set(nodes)) == 1:
        return None, None
    params = dict(value.split("=", 1) for value in values if "=" in value)
    drain = (nodes[0], params.get("ad"), params.get("pd"))
    source = (nodes[2], params.get("as"), params.get("ps"))
    if (source[0], str(source[1]), str(source[2])) < (drain[0], str(drain[1]), str(drain[2])):
        drain, source = source, drain
        swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        values = [swapped.get(value.split("=", 1)[0], value.split("=", 1)[0]) + "=" + value.split("=", 1)[1]
                  if "=" in value else value for value in values]
    line = " ".join([fields[0], drain[0], nodes[1], source[0], nodes[3], model, *values])
    return (nodes[1], nodes[3], model, drain, source, tuple(sorted(values))), line


def merged(netlist, work):
    """The netlist with each set of transistors that share every node and every parameter in one subcircuit
    written as one transistor of multiplicity m, in work.

    Magic extracts each finger of the drawn cml cell as a transistor of its own, 170 in all, and each
    costs a model evaluation at every time point. Transistors in parallel with the same nodes and sizes
    carry the same currents and charges, so one of multiplicity m gives the same circuit (the divider's
    held run at ss moved by at most 1e-11 V, in 12% less time). Drain and source may be swapped with
    their areas and perimeters, since the kit's transistors are symmetric, which leaves 73 of the cell's
    170. A transistor whose terminals are all one node carries nothing and is left out. Fingers with
    other areas are not merged: an averaged area moved a current by 2e-5 of itself. Each device draws
    its own mismatch, so a run with mismatch keeps the netlist as it is (environment)."""
    lines = Path(netlist).read_text(errors="replace").split("\n")
    kept, group = [], {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:1] and fields[0].lower() in (".subckt", ".ends"):
            group = {}
        after = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if (len(fields) < 6 or fields[0][:1].lower() != "x" or after.startswith("+") or not TRANSISTOR.match(fields[5])
                or any(field.lower().startswith(("m=", "mult=")) for field in fields[6:])):
            kept.append([line, 0])
            continue
        key, line = finger(fields)
        if key is None:
            continue
        if key in group:
            group[key][1] += 1
        else:
            group[key] = [line, 1]
            kept.append(group[key])
    path = Path(work) / MERGED
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(line if count < 2 else f"{line} m={count}" for line, count in kept))
    return path
