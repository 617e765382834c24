"""Model headers for the project corners, and a runner for plain decks."""
import os
import re
import subprocess

PDK = "/opt/pdk/sky130A/libs.tech/combined"

CORNERS = {
    "tt": {"fet": "tt", "passive": "nom", "rescap": "res_typical__cap_typical", "vdd": 1.8, "temp": 27},
    "ss": {"fet": "ss", "passive": "high", "rescap": "res_high__cap_high", "vdd": 1.71, "temp": 85},
    "ff": {"fet": "ff", "passive": "low", "rescap": "res_low__cap_low", "vdd": 1.89, "temp": -40},
}


def header(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{c['fet']}", f"parameters_res_{c['passive']}", f"parameters_cap_{c['passive']}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {PDK}/continuous/{name}.spice")
    for name in (f"corners/{c['fet']}", f"corners/{c['fet']}/specialized_cells",
                 f"rescap/{c['rescap']}", f"rescap/{c['rescap']}__lin"):
        lines.append(f".include {PDK}/{name}.spice")
    lines.append(f".temp {c['temp']}")
    lines.append(f".param supply={c['vdd']}")
    return "\n".join(lines)


def set_corner(deck, corner):
    """Replace the block that follows the '* corner' label with the corner's header."""
    pattern = re.compile(r"^\* corner\n(?:.+\n)+", re.M)
    if not pattern.search(deck):
        raise ValueError("deck has no '* corner' block")
    return pattern.sub(lambda m: "* corner\n" + header(corner) + "\n", deck, count=1)


def run(deck, folder, name):
    """Run one deck in batch mode in folder, return its standard output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}")
    return result.stdout
