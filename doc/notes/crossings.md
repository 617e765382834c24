# Crossing runs

The sign-off corners pair the slow process with low supply, 85 °C and high passives, and the fast process with high supply, -40 °C and low passives. The crossing runs take each block's shortest bench once to six other combinations inside the specification's ranges (1.71 to 1.89 V, -40 to 85 °C), so that a block which stops working where the ranges cross is found before the corners count as closed.

| crossing | process | vdd (V) | temperature (°C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 85 | low |
| tt_high | tt | 1.8 | 27 | high |
| tt_low | tt | 1.8 | 27 | low |
| ss_low | ss | 1.71 | 85 | low |
| ff_high | ff | 1.89 | -40 | high |

## How they are run

`crossings/soalo.toml` and `crossings/cml_div23.toml` include the two sign-off configurations and add these corners. They stay outside `signoff/`, because CI runs every configuration there. `make crossings` runs `signoff sim CONFIG BENCH --corner NAME --samples 0 --out build/crossings/NAME.BENCH` for the divider, vco, pump and cml benches at every crossing, and then the model bench, four runs at a time on four processors (`CROSSING_JOBS`). The vco and model benches start as many simulators as they find processors free, so every run is held to those processors with taskset. A run that has ended, with or without a miss, is kept and not run again. Its files in `build/crossings` must be removed to repeat it.

`benches/crossings.py` then writes `benches/results/crossings.txt`: an overview of signoff's verdicts, and for every run its exit status, CPU seconds (user and system of the whole process tree), the verdict of each row as signoff's `spec/table.md` gives it, and every figure that the bench printed. A run without a table or without figures, or one that exited non-zero with no row missed, is marked as an error and fails the target.

Nominal runs leave some rows unjudged. The mismatch rows (static_phase_error, divider_mismatch) need samples, so the pump's nominal phase error is printed but not judged. The jitter and vco_phase_noise rows stand at the typical corner alone, and the model bench computes its noise budget there alone, so signoff reports them as not measured at every crossing. The loop bench was not run.

## Results

All 30 runs were made on 2026-12-22 at commit b15cb5d, with the crossing configurations and the target added and no circuit changed. Every figure comes from the schematic with the extracted CML cell, except the model rows, which come from the model fitted at each crossing. They took 6815 CPU seconds in all (divider 2537, vco 1507, model 1449, pump 785, cml 536) and about 32 minutes on four processors.

| figure | ss_cold | ff_hot | tt_high | tt_low | ss_low | ff_high |
|---|---|---|---|---|---|---|
| bank at the window ends (GHz) | 1.414 to 1.723 | 1.576 to 1.902 | 1.409 to 1.720 | 1.584 to 1.908 | 1.589 to 1.909 | 1.404 to 1.717 |
| pair gate-drain, drain-source (V) | 1.20, 1.64 | **2.05**, 1.87 | 1.37, 1.67 | **2.04**, 1.93 | **2.16**, **2.02** | 1.29, 1.62 |
| largest tank swing, band 63 (V) | 0.53 | 1.48 | 0.68 | 1.43 | 1.60 | 0.54 |
| switch gate-drain, varactor (V) | 1.72, 1.41 | 1.74, 1.73 | 1.82, 1.53 | 1.82, 1.79 | 1.74, 1.78 | 1.90, 1.54 |
| wrong divider periods, modulus pairs | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 |
| delay spread over the moduli (ps) | **8.73** | 0.33 | 0.56 | 0.36 | 0.38 | 0.47 |
| least retiming margin (ps) | 186.7 | 191.8 | 185.6 | 192.6 | 182.8 | 195.7 |
| static phase error after trim, nominal (ps) | -2.0 | -0.7 | 2.2 | 2.1 | -2.7 | 0.4 |
| reference spur (dBc) | -107.5 | -90.4 | -103.7 | -97.8 | -96.7 | -103.5 |
| pfd reset pulse (ps) | 316 | 212 | 229 | 231 | 305 | 177 |
| CML cell, highest input frequency (GHz) | 3.75 | 4.75 | 3.75 | 5.00 | 4.75 | 3.75 |
| bandwidth, worst channel (MHz) | 0.882 | 0.859 | 0.867 | 0.894 | 0.910 | 0.830 |
| phase margin, worst channel (deg) | 57.1 | 58.9 | 56.5 | 59.8 | 60.2 | 56.1 |
| cold start (us) | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 |

Figures in bold are rows that signoff gives as missed. Every other row that the runs judged is met.

## Misses

**Divider delay spread at ss_cold.** The divider bench, with its own 0.6 V drive a side, gives a spread of div_out's delay over the moduli of 8.73 ps at 2.0 GHz, 4.89 ps at 1.68 GHz and 3.65 ps at 1.60 GHz against the 2 ps of divider_delay_spread. The delays sort by the front cells' swallow count: 16 earliest (3320.5 ps), then 13 and 17, 14 and 18, 15 and 19, and 20 last (3329.2 ps). No period is wrong, all 64 pairs occur and the least retiming margin is 186.7 ps. These are the figures of finding 44 in the soalo design review (Review of the drawn CML cell). The spread at the other five crossings is 0.33 to 0.56 ps.

**Pair voltages at low passives.** The oscillator bench exceeds the kit's 1.95 V for the cross-coupled pair at the three crossings with low res and cap: vco_pair_gate_drain is 2.049 V at ff_hot, 2.043 V at tt_low and 2.163 V at ss_low, and vco_pair_drain_source is 2.019 V at ss_low, each in band 63. The largest tank swing there is 1.43 to 1.60 V, against 0.53 to 0.68 V at the high-passive crossings, and the tank's top reaches 2.46 to 2.52 V. The runs do not show which passive sets the larger swing. The sign-off corner ff, which also has low passives, meets both rows at 1.89 V and -40 °C.

No circuit was changed for these runs, and neither miss is mended or kept as a row yet.

## Divider sweep

`make divider-sweep` runs `benches/divider_sweep.sp` at tt through the bench divider_sweep of `signoff/soalo.toml`, whose post script (`benches/divider_measure.py --sweep`) holds each period against its own word and the word before it. A period of the word before is late, which is expected when the change comes after the load edge, and a period of neither word is mixed. No row reads it. The deck is 407 ns at 10 ps steps without klu, about half of the divider bench's 806 ns, so it was estimated at about 4 CPU-minutes from the divider bench's 420 to 440 CPU seconds at the crossings.

Its run on 2026-12-22 at b15cb5d (schematic with the extracted CML cell, tt) judged 48 periods and found 1 late and 0 mixed, in 322 CPU seconds of analysis and 326 s of wall time. Its printout is recorded in `benches/results/divider_sweep_tt.txt`.
