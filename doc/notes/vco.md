# VCO, coil and LO buffer design notes

## Coil coupling sign

The first coil model gave 1.0 nH differential instead of 3.0 nH and a Q of 3.4. The two half inductors were written from each end towards the centre tap, so with a positive K the differential current ran through them in opposite senses and the mutual term subtracted. The second half is now written from the centre tap towards its end, which makes the coupling add. An AC check of the coil alone gives 3.04 nH and Q = 10 at 1.64 GHz.

## Gate bias and tail headroom

With the class-C gate bias at 0.6 V the pair needed most of that voltage as gate-source drop, and the tail node sat at 0.02 to 0.18 V. The tail mirror was in triode, the supply current was 0.55 mA instead of 3 mA and the oscillator did not build up within 80 ns. The gate bias was raised to 0.9 V and the pair widened to 80 um, which leaves the tail mirror about 0.3 V at start-up and still keeps the pair out of triode at the tank peak.

## Start-up kick

A kick applied as an initial condition on the pair gates pulled the shared bias ladder down through the gate feed resistors, and the core then took over 80 ns to recover. The same kick also once drove the varactor model's cosh term out of range during Newton iterations and stopped the run. The benches now start from an operating point with the two tank nodes alone held 40 mV apart, which leaves the bias untouched.

## Varactor gate resistance

Single wide varactors (one gate finger of 36 to 84 um) did not raise the gain in proportion to their width, and at 84 um the gain changed sign. The kit model puts the gate resistance in series in proportion to W/L, so a wide finger reaches several hundred ohms and its capacitance is not seen at 1.6 GHz. Every varactor is now built from 5 um fingers (w=5 l=0.5 with m), whose quality factor is high at the tank frequency.

## Gain flatness at the corners

Four varactor groups biased at 0.75, 1.05, 1.35 and 1.65 V gave a gain flat within 5.5% at tt, but 22% at ff and 11% at ss (band 32, development sweep of the schematic). The kit moves the varactor threshold by 0.112 V between the ss and ff corners, and the ladder taps move with vdd, so the group transitions slide against the fixed window. Six groups at 0.3, 0.6, 0.9, 1.2, 1.5 and 1.8 V now reach past both ends of the window, and the local gain stays within 1.7% (tt), 2.3% (ff) and 3.9% (ss) of its chord.

## LO buffer tail headroom

With an nfet_01v8 pair and a 1.0 V input common mode, the pair needed 0.93 V of gate-source drop and left the tail mirror 0.07 V. The buffer drew 1.5 mA instead of 2.2 mA. The pair is now nfet_01v8_lvt at 16 um with a 1.15 V common mode, which leaves the tail 0.33 V.

## Device stress

The kit documents the voltages within which its models are valid (SkyWater SKY130 PDK documentation, Device Details, sections "1.8V NMOS FET" and "1.8V low-VT NMOS FET"). For both devices V_DS and V_GS run from 0 to 1.95 V and V_BS from +0.3 to -1.95 V. The varactor section ("Varactors") allows |V0 - V1| up to 2.0 V, and the MiM capacitor section allows 5.0 V. The bank switches and the pair are symmetric devices whose drain and source exchange roles over a cycle, so their gate-drain voltage is held to the V_GS figure as well.

In the first design each bank unit's switch nodes were fed from the band bit itself. An off unit therefore sat at vdd and followed about 90% of the tank swing above it, while its gate sat at vss. At ff in band 63 with vtune at 1.21 V the tank nodes reached 2.41 V, the off switches saw 2.36 V from drain to gate and from drain to substrate, and the pair's drain-source peak was 1.91 V (oscillator characterisation at ff, schematic). The off switches were over the limit in both bands run at ff with a bit off (13 and 63), and at tt as well (2.11 V in band 32 in a characterisation run and 2.23 V in band 63 in the first run of the VCO bench).

