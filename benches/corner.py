import math
import os
from pathlib import Path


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
    return Path(os.environ.get("SIGNOFF_DIR", default_work)), header, netlist, vdd
