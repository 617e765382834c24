# Pump and loop filter notes

## Design

The PFD that drives the pump is described in the PFD design notes.

The pump (`spice/pump.spice`) takes its unit current from an amplifier that forces 17/36 of vdd across a res_high_po resistor, about 18 uA through 47 kohm. Long-channel mirrors add 24 + code units into a replica branch, and each output stack holds 112 units, four times the replica. The drain node of each bank of current sources is regulated to the replica's drain node by its own amplifier and cascode, and a 1 pF MIM capacitor holds each cascode gate against the pull of its drain. The cascode drains carry the drain areas of a folded layout, in which the cascodes share drains in pairs and the steering gates put the cascode side on their inner fingers, and a wire estimate of 8 fF (up) and 6 fF (down). The bias diodes of those cascodes carry copies of the vdd/R unit current rather than ib. Transmission gates steer each current between out and a dump node, which a unity follower holds at the voltage of out, so the cascode drains see no step when steered. The up side carries trim units of 1, 2, 4 and 8 units on trim3 to trim0, and the down side one 16-unit unit on trim4, so up minus down is the signed trim code times 1/112 of the pump current at every gain code. A ladder of four res_high_po segments provides the force taps at 11/36, 17/36 and 23/36 of vdd. The PFD must be disabled (en low) while a tap is forced.

Every device that stands for parallel units carries `mult` beside `m`. The kit's mismatch model divides the threshold spread by the square root of `mult`, and `m` alone scales the current but leaves a bank of 112 units with the mismatch of one unit.

The filter (`spice/loop_filter.spice`) is C1 = 0.85 pF, R2 = 20.7 kohm, C2 = 50 pF, R3 = 4.0 kohm and C3 = 2.0 pF. Of C1, 0.07 pF is the pump's idle output capacitance and 0.78 pF is drawn. Of C3, 0.75 pF is counted for the oscillator's varactors and wire and 1.25 pF is drawn. `benches/loop_filter_check.py` gives 0.949 MHz crossover and 58.3 degrees of phase margin for 150 uA, 35 MHz/V, N = 16.4 and half a reference period of sampling delay, 0.980 MHz and 60.0 degrees with low resistors and MIM, and 0.914 MHz and 55.4 degrees with high resistors and MIM at 85 °C.

## Pump bench

`benches/pump.py` is the sign-off bench `pump`. It drives the PFD, pump and filter as the loop does: the reference through a kit `buf_2` with 200 ps edges, the divider output from a source with 200 ps edges through a second `buf_2`, the pump loaded by the filter, and vtune loaded by the oscillator itself with its tail held off and its tank started at vdd. The bias block supplies the pump, and its other outputs feed diodes like their blocks' inputs. A small kit resistor (four res_high_po_5p73 of 1 um in parallel) between the pump output and C1 carries the pump current, and a twin resistor with 1 V across it gives its value at the corner.

All transients of one run share one ngspice process in pipe mode (`ngspice -p`). The script alters the gain and trim sources and the divider's edge list between transients, so the mismatch sample stays the same throughout. Each offset is held for two cycles and read in the second, because C1 relaxes into C2 with a time constant of about 17 ns and a cycle's charge depends on the cycle before. The offset is measured at the PFD inputs, so a mismatch between the two buffers counts in the phase error.

The static phase error is the divider lag behind the reference at which the charge per cycle is zero, with the output at 17/36 of vdd, where the band search leaves vtune. It is interpolated between held lags of -50, -20, 0, 20 and 50 ps. The trim search measures code 0 in full, then one aligned cycle at codes chosen by a straight line through the codes tried, until the best code has neighbours of the other sign or sits at an end of the range. The chosen code is measured in full again.

A mismatch sample (signoff sets `SIGNOFF_SEED` only then) runs the trim search alone. The nominal run adds the charge curve, the DC currents, a short oscillator run and the spur.

