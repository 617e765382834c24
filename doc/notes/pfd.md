# PFD notes

## Design

The PFD (`spice/pfd.spice`) holds two kit flops (`sky130_fd_sc_hd__dfrtn_1`) behind kit input inverters, so the reference and the divider output each see one CMOS inverter. Each flop output drives a transistor-level output pair, and both pairs share one reset net.

The first stage of each output pair is a NAND of the flop output and the reset. The reset therefore ends both pulses one gate after the same edge, and the flop's reset-to-output delay (about 150 ps at tt and 220 ps at ss) does not enter the pulse widths. Behind the NAND a true path and a complement path of four stages each taper up to the pump's switch gates, about 2.5 times a stage, with final inverters of 6 and 12 um for about 130 fF of up switch gates. An always-on pass gate in the true path stands in for the complement path's first inverter, and a weak cross-coupled pair pulls the two crossings together.

The reset starts from ungated copies of the flop outputs, two minimum inverters down, through one `a21oi_2`. Those two stages set the shortest pulse. A copy two stages later holds the reset through an `a21o_1` until after the first flop output has fallen, and holds it while en is low. The reset net stays low for about 530 ps at tt, so an input edge that arrives within that time after both flops have set is lost. Over the phase errors of the loop in lock, plus or minus 1.5 ns in a 10 ns period, that never happens.

| port | direction | function |
|---|---|---|
| en | in | low holds both flops reset and both outputs low |
| ref, div | in | reference and divider output, rising edges compared |
| up, upb | out | up pulse and its complement, to the pump's up switches |
| dn, dnb | out | down pulse and its complement, to the pump's down switches |

The deck that includes the PFD must also include the kit's `sky130_fd_sc_hd.spice`.

## Pulse widths

The pump's charge per cycle against phase error folds the modulator's timing errors into the band (see the noise notes). A PFD whose width difference equals the lag gives two straight lines through one point, and any step across the zero comes from the PFD. The widths below come from transients of the PFD, the pump with 1 pF on each cascode gate, and the filter, driven as in `benches/pump_char.py` at tt, gain code 26, trim code 0, each lag held for two cycles and read in the second (schematic). The excess is the longer pulse minus the lag minus the shorter pulse, at vdd/2.

| node | excess at -1 ns | at -0.2 ns | at 0 | at +0.2 ns | at +1 ns |
|---|---|---|---|---|---|
| flop outputs | -9.1 ps | -11.6 ps | 0.2 ps | 11.3 ps | 8.9 ps |
| isolating inverters | -40.8 ps | -42.9 ps | 0.2 ps | 51.1 ps | 48.9 ps |
| up, dn | -71.9 ps | -65.4 ps | -9.5 ps | 57.0 ps | 50.6 ps |
| upb, dnb | -52.9 ps | -55.5 ps | 0.1 ps | 70.7 ps | 73.9 ps |

Those figures are for the circuit before the change. The lagging pulse lost its width at the isolating inverter. That inverter (0.65 and 1 um) drove about 12 um of gate through the pass gate and the complement inverter, with edges of 150 ps rising and 100 ps falling (20 to 80 %). In a pulse of about 210 ps its output reached only 0.12 to 0.18 V before the flop output fell, so the return started early and the short pulse came out 40 ps short. The output inverters, at a fan-out of about 8 into the switch gates, took another 10 to 25 ps off it. Within 20 ps of aligned edges both pulses are short and both are cut, and the cut depends steeply on the width, so the excess at up and dn moved from -22.5 to +5.1 ps between lags of -20 and +20 ps. The difference of the widths then changed 1.7 times as fast as the lag. The flop outputs add about 9 ps on each side, because the reset reaches the lagging flop before its output has finished rising (1.77 V against 1.81 V).

After the change, the excess at up and dn is between -8.5 and 0.9 ps over lags from -1 to +1 ns at tt (about -3 ps on average, a fixed offset from the heavier up load), and between -7.1 and -1.0 ps at ss.

## Variants