Each bit now feeds its switch nodes from a divider of two 100 kohm resistors on the band bit. An off unit's nodes swing about vdd/2 and stay below 1.44 V at ff, and an on unit's nodes sit at vss as before. The divider draws 9 uA for each bit that is high. The lower junction bias adds a little off-state capacitance, which moved band 63 down by 5.8 MHz at ff and band 13, which holds 1.64 GHz there, by 0.7 MHz.

The pair's gate bias moved from 0.9 V (tap t6) to 1.05 V (tap t7). The tail follows the gate bias, so the pair's drain-source peak at ff fell from 1.91 V to 1.79 V, and at ss the tail mirror's headroom rose from 0.18 V to 0.31 V at the bottom of the cycle. At ff the gate rises at most 0.19 V above the drain at the tank's trough, less than the threshold, so the pair stays out of triode. The swing rose by 5 to 7% and the chord gain moved by less than 1%.

## Tail mirror noise

The noise budget puts the oscillator's phase noise at 1 MHz at -104.3 dBc/Hz (development run at tt, estimate), against -125.6 dBc/Hz for the tank ISF part alone. Flicker noise of the mirror's reference device xmref and of the bias core reaches the 3.2 mA tail through the 180:1 mirror unfiltered, and the tail current pushes the frequency by about 3.3 kHz/uA.

A low-pass between the gates of xmref and xmtail was tried and not kept: a 150 kohm res_high_po in series and a 20 pF MIM capacitor to vss, a corner near 52 kHz (AC check at tt, 0.053 of the ib noise reaches the tail gate at 1 MHz). The budget with ib_vco left free then gave -121.2 dBc/Hz (development run, estimate). The filter gives the tail a 3.2 us time constant at power-up, and in a start-up transient of the bias block and the oscillator at tt the tail carried 90% of its current after 13.9 us and 99% after 21.1 us. The precharge wait would then grow from 2 us to about 18 us and the cold start from 106 us to about 121 us, past the 120 us row. A corner of 160 kHz would settle in about 1 us but leaves about 0.76 ps in the jitter estimate. The oscillator therefore keeps its unfiltered mirror, and vco_phase_noise stays a printed stretch row. A filter that is bypassed by a switch during the bias wait would keep both, and needs a control port on the oscillator.

## Characterisation

`benches/vco_char.py` runs the oscillator at held band codes and tuning voltages, with the bias block, the coil, the LO buffer into 100 fF a side and the first CML divider cell, whose outputs carry 30 fF for the second cell's clock input. vtune comes from a source through a res_high_po of about 3.5 kohm. All points of one call run in one ngspice process, each as its own transient after `alter` of the band and vtune sources, since the model load costs about a second a process. Each point starts from an operating point with the tank 40 mV out of balance, skips 12 ns and counts the rising zero crossings of the differential tank over the next 8 ns at a 10 ps step. The two halves of the count must agree within 0.5 MHz, a seventh of the smallest band step near the channels (3.4 MHz at ff). A point that has not settled runs again with 24 ns and then 48 ns skipped, and one that never settles fails the call.

The frequency settles more slowly than the swing, over some 20 ns (40 ns runs at tt, ss and ff). Stepping vtune within one run would save the start-up, but a step also moves each varactor group's coupling node, which returns through its 20 kohm feed with a time constant of about 24 ns, so every point runs from its own operating point. Against the 40 ns runs the 12 ns skip leaves the frequency between 0.12 MHz low and 0.35 MHz high on the bands tried (0, 63 and one channel band at each corner), with nearly the same error at both ends of a band's window. At ss band 0 at the top of the window moved by 0.97 MHz between the halves and ran again with the 24 ns skip. A point costs about 7 CPU seconds.

| function | returns |
|---|---|
| `frequencies(work, header, netlist, vdd, points)` | the frequency in Hz of each (band, vtune) point, in order |
| `frequencies(..., details=True)` | a dict a point with `hz`, `swing_v` (largest differential tank magnitude), `tank_top_v` and the device voltages below |
| `taps(vdd)` | the force taps, 0.55, 0.85 and 1.15 V scaled by vdd/1.8 |
| `tap_frequencies(work, header, netlist, vdd, band)` | the frequencies in Hz of one band at the three taps, lowest first |

