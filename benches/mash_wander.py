"""Phase wander of the divider edge in lock, from the modulator's RTL run in Icarus.

The divider edge that ends period k lies sum(M_i - N) T_vco from the rising reference edge
it is locked to, the sum taken over the periods before it. Lock centres that displacement on
its mean, so the edge comes earliest where the sum is least. The early wander is the mean less
the least value, and the late wander the greatest value less the mean.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.mash import FRACTION_BITS, fraction_word, read_words  # noqa: E402

SOURCES = [ROOT / "rtl/mash.sv", ROOT / "tb/wander_tb.sv"]
CHANNELS = [16.0, 16.01, 16.1, 16.4, 16.5, 16.8]
CYCLES = 65536
REFERENCE_PERIOD = 10e-9
SECONDS = 120


class WanderError(Exception):
    pass


def channel_word(channel):
    """Integer part and 24-bit fraction word of a channel."""
    integer = int(channel)
    return integer, fraction_word(channel - integer)


def displacement(moduli, integer, fraction, reference_period=REFERENCE_PERIOD):
    """Early and late wander in seconds of the divider edges that the moduli give on the
    channel integer + fraction / 2^24."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or len(moduli) < 2:
        raise WanderError("fewer than two moduli")
    ratio = integer + fraction / 2**FRACTION_BITS
    period = reference_period / ratio
    edges = np.concatenate(([0.0], np.cumsum(moduli - ratio))) * period
    centre = edges.mean()
    return float(centre - edges.min()), float(edges.max() - centre)


def build(folder):
    """The modulator's test bench compiled into folder."""
    image = Path(folder) / "wander_tb.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                       check=True, capture_output=True, text=True, timeout=SECONDS)
    except (OSError, subprocess.SubprocessError) as error:
        raise WanderError(f"the modulator's test bench does not build: {error}") from None
    return image


def simulate(image, integer, fraction, cycles):
    """Words of rtl/mash.sv over cycles reference periods from reset, dither on, MASH 1-1-1."""
    dump = Path(image).parent / f"words_{integer}_{fraction}.txt"
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+integer={integer}", f"+fraction={fraction}",
                                 f"+count={cycles}", f"+dump={dump}"],
                                capture_output=True, text=True, timeout=SECONDS)
    except (OSError, subprocess.SubprocessError) as error:
        raise WanderError(f"the modulator's run failed: {error}") from None
    if result.returncode != 0:
        raise WanderError(f"the modulator's run stopped with status {result.returncode}: {result.stdout.strip()}")
    try:
        words = read_words(dump)
    except (OSError, ValueError) as error:
        raise WanderError(str(error)) from None
    if len(words) != cycles:
        raise WanderError(f"{dump}: {len(words)} words where {cycles} were run")
    return words


def wander(channels=CHANNELS, cycles=CYCLES):
    """Early and late wander by channel, in seconds."""
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        image = build(folder)
        for channel in channels:
            integer, fraction = channel_word(channel)
            found[channel] = displacement(simulate(image, integer, fraction, cycles), integer, fraction)
    return found


def figures(found):
    """Printed figures: the largest early and late wander over the channels, and the early
    wander of each channel."""
    if not found:
        raise WanderError("no channel")
    result = {"wander_early_ns": max(early for early, _ in found.values()) * 1e9,
              "wander_late_ns": max(late for _, late in found.values()) * 1e9}
    for channel, (early, _) in found.items():
        result[f"wander_{channel:.2f}".replace(".", "_") + "_ns"] = early * 1e9
    return result


def main():
    try:
        values = figures(wander())
    except WanderError as error:
        print(f"mash_wander: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
