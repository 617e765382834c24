# Model characterisation and the model bench

The real-number model takes every parameter from block simulations at the corner that is being judged. `model/characterise.py` runs them with the corner's header and netlist, and writes the parameter file that `model/loop_model.sv` reads. The model bench (`python3 benches/loop.py model`, which calls `model.bench.run`) then starts the logic around the fitted model on three channels, and computes the loop's crossover and phase margin from the fitted blocks and the codes that the logic chose.

## Characterisation

| parameters | source |
|---|---|
| `tap_low_v`, `tap_mid_v`, `tap_high_v`, `force_r_ohm` | pump characterisation, DC operating points with each tap forced into a held output |
| `pump_unit_a`, `pump_least_units`, `pump_trim_lsb_a`, `pump_mismatch`, `pfd_reset_s` | pump characterisation, charge per cycle against phase error at gain code 26 and DC currents |
| `vco_band_hz_0` to `vco_band_hz_63` | oscillator at the middle tap in band 0, each single bit and band 63, the other bands computed |
| `vco_tune_a1`, `vco_tune_a2` | oscillator at the three taps in the band nearest 1.64 GHz |
| `div_delay_s_8`, `div_delay_s_13` to `div_delay_s_20`, `div_latency_periods` | divider characterisation at 1.64 GHz |
| `filter_c1_f` to `filter_c3_f` | each device of the `loop_filter` subcircuit alone, plus the measured loads |

The oscillator runs go through `benches/vco_char.py`, which holds vtune through a kit resistor and loads the tank with the LO buffer and the first CML cell. The tap voltages come first from the pump characterisation, so that the band table sits at the tap that the band search forces.

The pump's DC operating points run first, because the oscillator runs at the taps that they give. The pump's charge curve, the oscillator and the divider, whose moduli are shared between two runs, then go to worker processes (`benches/parallel.py`), as many at once as processors are free when they start. Sign-off runs several benches at once, and more simulators than processors only slow each other down, so on a busy machine the parts run one after another, with the same results. With the trim search, the search runs beside the curve at code 0 and is followed by the curve at the code it chose. At the typical corner the budget's oscillator noise follows the oscillator's characterisation in the same process, since it needs only the bank, and the pfd's input noise runs beside the cold starts and the fitted loops. A worker runs one part at a time, which keeps each part's count of CPU seconds apart from the others.

### Band table

Each bank bit takes its own capacitance off the tank, and 1/f² follows the tank capacitance. Band 0 and the six single bits give each bit's share, and the top band fixes a term in the square of the capacitance taken off. That term stands for the tank swing, which grows with the band and moves the varactors' mean capacitance. Without it the computed top band lay 4.7 MHz above the transistors at tt. The same law applies to a single bit as to any band, so the shares and the weight of the square term are solved together. Eight runs give all 64 bands.

The band nearest 1.64 GHz in the computed table is then run directly at all three taps, and its curve gives `vco_tune_a1` and `vco_tune_a2`. The model bench runs the bands that the logic chose on its three channels in the same way. The middle-tap frequencies of all these bands check the computed table, and the largest difference is printed as `band_table_error_mhz`. Their curves also give the local gain where the loop locks on each channel.

### Filter

The filter's devices are read from the `loop_filter` subcircuit of the corner's netlist and sorted into C1, R2, C2, R3 and C3 by their connections. Each device is simulated alone in one .ac run with the corner's models, so its value carries the corner's sheet resistance, capacitance and temperature. A resistor's value is the real part of its admittance at 1 kHz and a capacitor's the imaginary part at 1 MHz. Devices in parallel add, and a subcircuit that does not reduce to this network stops the characterisation.

Two loads join the drawn values. The pump's idle output, with force open and both switches off, joins C1. The oscillator's tuning input at the middle tap, with the parent's 20 fF wire estimate on vtune, joins C3. Both come from the same .ac run, as admittances at the pump output and at vtune held by a source. The oscillator core is left unbiased there, so that its operating point is the balanced tank. The varactors' capacitance is therefore the small-signal value at the mean tank voltage, not the average over a running cycle.

The same run drives the bare filter with a current. `filter_error_pct` is the larger of two errors from 10 kHz to 50 MHz: the bare filter's transimpedance against the five device values, and the filter with the measured load admittances against the lumped values that the parameter file holds.

## The model bench

