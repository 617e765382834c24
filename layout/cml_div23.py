import sys
from pathlib import Path

import klayout.db as db

import bias_current
import current_limits

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# finger pitch parts
SOURCE_DRAIN = 0.33
PAD_LEVELS = (-0.45, -0.93)
TAP_BOTTOM = (-1.70, -1.40)
TAP_GAP = 1.0
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30
STRAP_WIDTH = 1.2
RISER_PITCH = 0.70
ISLAND_GAP = 0.5
GROUP_GAP = 0.7
HEAD_CUTS = 2
DUMMY = "~"


def pair(name, kind, width, drain_a, gate_a, drain_b, gate_b, common):
    """A differential pair of two fingers a half, drawn a a b b between two tied-off end
    gates: each half's two fingers share its one drain strip, and the common node takes the
    middle strip and both end strips."""
    strips = [common, common, drain_a, common, drain_b, common, common]
    gates = [DUMMY] + [gate_a] * 2 + [gate_b] * 2 + [DUMMY]
    return (name, kind, width, 0.15, strips, gates)


def centroid_pair(name, kind, width, drain_a, gate_a, drain_b, gate_b, common):
    """A differential pair of four fingers a half, drawn a a b b b b a a between two tied-off
    end gates, so that both halves share one centroid and own two drain strips each."""
    strips = [common, common, drain_a, common, drain_b, common, drain_b, common, drain_a, common, common]
    gates = [DUMMY] + [gate_a] * 2 + [gate_b] * 4 + [gate_a] * 2 + [DUMMY]
    return (name, kind, width, 0.15, strips, gates)


def single(name, kind, width, drain, gate, common):
    strips = [common, common, drain, common, common]
    return (name, kind, width, 0.15, strips, [DUMMY] + [gate] * 2 + [DUMMY])


def clock(group, first, second):
    return centroid_pair(f"{group}clock", "lvt", 2.5, f"{group}trk", first, f"{group}hld", second, f"t{group}")


# islands of one diffusion each, a list per latch; a latch's islands sit above its tail
GROUPS = [
    ("bf", [pair("bfpair", "lvt", 3.0, "outn", "qp", "outp", "qn", "tbf")]),
    ("qs", [
        clock("qs", "ckp", "ckn"),
        pair("qsdata", "lvt", 3.0, "qn", "qmp", "qp", "qmn", "qstrk"),
        pair("qshold", "lvt", 3.0, "qp", "qn", "qn", "qp", "qshld"),
    ]),
    ("qm", [
        clock("qm", "ckn", "ckp"),
        pair("qmswallow", "lvt", 3.0, "qmp", "modoutp", "qmpass", "modoutn", "qmtrk"),
        single("qmpb", "lvt", 3.0, "qmpass", "pb", "qmtrk"),
        pair("qmdata", "lvt", 3.0, "qmp", "qp", "qmn", "qn", "qmpass"),
        pair("qmhold", "lvt", 3.0, "qmp", "qmn", "qmn", "qmp", "qmhld"),
    ]),
    ("ms", [
        clock("ms", "ckp", "ckn"),
        pair("msdata", "lvt", 3.0, "modoutn", "mmp", "modoutp", "mmn", "mstrk"),
        pair("mshold", "lvt", 3.0, "modoutp", "modoutn", "modoutn", "modoutp", "mshld"),
    ]),
    ("mm", [
        clock("mm", "ckn", "ckp"),
        pair("mmmodin", "lvt", 3.0, "mmp", "modinn", "mmpass", "modinp", "mmtrk"),
        pair("mmdata", "lvt", 3.0, "mmn", "qp", "mmp", "qn", "mmpass"),
        pair("mmhold", "lvt", 3.0, "mmp", "mmn", "mmn", "mmp", "mmhld"),
    ]),
    ("inverter", [("pbn", "n", 0.65, 0.15, ["vss", "vss", "pb", "pb"], [DUMMY, "p", DUMMY])]),
    ("well", [("pbp", "p", 1, 0.15, ["vdd", "vdd", "pb", "pb"], [DUMMY, "p", DUMMY])]),
]