| figure | runs | meaning |
|---|---|---|
| phase_error_ps | every | static phase error at the chosen trim code, divider lag positive |
| untrimmed_ps | every | the same at trim code 0 |
| trim_code, trim_shift_ps | every | chosen code and the error that it removes |
| codes_tried | every | trim codes simulated |
| slope_ua | every | charge per cycle against lag at the zero, chosen code |
| lock_v | every | output voltage of the run |
| curve_zero_ps, dead_zone_ps, curve_nonlinearity_pct | nominal | from the charge curve over plus or minus 1.2 ns at the chosen code |
| slope_zero_ua, slope_late_ua, slope_early_ua | nominal | slope at the zero, and over 1 ns on each side |
| pump_effective_ua, charge_late_1ns_fc | nominal | mean of the two side slopes, and the charge at 1 ns lag |
| dc_up_ua, dc_down_ua, charge_share_pct | nominal | DC currents at the lock voltage and the effective current as their share |
| reset_pulse_ps | nominal | shorter of the up and down pulses at the zero of the curve |
| kvco_band_N, kvco_N_mhz_per_v, kvco_N_middle_ghz | nominal | band nearest 1.60 (N = 0) and 1.68 GHz (N = 1), its gain over the window and its middle frequency |
| spur_dbc, ripple_reference_uv | nominal | reference spur under the modulator (row reference_spur), from vtune's component at 100 MHz |
| spur_net_charge_fc, spur_charge_rms_fc, spur_runs | nominal | mean and rms charge a cycle of the modulated run, and the runs taken to bring the mean under 0.2 fC |
| spur_lock_offset_ps, spur_predicted_offset_ps, buffer_skew_ps | nominal | shift of the lags that nets zero charge, as run and as the static curve predicts, and the source-to-PFD skew taken off |
| spur_mean_lag_ps, spur_wander_ps | nominal | mean and rms of the lags measured at the PFD in the modulated run |
| spur_words_wander_ps, spur_typical_wander_ps, spur_span_start, spur_cycles | nominal | rms of the span's lags from the words, the average of that figure over the whole sequence, the span's first word and its length |
| spur_integer_dbc, spur_integer_first_dbc | nominal | integer-N spur with the divider edge at one lag, over five harmonics and from the first alone (information, no row) |
| ripple_integer_first_uv, ripple_integer_second_uv, spur_integer_net_charge_fc | nominal | that run's vtune ripple at 100 and 200 MHz and its net charge per cycle |
| spur_gain_mhz_per_v, spur_gain_code | nominal | highest gain and the gain code that the gain trim sets for it |

The spur follows narrowband FM. A ripple of amplitude A_k at k times 100 MHz gives sidebands of Kvco A_k / (2 k f_ref), and the bench sums their power over the harmonics that it reads.

Under MASH 1-1-1 the divider edge wanders about 430 ps rms about its mean, and the mean pump current carries a component at the reference that a fixed lag does not show. The bench therefore drives the PFD's divider input with the modulator's own timing on N = 16.4: the RTL modulator's words (`model/budget.py`, the sequence of the noise budget) give each divider edge's lag behind its reference edge, the cumulative sum of the word less N over N times the reference period. A span of 64 cycles, after 4 of warm-up, is taken at the first place where the lags' rms about their own mean reaches the average of that figure over the whole sequence, since the first words after reset wander less. The lags are centred and shifted so that the static charge curve's mean over them is zero, as the loop's lock point makes it, and the run is repeated with a secant step, at most three times, until its measured mean charge a cycle is under 0.2 fC. vtune's component at 100 MHz over the 64 cycles, taken with a rectangular window whose ends are joined so that the slow wander leaks no offset, gives spur_dbc at this corner's highest oscillator gain and the gain code that the trim sets for it. The integer-N figure of the same circuit stays printed beside it as spur_integer_dbc. The oscillator gain is the chord between the 0.55 V and 1.15 V taps (scaled with vdd) of the band that a 1/f² fit between bands 0 and 63 puts at each end channel, taken through `benches/vco_char.py`.

`benches/pump_char.py` also serves the model bench. `characterise(work, header, netlist, vdd)` returns the parameters below from one DC process and one transient process, and raises on any failed run.

| key | meaning |
|---|---|
| pump_unit_a | effective current of one gain unit, from the charge per cycle over plus or minus 1 ns at gain code 26 |
| pump_least_units | fixed units below gain code 0, from the DC currents at codes 0 and 63 |
| pump_trim_lsb_a | DC trim step scaled by the charge share |
| pump_mismatch | up minus down over their mean, DC at the lock voltage |
| pump_charge_share | effective over DC current at gain code 26 |
| pfd_reset_s | reset pulse at the zero of the curve |
| force_r_ohm, force_taps_v | source resistance and open-circuit voltages of the three force taps |
| curve_offsets_s, curve_charges_c | charge per cycle against lag at the given trim code |

## Results

Every figure here comes from the schematic. The nominal figures come from `signoff sim signoff/soalo.toml pump --corner C --samples 0` at ss and ff and `--samples 2` at tt, run on a copy of the committed project with the present pump, after the last change to the pump.