| figure | meaning |
|---|---|
| `cold_start_us` | longest of the three cold starts, from the channel write to locked (row cold_start) |
| `bandwidth_mhz` | open-loop unity-gain crossover on the channel farthest from the 0.95 MHz design point, by ratio (row bandwidth) |
| `phase_margin_deg` | smallest phase margin of the three channels (row phase_margin) |
| `band_LABEL`, `gain_code_LABEL`, `gain_saturated_LABEL` | codes that the logic chose on channel LABEL (16p0, 16p4, 16p8 for N = 16.0, 16.4, 16.8) |
| `kvco_LABEL_mhz_per_v`, `lock_LABEL_v`, `pump_LABEL_ua` | local gain at the lock voltage of that band, the lock voltage, and the effective pump current at the chosen code |
| `bandwidth_LABEL_mhz`, `phase_margin_LABEL_deg` | each channel's crossover and margin |
| `band_table_error_mhz`, `filter_error_pct`, `varactor_load_pf`, `pump_output_pf`, `pump_charge_share` | checks and loads of the characterisation |
| `jitter_ps`, `vco_noise_dbc`, `share_NAME_ps` | the noise budget at tt, each an estimate (rows jitter and vco_phase_noise) |
| `cpu_s` and `PART_cpu_s` | CPU seconds of the bench and of each part |

Each cold start runs `tb/cold_start_tb.sv` in Icarus, with the logic of `rtl/` around the model and the corner's parameter file. A cold start that ends without lock, or any failed run, stops the bench.

The open loop is

G(s) = Icp · Z(s) · Kvco / (N · s) · exp(-s T / 2),

where the detector gives Icp/2π per radian and the oscillator 2πKvco/s radians per volt. Z(s) is the transimpedance from the pump output to vtune of C1, R2 with C2, and R3 with C3. Icp is (`pump_least_units` + gain code) · `pump_unit_a`, the effective current from charge per cycle, with the trim at zero. Kvco is the slope of the chosen band's own curve at the voltage where it reaches N · 100 MHz. T is the reference period. The crossover is found by bisection on a logarithmic grid from 1 kHz to 1 GHz, and a loop that crosses unity other than once, falling, stops the bench. The phase is unwrapped from the low end, where a type-2 loop starts at -180°.

The loop bench compares the model with the transistors on a step of N from 16.4 to 16.5 (loop notes). Its top, `model/preset_step_tb.sv`, starts the model as the settling run starts: every filter node at the lock voltage (`+vtune0`), the oscillator running from bias enable, the modulator released on the first reference edge, and that edge leading the divider edge at the end of the next period of 16 by `+lead_ns`. It steps the fraction on the falling reference edge that the settling run steps on, writes vtune every `+sample_ns` after bringing the model to that time, and marks the reference edge that takes the step with a `# step_s` line.

The logic's gain trim assumes a fixed unit current. A pump whose real unit current differs, such as a unit resistor drawn at the wrong length, shows up here because the characterisation measures the charge per cycle while the logic does not.

## Results

The table below comes from the schematic, in runs of `signoff sim signoff/soalo.toml model --corner C --samples 0` at tt, ss and ff, with the PFD, pump and oscillator before the three attempts on the jitter row. The figures of the present circuits, from a clean-clone sign-off run, are in the README.

| figure | tt | ss | ff |
|---|---|---|---|
| cold start, every channel (us) | 106.2 | 106.2 | 106.2 |
| bands chosen on N = 16.0, 16.4, 16.8 | 25, 34, 42 | 42, 50, 58 | 4, 14, 23 |
| gain codes chosen | 34, 34, 34 | 42, 41, 41 | 30, 32, 31 |
| local gain at the lock voltage (MHz/V) | 33.0, 35.4, 37.4 | 31.3, 33.4, 36.3 | 33.4, 35.5, 38.1 |
| lock voltage (V) | 0.86, 0.83, 0.85 | 0.90, 0.86, 0.73 | 0.86, 0.87, 0.92 |
| effective pump current (uA) | 138.7, 138.7, 138.7 | 129.8, 127.8, 127.8 | 161.1, 167.1, 164.1 |
| crossover (MHz) | 0.859, 0.895, 0.920 | 0.867, 0.886, 0.931 | 0.866, 0.923, 0.946 |
| phase margin (degrees) | 59.3, 58.9, 58.6 | 57.7, 57.4, 56.6 | 59.4, 59.1, 59.0 |
| charge per cycle over DC current | 0.796 | 0.790 | 0.805 |
| band table error (MHz) | 0.30 | 0.21 | 0.48 |
| filter error (%) | 1.34 | 0.78 | 2.23 |
| varactor and wire load on vtune, pump output (pF) | 0.750, 0.059 | 0.611, 0.065 | 0.885, 0.054 |
| CPU: pump, oscillator, divider, filter (s) | 66, 51, 137, 2 | 126, 161, 190, 2 | 101, 67, 138, 1 |
| CPU: cold starts, chosen bands, whole bench (s) | 16, 29, 497 | 20, 43, 542 | 13, 0, 321 |