# tails in a mirrored row below the gate channel: one island of unit fingers, 4 by 1 um, ten
# for each tail in the order of the latches above, sharing the vss strips between them. The
# ib diode is one more unit finger among them, after the master's tail, and the tied-off
# finger beside it (its gate on the vss strip to its right) parts its ib strip from the
# next tail's vss strip
TAIL_ORDER = ["bf", "qs", "qm", "bias", "ms", "mm"]


def tail_array():
    strips, gates = ["vss", "vss"], [DUMMY]
    for group in TAIL_ORDER:
        if group == "bias":
            strips += ["ib", "vss"]
            gates += ["ib", DUMMY]
        else:
            strips += [f"t{group}", "vss"] * 5
            gates += ["ib"] * 10
    return ("tails", "n", 4, 1, strips + ["vss"], gates + [DUMMY])


TAILS = tail_array()

# channel rows, nearest the devices first; nets in one row must not overlap. The true and
# complement tracks of each pair lie in two groups split by a static row, because
# neighbouring tracks that swing in opposite senses would load each other twice over
SOURCE_TRACKS = [
    ["vss"], ["tbf", "tqm", "tmm"], ["tqs", "tms"], ["qstrk", "qmtrk", "mstrk", "mmtrk"],
    ["qshld", "qmhld", "mshld", "mmhld"], ["qmpass", "mmpass"],
    ["qp"], ["outp", "qmp", "mmp"], ["modoutp"], ["pb"], ["qn"], ["outn", "qmn", "mmn"], ["modoutn"], ["vdd"],
]
GATE_TRACKS = [
    ["ckp"], ["qp"], ["qmp", "mmp"], ["modoutp", "modinp"], ["pb", "p"],
    ["ckn"], ["qn"], ["qmn", "mmn"], ["modoutn", "modinn"], ["ib"],
]
# each tail drain has a row of its own, since a tail need not lie under its latch
TAIL_TRACKS = [["vss"], ["tbf"], ["tqs"], ["tqm"], ["tms"], ["tmm"], ["ib"]]
WIDE = {("tail", "vss"): STRAP_WIDTH}

# nets that change channel, each by one met3 riser
CROSSINGS = [
    ("qp", "source", "gate"), ("qn", "source", "gate"), ("qmp", "source", "gate"), ("qmn", "source", "gate"),
    ("mmp", "source", "gate"), ("mmn", "source", "gate"), ("modoutp", "source", "gate"),
    ("modoutn", "source", "gate"), ("pb", "source", "gate"), ("ib", "tail", "gate"),
    ("tbf", "tail", "source"), ("tqs", "tail", "source"), ("tqm", "tail", "source"), ("tms", "tail", "source"),
    ("tmm", "tail", "source"), ("vss", "tail", "source"),
]

# loads above their latch: (name, net at the bottom head, length); the top head is on vdd
LOADS = {
    "bf": [("xrbfp", "outp", 5.25), ("xrbfn", "outn", 5.25)],
    "qs": [("xrqsp", "qp", 3.13), ("xrqsn", "qn", 3.13)],
    "qm": [("xrqmp", "qmp", 3.13), ("xrqmn", "qmn", 3.13)],
    "ms": [("xrmsp", "modoutp", 3.13), ("xrmscm", "mstop", 1.54), ("xrmsn", "modoutn", 3.13)],
    "mm": [("xrmmp", "mmp", 3.13), ("xrmmn", "mmn", 3.13)],
}
HEAD = 2.08

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/cml_div23.spice"
BIAS_TABLE = ROOT / "layout/bias_current.txt"


def nm(value):
    return 5 * int(round(value * 200))