| figure | tt | ss | ff |
|---|---|---|---|
| untrimmed static phase error | 2.5 ps | -3.5 ps | 4.6 ps |
| trim code chosen, and phase error there | 1, -0.37 ps | -1, -0.81 ps | 2, 0.76 ps |
| slope of charge against lag at the zero | 256 uA | 232 uA | 355 uA |
| slope over 1 ns, divider late and early | 131.9, 132.0 uA | 123.1, 124.2 uA | 161.9, 164.5 uA |
| effective pump current, gain code 26 | 131.9 uA | 123.6 uA | 163.2 uA |
| DC up and down current at the chosen code | 153.3, 151.1 uA | 142.6, 143.0 uA | 190.3, 186.2 uA |
| charge share | 86.7 % | 86.6 % | 86.7 % |
| charge per cycle at 1 ns lag | 135.6 fC | 126.2 fC | 167.5 fC |
| dead zone | 0 | 0 | 0 |
| departure from a line over plus or minus 1 ns | 5.8 % | 6.0 % | 6.1 % |
| reset pulse at the zero of the curve | 227 ps | 315 ps | 181 ps |
| oscillator gain, band nearest 1.60 and 1.68 GHz | 33.0, 37.4 MHz/V | 32.0, 36.1 MHz/V | 33.4, 38.0 MHz/V |
| gain code for the highest gain | 32 | 34 | 31 |
| vtune ripple at 100 and 200 MHz | 56.9, 29.4 uV | 63.6, 33.3 uV | 72.6, 36.1 uV |
| reference spur | -99.1 dBc | -98.4 dBc | -96.9 dBc |
| CPU of the nominal run | 223 s | 228 s | 278 s |

At ss the chosen code is negative, and a negative code switches in the 16-unit down unit and 15 up units, so both DC currents there are 127/112 of those at code 0.

In the same tt run, sample 1 went from 16.9 ps untrimmed to 0.51 ps at code 10 in 72 CPU seconds, and sample 2 from -23.2 ps to 0.43 ps at code -12 in 56 CPU seconds.

`signoff sim signoff/soalo.toml pump --corner C --samples 10` on the same copy gave the mismatch samples below. Samples 1 and 2 at tt gave the same figures there as in the `--samples 2` run.

| corner | untrimmed, least to greatest | phase error after trim, least to greatest | codes at an end of the range | CPU a sample |
|---|---|---|---|---|
| tt | -35.3 to 31.7 ps | -2.6 to 2.1 ps | none | 53 to 80 s |
| ss | -56.8 to 41.9 ps | -3.2 to 2.8 ps | none | 36 to 97 s |
| ff | -27.9 to 24.0 ps | -1.7 to 1.6 ps | 1 (code 15) | 69 to 116 s |

Every sample meets the static phase error row (within 25 ps). The untrimmed error misses that bound in two samples at tt, five at ss and one at ff. The one ff sample at code 15 went from 24.0 ps untrimmed to 1.3 ps.

The ten samples of each corner below ran on the pump before the first attempt's gate capacitors, through the same functions of `benches/pump_char.py`, with the sample headers that signoff writes (`MC_MM_SWITCH=1` and the sample's seed). The tt and ss samples ran before the last change to how code 0 enters the search, and the ff samples after it.

| corner | untrimmed, least to greatest | phase error after trim, least to greatest | codes at an end of the range | CPU a sample |
|---|---|---|---|---|
| tt | -36.6 to 41.3 ps | -1.5 to 5.7 ps | 1 (code 15) | 59 to 94 s |
| ss | -67.9 to 37.9 ps | -3.5 to 2.8 ps | none | 68 to 95 s |
| ff | -22.8 to 44.2 ps | -5.2 to 5.7 ps | 2 (code 15) | 49 to 80 s |

`pump_char.characterise` at tt (nominal header, gain code 26, trim 0), on the development netlist with the present pump, gives a unit of 2.625 uA, 24.02 least units, a trim step of 1.15 uA, up minus down of 0.56 %, a charge share of 86.7 %, a reset pulse of 227 ps, force taps of 0.5507, 0.8505 and 1.1490 V and 4.72 kohm of force resistance, in 113 CPU seconds. With the unit resistor of the pump drawn 70.8 um long instead of 46.35 um (tests/faults/pump_unit_resistor_length.patch), the DC up current at gain code 0 and 0.85 V falls from 72.4 to 48.7 uA, 0.673 of nominal, in the DC sweep of the compliance check below.

### Spur under the modulator

