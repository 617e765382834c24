import resource
from pathlib import Path

import numpy as np

from benches import ngspice_log, sim_cache

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(Exception):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text, timeout_s=900):
    """Run one deck in batch mode; return its log and the CPU seconds it took, none where the run comes from
    the sign-off run's store (sim_cache): a planted fault's model bench runs the oscillator's decks again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = child_cpu_seconds()
    try:
        done, _ = sim_cache.run_ngspice(deck, folder, timeout_s)
    except sim_cache.CacheError as error:
        raise SimulationError(f"{deck}: {error}") from None
    cpu = child_cpu_seconds() - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode})")
    failed = ngspice_log.failures(log)
    if failed:
        raise SimulationError(f"ngspice reported '{failed[0]}' on {deck}")
    return log, cpu


def read_raw(path):
    """Vectors of every plot in an ASCII raw file, as a list of (plot name, {vector: array})."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    plots = []
    k = 0
    while k < len(lines):
        if not lines[k].startswith("Title:"):
            k += 1
            continue
        header = {}
        k += 1
        while k < len(lines) and not lines[k].startswith("Variables:"):
            key, _, value = lines[k].partition(":")
            header[key.strip()] = value.strip()
            k += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise SimulationError(f"{path}: plot header without sizes") from None
        if "complex" in header.get("Flags", ""):
            raise SimulationError(f"{path}: complex plots are not read here")
        names = [lines[k + 1 + v].split()[1] for v in range(count)]
        k += 1 + count
        if k >= len(lines) or not lines[k].startswith("Values:"):
            raise SimulationError(f"{path}: no values after the variables")
        k += 1
        numbers = []
        while len(numbers) < count * points and k < len(lines):
            fields = lines[k].split()
            if fields:
                numbers.append(float(fields[-1]))
            k += 1
        if len(numbers) != count * points:
            raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
        table = np.array(numbers).reshape(points, count)
        plots.append((header.get("Plotname", ""), {name: table[:, v] for v, name in enumerate(names)}))
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots


def device_contributions(vectors):
    """Per-device output noise densities of a noise1 plot, as {device: (flicker, rest)} in V/rtHz.

    ngspice writes a total for each device and one vector for each of its generators when a summary
    interval is given. MOSFET generators are joined by a dot (onoise.m.x1.m0.1overf), the others by
    an underscore (onoise_r1_1overf).
    """
    bodies = {name[7:]: name for name in vectors
              if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"}
    totals, flicker = {}, {}
    for body in sorted(bodies):
        parent = None
        head = body
        while True:
            cut = max(head.rfind("_"), head.rfind("."))
            if cut <= 0:
                break
            head = head[:cut]
            if head in bodies:
                parent = head
                break
        if parent is None:
            totals[body] = vectors[bodies[body]]
        elif body[len(parent) + 1:] == "1overf":
            flicker[parent] = vectors[bodies[body]]
    if not totals:
        raise SimulationError("the noise plot holds no device contributions")
    result = {}
    for device, total in totals.items():
        part = flicker.get(device, np.zeros_like(total))
        result[device] = (part, np.sqrt(np.maximum(total**2 - part**2, 0.0)))
    return result