class Cell:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cml_div23")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        for table in (PIN, LABEL):
            for spec in table.values():
                self.layout.layer(*spec)
        self.mirror = None

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror is not None:
            y1, y2 = self.mirror - y1, self.mirror - y2
        self.top.shapes(self.index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.rect(layer, x, y, size, size)

    def rect(self, layer, x, y, width, height):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, x1, y1, x2, y2, net):
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        text = db.Text(net, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(text)

    # contact stacks

    # met2 pads are long along the tracks, so that they stay inside a track's width, and met1
    # pads narrow across the stubs, so that a stub can pass 0.14 um from a pad
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x, y, 0.26, 0.32)
        self.rect("met2", x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x, y, 0.37, 0.28)
        self.square("met3", x, y, 0.33)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.4)
        self.square("met4", x, y, 0.4)

    def via1_column(self, x, y, cuts):
        """cuts via1 from y upwards at 0.32 um, under one met1 and one met2 pad."""
        for k in range(cuts):
            self.square("via1", x, y + 0.32 * k, 0.15)
        top = y + 0.32 * (cuts - 1)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, top + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, top + 0.16)

    def column(self, layer, x, y1, y2, size, space):
        count = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        start = (y1 + y2) / 2 - (count - 1) * (size + space) / 2
        for k in range(count):
            self.square(layer, x, start + k * (size + space), size)
        return count