The figures below come from `signoff sim signoff/soalo.toml pump --corner tt,ss,ff --samples 0` on f271a91 (schematic, with the gain trim's unit at the charge share of 0.80). The row reference_spur reads the modulated figure.

| figure | tt | ss | ff |
|---|---|---|---|
| reference spur under the modulator, N = 16.4 (dBc) | -78.7 | -81.8 | -75.5 |
| vtune's component at 100 MHz over the 64 cycles (uV) | 628 | 452 | 890 |
| integer-N spur, information (dBc) | -100.5 | -101.6 | -98.3 |
| highest oscillator gain (MHz/V) and its gain code | 37.2, 36 | 35.7, 39 | 37.8, 35 |
| lags' rms in the span, from the words and at the PFD (ps) | 427, 429 | 427, 429 | 427, 428 |
| mean charge a cycle of the last run, and its rms (fC) | 0.11, 62 | -0.10, 55 | -0.03, 73 |
| runs to net under 0.2 fC | 2 | 3 | 2 |
| shift that nets zero, as run and from the static curve (ps) | -4.5, 4.5 | 0.9, 9.7 | 0.3, 9.9 |
| CPU of the nominal run (s) | 363 | 430 | 344 |

The secant search stopped after three runs until 58be5b0. At ss with low passives, 85 C and 1.71 V (`make crossings` at 58be5b0) the third run still netted -0.228 fC a cycle, and the bench failed, so it now takes up to five runs and its error lists every shift tried with its charge.

The line at the reference lies 21 to 23 dB above the integer-N figure, close to the -80 dBc that the review's estimate from the 430 ps wander gives (design review, Review of the calibrated loop), and 35 dB inside the -40 dBc row. The modulated runs add about 220 to 300 CPU seconds to each nominal run (146, 124 and 136 s at tt, ss and ff in the clean-clone run at b9d2576). The static curve's zero and the modulated run's differ by 5 to 10 ps, so the curve alone does not give the lock point to the 0.2 fC asked, and the secant takes one or two more runs.

## Charge asymmetry and the folded term

The noise budget folds the modulator's timing errors through the pump's charge against phase error. Before the change below, its folded term was 6.41 ps at tt in the model bench, against 0.3 ps in the plan's budget. The runs of this section are schematic transients of the PFD, pump and filter from `benches/pump_char.py` at tt, gain code 26, on the schematic netlist of the noise budget's development runs with the pump replaced. The folded figures were computed with the budget's own functions, the development parameters at tt and gain code 34, on the curve that `pump_char.characterise` measures at trim code 0, as the model bench passes it. Every folded figure is an estimate.

### What takes the charge

Short transients at lags of plus and minus 1 ns, at trim code 0, showed where the charge of a one-sided pulse goes. The DC currents there were 150.7 uA up and 149.9 uA down.

| loss | up side | down side |
|---|---|---|
| current into the filter through a 1 ns pulse | about 113 uA | about 111 uA |
| cascode gate drift during the pulse, pulled through its gate-drain capacitance | 5 mV in 1 ns | 11 mV in 0.4 ns |
| capacitance of the cascode drain node, which rides with out and then returns to the dump node | about 0.16 pF | about 0.08 pF |
| dump node during a 1 ns pulse of the other side | falls while out rises | rises 50 mV while out falls 90 mV |

The gate drift lets the bank's drain node follow the gate, and that node's capacitance takes part of the bank current. The dump node moves against out because during a one-sided pulse it carries the whole current of the other side, 150 uA, while the follower's tails give 40 uA. At the reset the other side's drain, sitting at the dump node, then shares that difference with out. The up side's drain node is the larger because its steering gates use 32 um pfets.

With a 1 pF capacitor on each cascode gate both gates held within 2 mV, and the current into the filter during a down pulse rose from 111 to 121 uA. In a short run of nine lags, 2 pF gave the same slopes within 0.5 %.

### Variants

Each row is one `pump_char.characterise` run. The bench's fit takes the points within 1 ns of the zero, so it includes the steep region, and the last two columns of slopes are lines through the points beyond 0.2 ns on each side.

| circuit | late, early, bench fit | late, early, beyond 0.2 ns | slope at the zero | charge share | departure from a line | folded term |
|---|---|---|---|---|---|---|
| before | 123.1, 116.1 uA | 121.9, 104.7 uA | 239 uA | 79.6 % | 6.7 % | 6.45 ps |
| 1 pF on each cascode gate | 124.2, 123.6 uA | 123.2, 114.5 uA | 240 uA | 82.4 % | 5.7 % | 4.82 ps |
| the same and 8 pF on the dump node | 121.8, 117.0 uA | 120.7, 112.5 uA | 239 uA | 79.4 % | 6.3 % | 5.43 ps |
| the same and 1 pF on the dump node | 122.1, 122.2 uA | 121.3, 113.6 uA | 238 uA | 81.2 % | 5.8 % | 4.88 ps |
| the same and the down gates as large as the up gates | 120.6, 122.4 uA | 118.7, 112.5 uA | 247 uA | 80.8 % | 6.0 % | 5.02 ps |
| the same and 80 uA follower tails | 125.7, 125.7 uA | 125.1, 117.4 uA | 239 uA | 83.6 % | 5.4 % | 4.56 ps |

The capacitors leave every DC figure of `pump_char.characterise` unchanged to the printed digits (DC unit, least units, DC trim step, mismatch and force taps), so the compliance, the trim range and the gain code range are those of the circuit before. The compliance sweep itself was not run again.

With 8 pF on the dump node and with 80 uA follower tails, the curve's low end bends and the budget does not extend it. The stiffer follower also lowers the output resistance through which the trim acts (see the failure note on the stiffer follower), and it was not run with the pump bench or its mismatch samples, so it was not kept.

`python3 -m model.budget` with the development parameters at tt, gain code 34, the schematic netlist carrying the pump with the gate capacitors and its curve gave share_folded_ps = 4.82 ps and jitter_ps = 5.99 ps, in 195 CPU seconds. Every figure of that run is an estimate.

### What remains

The gate capacitors were the best variant of this first attempt, and they are now in `spice/pump.spice` with the changes of the next section. With the capacitors alone, `signoff sim signoff/soalo.toml pump --corner tt --samples 2` gave -1.42 ps at trim code 6, 19.8 ps untrimmed, a charge share of 82.4 % and -100.0 dBc of spur, and both mismatch samples held the static phase error row.

Even with them the folded term stays sixteen times the plan's line. Beyond 0.2 ns the early slope still sits 7 % under the late one at trim code 0. At the chosen code the trim adds up units (6 at tt), so the DC up current exceeds the down current by 5.9 % and the bench's slopes split again to 133.6 and 120.8 uA. The larger part is a step across the zero. The two lines beyond 0.2 ns meet the zero 16.5 fC apart. The budget's folded term on synthetic curves made from the curve with the gate capacitors is 5.8 ps for the step with one slope on both sides, 3.3 ps for the two slopes without the step, and 0 for a straight line.

The step comes mostly from the PFD's pulse widths. Beyond 0.2 ns the leading pulse is longer than the lag plus the lagging pulse by 50 to 73 ps, and within 20 ps of aligned edges the difference of the two widths changes 1.7 times as fast as the lag. The pump adds to it, because it delivers its full DC current per picosecond of width difference near the zero and about 77 % of it beyond 0.2 ns. Bringing the folded term to the plan's line needs pulse widths that follow the lag on both sides and a pump whose drain nodes neither ride with out nor see the dump node move against it.

## Drain capacitance, aligned charge and pump noise

This is the third recorded attempt on the jitter row. It lands the gate capacitors of the first attempt, reduces the capacitance of the cascode drain nodes, removes most of the charge that the pump delivered at aligned edges, and lowers the pump's own noise. Every curve figure comes from a development run of `pump_char.characterise` at tt and gain code 26, on the schematic netlist of the noise budget's development runs with the pump replaced and the committed PFD. Every folded and budget figure is an estimate from the schematic, computed with the development parameters at tt and gain code 34.

### Charge against phase error

The drain node of each bank rides with out during its pulse and returns to the dump node after it, and the dump node moves against out while the other side's current flows into it. Both take charge in proportion to the drain node's capacitance, much of which was junction. The steering gates and cascodes were drawn as single fingers, so each up gate's 32 um pfet brought 9.3 um² of drain and 65 um of drain perimeter to the node. The drain areas now follow a folded layout, with the cascode side of each gate on its inner fingers and the cascodes sharing drains in pairs, and each drain node carries its wire estimate.

The trim removes the charge that the pump delivers at aligned edges with a DC difference between the up and down currents, and that difference splits the slopes again at the chosen code. The model bench passes the curve at trim code 0, but the loop locks at the chosen code, so each circuit was also measured there.

| circuit | late, early, beyond 0.2 ns | slope at the zero | step across the zero | charge share | folded term, trim code 0 | folded term at the chosen code |
|---|---|---|---|---|---|---|
| gate capacitors (first attempt) | 123.2, 114.5 uA | 249 uA | 16.6 fC | 82.4 % | 4.82 ps | 7.29 ps (code 6) |
| the same and follower tails of 120 uA more while up or dn is high | 126.2, 119.8 uA | 275 uA | 18.4 fC | 85.4 % | 5.00 ps | |
| gate capacitors and folded drains | 127.4, 118.7 uA | 246 uA | 16.9 fC | 85.5 % | 4.61 ps | |
| the same and the switched follower tails | 129.9, 123.2 uA | 269 uA | 18.6 fC | 88.0 % | 4.81 ps | |
| gate capacitors and the 1/4 replica, drains as drawn before | 121.5, 113.5 uA | 246 uA | 16.2 fC | 82.5 % | 4.78 ps | |
| gate capacitors, folded drains and the 1/4 replica | 128.4, 120.2 uA | 248 uA | 16.9 fC | 85.5 % | 4.59 ps | 7.35 ps (code 7) |
| the same, follower tails of 80 uA with inputs of half the W/L | 129.1, 119.6 uA | 251 uA | 17.3 fC | 85.9 % | 4.64 ps | |
| the same, 4 um nfets in the up steering and dump gates | 126.7, 120.4 uA | 256 uA | 20.0 fC | 86.0 % | 4.97 ps | |
| the same, 2 um nfets in the up steering and dump gates (kept) | 125.0, 122.4 uA | 262 uA | 21.3 fC | 86.7 % | 4.94 ps | 5.50 ps (code 3) |

The slopes beyond 0.2 ns are lines through the points beyond 0.2 ns on each side, and the step is the distance between those lines at zero lag. The slope at the zero is the line through the points within 21 ps of it. The runs at the chosen code used the code that the pump bench chose at tt for that circuit, or the code nearest the curve's zero. The run at code 7 and the 80 uA follower ran before the gain switches were widened (see the failure notes), which changes no figure at gain code 26 and tt to the printed digits of the folded term.

Development transients at aligned edges, gain code 26, gave the charge of one cycle below.

| circuit | charge at aligned edges |
|---|---|
| gate capacitors, folded drains and the 1/4 replica, 8 um nfets in the up gates | -5.5 fC |
| the same without the down gate capacitor | -3.7 fC |
| the same with an ideal source holding the dump node at out | -6.2 fC |
| the same with the down gates as large as the up gates | -5.7 fC |
| the same with 16 um nfets in the down gates, or 8 um pfets | -6.9 fC, -4.7 fC |
| the same with 16, 4 and 2 um nfets in the up gates | -9.6, -2.5, -0.6 fC |

The nfet of the up gates sets most of it, and its mechanism was not isolated. That nfet carries the up current alone only near the bottom of the range, where the pmos cascode has about 1.2 V of room for the switch's drop, so 2 um costs no compliance. With it the curve's zero sits 9 ps from aligned edges at trim code 0 (31 ps before), the slopes beyond 0.2 ns are 2 % apart instead of 7 %, and the trim chooses code 3 at tt instead of 7. The folded term at trim code 0 rises from 4.59 to 4.94 ps, because the step grows from 16.9 to 21.3 fC, but at the chosen code it falls from 7.35 to 5.50 ps.

The PFD's pulse widths, read at vdd/2 on up and dn, separate the pump from the PFD. Against the width difference of the two pulses, the circuit with 8 um up nfets delivers 147 uA per picosecond within 40 ps of equal widths, about its DC current, and 129.7 and 118.9 uA beyond 0.15 ns. Those lines meet zero width difference 2.1 fC apart (2.6 fC for the first attempt), so about 2 fC of its 16.9 fC step is the pump's and the rest is the PFD's width excess times the pump current. With 2 um up nfets the lines are 126.1 and 121.8 uA and meet 6.7 fC apart.

A development run with an ideal voltage source holding the dump node at out, which stands for no circuit, bounds what a better dump driver can win with this PFD. On the circuit with 8 um up nfets it gave slopes of 140.4 and 135.2 uA beyond 0.2 ns, a charge share of 94.1 %, a step of 15.1 fC and a folded term of 3.79 ps at trim code 0. The follower's 2.5 kohm and the 2 pF dump capacitor give it a bandwidth of about 30 MHz, so during a pulse the dump node integrates the other side's current whatever the follower's slew. Doubling the tails with the input W/L halved, which keeps the output resistance (3.80 against 3.68 mV of dump offset a trim code at gain code 34), changed the curve by under 1 %. Tails switched in while up or dn is high raised the charge share but also the slope at the zero, and the folded term rose, so neither was kept.

### Pump noise

The noise budget gates the pump's output current noise, from `.noise` in the up, down and both-on states, by the time each state lasts. Development runs of the budget's own pump deck at gain code 34 and 0.80 V, gated with the duties of the development budget run, ranked the devices.

| device | before | after |
|---|---|---|
| xnrep, nmos replica feeding the pmos replica | 0.71 ps | 0.36 ps |
| xnref, nmos replica | 0.67 ps | 0.34 ps |
| xunitdiode, vdd/R unit diode | 0.46 ps | 0.24 ps |
| xpref, pmos replica | 0.39 ps | 0.19 ps |
| xleg32 and xleg24, gain legs | 0.25, 0.22 ps | 0.12, 0.11 ps |
| xrunit, unit resistor | 0.18 ps | under 0.11 ps |
| xndn, down bank | 0.17 ps | 0.17 ps |
| pump share | 1.25 ps | 0.70 ps |

White noise leads. A replica's current noise reaches out multiplied by the mirror ratio squared, so at 1/16 the replicas gave sixteen times the banks' own noise power. The replica is now 1/4 of the stacks (28 units), each gain unit is four leg devices, and the vdd/R unit carries four times its former current (18 uA through 47 kohm, 96 diode units), which halves the relative noise of the unit diode and resistor. The cost is about 80 uA of supply current at gain code 34 (699 against 620 uA drawn by the pump and bias in the noise deck's both-on state) and four times the area of the gain legs, the replicas and the unit diode. Source degeneration was not used, because the bank drains sit 0.16 V above vss and 0.22 V under vdd to keep the output within 1 % from 0.25 to 1.45 V. A 1/2 replica with gain switches of 2 um gave 0.56 ps for about 100 uA more and was not kept.

`python3 -m model.budget` with the development parameters at tt, gain code 34, on the same schematic netlist with each pump and its own curve at trim code 0, gave the figures below (estimates). The middle run had the narrow gain switches (see the failure notes).

| figure | gate capacitors alone | folded drains and 1/4 replica, 8 um up nfets | kept circuit |
|---|---|---|---|
| share_folded_ps | 4.816 | 4.593 | 4.935 |
| share_pump_ps | 1.254 | 0.690 | 0.692 |
| share_bias_ps | 0.0104 | 0.0071 | 0.0073 |
| jitter_ps | 6.022 | 5.823 | 6.826 |
| CPU seconds | 159 | 188 | 207 |

The development parameters carry the first loop's divider delays (53 ps spread), whose term is correlated with the folded term and dominates the jitter of these runs, so their jitter_ps is not the model bench's. The correlated term was therefore computed again with the budget's own functions, with every divider delay equal (the retimed divider's spread is 0.2 ps at tt), and added to each run's other shares.

| curve | gate capacitors alone | folded drains and 1/4 replica, 8 um up nfets | kept circuit |
|---|---|---|---|
| trim code 0, folded term and jitter | 4.75, 5.41 ps | 4.54, 5.12 ps | 4.81, 5.37 ps |
| the chosen code, folded term and jitter | 7.35, 7.79 ps (code 6) | 7.38, 7.75 ps (code 7) | 5.40, 5.91 ps (code 3) |

### Compliance

The DC up and down currents were swept over 0.25 to 1.45 V at 1.8 V (scaled with vdd) at gain codes 0 and 63 and trim codes -16, 0 and 15, with the nominal headers of each corner. The largest departure from the current at the middle tap was 0.46 % at tt, 0.65 % at ss and 0.31 % at ff, each on the up side at gain code 63 and trim code 15, at the top of the range.

The pump bench's figures of the kept circuit at tt, ss and ff are in the results above.

### What remains

The kept circuit brings the pump term from 1.25 to 0.69 ps and, with equal divider delays, the jitter at the chosen trim code from 7.79 to 5.91 ps at tt (folded term 7.35 to 5.40 ps), while at trim code 0, which the model bench reports, the jitter stays near 5.4 ps and the folded term moves from 4.75 to 4.81 ps. The model bench should take the curve at the trim code that the pump bench chooses, since the loop locks there. Even a dump node held exactly at out would leave 3.8 ps at trim code 0 with the committed PFD, so the folded term is set by the PFD's pulse widths first. On the pump side, what remains is the pump's own step of 6.7 fC against the width difference, and the dump node's lag during a pulse. A dump driver with a low output resistance at the pulse's frequencies would weaken the trim, which acts mostly through the follower's output resistance at DC, so it needs a trim that acts on the charge of the reset pulse instead.

## Open items

The pump delivers about 87 % of its DC current as charge per cycle at every corner, and its slopes over 1 ns on the two sides agree within 2 % at the chosen code. The model must take the gain from the charge per cycle and should carry the two slopes, since their difference folds the modulator's noise.

Within about 20 ps of aligned edges the charge rises about twice as fast as over 1 ns (256 uA against 132 uA at tt). The reset starts from nearly coincident flop outputs there and both pulses move with the lag. The trim search interpolates across that region rather than fitting a line.

A cycle's charge depends on the cycles before it. The curve's zero, read after a run of negative lags, sits 9 ps from the zero of a steady offset at tt, 11 ps at ss and 5 ps at ff. The dump follower lags the output after a large pulse, and the cascode drains then share that difference at the next switching.

The dump node follows out through a follower with about 2.5 kohm of output resistance (3.7 mV of dump offset a trim code at gain code 34). The trim moves the static phase error mostly through that resistance, 1.6 to 2.8 ps a code in the tt run above, and the untrimmed spread under mismatch comes mostly from the same path. A stiffer follower needs a trim with a larger step.

## Failure notes

**Force gates shorted the output.** The first DC run drew 24 mA through out with force released. The force and steering transmission gates were instantiated with their signal nodes in the supply positions. The instance lines were corrected to the port order vdd vss a b on onb.

**lvt pfet at 0.15 um.** The lvt pfet at L = 0.15 um stopped ngspice with "could not find a valid modelname". The kit's bins start at 0.35 um, so every lvt pfet uses at least 0.35 um.

**Up and down 4 % apart.** The two nmos branches of the replica carried different currents, because their lvt cascodes at L = 0.15 um sat with drains 0.7 V apart and drain-induced barrier lowering moved the source nodes by 40 mV. The two replica cascodes were lengthened to 1 um, which brought the mismatch to 0.5 %.

**Dump node on a ladder tap.** With the dump node tied to the 0.85 V tap, a one-sided pulse pulled it by hundreds of millivolts, and the cascode drains then shared charge with out at every switch. The transient gave 96 fC a cycle instead of about 150 fC. The dump node is now driven by a unity follower from out with 2 pF of decoupling.

**Pump current from a zero-volt source.** Integrating the current of a zero-volt source in series with the filter gave charges that changed sign from cycle to cycle, and a current of tens of microamperes that persisted after both switches opened and vanished at the next breakpoint. Under trap integration the current into a purely capacitive node carries that error. The benches compute the current from the drop on a kit resistor and measure that resistor's value through a twin with 1 V across it.

**Start with uic.** Starting the transient with uic left the bias loops of the pump unsettled, and the first up pulses delivered almost no charge. The transient starts from the operating point, with the filter nodes set by .ic.

**Cascode bias from ib.** With the cascode bias diodes fed from ib, the run at ss with ib at 28 uA lost 1.5 % of the up current at the top of the window and 0.9 % of the down current at the bottom, because the regulated nodes moved with the diode currents. The diodes are now fed from the vdd/R unit current, which tracks the pump current over the corners.

**Up current at 1.45 V.** At gain 63 with trim +15 the up current dropped 1.0 % at 1.45 V. The steering gate's 16 um pfet dropped 94 mV at 306 uA, which left the cascode in deep triode. The up steering and dump gates now use a 32 um pfet.

**Steering at the cascode sources.** Moving the switches below the cascodes, with one cascode to out and a twin to the dump node, removed the charge loss (153.5 fC at 1 ns late, tt), but the aligned run delivered +20.8 fC a cycle. After a source switch opens, the output cascode keeps conducting while its source node discharges, and the pmos cascode's larger gate-source capacitance makes the up tail the larger one. That offset equals about 140 ps of phase error, beyond the trim range, so the switches stayed at the cascode drains.

**Mismatch of a bank taken as one unit.** The first mismatch samples of the pump bench at tt gave untrimmed errors from -151 to +239 ps, and one sample whose charge did not rise with the lag. The DC currents of one sample were 168 uA up and 111 uA down at gain code 26. The banks were instantiated with `m` alone, which the kit's model treats as one unit for mismatch. With `mult` beside `m` the same samples gave up and down currents within a few percent and dump offsets within 25 mV.

**Oscillator load out of its operating point.** The oscillator instance that loads vtune, with its tail held off, came out of the operating point with both tank nodes at -0.71 V and the varactor model's cosh overflowing on the way. The tank then rang into vtune during the first cycles, and in one sample the first cycle delivered -84 fC after some sequences of alters and 1.3 fC after others. The tank nodes are now set to vdd by .ic, which removes both the overflow and the dependence on the sequence.

**Stiffer dump follower tried.** The dump follower has about 2.5 kohm of output resistance, so up minus down current in idle moves the dump node by 2.5 mV per uA, and the cascode drains share that offset with out at every switch (about 0.17 pF). A follower with 140 uA tails and ten times wider input pairs brought the output resistance to 0.54 kohm. The trim then moved the static phase error by only 1.4 ps a code, too little for the untrimmed spread, because most of the trim's action at 1/112 of the current a code comes through the dump offset that the follower allows. The follower was put back.

**Mismatch across processes.** A second ngspice process with the same corner header and seed gave the same sample to six digits (13.4709 ps at trim 0 in both, in the netlist before the `mult` change). A deck with other instances, such as the DC deck, draws a different sample from the same seed, because the draws follow the order of the instances. The trim search therefore runs inside the one transient process of the sample.

**Switched follower tails.** Tails of 120 uA switched into both follower pairs while up or dn was high raised the charge share from 85.5 to 88.0 %, but the slope at the zero rose from 246 to 269 uA, the step from 16.9 to 18.6 fC and the folded term from 4.61 to 4.81 ps. Each switching of the tails kicks the dump node, and which drain meets the kick depends on which pulse leads, so the kick adds to the step. The tails were not kept.

**Unit resistor shortened by its length alone.** A unit resistor of a quarter of the length (47.4 um) gave a DC unit of 2.940 uA instead of 3.005 uA, because the kit's res_high_po is not proportional to its length (48.1 kohm at 47.4 um against 189.6 kohm at 189.6 um). It is now 46.35 um long.

**Gain switches at four times their current.** With the 1/4 replica the gain legs carry four times their former current, and the 0.42 um gain switches then dropped 0.47 V at gain code 63 and tt. At ss the DC up current at gain code 63 came out 188.2 uA instead of 220.2 uA. The switches of the three largest legs are now 4, 2 and 1 um wide and drop at most 15 mV. A 1/2 replica on the narrow switches had also read 0.46 ps of pump noise, with the gain switch xsw5 among the leading sources, and 0.56 ps with 2 um switches.
