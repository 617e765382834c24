# PFD, pump and loop filter notes

## Design

The PFD (`spice/pfd.spice`) is built from two kit flops (`sky130_fd_sc_hd__dfrtn_1`) behind kit input inverters, so the reference and the divider output each see one CMOS inverter. One `a21oi_2` gate clears both flops when both are set and holds them cleared while en is low. Each flop output drives a transistor-level output pair: a small inverter isolates the flop, then the true output passes an always-on transmission gate and the complement an inverter before equal final inverters, and a weak cross-coupled pair pulls the two crossings together. The deck that includes the PFD must also include the kit's `sky130_fd_sc_hd.spice`.

The pump (`spice/pump.spice`) takes its unit current from an amplifier that forces 17/36 of vdd across a res_high_po resistor. Long-channel mirrors add 24 + code units into a replica branch, and each output stack holds 112 units, 16 times the replica. The drain node of each bank of current sources is regulated to the replica's drain node by its own amplifier and cascode, which holds every current within 1 % from about 0.20 V to 1.49 V at 1.8 V. The bias diodes of those cascodes carry copies of the vdd/R unit current rather than ib. Transmission gates steer each current between out and a dump node, which a unity follower holds at the voltage of out, so the cascode drains see no step when steered. The up side carries trim units of 1, 2, 4 and 8 units on trim3 to trim0, and the down side one 16-unit unit on trim4, so up minus down is the signed trim code times 1/112 of the pump current at every gain code. A ladder of four res_high_po segments provides the force taps at 11/36, 17/36 and 23/36 of vdd. The PFD must be disabled (en low) while a tap is forced.

The filter (`spice/loop_filter.spice`) is C1 = 0.85 pF, R2 = 20.7 kohm, C2 = 50 pF, R3 = 4.0 kohm and C3 = 2.0 pF. Of C1, 0.07 pF is the pump's idle output capacitance and 0.78 pF is drawn. Of C3, 0.3 pF is assumed for the oscillator's varactors and wire and 1.7 pF is drawn. `benches/loop_filter_check.py` gives 0.949 MHz crossover and 58.3 degrees of phase margin for 150 uA, 35 MHz/V, N = 16.4 and half a reference period of sampling delay, 0.980 MHz and 60.0 degrees with low resistors and MIM, and 0.914 MHz and 55.4 degrees with high resistors and MIM at 85 °C. R2 was raised from 20 kohm, which gave 0.924 MHz.

## Results

All figures come from the schematic, run with `python3 benches/pump_bench.py --corner C`, which runs `benches/pump_dc.sp` and `benches/pump_tran.sp` at that corner in /tmp. The DC window scales with vdd (0.25 to 1.45 V at 1.8 V), and currents are read at 0.85 V scaled the same way. The transient uses gain code 26 (150 uA at tt), trim 0, and a divider edge 1 ns after, or aligned with, the reference edge.

| figure | tt | ss | ff |
|---|---|---|---|
| pump current at gain 0, 32, 63 (uA) | 72.2, 168.2, 261.6 | 59.8, 139.3, 216.7 | 89.0, 207.4, 322.3 |
| up minus down at trim 0, gain 0 and 63 | 0.51 %, 0.84 % | 0.64 %, 1.23 % | 0.41 %, 0.56 % |
| worst departure over the window, all codes | 0.47 % | 0.67 % | 0.32 % |
| span with every current within 1 % | 0.198 to 1.493 V | 0.203 to 1.396 V | 0.193 to 1.585 V |
| trim unit, share of the pump current | 0.84 to 0.89 % | 0.84 to 0.89 % | 0.85 to 0.89 % |
| trim range | -14.0 to +12.7 % | -13.8 to +12.6 % | -14.1 to +12.8 % |
| force taps (V) | 0.5505, 0.8499, 1.1494 | 0.5231, 0.8074, 1.0915 | 0.5777, 0.8926, 1.2074 |
| force source resistance | 4.1 to 5.1 kohm | 4.9 to 6.1 kohm | 3.4 to 4.1 kohm |
| dn pulse, divider 1 ns late and aligned | 195, 222 ps | 273, 302 ps | 153, 184 ps |
| charge per cycle, divider 1 ns late | 124.2 fC | 103.7 fC | 150.8 fC |
| charge per cycle, aligned | -1.5 fC | +1.2 fC | -4.0 fC |
| effective pump current at gain 26 | 125.7 uA | 102.6 uA | 154.8 uA |
| zero net charge at a divider delay of (untrimmed) | +11.7 ps | -11.3 ps | +25.7 ps |
| PFD and pump power at gain 26, with ib | 0.89 mW | 0.74 mW | 1.10 mW |

The pump current follows vdd/R by design, so it is 17 % low at ss and 23 % high at ff while Icp·R2 holds. At 1.71 V (ss, 85 °C) every current stays within 1 % from 0.203 to 1.396 V, which covers the scaled window of 0.237 to 1.377 V but not the unscaled 1.45 V.

With ib at 12 and 28 uA instead of 20 uA (DC deck only, edited copies), the worst departure is 0.43 % and 0.52 % at tt and 0.60 % and 0.76 % at ss, and the span with every current within 1 % ends at 1.396 V or higher at ss. Up minus down at gain 63 moves with ib, from 0.59 % to 1.14 % at tt and from 0.81 % to 1.82 % at ss, which the trim covers.