class Floorplan:
    def __init__(self, cell):
        self.cell = cell
        self.source_pins = []
        self.gate_pins = []
        self.gaps = []
        self.strips = []
        self.via1_limit = 1.0

    def y(self, local):
        return local if self.cell.mirror is None else self.cell.mirror - local

    def island(self, x0, island, channel="source", current=0.0):
        """Draws an island and returns its right end, kind and width. current is the most
        that the island carries, in mA, which the fingers of one gate net share. Each strip is
        entered with the most that the fingers beside it can carry, one net at a time, since
        the halves of a pair share the current, and gets the via1 cuts that this takes."""
        name, kind, width, length, strips, gates = island
        assert len(strips) == len(gates) + 1, name
        assert gates[0] == DUMMY and gates[-1] == DUMMY, name
        # an end gate is tied to its outer strip, any other tied-off gate to the strip at its right
        cell = self.cell
        pitch = length + SOURCE_DRAIN
        x1 = x0 + len(gates) * pitch + SOURCE_DRAIN
        cell.box("diff", x0, 0, x1, width)

        places = [x0 + SOURCE_DRAIN / 2 + index * pitch for index in range(len(strips))]
        for index, (x, net) in enumerate(zip(places, strips)):
            cell.column("licon", x, 0.06, width - 0.06, 0.17, 0.17)
            cell.box("li", x - 0.085, -0.02, x + 0.085, width + 0.02)
            cuts = cell.column("mcon", x, 0.06, width - 0.06, 0.17, 0.19)
            beside = [gate for gate in gates[max(index - 1, 0):index + 1] if gate != DUMMY]
            carried = max([beside.count(gate) * current / gates.count(gate) for gate in beside], default=0.0)
            via_cuts = max(1, -int(-carried // self.via1_limit))
            self.source_pins.append((x, self.y(0.0), net, channel, 0.0, via_cuts))
            self.strips.append((f"{name} strip on {net}", carried, cuts, via_cuts))

        # end gates are tied to their outer strip in li. Short fingers of one net are joined in
        # pairs by a poly bar under the strip between them, which takes the pair's one contact
        centres = [x0 + SOURCE_DRAIN + index * pitch + length / 2 for index in range(len(gates))]
        partner = {}
        index = 1
        while index < len(gates) - 1:
            if length < 0.5 and gates[index + 1] == gates[index] != DUMMY:
                partner[index] = index + 1
                index += 2
            else:
                index += 1
        for index, net in enumerate(gates):
            x = centres[index]
            level = PAD_LEVELS[0] if net == DUMMY or index in partner or index - 1 in partner or length >= 0.5 \
                else PAD_LEVELS[index % 2]
            cell.box("poly", x - length / 2, level - 0.135, x + length / 2, width + 0.13)
            if index - 1 in partner:
                continue
            pad = x
            if index in partner:
                pad = places[index + 1]
                cell.box("poly", x - length / 2, level - 0.135, centres[partner[index]] + length / 2, level + 0.135)
            cell.rect("poly", pad, level, max(0.33, length), 0.27)
            cell.square("licon", pad, level, 0.17)
            cell.rect("li", pad, level, 0.17, 0.35)
            if net == DUMMY:
                outer = places[0] if index == 0 else places[index + 1]
                cell.box("li", outer - 0.085, level - 0.175, outer + 0.085, -0.02)
                cell.box("li", min(outer, x) - 0.085, level - 0.175, max(outer, x) + 0.085, level + 0.175)
                continue
            cell.square("mcon", pad, level, 0.17)
            self.gate_pins.append((pad, self.y(level), net))
        return x1, kind, width

    def implants(self, x0, x1, lvt, height):
        cell = self.cell
        cell.box("nsdm", x0 - 0.125, -0.125, x1 + 0.125, height + 0.125)
        cell.box("npc", x0 - 0.2, PAD_LEVELS[1] - 0.185, x1 + 0.2, PAD_LEVELS[0] + 0.185)
        for start, stop in lvt:
            cell.box("lvtn", start - 0.1, -0.25, stop + 0.1, height + 0.25)

    def tap(self, x0, x1, y1, y2):
        cell = self.cell
        cell.box("tap", x0, y1, x1, y2)
        cell.box("psdm", x0 - 0.125, y1 - 0.125, x1 + 0.125, y2 + 0.125)
        cell.box("li", x0, y1 + 0.065, x1, y2 - 0.065)
        x = x0 + 0.21
        while x <= x1 - 0.21 + 1e-9:
            cell.square("licon", x, (y1 + y2) / 2, 0.17)
            x += 0.34


def supply(schematic=SCHEMATIC, table=BIAS_TABLE, lef=None):
    """The LEF's limits, the highest ib of the bias block's table in mA, and each tail's
    current at that ib by the schematic's mirror ratio."""
    limits = current_limits.read_limits(lef or current_limits.technology_lef())
    ib = max(row[4] for row in bias_current.read(table)) * 1e-3
    tails = {group: ib * current_limits.mirror_ratio(schematic, "xib", f"xt{group}") for group in TAIL_ORDER if group != "bias"}
    return limits, ib, tails


def main(path, schematic=SCHEMATIC, table=BIAS_TABLE, lef=None):
    limits, ib, tail_current = supply(schematic, table, lef)
    budget = current_limits.Budget(limits)
    cell = Cell()
    plan = Floorplan(cell)
    plan.via1_limit = limits[current_limits.LEF_NAMES["via1"]][1]

    # switching row: clock pairs and latches, gates down to the gate channel
    x = 0.0
    extents, lvt = {}, []
    nmos_end = None
    for group, islands in GROUPS:
        if group == "well":
            x += 1.6
        start = x
        for island in islands:
            x1, kind, width = plan.island(x, island, "source", tail_current.get(group, 0.0))
            if kind == "lvt":
                lvt.append((x, x1))
            if kind == "p":
                nwell = (x, x1, width)
                nmos_end = x - 2.4 + 1.2
            else:
                plan.gaps.append(x1 + ISLAND_GAP / 2)
            x = x1 + ISLAND_GAP
        extents[group] = (start, x - ISLAND_GAP)
        x += GROUP_GAP
    groups_lvt = {}
    for group, (start, stop) in extents.items():
        inside = [(a, b) for a, b in lvt if start <= a and b <= stop]
        if inside:
            groups_lvt[group] = (inside[0][0], inside[-1][1])
    tallest = max(island[2] for _, islands in GROUPS for island in islands)
    plan.implants(0.0, nmos_end - 0.125, groups_lvt.values(), tallest)

    # pmos of the p inverter and its well
    px0, px1, pwidth = nwell
    cell.box("psdm", px0 - 0.125, -0.125, px1 + 0.125, pwidth + 0.125)
    cell.box("npc", px0 - 0.2, PAD_LEVELS[1] - 0.185, px1 + 0.2, PAD_LEVELS[0] + 0.185)
    cell.box("nwell", px0 - 0.4, -0.3, px1 + 1.6, pwidth + 1.3)
    tapx = px1 + 0.9
    cell.box("tap", tapx - 0.21, 0.2, tapx + 0.21, pwidth + 0.6)
    cell.box("nsdm", tapx - 0.335, 0.075, tapx + 0.335, pwidth + 0.725)
    cell.column("licon", tapx, 0.26, pwidth + 0.54, 0.17, 0.17)
    cell.box("li", tapx - 0.085, 0.2, tapx + 0.085, pwidth + 0.6)
    cell.column("mcon", tapx, 0.26, pwidth + 0.54, 0.17, 0.19)
    plan.source_pins.append((tapx, 0.2, "vdd", "source", 0.0, 1))

    # substrate taps above and below the switching row, tied to vss in the gaps
    top_tap = (tallest + TAP_GAP, tallest + TAP_GAP + 0.3)
    for y1, y2 in (TAP_BOTTOM, top_tap):
        plan.tap(-0.4, nmos_end - 0.3, y1, y2)
    for x in plan.gaps:
        for y1, y2 in (TAP_BOTTOM, top_tap):
            cell.square("mcon", x, (y1 + y2) / 2, 0.17)
        plan.source_pins.append((x, TAP_BOTTOM[0], "vss", "source", 0.0, 1))

    # tail row, mirrored so that its gates face the gate channel from below
    gate_base = TAP_BOTTOM[0] - 0.7
    gate_last = gate_base - (len(GATE_TRACKS) - 1) * TRACK_PITCH
    cell.mirror = gate_last - 0.7 + PAD_LEVELS[0]
    name, _, tail_width, length, strips, gates = TAILS
    start, stop = extents["bf"][0], extents["mm"][1]
    x = (start + stop) / 2 - (len(gates) * (length + SOURCE_DRAIN) + SOURCE_DRAIN) / 2
    x1, _, _ = plan.island(x, TAILS, "tail", sum(tail_current.values()) + ib)
    tail_top_tap = (tail_width + 0.5, tail_width + 0.8)
    plan.implants(x, x1, [], tail_width)
    plan.tap(x - 0.8, x1 + 0.8, *tail_top_tap)
    # the tap is tied where each vss strip's stub crosses it, and beyond both ends
    ties = [x - 0.4, x1 + 0.4]
    ties += [x + SOURCE_DRAIN / 2 + index * (length + SOURCE_DRAIN) for index, net in enumerate(strips) if net == "vss"]
    for tie in ties:
        cell.square("mcon", tie, sum(tail_top_tap) / 2, 0.17)
    for tie in ties[:2]:
        plan.source_pins.append((tie, plan.y(tail_top_tap[0]), "vss", "tail", 0.0, 1))
    tail_tap = plan.y(tail_top_tap[1])
    cell.mirror = None

    # channels, the tail channel's vss a strap that takes every tail's current
    def stack(base, sense, channel, table):
        rows, y, last = {}, base, None
        for nets in table:
            width = max(WIDE.get((channel, net), TRACK_WIDTH) for net in nets)
            if last is not None:
                y += sense * (last / 2 + TRACK_PITCH - TRACK_WIDTH + width / 2)
            else:
                y += sense * (width - TRACK_WIDTH) / 2
            rows.update({net: y for net in nets})
            last = width
        return rows

    rows = {
        "source": stack(top_tap[1] + 0.7, 1, "source", SOURCE_TRACKS),
        "gate": stack(gate_base, -1, "gate", GATE_TRACKS),
        "tail": stack(tail_tap - 0.7, -1, "tail", TAIL_TRACKS),
    }
    spans = {}

    def reach(channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    def stub(x, y, channel, net, half, cuts=1):
        """A met1 stub to the net's track, with one via1 cut or two side by side; two cuts
        stand only on a drain strip, whose neighbours' stubs end in lower rows."""
        ty = rows[channel][net]
        cell.box("met1", x - 0.13, min(y - half, ty - 0.16), x + 0.13, max(y + half, ty + 0.16))
        if cuts == 1:
            cell.via1(x, ty)
        elif cuts == 2:
            for offset in (-0.16, 0.16):
                cell.square("via1", x + offset, ty, 0.15)
            cell.rect("met1", x, ty, 0.58, 0.32)
            cell.rect("met2", x, ty, 0.64, 0.26)
        else:
            raise SystemExit(f"{net}: {cuts} via1 cuts on one strip")
        reach(channel, net, x)

    for x, y, net, channel, half, cuts in plan.source_pins:
        stub(x, y, channel, net, half, cuts)
    for x, y, net in plan.gate_pins:
        stub(x, y, "gate", net, 0.145)
    for where, current, cuts, via_cuts in plan.strips:
        if current > 0:
            budget.add(where, "mcon", current, cuts)
            budget.add(where, "via1", current, via_cuts)

    # risers in met3 between the channels and to the parts above and beside
    taken = []

    def riser(x, y1, y2, step=RISER_PITCH):
        low, high = min(y1, y2), max(y1, y2)
        while any(abs(x - other) < RISER_PITCH and low < top + 0.7 and high > bottom - 0.7 for other, bottom, top in taken):
            x += step
        taken.append((x, low, high))
        cell.box("met3", x - 0.15, low - 0.165, x + 0.15, high + 0.165)
        return x

    def drop(x, y, channel, net, step=RISER_PITCH):
        """A met3 riser from a via2 at (x, y) to the net's track, with a met2 jog where
        the riser had to move."""
        ty = rows[channel][net]
        rx = riser(x, y, ty, step)
        if rx != x:
            cell.box("met2", min(x, rx) - 0.185, y - 0.185, max(x, rx) + 0.185, y + 0.185)
        cell.via2(rx, y)
        cell.via2(rx, ty)
        reach(channel, net, rx)

    # dc current of each net where it flows: a latch's nets carry at most its tail's current
    # in the source and tail channels, and the gate channel carries ib alone
    flowing = {"tail": {"vss": sum(tail_current.values()) + ib, "ib": ib}, "gate": {"ib": ib}, "source": {}}
    for group, islands in GROUPS:
        for island in islands:
            for net in island[4]:
                if group in tail_current:
                    flowing["source"][net] = tail_current[group]
        if group in tail_current:
            flowing["tail"][f"t{group}"] = tail_current[group]

    for net, first, second in CROSSINGS:
        spread = [spans[(channel, net)] for channel in (first, second)]
        low, high = max(a for a, _ in spread), min(b for _, b in spread)
        x = riser((low + high) / 2 if low <= high else (spread[1][0] + spread[1][1]) / 2,
                  rows[first][net], rows[second][net])
        for channel in (first, second):
            cell.via2(x, rows[channel][net])
            reach(channel, net, x)
        current = min(flowing[first].get(net, 0.0), flowing[second].get(net, 0.0))
        if current > 0:
            budget.add(f"{net} riser", "via2", current, 1)
            budget.add(f"{net} riser", "met3", current, 0.3)

    # loads above their latches, top heads on the vdd rail
    load_base = rows["source"]["vdd"] + 1.0
    rail = load_base + 0.6 + max(5.25 + 2 * HEAD, 1.54 + 3.13 + 3 * HEAD)
    heads = {}
    for group, loads in LOADS.items():
        start, stop = extents[group]
        middle = (start + stop) / 2
        for index, (name, net, length) in enumerate(loads):
            x = middle + (index - (len(loads) - 1) / 2) * 2.2
            top = rail - 0.6
            if name in ("xrmsp", "xrmsn"):
                top -= 1.54 + HEAD
            bottom, cuts = resistor(cell, x, top, 0.69, length)
            heads[name] = (x, bottom)
            current = tail_current[group]
            budget.add(f"{name} heads", "mcon", current, cuts)
            if name not in ("xrmsp", "xrmsn"):
                cell.box("met1", x - 0.295, top - 1.0, x + 0.295, rail + 0.1)
                budget.add(f"{name} to the vdd rail", "met1", current, 0.59)
            if net != "mstop":
                hy = bottom + HEAD / 2 - 0.4 - 0.32 * (HEAD_CUTS - 1)
                cell.via1_column(x, hy, HEAD_CUTS)
                drop(x, hy, "source", net)
                budget.add(f"{name} head to the {net} track", "via1", current, HEAD_CUTS)
                budget.add(f"{name} head to the {net} track", "via2", current, 1)
                budget.add(f"{name} head to the {net} track", "met3", current, 0.3)
    mstop = heads["xrmscm"][1] + HEAD / 2
    cell.box("met1", heads["xrmsp"][0] - 0.295, mstop - 0.4, heads["xrmsn"][0] + 0.295, mstop + 0.4)
    budget.add("mstop", "met1", tail_current["ms"], 0.8)

    # bias: the ib diode's decoupling at the left, and under the tail channel, where the
    # clock tracks run, the clock coupling and the clock bias resistors
    cib = mim(cell, -19.0, -1.2, 15.0)
    x = cib["strip"]
    cell.via2(x, rows["source"]["vss"])
    reach("source", "vss", x)
    y = (cib["top"][1] + cib["top"][3]) / 2
    cell.box("met4", cib["top"][2] - 0.5, y - 0.3, -0.6, y + 0.3)
    cell.via3(-0.9, y)
    cell.box("met3", -1.05, rows["gate"]["ib"] - 0.165, -0.75, y + 0.2)
    taken.append((-0.9, rows["gate"]["ib"], y))
    cell.via2(-0.9, rows["gate"]["ib"])
    reach("gate", "ib", -0.9)

    channel_bottom = rows["tail"][TAIL_TRACKS[-1][0]] - 1.2
    for index, (net, start) in enumerate((("ckp", -0.5), ("ckn", 0.9))):
        y = channel_bottom - 0.6 - index * 2.4
        left, right = resistor(cell, start, y, 0.35, 19.0, horizontal=True)
        for head, target in ((left, "ib"), (right, net)):
            cell.via1(head, y)
            drop(head, y, "gate", target)
    for net, start in (("ckp", 28.5), ("ckn", 39.0)):
        plate = mim(cell, start, channel_bottom - 8.6, 7.0)
        cell.pin("met4", *plate["top"], "clk" + net[2])
        y = plate["top"][3]
        rx = riser(plate["strip"], y, rows["gate"][net], -RISER_PITCH)
        if rx < start + 0.5:
            raise SystemExit(f"no room for the {net} riser over its coupling capacitor")
        cell.via2(rx, rows["gate"][net])
        reach("gate", net, rx)

    # vdd rail with a pin at each end, and its drop to the source channel
    left = min(low for low, _ in spans.values()) - 0.5
    right = max(high for _, high in spans.values()) + 0.5
    cell.box("met1", left, rail, right, rail + 0.8)
    cell.pin("met1", left, rail, left + 1.0, rail + 0.8, "vdd")
    cell.pin("met1", right - 1.0, rail, right, rail + 0.8, "vdd")
    budget.add("vdd rail", "met1", sum(tail_current.values()), 0.8)
    cell.via1(tapx, rail + 0.4)
    drop(tapx, rail + 0.4, "source", "vdd")

    # tracks and ports; the vss strap runs the width of the cell with a pin at each end
    low, high = spans[("tail", "vss")]
    spans[("tail", "vss")] = (min(low, left + 0.25), max(high, right - 0.25))
    by_row = {}
    for (channel, net), span in spans.items():
        by_row.setdefault((channel, rows[channel][net]), []).append(span + (net,))
    for (channel, _), placed in by_row.items():
        placed.sort()
        for (_, high, net), (low, _, other) in zip(placed, placed[1:]):
            if low - high < 1.2:
                raise SystemExit(f"{net} and {other} overlap in one row of the {channel} channel")
    for (channel, net), (low, high) in spans.items():
        y = rows[channel][net]
        width = WIDE.get((channel, net), TRACK_WIDTH)
        cell.box("met2", low - 0.25, y - width / 2, high + 0.25, y + width / 2)
        current = flowing[channel].get(net, 0.0)
        if current > 0:
            budget.add(f"{net} track in the {channel} channel", "met2", current, width)
    strap = rows["tail"]["vss"]
    low, high = spans[("tail", "vss")]
    for x in (low - 0.25, high - 0.75):
        cell.pin("met2", x, strap - STRAP_WIDTH / 2, x + 1.0, strap + STRAP_WIDTH / 2, "vss")
    for channel, net in [("source", "outp"), ("source", "outn"), ("source", "modoutp"),
                         ("source", "modoutn"), ("gate", "modinp"), ("gate", "modinn"), ("gate", "p"), ("gate", "ib")]:
        low, high = spans[(channel, net)]
        y = rows[channel][net]
        cell.pin("met2", low - 0.25, y - TRACK_WIDTH / 2, low + 0.25, y + TRACK_WIDTH / 2, net)

    # every supply path within the LEF's dc limits at the highest bias current
    try:
        ratio, where, layer, current, amount = budget.check()
    except current_limits.CurrentError as error:
        raise SystemExit(f"no layout written: {error}") from None
    print(f"ib {ib * 1e3:.2f} uA, tails {max(tail_current.values()):.3f} mA each, "
          f"worst supply current ratio {ratio:.2f} ({where}, {layer}); li and licon have no dc limit in the LEF")
    cell.layout.write(path)
    return ratio


def resistor(cell, x, y, width, length, horizontal=False):
    """A res_high_po of the given width and body length. Vertical, its poly ends at y, and
    the bottom end and the mcon count of a head are returned; horizontal, it starts at x on the axis y and the centres of
    its two heads are returned."""
    total = length + 2 * HEAD
    if horizontal:
        def box(layer, u1, v1, u2, v2):
            cell.box(layer, x + u1, y + v1, x + u2, y + v2)
    else:
        def box(layer, u1, v1, u2, v2):
            cell.box(layer, x + v1, y - total + u1, x + v2, y - total + u2)
    half = width / 2
    box("poly", 0, -half, total, half)
    box("polyres", HEAD, -half, total - HEAD, half)
    box("psdm", -0.11, -half - 0.11, total + 0.11, half + 0.11)
    box("npc", -0.095, -half - 0.095, total + 0.095, half + 0.095)
    box("rpm", -0.2, -max(half + 0.29, 0.635), total + 0.2, max(half + 0.29, 0.635))
    columns = [0.0] if width < 0.5 else [-0.18, 0.18]
    for start in (0.08, total - HEAD):
        box("licon", start, -0.095, start + 2.0, 0.095)
        box("li", start - 0.08, -half, start + 2.08, half)
        box("met1", start - 0.055, -max(half - 0.05, 0.13), start + 2.055, max(half - 0.05, 0.13))
        for offset in columns:
            count = 5
            for k in range(count):
                u = start + 0.1 + k * 0.36 + 0.085
                box("mcon", u - 0.085, offset - 0.085, u + 0.085, offset + 0.085)
    if horizontal:
        return x + HEAD / 2, x + total - HEAD / 2
    return y - total, 5 * len(columns)


def mim(cell, x, y, size):
    """A cap_mim_m3_1 of size by size with its lower left corner at (x, y); its bottom plate
    reaches out to the right for its contacts. Returns the top plate's met4 box and the x
    of the bottom plate's strip."""
    cell.box("capm", x, y, x + size, y + size)
    cell.box("met3", x - 0.2, y - 0.2, x + size + 1.5, y + size + 0.2)
    cell.box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    u = x + 0.5
    while u < x + size - 0.6:
        v = y + 0.5
        while v < y + size - 0.6:
            cell.square("via3", u + 0.1, v + 0.1, 0.2)
            v += 0.8
        u += 0.8
    top = (x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    return {"top": top, "strip": x + size + 0.9}


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_div23.gds")
