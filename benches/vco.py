"""Bank coverage, band overlap and device voltages of the oscillator at one corner."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import corner, vco_char, vco_measure  # noqa: E402

BOTTOM_HZ = 1.58e9
TOP_HZ = 1.70e9
ENDS = (0, 63)
COMPLIANCE = (0.25, 1.45)  # the pump's output range at 1.8 V, scaled with vdd
STRESS = ("pair_gd_v", "pair_ds_v", "pair_gs_v", "switch_gd_v", "switch_ds_v", "switch_db_v", "varactor_v")
PUSHING_HZ = 1.64e9
PUSHING_STEP_V = 0.05
SEARCH_ROUNDS = 4
POINTS_A_PROCESS = 12  # several points a process, since each process loads the models again
PROCESSES = 4


class BenchError(Exception):
    pass


def compliance_ends(vdd):
    """The lowest and highest vtune that the pump holds at this supply."""
    return tuple(volts * vdd / 1.8 for volts in COMPLIANCE)


class Bank:
    def __init__(self, work, header, netlist, vdd):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.low_volts, _, self.high_volts = vco_char.taps(vdd)
        self.compliance = compliance_ends(vdd)
        self.records = []
        self.runs = 0

    def run(self, bands, tunings=None):
        tunings = tunings or (self.low_volts, self.high_volts)
        known = {(record["band"], record["vtune"]) for record in self.records}
        points = [(band, volts) for band in sorted(set(bands)) for volts in tunings if (band, volts) not in known]
        if not points:
            return
        self.runs += 1
        self.records += vco_char.frequencies(self.work / f"run{self.runs}", self.header, self.netlist, self.vdd, points, details=True,
                                            processes=min(PROCESSES, -(-len(points) // POINTS_A_PROCESS)))

    def window(self):
        low = {record["band"]: record["hz"] for record in self.records if record["vtune"] == self.low_volts}
        high = {record["band"]: record["hz"] for record in self.records if record["vtune"] == self.high_volts}
        return low, high

    def search(self):
        """Bank ends first, then the bands between the predicted crossings of the range, widened
        until every band from one below the range to one above it has run."""
        # out of lock the pump can take vtune to either end of its compliance, so the bank ends run there too
        self.run(ENDS, (self.low_volts, self.high_volts, *self.compliance))
        low, high = self.window()
        first = vco_measure.crossing_band(ENDS, [high[band] for band in ENDS], BOTTOM_HZ)
        last = vco_measure.crossing_band(ENDS, [low[band] for band in ENDS], TOP_HZ)
        wanted = range(max(int(first), ENDS[0]), min(int(last) + 1, ENDS[1]) + 1)
        for _ in range(SEARCH_ROUNDS):
            self.run(wanted)
            low, high = self.window()
            reaching = vco_measure.reaching_bands(low, high, BOTTOM_HZ, TOP_HZ)
            if not reaching:
                raise BenchError("no band of the bank reaches the range")
            wanted = [band for band in range(max(reaching[0] - 1, ENDS[0]), min(reaching[-1] + 1, ENDS[1]) + 1) if band not in low]
            if not wanted:
                return reaching
        raise BenchError(f"the bands reaching the range were not bracketed in {SEARCH_ROUNDS} rounds")

    def figures(self):
        reaching = self.search()
        low, high = self.window()
        share, overlap_band = vco_measure.least_overlap(low, high, reaching)
        gains = [(high[band] - low[band]) / (self.high_volts - self.low_volts) for band in reaching]
        steps = [low[above] - low[below] for below, above in zip(reaching[:-1], reaching[1:])]
        figures = {
            "band_low_ghz": min(low.values()) / 1e9,
            "band_high_ghz": max(high.values()) / 1e9,
            "overlap_pct": 100 * share,
            "overlap_band": overlap_band,
            "first_band": reaching[0],
            "last_band": reaching[-1],
            "step_min_mhz": min(steps) / 1e6,
            "step_max_mhz": max(steps) / 1e6,
            "gain_min_mhz_per_v": min(gains) / 1e6,
            "gain_max_mhz_per_v": max(gains) / 1e6,
            "swing_min_v": min(record["swing_v"] for record in self.records if record["vtune"] in (self.low_volts, self.high_volts)),
        }
        worst = {"swing_max_v": "swing_v", "tank_top_v": "tank_top_v", **{name: name for name in STRESS}}
        for label, key in worst.items():
            stem = label.removesuffix("_v")
            figures[label], figures[f"{stem}_band"], figures[f"{stem}_vtune"] = vco_measure.largest(self.records, key)
        figures["bands_run"] = len(low)
        figures.update(self.pushing(low, high))
        return figures

    def pushing(self, low, high):
        """Frequency against supply at the middle force tap of the nominal supply, held while the
        supply moves, in the band whose window centre lies nearest 1.64 GHz."""
        band = vco_measure.nearest_band(low, high, PUSHING_HZ)
        volts = vco_char.taps(self.vdd)[1]
        supplies = (self.vdd - PUSHING_STEP_V, self.vdd, self.vdd + PUSHING_STEP_V)
        hertz = {supply: vco_char.frequencies(self.work / f"supply{index}", self.header, self.netlist, supply, [(band, volts)])[0]
                 for index, supply in enumerate(supplies)}
        return {"pushing_mhz_per_v": vco_measure.supply_slope(hertz) / 1e6, "pushing_band": band,
                "pushing_ghz": hertz[self.vdd] / 1e9}


def main():
    try:
        work, header, netlist, vdd = corner.environment("build/vco")
    except corner.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bank = Bank(work, header, netlist, vdd)
    try:
        figures = bank.figures()
    except (BenchError, vco_char.CharacterisationError, vco_measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
