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

`crossings/soalo.toml` and `crossings/cml_div23.toml` include the two sign-off configurations and add these corners. They stay outside `signoff/`, because CI runs every configuration there. `make crossings` runs `signoff sim CONFIG BENCH --corner NAME --samples 0 --at temp=T --at vdd=V --out build/crossings/NAME.BENCH`, with the crossing's own temperature and supply as T and V for the divider, vco, pump and cml benches at every crossing, and then the model bench, four runs at a time on four processors (`CROSSING_JOBS`). The vco and model benches start as many simulators as they find processors free, so every run is held to those processors with taskset. A run that has ended, with or without a miss, is kept and not run again. Its files in `build/crossings` must be removed to repeat it.

`benches/crossings.py` then writes `benches/results/crossings.txt`: an overview of signoff's verdicts, and for every run its exit status, CPU seconds (user and system of the whole process tree), the verdict of each row as signoff's `spec/table.md` gives it, and every figure that the bench printed. A run without a table or without figures, or one that exited non-zero with no row missed, is marked as an error and fails the target.

Nominal runs leave some rows unjudged. The mismatch rows (static_phase_error, divider_mismatch) need samples, so the pump's nominal phase error is printed but not judged. The jitter and vco_phase_noise rows stand at the typical corner alone, and the model bench computes its noise budget there alone, so signoff reports them as not measured at every crossing. The loop bench was not run.

## Results

All 30 runs of the table below were made on 2026-12-23 by `make crossings CROSSING_JOBS=5` at commit 1d22560, whose oscillator takes its varactor taps and gate bias from a reference inside it and carries the tank's whole load, with the drawn CML cell's extraction in every bench. Every figure comes from the schematic with the extracted CML cell, except the model rows, which come from the model fitted at each crossing. They took 19484 CPU seconds in all, about 65 minutes on five processors beside three other simulations. `benches/results/crossings.txt` holds every figure and signoff's verdict on each row.

| figure | ss_cold | ff_hot | tt_high | tt_low | ss_low | ff_high |
|---|---|---|---|---|---|---|
| bank at the window ends (GHz) | 1.387 to 1.705 | 1.548 to 1.883 | 1.384 to 1.706 | 1.555 to 1.888 | 1.558 to 1.883 | 1.381 to 1.708 |
| least band overlap (% of a step) | 212 | 278 | 265 | 250 | 194 | 317 |
| pair gate-drain, drain-source (V) | 0.96, 1.41 | 1.88, 1.75 | 1.26, 1.53 | 1.88, 1.78 | 1.85, 1.82 | 1.22, 1.53 |
| largest tank swing (V) | 0.59 | 1.52 | 0.75 | 1.49 | 1.58 | 0.61 |
| switch gate-drain, varactor (V) | 1.72, 1.51 | 1.74, 1.87 | 1.82, 1.47 | 1.83, 1.89 | 1.74, 1.87 | 1.90, 1.47 |
| supply pushing (MHz/V) | +4.09 | +1.39 | +2.53 | +0.84 | +0.99 | +2.64 |
| wrong divider periods, modulus pairs | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 |
| delay spread over the moduli (ps) | 1.42 | 0.33 | 0.56 | 0.45 | 0.29 | 0.30 |
| least retiming margin (ps) | 147.5 | 196.4 | 165.6 | 196.0 | 190.5 | 186.7 |
| word hand-off margin (ns) | 1.905 | 1.847 | 1.890 | 1.817 | 1.839 | 1.838 |
| static phase error after trim, nominal (ps) | -2.0 | -0.7 | 2.2 | 2.1 | -2.7 | 0.4 |
| reference spur (dBc) | -82.1 | -72.9 | -80.4 | -74.0 | -73.9 | -80.2 |
| pfd reset pulse (ps) | 316 | 212 | 229 | 231 | 305 | 177 |
| CML cell, highest input frequency (GHz) | 4.00 | 5.25 | 4.00 | 5.50 | 5.25 | 4.00 |
| bandwidth, worst channel (MHz) | 1.040 | 0.982 | 0.975 | 1.018 | 1.025 | 0.904 |
| phase margin, worst channel (deg) | 57.6 | 60.7 | 57.8 | 61.3 | 61.9 | 57.2 |
| cold start (us) | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 |

Every row that the runs judged is met at every crossing. The model runs exit with 1, because jitter, vco_phase_noise and jitter_one_ps stand at the typical corner alone and are not measured there. The varactor reaches 1.89 V at tt_low, 108 mV under the row, and the pair's gate-drain peak 1.88 V at ff_hot and tt_low, 70 mV under the kit's 1.95 V. The bank's low end lies 42 MHz or more under 1.60 GHz where the passives are low, and its high end 25 MHz or more over 1.68 GHz where they are high. The supply pushing is positive at every crossing and largest at ss_cold, +4.09 MHz/V against the ±5 MHz/V of vco_pushing (`doc/notes/vco.md`, Figures at every corner and crossing). The pfd reset pulse is no row. It is 305 and 316 ps at the two slow crossings, above the plan's 300 ps (`signoff/pending`, pfd_reset_window).

Against the runs of 2026-12-22 at 9f632af and a39fa22, on the oscillator whose taps were shares of vdd, the bank lies 24 to 31 MHz lower at its low end, the varactor is at most 1.89 V against 1.81 V there (and 2.006 V at tt_low on the circuit that the design review ran), the reference spur is 17 to 25 dB higher at every crossing (-72.9 to -82.1 dBc against -90.4 to -107.4 dBc), since the pump bench now reads it under the modulator's own lags on N = 16.4, and the CML cell is the redrawn one. The first runs of these crossings, at ec522d2 and b198888, stopped on an out-of-range iterate of a varactor inside a completed gmin stepping (`doc/notes/vco.md`, Varactor model out of range), on the divider's held run at ff_high (`doc/notes/divider.md`, Short first period at the fast cold crossing) and on the pump's secant search at ss_low (`doc/notes/pump.md`), and the model bench at tt on the noise budget's pairing of a slower copy's last crossing (`doc/notes/noise.md`). Each is mended.