Each row is one run of `pump_char.characterise` at tt (gain code 26, trim code 0) on the schematic netlist of the noise budget's development runs, with the PFD replaced and the pump with 1 pF on each cascode gate. The slopes and the step come from lines through the points beyond 0.2 ns on each side. The folded share is computed with the noise budget's own functions, the development parameters at tt and gain code 34. The last column is the same share with the early side of the curve scaled to the late side's slope, which removes the pump's unequal slopes and leaves the PFD's part. Every folded figure is an estimate.

| variant | late, early slope | step across the zero | slope at the zero | charge share | reset pulse | folded share | same, slopes equalised |
|---|---|---|---|---|---|---|---|
| before | 123.2, 114.5 uA | 16.6 fC | 240 uA | 82.4 % | 223 ps | 4.82 ps | 5.39 ps |
| tapered output pairs | 117.4, 108.6 uA | 3.0 fC | 147 uA | 75.5 % | 224 ps | 2.43 ps | 1.94 ps |
| the same and an `a21oi_1` reset | 117.4, 108.4 uA | 1.7 fC | 134 uA | 75.4 % | 241 ps | 2.06 ps | 1.99 ps |
| reset from two stages down the true path | 117.5, 108.0 uA | 0.0 fC | 121 uA | 74.9 % | 355 ps | 2.26 ps | 1.63 ps |
| the same and a `dlygate4sd1_1` in the reset | 117.8, 108.0 uA | 0.3 fC | 122 uA | 75.1 % | 477 ps | 2.39 ps | 1.62 ps |
| reset-gated output pairs (kept) | 118.1, 108.3 uA | 0.8 fC | 128 uA | 75.4 % | 229 ps | 2.41 ps | 1.67 ps |

The reset pulses of the same variants at ss were about 325 ps with the `a21oi_1` reset, 470 ps with the reset from two stages down, and 306 ps for the kept circuit (shorter pulse at aligned edges, from the same transients). With faster tap inverters (1 and 2 um) the kept circuit's pulse at ss fell to 269 ps, but the excess grew to -11.2 ps on the early side, because the NAND's output had not settled when the reset arrived. That variant was not kept.

A longer reset pulse does not straighten the curve any further. From 355 to 477 ps the step and both slopes stay within 0.3 fC and 0.3 uA, and the folded share with equalised slopes stays at 1.62 ps. It costs pump noise, since the pump's noise is gated by the time both currents are on: `python3 -m model.budget` gave a pump share of 1.466 ps at 477 ps against 1.268 ps at 229 ps.

The variant with the `a21oi_1` reset gives the lowest folded share with this pump, because its remaining step partly offsets the pump's unequal slopes. With slopes equalised it is worse than the kept circuit, so the kept circuit was chosen for a pump whose slopes agree.

## Attempt 2 on the jitter row

The change is the PFD above: reset-gated, tapered output pairs, and a reset that starts from ungated copies of the flop outputs and is held past them.

`python3 -m model.budget` with the development parameters at tt, gain code 34, the reset pulse set to the measured 229 ps, and the schematic netlist with the kept PFD and the pump with cascode gate capacitors gave share_folded_ps = 2.41 ps and jitter_ps = 4.36 ps, against 4.82 and 5.99 ps with the PFD before, in 268 CPU seconds. The pump share was 1.27 ps. Every figure of that run is an estimate from the schematic. The development parameters carry the first loop's divider spread, so their divider share (4.59 ps) is far above the sign-off figure, and the jitter of this run compares only with the run before the change.

The folded share stays eight times the plan's 0.3 ps. The PFD's own part is now small: its step is 0.8 fC, and the width excess stays within 9 ps over the whole range. The rest comes from the pump. It delivers 78 % of its DC up current per picosecond of lag on the late side and 72 % of its DC down current on the early side, so the slopes differ by 9 %. On the late side the slope also rises from 111 to 122 uA between 0.3 and 1.1 ns, and within 50 ps of the zero it is 123 to 134 uA, because the loss grows with the time that one side conducts alone. A straight curve needs a pump whose charge per picosecond does not depend on which side conducts alone or for how long.