## VCO bench

The `vco` bench runs bands 0 and 63 at both ends of the window (0.55 and 1.15 V at 1.8 V, scaled with vdd), predicts from them the bands that reach 1.58 to 1.70 GHz with 1/f^2 linear in the band code, and runs those. It widens the set until every band from one below the range to one above it has run. Overlap is taken between bands b and b' adjacent in frequency as (f_hi(b) - f_lo(b')) / (f_lo(b') - f_lo(b)), with f_lo and f_hi the frequencies at the low and high ends of the window, over the bands that reach the range. The device voltages are the largest over every point run, each with the band where it occurs.

| figure | meaning |
|---|---|
| band_low_ghz | lowest frequency at the low end of the window |
| band_high_ghz | highest frequency at the high end of the window |
| overlap_pct, overlap_band | least overlap of adjacent bands, and the lower band of that pair |
| first_band, last_band | lowest and highest band that reaches 1.58 to 1.70 GHz |
| step_min_mhz, step_max_mhz | band steps at the low end of the window over those bands, in code order |
| gain_min_mhz_per_v, gain_max_mhz_per_v | chord gain over the window on those bands |
| swing_min_v, swing_max_v | differential tank peak |
| tank_top_v | highest tank node voltage |
| pair_gd_v, pair_ds_v, pair_gs_v | largest gate-drain, drain-source and gate-source voltage of the cross-coupled pair |
| switch_gd_v, switch_ds_v, switch_db_v | largest gate-to-terminal, terminal-to-terminal and terminal-to-substrate voltage of a bank switch |
| varactor_v | largest voltage across a varactor |
| cpu_s | CPU seconds of the bench's ngspice runs |

## Schematic results

All figures come from the schematic, with the `vco` bench run by `signoff sim signoff/soalo.toml vco` at each corner after the stress changes.

| figure | tt | ss | ff |
|---|---|---|---|
| band_low_ghz (row bank_low, at most 1.60) | 1.4914 | 1.4137 | 1.5760 |
| band_high_ghz (row bank_high, at least 1.68) | 1.8103 | 1.7237 | 1.9047 |
| overlap_pct (row band_overlap, at least 25), at band | 320.2, 31 | 248.0, 60 | 349.2, 15 |
| bands reaching 1.58 to 1.70 GHz | 19 to 48 | 37 to 62 | 0 to 30 |
| band step on those bands (MHz) | 4.07 to 5.46 | 4.51 to 6.02 | 3.39 to 5.02 |
| chord gain on those bands (MHz/V) | 31.2 to 39.4 | 30.1 to 37.5 | 32.6 to 40.1 |
| differential tank peak (V) | 0.56 to 0.96 | 0.40 to 0.80 | 0.69 to 1.08 |
| highest tank node (V), band 63 | 2.28 | 2.11 | 2.44 |
| pair gate-drain, drain-source, gate-source (V), band 63 | 1.63, 1.76, 0.94 | 1.45, 1.72, 0.95 | 1.76, 1.79, 0.91 |
| switch gate-drain (V), at band | 1.82, 48 | 1.73, 62 | 1.91, 30 |
| switch drain-source, junction (V), band 63 | 0.87, 1.34 | 0.73, 1.22 | 0.96, 1.44 |
| varactor (V), band 63 | 1.63 | 1.50 | 1.74 |
| bands run, CPU seconds | 34, 442 | 29, 410 | 33, 479 |

Every device voltage is within the kit's 1.95 V for the 1.8 V devices and 2.0 V for the varactors at every corner. The largest switch gate-drain voltage comes from an on switch, whose gate sits at vdd over nodes at vss, so it follows the supply (1.91 V at ff, where vdd is 1.89 V).

With bit 3's MIM units drawn at half their area (`tests/faults/vco_bank_bit3_half.patch`), the bank leaves a gap of five units wherever the band code crosses a multiple of 16, and the bench printed overlap_pct = -19.4 at band 31 at tt, against the row's 25%.