The runs at 9f632af and a39fa22, which hold the same circuits, gave the figures below (schematic with the extracted CML cell of that time, the loop's rows from the model fitted at each crossing). The datasheet kept them by hand until its crossings table was generated from `benches/results/crossings.txt`.

| figure | ss_cold | ff_hot | tt_high | tt_low | ss_low | ff_high |
|---|---|---|---|---|---|---|
| bank at the window ends (GHz) | 1.415 to 1.724 | 1.576 to 1.900 | 1.410 to 1.721 | 1.584 to 1.907 | 1.589 to 1.907 | 1.405 to 1.718 |
| least band overlap (% of a step) | 252 | 352 | 283 | 322 | 276 | 313 |
| pair gate-drain, drain-source (V) | 0.96, 1.41 | 1.74, 1.66 | 1.12, 1.43 | 1.78, 1.71 | 1.86, 1.81 | 1.02, 1.36 |
| switch gate-drain, varactor (V) | 1.72, 1.43 | 1.74, 1.74 | 1.82, 1.55 | 1.83, 1.81 | 1.74, 1.78 | 1.90, 1.56 |
| wrong divider periods, modulus pairs | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, 64 |
| delay spread over the moduli (ps) | 0.51 | 0.27 | 0.52 | 0.34 | 0.65 | 0.40 |
| least retiming margin (ps) | 186.8 | 191.8 | 185.6 | 192.6 | 182.8 | 195.7 |
| static phase error after trim, nominal (ps) | -2.0 | -0.7 | 2.2 | 2.1 | -2.7 | 0.4 |
| reference spur (dBc) | -107.4 | -90.4 | -103.5 | -97.9 | -96.8 | -103.6 |
| CML cell, highest input frequency (GHz) | 3.75 | 4.75 | 3.75 | 5.00 | 4.75 | 3.75 |
| bandwidth, worst channel (MHz) | 0.882 | 0.843 | 0.852 | 0.892 | 0.873 | 0.841 |
| phase margin, worst channel (deg) | 57.1 | 59.1 | 56.5 | 59.8 | 60.2 | 56.1 |
| cold start (us) | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 | 106.2 |

## Misses

The first runs, on 2026-12-22 at b15cb5d, found two misses.

**Divider delay spread at ss_cold.** With its own 0.6 V drive a side, the divider bench gave a spread of div_out's delay over the moduli of 8.73 ps at 2.0 GHz, 4.89 ps at 1.68 GHz and 3.65 ps at 1.60 GHz against the 2 ps of divider_delay_spread. The delays sorted by the time div_out had been low before the edge, 16 earliest and 20 last, which is finding 44 of the design review (Review of the drawn CML cell). The conversion behind the third retiming flop was the cause. Its regular-threshold followers left the pair's gates near threshold at -40 C, and the idle mirror diode was still drifting on its leakage at the next edge. The followers and the pair are now low-threshold devices, and the interface's first inverter is twice as wide (`doc/notes/divider.md`, Slow cold crossing). The spread is now 0.51 ps there.

**Pair voltages at low passives.** The oscillator bench exceeded the kit's 1.95 V for the cross-coupled pair at the three crossings with low res and cap (gate-drain 2.05, 2.04 and 2.16 V at ff_hot, tt_low and ss_low, drain-source 2.02 V at ss_low, each in band 63). The beta multiplier's current goes nearly as the inverse square of its resistor, and the low resistor corner alone raised the tail current 1.63 times and the swing 1.71 times. The pair's gate bias now comes from the ladder's 1.35 V tap instead of 1.05 V, which lifts the gate's trough and the tail (`doc/notes/vco.md`, Pair voltages at the low-passive crossings). The gate-drain peak is now 1.86 V at ss_low.

Both crossings are now rows of `signoff/soalo.toml`, judged in every sign-off run. The divider's spread and margin stand at ss with the temperature at -40 C (ss_cold), and the pair's two voltages at ff with 85 C and 1.71 V (ff_hot). The resistor and capacitor corners cannot be set by a row's conditions, so tt_low and ss_low are not rows, and `make crossings` covers them.

## Divider sweep

`make divider-sweep` runs `benches/divider_sweep.sp` at tt through the bench divider_sweep of `signoff/soalo.toml`, whose post script (`benches/divider_measure.py --sweep`) holds each period against its own word and the word before it. A period of the word before is late, which is expected when the change comes after the load edge, and a period of neither word is mixed. No row reads it. The deck is 407 ns at 10 ps steps without klu, about half of the divider bench's 806 ns, so it was estimated at about 4 CPU-minutes from the divider bench's 420 to 440 CPU seconds at the crossings.

Its run on 2026-12-22 at b15cb5d (schematic with the extracted CML cell, tt) judged 48 periods and found 1 late and 0 mixed, in 322 CPU seconds of analysis and 326 s of wall time. The run at 4815692, on the circuits of 0e801a8, gave the same periods in 337 CPU seconds, and its printout is recorded in `benches/results/divider_sweep_tt.txt`. A run at f8881ae beside a clean-clone CI run and two other simulations, about seventeen processes on eight processors, ran past the bench's 30 minutes and was not kept.