The charge share measured by the bench fell from 82.4 % to 75.4 %. Part of that is the step, which the bench's fit over 1 ns counted as slope before. The slopes beyond 0.2 ns also fell by about 5 uA on each side with the new output pairs, which is not yet explained. The model takes the pump gain from the charge per cycle, so the model bench must run again before the bandwidth row can be read with this PFD.

## Pump bench

With the kept PFD in `spice/pfd.spice` and the pump of the tree without the cascode gate capacitors, `signoff sim signoff/soalo.toml pump --corner tt --samples 2` and `--corner ss --samples 0` gave the figures below (schematic). The nominal runs took 366 CPU seconds at tt and 259 at ss, and each tt sample about 120.

| figure | tt | ss |
|---|---|---|
| static phase error after trim, nominal | -2.14 ps (code 3) | -2.98 ps (code 2) |
| the same, two samples | -1.42 and 2.06 ps | not run |
| untrimmed static phase error, nominal | 20.0 ps | 12.9 ps |
| the same, two samples | 10.5 and 35.3 ps | not run |
| dead zone | 0 | 0 |
| departure from a line over plus or minus 1 ns | 2.8 % | 2.8 % |
| slope at the zero, and over 1 ns late and early | 132.7, 125.2, 115.7 uA | 114.9, 103.3, 95.1 uA |
| charge share | 78.5 % | 78.5 % |
| reset pulse at the zero of the curve | 232 ps | 307 ps |
| vtune ripple at 100 MHz | 17.3 uV | 9.2 uV |
| reference spur | -109.4 dBc | -115.2 dBc |

The static phase error row holds in the nominal runs and both tt samples. In every transient of the three tt runs, up and dn are each high for at most 4.6 % of the time, so no flop was set again after the reset. At tt the ripple at 100 MHz fell from 53.8 to 17.3 uV and the spur from -99.8 to -109.4 dBc against the bench's last run with the PFD before. The untrimmed error of the second sample is outside 25 ps, as several samples were before; that row is printed only. The reset pulse at ss is still 7 ps over the plan's 300 ps, about as before (308 ps). The departure from a line fell from 8.0 % to 2.8 % at both corners. The run at ff had not finished when this was written.

## Open items

The shortest pulse at ss is 307 to 315 ps in the pump bench runs, over the 150 to 300 ps of the plan (231 ps at tt and 181 ps at ff). It is set by the two minimum inverters before the reset, and faster ones cut the short pulse (see the failure notes). The crossings (ss at -40 °C, ff at 85 °C and 1.71 V) were not run with the pump bench.

## Failure notes

**Reset pulse too long.** With a nand2, an and2 for en and two buffers, the reset pulse was 430 ps at tt, and 300 ps without the buffers. One a21oi_2 gate now does both jobs. At ss the aligned pulse was still 342 ps at the flop outputs, because each flop output drove 9 um of final-inverter gate through the pass gate. A small inverter now isolates each flop output, which brought it to 294 ps. Positive-edge dfrtp_2 flops behind an extra inverter gave 310 ps and were not kept.

**PFD flop set again after the reset.** In one mismatch sample at tt the down flop's output fell 9 ps after the up flop's, the reset ended 61 ps later, and the down flop returned to one 385 ps after that, so down stayed on for most of each period. The reset ended as soon as one flop output fell. A delayed copy of the clear term now holds the reset about 200 ps longer, and that sample pulses normally.

**Short pulse cut at the isolating inverter.** The lagging pulse was 40 to 73 ps short of the lag plus the leading pulse, because the 0.65 um isolating inverter drove 12 um of gate and did not reach the rail in a 210 ps pulse. The output pairs now taper at about 2.5 a stage.

**Reset before the lagging flop settled.** With the reset taken straight from the flop outputs, the lagging flop's output fell a few ps before the leading one's, and the pulses differed by 5 to 10 ps more than the lag on each side. Taking the reset from later copies removed it, but made the pulse 355 ps at tt and 470 ps at ss. The outputs are now gated by the reset itself, so the flop's reset-to-output delay drops out.

**Reset tap too fast.** With 1 and 2 um tap inverters the shortest pulse was 269 ps at ss, but the NAND's output had not settled when the reset arrived, and the excess grew to 11 ps on the early side. The tap inverters are minimum size.
