import os
import re
from pathlib import Path

# layer names of the drawing against those of the technology LEF
LEF_NAMES = {"mcon": "mcon", "met1": "met1", "via1": "via", "met2": "met2", "via2": "via2", "met3": "met3",
             "via3": "via3", "met4": "met4"}


class CurrentError(Exception):
    pass


def technology_lef():
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    return kit / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def read_limits(path):
    """DC limits of the LEF's layers: mA a cut for cut layers, mA a micrometre of width for
    routing layers, as {layer: (kind, limit)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurrentError(f"no technology LEF: {error}") from None
    limits = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.S | re.M):
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        density = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", body, re.M)
        if kind and density:
            try:
                value = float(density.group(1))
            except ValueError:
                raise CurrentError(f"{path}: unreadable DC limit of {name}: {density.group(1)}") from None
            if not value > 0:
                raise CurrentError(f"{path}: DC limit of {name} is not positive")
            limits[name] = (kind.group(1).upper(), value)
    return limits


def mirror_ratio(schematic, diode, tail):
    """Width over length of tail against that of diode, from the schematic's instance lines."""
    sizes = {}
    for line in Path(schematic).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in (diode, tail):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                sizes[words[0]] = float(values["w"]) / float(values["l"]) * float(values.get("m", 1))
            except (KeyError, ValueError):
                raise CurrentError(f"{schematic}: no w and l on {words[0]}") from None
    if set(sizes) != {diode, tail}:
        raise CurrentError(f"{schematic}: {diode} or {tail} is missing")
    return sizes[tail] / sizes[diode]


class Budget:
    """Current of every supply path against the LEF's limit of each layer that it crosses."""

    def __init__(self, limits):
        self.limits = limits
        self.items = []

    def add(self, path, layer, current_ma, amount):
        """amount is the number of cuts for a cut layer and the width in um for a metal."""
        name = LEF_NAMES.get(layer)
        if name is None or name not in self.limits:
            raise CurrentError(f"{path}: the LEF gives no DC limit for {layer}")
        kind, limit = self.limits[name]
        if kind == "CUT" and (amount < 1 or amount != int(amount)):
            raise CurrentError(f"{path}: {amount} cuts of {layer}")
        if not amount > 0 or current_ma < 0:
            raise CurrentError(f"{path}: {current_ma} mA in {amount} of {layer}")
        self.items.append((current_ma / (limit * amount), path, layer, current_ma, amount))

    def worst(self):
        if not self.items:
            raise CurrentError("no supply path was entered")
        return max(self.items)

    def check(self):
        """Refuses a budget with any path over its limit, naming each; returns the worst."""
        over = [item for item in self.items if item[0] > 1]
        if over:
            lines = [f"{path}: {current:.3f} mA in {amount:g} {'cuts' if layer.startswith(('via', 'mcon')) else 'um'} "
                     f"of {layer}, {ratio:.2f} of the limit" for ratio, path, layer, current, amount in sorted(over, reverse=True)]
            raise CurrentError("supply paths over the LEF's DC limits:\n" + "\n".join(lines))
        return self.worst()