The transient was also run at two crossings (`--corner ss_cold` and `--corner ff_hot`). At ss, 1.71 V and -40 °C the dn pulse is 315 ps (1 ns late) and 337 ps (aligned), and zero net charge falls at +32.5 ps. At ff, 1.71 V and 85 °C it is 145 ps and 190 ps, and zero net charge falls at -21.7 ps. The DC deck was not run at the crossings.

## Open items

The reset pulse spans 145 to 337 ps over the corners and crossings, a ratio of 2.3, while the 150 to 300 ps range allows 2. Most of the pulse is the kit flop's own reset-to-output delay (205 ps at ss). It exceeds 300 ps at ss when aligned and at ss cold, and falls under 150 ps at ff hot with the divider 1 ns late. A transistor-level flop with a shorter reset path would be needed to meet the range everywhere.

The effective pump current, taken from the charge per cycle between the aligned and the 1 ns run, is 84 % of the DC current at tt (125.7 uA for 150 uA). It is 88 % over 0 to 0.5 ns and 79 % over 0.5 to 1 ns (run with `--late 0.5e-9`). While up or down is on, the cascode drain (about 0.2 pF) follows the ramp on C1, and its charge is dumped when the switch opens. The loss therefore grows with the pulse, which lowers the loop gain and adds a nonlinearity under MASH pulses. With 86 % of 150 uA, `loop_filter_check.py` gives 0.83 MHz and 59.6 degrees, and raising R2 by 16 % only reaches 0.93 MHz. The model bench must take the pump gain from the charge per cycle, not from the DC current, and the gain trim's target current should be raised by about 1/0.86, which the gain code can reach. Steering at the cascode sources removes this loss but was rejected, see below.

The follower that holds the dump node slews at about 20 mV/ns, so it lags fast spikes on C1.

## Failure notes

**Force gates shorted the output.** The first DC run drew 24 mA through out with force released. The force and steering transmission gates were instantiated with their signal nodes in the supply positions. The instance lines were corrected to the port order vdd vss a b on onb.

**lvt pfet at 0.15 um.** The lvt pfet at L = 0.15 um stopped ngspice with "could not find a valid modelname". The kit's bins start at 0.35 um, so every lvt pfet uses at least 0.35 um.

**Up and down 4 % apart.** The two nmos branches of the replica carried different currents, because their lvt cascodes at L = 0.15 um sat with drains 0.7 V apart and drain-induced barrier lowering moved the source nodes by 40 mV. The two replica cascodes were lengthened to 1 um, which brought the mismatch to 0.5 %.

**Dump node on a ladder tap.** With the dump node tied to the 0.85 V tap, a one-sided pulse pulled it by hundreds of millivolts, and the cascode drains then shared charge with out at every switch. The transient gave 96 fC a cycle instead of about 150 fC. The dump node is now driven by a unity follower from out with 2 pF of decoupling.

**Pump current from a zero-volt source.** Integrating the current of a zero-volt source in series with the filter gave charges that changed sign from cycle to cycle, and a current of tens of microamperes that persisted after both switches opened and vanished at the next breakpoint. Under trap integration the current into a purely capacitive node carries that error. The bench now computes the current from the drop on a kit resistor and measures that resistor's value through a twin with 1 V across it.

**Start with uic.** Starting the transient with uic left the bias loops of the pump unsettled, and the first up pulses delivered almost no charge. The transient now starts from the operating point, with the filter nodes set by .ic.

**Reset pulse too long.** With a nand2, an and2 for en and two buffers, the reset pulse was 430 ps at tt, and 300 ps without the buffers. One a21oi_2 gate now does both jobs. At ss the aligned pulse was still 342 ps at the flop outputs, because each flop output drove 9 um of final-inverter gate through the pass gate. A small inverter now isolates each flop output, which brought it to 294 ps. Positive-edge dfrtp_2 flops behind an extra inverter gave 310 ps and were not kept.

**Cascode bias from ib.** With the cascode bias diodes fed from ib, the run at ss with ib at 28 uA lost 1.5 % of the up current at the top of the window and 0.9 % of the down current at the bottom, because the regulated nodes moved with the diode currents. The diodes are now fed from the vdd/R unit current, which tracks the pump current over the corners, and the worst departure at ss with 28 uA is 0.76 %.

**Up current at 1.45 V.** At gain 63 with trim +15 the up current dropped 1.0 % at 1.45 V. The steering gate's 16 um pfet dropped 94 mV at 306 uA, which left the cascode in deep triode. The up steering and dump gates now use a 32 um pfet, and the worst departure fell to 0.47 %.

**Steering at the cascode sources.** Moving the switches below the cascodes, with one cascode to out and a twin to the dump node, removed the charge loss (153.5 fC at 1 ns late, tt), but the aligned run delivered +20.8 fC a cycle. After a source switch opens, the output cascode keeps conducting while its source node discharges, and the pmos cascode's larger gate-source capacitance makes the up tail the larger one. That offset equals about 140 ps of phase error, beyond the trim range, so the switches stayed at the cascode drains, where the aligned run gives -1.5 fC.