At tt the noise budget gave an integrated jitter of 6.91 ps and oscillator phase noise of -104.3 dBc/Hz at 1 MHz, both estimates, in 193 of the bench's 497 CPU-seconds. Its largest share was the MASH noise folded by the pump's charge curve, 6.41 ps. The sources and their figures are described in the noise notes.

At tt the characterisation also runs the pump bench's trim search, and the noise budget folds the modulator's errors through the charge curve at the chosen code, where the loop locks. At code 0 the same circuits gave 1.97 ps of jitter, and at the chosen code 1 they give 2.25 ps (noise notes, Jitter row). The search costs about 260 CPU-seconds, so the ss and ff runs, which have no budget, and the loop bench skip it.

The ss and ff runs checked the table on the three bands nearest the channels, before the bench was changed to check the bands that the logic chose. Every cold start takes the same time, because band search, gain trim and the four lock windows each last a fixed number of reference cycles. The CPU figures follow the load of the machine, which ran several other simulations at the same time. The characterisation alone took 256 to 478 CPU-seconds, and the divider characterisation is its largest part.

The pump fault, in its version for the pump before its unit current was raised fourfold, drew the unit resistor 289.6 um long instead of 189.6 um. It was applied to a copy of the project and run with `signoff sim signoff/soalo.toml model --corner ss --samples 0`. The characterisation measured the lower charge per cycle, the logic chose the same gain codes as on the intact pump, and the crossover fell to 0.615, 0.629 and 0.662 MHz on the three channels, outside the row's 0.7 MHz. Phase margin rose to 60.8°.

## Failure notes

**Varactor overflow in the .ac operating point.** The first .ac run of the oscillator's tuning input stopped with "out of range for cosh" in the varactor model during gmin stepping. The varactor bias nodes, the internal node of each varactor and the tank nodes now get nodesets at their ladder taps, vtune and vdd.

**Loaded filter that would not converge.** The loaded filter was first simulated as one circuit, with its operating point set through 10 Mohm. The pump output then floated during gmin stepping, and the varactor model overflowed again. The loaded response is now composed from the bare filter's device values and the two measured load admittances, which is exact for the small-signal network.

**Complex columns of wrdata.** For an .ac analysis wrdata writes each vector's real and imaginary parts under the same name, so the table reader of the other benches, which keys columns by name, kept only the imaginary part. The filter runs read the table by position.

**A factor of 2π in the open loop.** The first open-loop function multiplied Kvco by 2π without the detector's 1/2π and gave 3.64 MHz and 24° at the design point. The test against the design point of 0.949 MHz and 58.3° caught it.

**Bank shares that do not add.** The first band table added the single bits' shares of 1/f². Against direct runs at tt it lay 1.0 MHz high at band 41, 2.7 MHz at band 56 and 4.7 MHz at band 63. The table now carries the square term fitted to band 63, and the bands run directly at tt lie within 0.30 MHz of it.

**A second top module in the model folder.** The cold start first compiled every .sv file under model/, which took in the noise budget's modulator dump, a top of its own that needs macros on the command line. The cold start now compiles `loop_model*.sv` only.

**The charge curve split between two processes moved its figures.** Running the curve's offsets up to zero and those after it in two processes side by side shortened the characterisation by a minute, but moved the charge share at tt from 0.8025 to 0.7998 and the folded term from 1.66 to 1.59 ps (model bench at tt, development runs), even with the late half opened by an unread zero offset so that every offset read followed the same offset as before. The cause is the pump node's drift through the run: the net charge of all the offsets before sets the output voltage at which a later offset is read, and a half that starts at the lock voltage reads it elsewhere. The curve stays one rising run, as in the figures above, and only the trim search runs beside it.

