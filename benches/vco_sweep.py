"""Frequency of the vco with coil, bias and lo buffer at band codes and tuning voltages.

Runs vco_sweep.sp once per point (two ngspice processes at a time) and prints one row a point.
"""
import argparse
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130_corner
import vco_measure

HERE = os.path.dirname(os.path.abspath(__file__))
COLUMNS = ["tankp", "tankn", "outp", "outn", "i_vco", "i_bias", "i_buf", "ib_vco"]


def deck_for(corner, code, vtune, tstop, tsave, powerup=False):
    deck = open(os.path.join(HERE, "vco_sweep.sp")).read()
    deck = deck.replace("../spice/", os.path.join(HERE, "..", "spice") + "/")
    deck = sky130_corner.set_corner(deck, corner)
    params = f".param code={code} vt={vtune} tkick=0.1n en0=1 ten=1n"
    if powerup:
        params = f".param code={code} vt={vtune} tkick=20n en0=0 ten=1n"
    deck = re.sub(r"^\.param code=.*$", params, deck, count=1, flags=re.M)
    deck = re.sub(r"^tran .*$", f"tran 12p {tstop}n {tsave}n 12p", deck, count=1, flags=re.M)
    return deck


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path} does not hold {len(COLUMNS)} vectors")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def summarise(t, w, supply, cycles=20):
    tank = w["tankp"] - w["tankn"]
    edges = vco_measure.rising_crossings(t, tank)
    if len(edges) < cycles + 1:
        raise ValueError("the oscillator did not start")
    window = (t >= edges[-1 - cycles]) & (t <= edges[-1])
    out = w["outp"] - w["outn"]
    return {
        "f_ghz": vco_measure.frequency(t, tank, cycles) / 1e9,
        "tank_pk": np.max(np.abs(tank[window])),
        "node_max": np.max(np.maximum(w["tankp"], w["tankn"])[window]),
        "lo_pk": 0.5 * (np.max(out[window]) - np.min(out[window])),
        "p_vco": -np.mean(w["i_vco"][window]) * supply * 1e3,
        "p_bias": -np.mean(w["i_bias"][window]) * supply * 1e3,
        "p_buf": -np.mean(w["i_buf"][window]) * supply * 1e3,
    }


def point(corner, code, vtune, folder, tstop=40, tsave=20):
    name = f"vco_{corner}_{code}_{vtune:.2f}"
    run_folder = os.path.join(folder, name)
    began = time.time()
    sky130_corner.run(deck_for(corner, code, vtune, tstop, tsave), run_folder, name)
    t, w = load(os.path.join(run_folder, "vco_sweep.txt"))
    result = summarise(t, w, sky130_corner.CORNERS[corner]["vdd"])
    result.update(corner=corner, code=code, vtune=vtune, wall_s=time.time() - began)
    return result


def row(r):
    return (f"{r['corner']:3} {r['code']:3d} {r['vtune']:5.2f} {r['f_ghz']:8.5f} {r['tank_pk']:6.3f} {r['node_max']:6.3f} "
            f"{r['lo_pk']:6.3f} {r['p_vco']:6.2f} {r['p_buf']:6.2f} {r['p_bias']:6.3f} {r['wall_s']:6.1f}")


HEAD = "cnr code vtune    f_GHz tankpk nodemx  lo_pk  p_vco  p_buf p_bias  wall_s"


def sweep(corner, codes, vtunes, folder, workers=2):
    jobs = [(corner, c, v, folder) for c in codes for v in vtunes]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda j: point(*j), jobs))
    for r in results:
        print(row(r), flush=True)
    return results


def find_band(corner, target_ghz, anchors, folder, window=(0.55, 1.15), tries=4):
    """Band code whose tuning window holds target_ghz, starting from an interpolated guess."""
    codes = np.array(sorted(anchors))
    freqs = np.array([anchors[c] for c in codes])
    code = int(np.clip(np.round(np.interp(target_ghz, freqs, codes)), 0, 63))
    for _ in range(tries):
        low, high = (point(corner, code, v, folder) for v in window)
        print(row(low), flush=True)
        print(row(high), flush=True)
        if low["f_ghz"] <= target_ghz <= high["f_ghz"]:
            return code, low["f_ghz"], high["f_ghz"]
        code = code + 1 if high["f_ghz"] < target_ghz else code - 1
        if not 0 <= code <= 63:
            break
    raise ValueError(f"no band found for {target_ghz} GHz")


def powerup(corner, code, vtune, folder, tstop=150):
    """En rises at 1 ns, the kick comes at 20 ns; prints bias and oscillator settling."""
    name = f"powerup_{corner}_{code}"
    run_folder = os.path.join(folder, name)
    start = time.time()
    sky130_corner.run(deck_for(corner, code, vtune, tstop, 0, powerup=True), run_folder, name)
    wall = time.time() - start
    t, w = load(os.path.join(run_folder, "vco_sweep.txt"))
    ib = w["ib_vco"]
    bias_settle = t[np.where(np.abs(ib - ib[-1]) > 0.02 * ib[-1])[0][-1]]
    tank = w["tankp"] - w["tankn"]
    settle = vco_measure.settling_time(t, tank, 0.05)
    ends, peaks = vco_measure.cycle_peaks(t, tank)
    growing = (peaks > 0.02 * peaks[-1]) & (peaks < 0.3 * peaks[-1]) & (ends > 20e-9)
    rate = np.polyfit(ends[growing], np.log(peaks[growing]), 1)[0] if np.sum(growing) > 3 else float("nan")
    print(f"{corner} code {code} vtune {vtune}: vco bias within 2% at {bias_settle * 1e9:.1f} ns, "
          f"amplitude within 5% at {settle * 1e9:.1f} ns, growth time constant {1e9 / rate:.2f} ns, "
          f"{tstop} ns simulated in {wall:.1f} s wall")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sky130_corner.CORNERS))
    parser.add_argument("--codes", default="0,16,32,48,63")
    parser.add_argument("--vtune", default="0.55,0.85,1.15")
    parser.add_argument("--find", default="", help="target frequencies in GHz, comma separated")
    parser.add_argument("--powerup", action="store_true")
    parser.add_argument("--folder", default="/tmp/soalo_vco_sweep")
    args = parser.parse_args()
    if args.powerup:
        powerup(args.corner, 32, 0.85, args.folder)
        return
    print(HEAD)
    codes = [int(c) for c in args.codes.split(",") if c]
    vtunes = [float(v) for v in args.vtune.split(",") if v]
    results = sweep(args.corner, codes, vtunes, args.folder)
    if args.find:
        anchors = {r["code"]: r["f_ghz"] for r in results if abs(r["vtune"] - 0.85) < 1e-9}
        if len(anchors) < 2:
            raise ValueError("--find needs at least two codes swept at 0.85 V")
        for target in (float(f) for f in args.find.split(",")):
            code, low, high = find_band(args.corner, target, anchors, args.folder)
            print(f"{target:.3f} GHz is held by band {code} ({low:.4f} to {high:.4f} GHz over the window)")


if __name__ == "__main__":
    main()
