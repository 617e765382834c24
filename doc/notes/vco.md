# VCO, coil and LO buffer design notes

## Coil coupling sign

The first coil model gave 1.0 nH differential instead of 3.0 nH and a Q of 3.4. The two half inductors were written from each end towards the centre tap, so with a positive K the differential current ran through them in opposite senses and the mutual term subtracted. The second half is now written from the centre tap towards its end, which makes the coupling add. An AC check of the coil alone gives 3.04 nH and Q = 10 at 1.64 GHz.

## Gate bias and tail headroom

With the class-C gate bias at 0.6 V the pair needed most of that voltage as gate-source drop, and the tail node sat at 0.02 to 0.18 V. The tail mirror was in triode, the supply current was 0.55 mA instead of 3 mA and the oscillator did not build up within 80 ns. The gate bias was raised to 0.9 V and the pair widened to 80 um, which leaves the tail mirror about 0.3 V at start-up and still keeps the pair out of triode at the tank peak.

## Start-up kick

A kick applied as an initial condition on the pair gates pulled the shared bias ladder down through the gate feed resistors, and the core then took over 80 ns to recover. The same kick also once drove the varactor model's cosh term out of range during Newton iterations and stopped the run. The benches now start from an operating point with the two tank nodes alone held 40 mV apart, which leaves the bias untouched.

## Varactor gate resistance

Single wide varactors (one gate finger of 36 to 84 um) did not raise the gain in proportion to their width, and at 84 um the gain changed sign. The kit model puts the gate resistance in series in proportion to W/L, so a wide finger reaches several hundred ohms and its capacitance is not seen at 1.6 GHz. Every varactor is now built from narrow fingers (w=4.2 l=0.5 with m), whose quality factor is high at the tank frequency.

## Tap reference

The varactor groups' taps ta to tf and the pair's gate bias vgate come from a reference inside the oscillator, not from a share of vdd. xmcopy copies the 20 µA of ib into a pMOS mirror, its gate on the tail mirror's filtered gate (Tail mirror filter). Its output xpfeed, 1.2 times the diode xpdiode, feeds two stacked low-threshold diodes of 4/1 (xdupper, xdlower) through a short res_xhigh_po (xrtop), which lifts the top of the reference about 20 mV above the stack. A string of res_xhigh_po of about 270 kΩ hangs from tf and carries 5.5 µA. It gives taps 0.22 V apart from 0.40 V (ta) to 1.47 V (tf), each with 2 pF to vss and tf with 10 pF, and vgate comes from te at 1.26 V. These values hold at every supply, while the tuning window and the pump's compliance still scale with vdd.

Both mirror devices are 160 and 192 µm wide at 1 µm, so xpfeed works in weak inversion and stays saturated with about 0.15 V of drain. At ss with low passives, 85 °C and 1.71 V, where the stack carries the most current and the supply is lowest, it keeps 0.14 V.

A copy of the bias current into a resistor string would follow the beta multiplier's current, which rises from 16 to 23 µA between -40 and 85 °C at tt and by about 1.6 times from high to low passives, less the resistor's own corner. From the bias current table (`layout/bias_current.txt`) and the resistor's temperature coefficient, such a tap would sit 23% below its 27 °C value at -40 °C and 18% above it at 85 °C, and 8% below to 10% above over the passive corners (a calculation, not a run). Two diodes near their zero-temperature point carry the same current with a drift of a few tens of millivolts, and their voltage follows the current only logarithmically. xrtop's drop follows the current and adds about 10 mV over the temperature range.

| process, passives | tf at -40, 27, 85 °C (V) | ta at 27 °C (V) | tf's rise with vdd, 1.71 to 1.89 V, at -40, 27, 85 °C (% per V) |
|---|---|---|---|
| tt, typical | 1.460, 1.474, 1.489 | 0.396 | 14.1, 15.1, 16.1 |
| ss, high | 1.478, 1.484, 1.493 | 0.398 | 13.2, 14.0, 14.8 |
| ff, low | 1.450, 1.476, 1.502 | 0.396 | 15.3, 16.8, 18.3 |
| tt, low | 1.496, 1.525, 1.554 | 0.410 | 15.0, 16.9, 19.0 |
| tt, high | 1.433, 1.437, 1.444 | 0.386 | 13.5, 14.3, 15.0 |

| corner | tf (V) | te, vgate (V) | ta (V) | tf's rise with vdd (V per V) | xpfeed's drain voltage (V) |
|---|---|---|---|---|---|
| tt | 1.474 | 1.258 | 0.396 | 0.22 | 0.33 |
| ss | 1.472 | 1.257 | 0.395 | 0.25 | 0.24 |
| ff | 1.469 | 1.254 | 0.395 | 0.21 | 0.42 |
| ss_cold | 1.460 | 1.246 | 0.392 | 0.22 | 0.25 |
| ff_hot | 1.476 | 1.260 | 0.396 | 0.32 | 0.23 |
| tt_high | 1.437 | 1.226 | 0.386 | 0.21 | 0.36 |
| tt_low | 1.525 | 1.302 | 0.410 | 0.26 | 0.28 |
| ss_low | 1.571 | 1.341 | 0.422 | 0.45 | 0.14 |
| ff_high | 1.405 | 1.200 | 0.377 | 0.18 | 0.49 |

The figures are operating points of the bias block with the reference's devices and an xmref load on ib_vco, the first table at 1.8 V and the second at each corner's own temperature, passives and supply, with the rise taken over 50 mV either side (development decks, schematic, the circuit of c166fd2, whose reference has the operating point of 29088b8's).

The supply term is designed in. With the six taps held by fixed sources at their old values, the vco bench's circuit at ecb1eaa still rose with the supply by +6.5 MHz/V at tt (band 33), +8.0 MHz/V at ss (band 50) and +5.5 MHz/V at ff (band 15), against -14.8, -15.4 and -13.6 MHz/V with the vdd ladder (development runs of the characterisation at 0.85 V scaled with the nominal supply, 50 mV steps). At tt, holding the bank's half-supply nodes at 0.9 V took 1.8 MHz/V of it away, and a bias block on a fixed supply 1.9 MHz/V. The rest comes through the junctions and input capacitances whose bias follows the coil's centre tap. xrsupply, 80 kΩ from vdd to tf, lifts the taps by 13 to 19% per volt, which offsets that rise (VCO bench, Figures at every corner and crossing). The rise is largest at ss with low passives, where xpfeed comes nearest its edge of saturation.

Each tap sees 30 to 60 kΩ of the string, and the stack's own few kilohms at tf. The noise budget's pushing deck puts 0.5 µA into the gate node and into each group node, which then moves a tap by 15 to 30 mV. Against a tap's 30 to 60 kΩ its 2 pF leaves 22 to 25 nV/√Hz of the string's thermal noise at 1 MHz, near the 18 nV/√Hz of a 20 kΩ group feed (a calculation). tf carries 10 pF, since every tap follows it (Reference noise).

Each tap also carries its group's coupling capacitors through the 20 kΩ feeds, about 4.4 pF a tap in all, and these set the string's settling. In a start-up transient of the bias block and the oscillator with the tank held at vdd and en raised at 10 ns (development deck, schematic, f039ef9), tf came within 1% of its final value 1.16 µs after en at tt and 1.60 µs at ss. At 3 µs ta to te were still 1.2 to 10.4 mV low at tt and 3.5 to 23.1 mV low at ss, most in the middle of the string. A common drop of the taps acts as a rise of vtune, so these errors move the frequency at the start of the band search by an estimated 0.3 MHz at tt and 0.6 MHz at ss, against band steps of 4.3 MHz and more.

### Reference noise

A common move of the taps acts as a move of vtune the other way, so the reference's low-frequency noise reaches the frequency with nearly the whole tuning gain. The model bench on c166fd2, with xmcopy's gate on ib, gave vco_noise_dbc = -116.7 dBc/Hz, with a slow flicker part of -118.0 dBc/Hz at 1 MHz, most of it from the mirror group (-120.2 dBc/Hz). Its largest generators were xmcopy (-121.9 dBc/Hz), xmref (-122.8 dBc/Hz) and the bias core's xmn1 (-127.1 dBc/Hz). xmref and the bias core reached the taps through the ib node, so xmcopy now takes its gate from tailgate behind the tail's 22 kHz filter. That filter's bypass ties tailgate to ib until the tail has settled, so the taps settle with the tail.

### Copy device's own noise

With xmcopy at 3/0.25, the size of xmref, the model bench at tt on 58be5b0 gave vco_noise_dbc = -115.6 dBc/Hz, against -122.9 dBc/Hz on the vdd ladder, and jitter_ps = 2.42 against 2.33 ps (estimates). Its largest flicker generator was xmcopy itself at -116.9 dBc/Hz, ahead of the tail (-128.4 dBc/Hz), since the tail filter keeps the noise of its gate off the taps but not that of its channel. A .noise run of the bias block and the oscillator with the tank held at vdd (development deck, schematic, tt) gave 105 nV/√Hz at tf at 1 MHz. With xmcopy at 5/1.5 it fell to 40 nV/√Hz, of which 33 nV/√Hz came from xmcopy, 15 and 14 nV/√Hz from the pMOS mirror and 8 and 7 nV/√Hz from the diodes. At a fixed current a strongly inverted device's flicker current falls with the square of its length, and its channel noise with its gm, so xmcopy is now 11/4, which carries 19.5 µA at tt from xmref's gate (19.4 and 20.3 µA at ss and ff) and leaves tf 8 mV lower at tt and within 3 mV at ss and ff. tf's noise at 1 MHz is 32, 34 and 29 nV/√Hz at tt, ss and ff, and xmcopy's part 21 nV/√Hz at tt. The model bench at tt on 1d22560 gives vco_noise_dbc = -121.5 dBc/Hz, with xmcopy at -136.3 dBc/Hz and the tail, at -128.4 dBc/Hz, again the largest flicker generator, and jitter_ps = 2.40 ps, with the oscillator's share 0.21 ps (estimates). The long copy changed the supply pushing as well (Figures at every corner and crossing).

### First stack near the supply

The first stack was sized for a top at 1.60 to 1.65 V, the old top group's bias. That left a feed of 16/1 0.06 to 0.11 V of drain at 1.71 V, in triode, so the top followed vdd by 18 to 45% per volt, most at 85 °C and with low passives (development operating points). The stack then sat at 1.45 V, which left that feed 0.26 V at 1.71 V. The feed is now ten and twelve times wider and in weak inversion.

### Gate bias on a high-impedance string

`make model-params` on 946f35f stopped in the noise budget's pushing deck, which runs the oscillator beside copies that each take a small static current. The copy with 0.5 µA into the pair's gate drifted 574 ps from the reference over the run, a frequency shift of -1.44 MHz, against -92 kHz for 30 µA into the tail (`build/signoff/soalo.sim.model`, tt). The current flowed through the gate feeds and xrgate into te, which sat about 250 kΩ into a string of 1 MΩ carrying 1.4 µA, so te, group e's bias and the gate bias all moved by about 0.1 V. The same string's 1.2 µs time constant also left the taps about 8% off when the band search started. The string now has a quarter of that resistance and four times the current, which puts te about 33 kΩ in, near the 30 kΩ of the old vdd ladder.

### Top tap against the varactor's limit

The gain's top step at ss needs the top group near 1.58 V, 0.49 V above the window's top at 1.71 V. A top tap there does not hold over the passives. The stack's voltage rises with its current, so the same reference sits 0.08 V higher at ss with low passives than at ss with high passives (1.522 against 1.444 V on 946f35f). There the tank swings furthest, and with vtune at the pump's floor in band 63 the top group's varactors reached 1.866 V with tf at 1.522 V (vco bench at ss_low on 946f35f). A top tap of 1.58 V at ss would have taken them to about 2.0 V. The reference now lifts the taps by only 20 to 50 mV (1.571 V at ss_low, against 1.472 V at ss), and group f carries 9 fingers instead of 7 to hold the top step, with group e at 3 fingers instead of 4 so that the steps below it do not rise (Gain flatness at the corners).

## Tank load estimates

The kit's cap_mim_m3_1 has no capacitance from its bottom plate to substrate. Its second terminal, c1, is the bottom plate (met3): the model puts met3's plate resistance on that side, and the kit's extraction rule for the device names the capm layer first and met3 second. vco.spice carries each bottom plate as an estimate from the technology LEF (12.4 aF/µm² and 41 aF/µm of edge for met3).

| capacitor | bottom plate on | estimate a side |
|---|---|---|
| varactor couplings xcap to xcfn | the tank (was the group node) | 10.7 fF each |
| gate couplings xcgp, xcgn | the drain (was the gate) | 5.6 fF |
| fixed capacitance, two halves turned opposite ways | one half on each tank node (was all on tankn) | 10.3 fF |
| bank units | the switch side, shorted while the unit is on | 1.2 to 15.2 fF a bit |
| decoupling and filter capacitors | vss | none |

A coupling capacitor's bottom plate on the group node would let substrate noise move the varactors directly and take about 2% of the gain, while on the tank it is fixed load on a node that the coil's centre tap holds at low frequency. The gate couplings keep their share of the swing with the plate on the drain. The tank's own wiring is 300 µm a side of 4 µm met5 along the bank, the groups and the pair to the coil, 30 fF a side (6.3 aF/µm² and 39 aF/µm from the LEF).

The characterisation loads the tank as the chip does. Besides cell 1 and the LO buffer, its deck holds the whole div_retime block, whose tank clock input couples through 0.1 pF onto four 10 µm latch switches a side, with cell 1's outputs on its c2 input and its data at vss. The parents' wire estimates on the tank, cw_tankp and cw_tankn in soalo.spice (6 fF) and Cw_tankp and Cw_tankn in divider.spice (8 fF), are read from those files, and a missing or garbled line fails the run. With the bottom plates and the wiring the tank carries about 124 fF a side more than before, and div_retime's input on top. The vco bench, the divider drive (benches/drive.py), the pump bench's gain points and the model's characterisation all take this deck.

## Gain flatness at the corners

The six varactor groups sit at 0.40, 0.61, 0.83, 1.04, 1.26 and 1.47 V at tt, whatever the supply (Tap reference). The 1.26 V tap serves both group e and the pair's gate bias. Every group is built from 4.2 um fingers, with 4 fingers in groups b to d, 3 in group e, 6 in group a and 9 in group f. The end groups are larger because no group lies beyond them to fill the tails at the window's ends. Group f's peak lies inside the window at tt and ff, so group e is the smaller one beside it. Since the window scales with vdd and the taps do not, the window sits 0.03 V lower against the groups at 1.71 V and 0.03 V higher at 1.89 V, the same way as the varactor threshold moves at the slow and fast corners that run at those supplies.

The local gain is taken over 0.1 V steps of the window from seven points at 0.55 to 1.15 V (scaled with vdd) in band 32 and compared with the chord gain over the whole window. Each point runs 40 ns from the operating point, so that the coupling nodes have settled, and counts over the next 8 ns (development sweep with the characterisation functions of the VCO bench, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| largest local gain against the chord, six equal groups at 0.3 to 1.8 V (a74fcf2) | 1.1% | 3.0% | 2.6% |
| the same, groups on the vdd ladder (6975d80) | 2.8% | 1.9% | 1.8% |
| chord gain in band 32 (MHz/V), a74fcf2 and 6975d80 | 34.24, 33.79 | 28.61, 28.30 | 40.47, 40.08 |

A group's local gain peaks 0.35 V below its bias at tt, 0.49 V at ss and 0.26 V at ff (scaled to 1.8 V, band 32, all six groups on one tap and vtune swept from 0 to 1.8 V). The top of the window at ss therefore rests on the top group. The varactor's voltage limit with vtune at the pump's floor bounds that group's bias, and the bottom group's bias is bounded by the same limit at the upper compliance end (Stress at the compliance ends, Top tap against the varactor's limit).

Four varactor groups biased at 0.75, 1.05, 1.35 and 1.65 V first gave a gain flat within 5.5% at tt, but 22% at ff and 11% at ss (band 32, development sweep of the schematic). The kit moves the varactor threshold by 0.112 V between the ss and ff corners, and the ladder taps move with vdd, so the group transitions slide against the fixed window. Six equal groups at 0.3, 0.6, 0.9, 1.2, 1.5 and 1.8 V then reached past both ends of the window. The first sweep of that design put its local gain within 1.7% (tt), 2.3% (ff) and 3.9% (ss) of the chord, and the measurement above gives the figures for a74fcf2.

When the top group alone moved from 1.8 V to the old ladder's 1.65 V tap, two groups stood 0.15 V apart, and the local gain rose towards the top of the window to 9.5% (tt), 7.9% (ss) and 10.7% (ff) above its chord. With 2 or 3 fingers instead of 5 in that group the gain stayed within 3.4 to 5.3% at tt and ff, but the top of the window fell 12.2% and 6.6% below the chord at ss. Moving group e to 1.35 V as well, or groups d and e to 1.05 and 1.35 V, gave 13.1% and 18.0% at ss. Even steps of 0.27 V from 0.3 to 1.65 V with larger end groups came within 2.7% at every corner with ideal taps, but the gate's 1.35 V tap would then have needed a 2 kohm piece in the ladder. A top group at 1.6125 V, with the gate on group e's tap, needed a heavier top group and reached 3.8% at ff (development sweeps, schematic with ideal taps).

## LO buffer tail headroom

With an nfet_01v8 pair and a 1.0 V input common mode, the pair needed 0.93 V of gate-source drop and left the tail mirror 0.07 V. The buffer drew 1.5 mA instead of 2.2 mA. The pair is now nfet_01v8_lvt at 16 um with a 1.15 V common mode, which leaves the tail 0.33 V.

## Device stress

The kit documents the voltages within which its models are valid (SkyWater SKY130 PDK documentation, Device Details, sections "1.8V NMOS FET" and "1.8V low-VT NMOS FET"). For both devices V_DS and V_GS run from 0 to 1.95 V and V_BS from +0.3 to -1.95 V. The varactor section ("Varactors") allows |V0 - V1| up to 2.0 V, and the MiM capacitor section allows 5.0 V. The bank switches and the pair are symmetric devices whose drain and source exchange roles over a cycle, so their gate-drain voltage is held to the V_GS figure as well.

In the first design each bank unit's switch nodes were fed from the band bit itself. An off unit therefore sat at vdd and followed about 90% of the tank swing above it, while its gate sat at vss. At ff in band 63 with vtune at 1.21 V the tank nodes reached 2.41 V, the off switches saw 2.36 V from drain to gate and from drain to substrate, and the pair's drain-source peak was 1.91 V (oscillator characterisation at ff, schematic). The off switches were over the limit in both bands run at ff with a bit off (13 and 63), and at tt as well (2.11 V in band 32 in a characterisation run and 2.23 V in band 63 in the first run of the VCO bench).

Each bit now feeds its switch nodes from a divider of two 100 kohm resistors on the band bit. An off unit's nodes swing about vdd/2 and stay below 1.44 V at ff, and an on unit's nodes sit at vss as before. The divider draws 9 uA for each bit that is high. The lower junction bias adds a little off-state capacitance, which moved band 63 down by 5.8 MHz at ff and band 13, which holds 1.64 GHz there, by 0.7 MHz.

The pair's gate bias moved from 0.9 V (tap t6) to 1.05 V (tap t7). The tail follows the gate bias, so the pair's drain-source peak at ff fell from 1.91 V to 1.79 V, and at ss the tail mirror's headroom rose from 0.18 V to 0.31 V at the bottom of the cycle. At ff the gate rises at most 0.19 V above the drain at the tank's trough, less than the threshold, so the pair stays out of triode. The swing rose by 5 to 7% and the chord gain moved by less than 1%.

## Stress at the compliance ends

Out of lock the pump can hold vtune at either end of its compliance, 0.25 and 1.45 V at 1.8 V, scaled with vdd. The vco bench therefore runs bands 0 and 63 at those ends as well as at the window's (VCO bench). On the vdd ladder, the largest device voltages below came from `signoff sim signoff/soalo.toml vco --corner NAME --samples 0` on 6975d80 (schematic), each with the vtune where it occurs. Every one is in band 63 except the switch's gate-drain voltage, which stays at the window's end (band 48 at tt, 62 at ss, 30 at ff).

| figure (V) | tt | ss | ff | ff, 85 C, 1.71 V | limit |
|---|---|---|---|---|---|
| varactor | 1.79 at 0.25 | 1.66 at 0.24 | 1.93 at 1.52 | 1.96 at 1.38 | 2.0 |
| pair gate-drain | 1.44 at 1.45 | 1.24 at 1.38 | 1.62 at 1.52 | 1.79 at 1.38 | 1.95 |
| pair drain-source | 1.55 at 1.45 | 1.50 at 1.38 | 1.59 at 1.52 | 1.69 at 1.38 | 1.95 |
| switch gate-drain | 1.82 at 1.15 | 1.73 at 1.09 | 1.91 at 1.21 | 1.74 at 1.09 | 1.95 |
| switch drain-body | 1.39 at 1.45 | 1.26 at 1.38 | 1.53 at 1.52 | 1.55 at 1.38 | 1.95 |

A varactor sees its group's bias plus the swing coupled onto its node, less vtune. The top group (f) is worst with vtune at the floor, and the bottom group (a) with vtune at the top of the compliance, as a negative voltage. At ff on 6975d80 group f reached 1.92 V at the floor and group a 1.93 V at the top. At ff, 85 C and 1.71 V, where no row judges the varactor, group a reaches 1.96 V and group f 1.87 V. Within the window the largest varactor voltage is 1.49 V at tt and 1.61 V at ff. The other figures moved by at most 0.01 V against the same bench on a74fcf2, before the change.

| figure | tt | ss | ff | ff, 85 C, 1.71 V |
|---|---|---|---|---|
| band_low_ghz, a74fcf2 and 6975d80 | 1.4923, 1.4946 | 1.4140, 1.4157 | 1.5782, 1.5810 | 1.5758, 1.5786 |
| band_high_ghz | 1.8096, 1.8130 | 1.7225, 1.7249 | 1.9051, 1.9095 | 1.9000, 1.9038 |
| overlap_pct, at band | 322.5, 315.3 (31) | 246.3, 239.3 (60) | 354.3, 347.3 (15) | 352.5, 348.2 (15) |
| bands reaching 1.58 to 1.70 GHz | 19 to 48, 18 to 47 | 37 to 62, 37 to 62 | 0 to 30, 0 to 29 | 0 to 30, 0 to 29 |
| chord gain on those bands (MHz/V), 6975d80 | 30.3 to 38.4 | 29.5 to 36.5 | 31.7 to 39.1 | 35.4 to 43.1 |
| differential tank peak (V), 6975d80 | 0.62 to 1.08 | 0.45 to 0.88 | 0.78 to 1.27 | 0.97 to 1.51 |
| CPU seconds, a74fcf2 and 6975d80 | 372, 378 | 355, 340 | 362, 352 | 366, 370 |

The bank moved up by 1.7 to 4.4 MHz at its ends and, at tt, by 2.0 to 3.7 MHz on every band run (2.7 MHz at the centre tap in band 32), so the band table in the model's parameters was generated again (`make model-params` on 6975d80, 2.1 to 3.3 MHz higher). The model bench at tt (`signoff sim signoff/soalo.toml model --corner tt --samples 0`, estimates from the schematic) gives the oscillator's phase noise as -123.5 dBc/Hz at 1 MHz on both a74fcf2 and 6975d80. At N = 16.4 the loop then locked in band 33 at 0.88 V instead of band 34 at 0.82 V, and the jitter estimate moved from 2.32 to 2.35 ps, nearly all of it in the folded modulator noise (1.70 to 1.73 ps).

### Varactor over its limit at ff

Group f was first biased from vdd through its feed resistors. Its coupling node then sat at vdd and followed the tank, so with vtune at the floor in band 63, where the tank swings furthest, its varactors reached 1.95 V at tt, 1.80 V at ss, 2.10 V at ff and 2.03 V at ff, 85 C and 1.71 V (vco bench on a74fcf2, schematic), and vco_varactor failed at ff. The clean-clone run at 397c2a4 gave the same 2.10 V at ff. Group f then took its bias from the vdd ladder's 1.65 V tap, and the other groups were placed again to keep the gain flat (Gain flatness at the corners). At ff the voltage at the floor fell from 2.10 to 1.92 V, 0.16 V of it from the tap and the rest from the smaller swing that the larger group lets through its coupling capacitor.

### Varactor model out of range

At 41d705e, which had the ladder taps of 6975d80 with 4.2 to 4.6 um fingers, the run at ff, 85 C and 1.71 V stopped at band 63 with vtune at 1.0925 V. Newton iterations drove the charge expression of a group e varactor to cosh(-732), and the time step then fell to 1e-23 s. Run alone, the point stopped again, and it ran through with vtune 0.1 mV either side, so the stop is numerical and depends on the exact operating point. It did not recur at 6975d80. It came back with the tap reference at 946f35f: at ss_low (85 C, 1.71 V) the operating point of a bank-end point stopped with a group f varactor at cosh(1136), and at ss the operating point of the pushing run at 1.66 V stopped at cosh(-779), although dynamic gmin stepping then found the point in both. The characterisation now sets `noopiter`, so that every operating point is found by gmin stepping from the start. The same deck of the ss_low run then ran through all eight points without an error (56 CPU seconds), and the bench ran through at ss_low and ss.

It came back again on the circuit of f039ef9, whose tap reference takes its gate from the tail filter. In `make crossings` at ec522d2 the vco bench stopped at tt_low, ff_hot and tt_high, and the divider's drive at tt_low and ff_hot, each on a line such as `Error: 1013.09 out of range for cosh` in group f's varactor, printed inside a dynamic gmin stepping that then completed. The eight points of the tt_low run had all been written. Options only moved the error between decks: in operating points of the same decks (development runs, 0.05 ns transients), plain Newton steps first, source stepping alone and a 1 TΩ shunt on every node each cleared some crossings and broke others, and a nodeset of every tap and group node left the iterate unchanged. ngspice treats a failed evaluation within a gmin or source step as a step that did not converge: it rejects the iterate, takes a smaller step, and the point that the stepping completes with holds nothing of it. Every bench and characterisation now reads ngspice's log through one function (`benches/ngspice_log.py`, with `tests/test_ngspice_log.py`) that leaves out an expression out of range inside a stepping that completes, and fails on it anywhere else, on any other error and on a stepping that fails or never ends.

## Tail mirror filter

The tail gate sits behind a low-pass of 1.2 MΩ (res_xhigh_po, xrfilter) and a 5 pF MIM capacitor (xcfilter). With the gate capacitance of the 180 tail devices its corner is 21.6 kHz, and 0.0215 of the mirror's gate voltage noise reaches the tail gate at 1 MHz (AC check at tt on the schematic, build/vco2). Without it the flicker of the mirror's reference device xmref and of the bias core reached the 3.2 mA tail through the 180:1 mirror unfiltered, and the tail current pushes the frequency by about 3.5 kHz/µA.

The filter's 7 µs time constant would hold the tail back at power-up, so a 2 µm nfet (xmbypass) shorts the resistor until the tail has settled. A timer inside the oscillator opens it about 1.2 µs after the bias current arrives, 1.1 to 2.1 µs after en over the corners, and closes it 17 ns after en falls. xmsense, a third of xmref, pulls the node ready low against a 1 MΩ pull-up once the bias flows. The pull-up then charges a 2 pF capacitor through a second 1 MΩ resistor, and an inverter on that node opens the bypass. Without bias, ready rises and xmreset empties the capacitor at once. The bias block's en reaches the timer through ib_vco: xoffvco in the bias block pulls ib_vco to vss while en is low, so every enable restarts the timer. The oscillator keeps its ports, and the sequencer's bias wait (1 µs) and precharge (2 µs) stay as they are. A half-size dummy device (xmdummy) on the tail gate, driven by the inverse of the bypass, takes back the charge that xmbypass leaves there when it opens. The timer draws 1.8 µA from the supply while the bias runs, and nothing without it.

### Start-up

Two transients of the bias block and the oscillator at each corner start from the operating point with en low and raise en through 1 kΩ (build/vco2, schematic, on the circuits of 2d361f2, which added the filter). In the first the tank nodes are held at vdd, so the tail mirror is seen without the oscillation, and en later falls for 0.3 µs and for 2 µs. The second runs the oscillator with its coil, LO buffer and first CML cell on band 34 at 0.8 V (scaled with vdd), kicked 50 ns after en, at 50 steps a cycle. The tail current is the tail device's own, averaged over 10 ns in the second run, and the frequency comes from the tank's crossings over 0.1 µs windows.

| figure | tt | ss | ff |
|---|---|---|---|
| tail within 10% after en, held tank (µs) | 0.28 | 0.37 | 0.23 |
| tail within 1% after en, held tank (µs) | 0.36 | 0.50 | 0.28 |
| the same after 0.3 µs and 2 µs with en low (µs) | 0.35, 0.35 | 0.49, 0.50 | 0.28, 0.28 |
| tail within 1% after en, oscillating (µs) | 0.35 | 0.49 | 0.28 |
| settled tail current, held tank and oscillating (mA) | 3.252, 3.357 | 3.046, 3.123 | 3.271, 3.421 |
| bypass opens after en (µs) | 1.54 | 2.08 | 1.12 |
| tail before the opening and 0.5 µs after it, oscillating (µA) | +1.5 | +0.9 | +3.2 |
| frequency before the opening and 0.5 µs after it (kHz) | +1 | +2 | +4 |
| largest frequency excursion in the 0.3 µs after the opening (kHz) | -9, +7 | -7, +7 | -15, +11 |
| CPU seconds, held tank and oscillating | 13, 457 | 13, 538 | 13, 440 |

The tail is within 1% of its final current inside the 1 µs bias wait at every corner, and the bypass opens after it has settled and, at ss, 0.9 µs before the band search counts at 3 µs. As the bypass turns off the tail first dips by 1.5 to 3.4 µA and then settles 0.03 to 0.09% above its level before. The net charge that the switch and its dummy leave on the tail gate is about 0.2 fC (a step of +22 to +33 µV on its 6.1 pF in the held-tank runs). The frequency moves by a few kHz, against band steps of 3.4 MHz and more. In the oscillating runs the frequency was still drifting down by 1 to 8 kHz every 0.1 µs before the opening, while the tail stood still, and the net steps above include that drift.

### First filter without a bypass

The first filter, 150 kΩ and 20 pF between the gates of xmref and xmtail, gave the tail a 3.2 µs time constant at power-up. In a start-up transient at tt the tail carried 99% of its current only 21.1 µs after en, which would have grown the precharge wait to about 18 µs and the cold start past the 120 µs row.

### Slow bypassed start

With 600 kΩ, 10 pF and a minimum switch the tail came within 1% only 1.12 µs after en at tt (held-tank transient). The bias's 20 µA took 0.4 µs to charge 10 pF to the mirror's 0.77 V, and the switch's 10 kΩ with the 10.8 pF then left a 0.15 µs time constant. A 2 µm switch and 5 pF with 1.2 MΩ, for nearly the same corner, bring it to 0.36 µs.

### Short disable

The timer first sensed ib_vco alone. With en low for 0.3 µs, ib_vco fell only to 0.66 V through xmref, xmsense kept conducting, and the delay capacitor was half emptied. After the new enable the bypass opened 0.58 µs later with the tail 21% low, and the tail then crept back with the filter's 7 µs time constant, still 5.6% low 5.7 µs after en. xoffvco now empties ib_vco while en is low, and the same disable leaves no trace.

### Charge injection

Without the dummy device the tail fell by 12 µA (0.37%) at tt and 8 µA at ss when the bypass opened, a step of -184 µV on the tail gate. The half-size dummy turns it into +1.4 µA.

## Characterisation

`benches/vco_char.py` runs the oscillator at held band codes and tuning voltages, with the bias block, the coil, the LO buffer into 100 fF a side, the first CML divider cell, whose outputs carry 30 fF for the second cell's clock input, div_retime and the parents' wire estimates on the tank (Tank load estimates). Every cell runs from the supply that the call names. vtune comes from a source through a res_high_po of about 3.5 kohm. All points of one call run in one ngspice process, each as its own transient after `alter` of the band and vtune sources, since the model load costs about a second a process. Each point starts from an operating point, found by gmin stepping from the start, with the tank 40 mV out of balance, skips 12 ns and counts the rising zero crossings of the differential tank over the next 8 ns at a 10 ps step. The two halves of the count must agree within 0.5 MHz, a seventh of the smallest band step near the channels (3.4 MHz at ff). A point that has not settled runs again with 24 ns and then 48 ns skipped, and one that never settles fails the call.

The frequency settles more slowly than the swing, over some 20 ns (40 ns runs at tt, ss and ff). Stepping vtune within one run would save the start-up, but a step also moves each varactor group's coupling node, which returns through its 20 kohm feed with a time constant of about 24 ns, so every point runs from its own operating point. Against the 40 ns runs the 12 ns skip leaves the frequency between 0.12 MHz low and 0.35 MHz high on the bands tried (0, 63 and one channel band at each corner), with nearly the same error at both ends of a band's window. At ss band 0 at the top of the window moved by 0.97 MHz between the halves and ran again with the 24 ns skip. A point costs about 7 CPU seconds.

| function | returns |
|---|---|
| `frequencies(work, header, netlist, vdd, points)` | the frequency in Hz of each (band, vtune) point, in order |
| `frequencies(..., details=True)` | a dict a point with `hz`, `swing_v` (largest differential tank magnitude), `tank_top_v` and the device voltages below |
| `taps(vdd)` | the force taps, 0.55, 0.85 and 1.15 V scaled by vdd/1.8 |
| `tap_frequencies(work, header, netlist, vdd, band)` | the frequencies in Hz of one band at the three taps, lowest first |

## VCO bench

The `vco` bench runs bands 0 and 63 at both ends of the window (0.55 and 1.15 V at 1.8 V, scaled with vdd), predicts from them the bands that reach 1.58 to 1.70 GHz with 1/f^2 linear in the band code, and runs those. It widens the set until every band from one below the range to one above it has run. Overlap is taken between bands b and b' adjacent in frequency as (f_hi(b) - f_lo(b')) / (f_lo(b') - f_lo(b)), with f_lo and f_hi the frequencies at the low and high ends of the window, over the bands that reach the range.

Bands 0 and 63 also run at the ends of the pump's compliance (0.25 and 1.45 V at 1.8 V, scaled with vdd), where vtune can rest while the loop is out of lock. The device voltages, the largest swing and the highest tank node are the largest over every point run, each with the band and vtune where it occurs. The bank ends, the overlap, the steps, the gains and the least swing come from the window's ends alone.

The supply pushing is taken in the band whose window centre, the mean of its frequencies at the window's ends, lies nearest 1.64 GHz. That band runs at the middle tap (0.85 V at 1.8 V, scaled with the corner's supply) at the corner's supply and 50 mV above and below it, with vtune held and every cell of the deck on the moved supply. The figure is the least-squares slope of the three frequencies against the supply.

| figure | meaning |
|---|---|
| band_low_ghz | lowest frequency at the low end of the window |
| band_high_ghz | highest frequency at the high end of the window |
| overlap_pct, overlap_band | least overlap of adjacent bands, and the lower band of that pair |
| first_band, last_band | lowest and highest band that reaches 1.58 to 1.70 GHz |
| step_min_mhz, step_max_mhz | band steps at the low end of the window over those bands, in code order |
| gain_min_mhz_per_v, gain_max_mhz_per_v | chord gain over the window on those bands |
| swing_min_v, swing_max_v | differential tank peak, the least in the window and the largest at any point |
| tank_top_v | highest tank node voltage |
| pair_gd_v, pair_ds_v, pair_gs_v | largest gate-drain, drain-source and gate-source voltage of the cross-coupled pair |
| switch_gd_v, switch_ds_v, switch_db_v | largest gate-to-terminal, terminal-to-terminal and terminal-to-substrate voltage of a bank switch |
| varactor_v | largest voltage across a varactor |
| NAME_band, NAME_vtune | band and vtune of the point that sets figure NAME_v |
| pushing_mhz_per_v, pushing_band, pushing_ghz | frequency's change per volt of supply at the middle tap, the band where it is taken and its frequency there |
| cpu_s | CPU seconds of the bench's ngspice runs |

## Figures at every corner and crossing

The `vco` bench ran by `signoff sim signoff/soalo.toml vco --corner NAME --samples 0 --at temp=T --at vdd=V` at tt, ss and ff on 1d22560, and by `make crossings` at each crossing on the same commit, with the corner's own temperature and supply, on the schematic with the extracted CML cell. ff_hot is the fast process with low passives at 85 C and 1.71 V, the crossing of the rows vco_pair_gate_drain_hot, vco_pair_drain_source_hot, vco_varactor_hot, bank_low_hot and bank_high_hot, which a sign-off run judges at ff under those conditions.

| corner | bank ends (GHz) | least overlap (%) | chord gain (MHz/V) | varactor (V), vtune | pair gate-drain, drain-source (V) | switch gate-drain, junction (V) | pushing (MHz/V), band | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4650, 1.7935 | 271.5 | 31.2 to 38.8 | 1.633, 1.45 | 1.50, 1.62 | 1.82, 1.38 | +2.10, 38 | 723 |
| ss | 1.3858, 1.7035 | 210.5 | 29.1 to 34.8 | 1.534, 0.2375 | 1.25, 1.52 | 1.73, 1.25 | +2.89, 54 | 541 |
| ff | 1.5520, 1.8928 | 307.6 | 32.9 to 41.7 | 1.805, 1.5225 | 1.73, 1.70 | 1.91, 1.50 | +1.63, 19 | 892 |
| ss_cold | 1.3868, 1.7048 | 212.1 | 28.6 to 35.1 | 1.507, 0.2375 | 0.96, 1.41 | 1.72, 1.13 | +4.09, 54 | 575 |
| ff_hot | 1.5482, 1.8832 | 277.5 | 34.7 to 42.9 | 1.873, 1.3775 | 1.88, 1.75 | 1.74, 1.56 | +1.39, 20 | 730 |
| tt_high | 1.3836, 1.7063 | 265.0 | 32.2 to 39.2 | 1.469, 1.45 | 1.26, 1.53 | 1.82, 1.25 | +2.53, 54 | 543 |
| tt_low | 1.5555, 1.8881 | 250.0 | 30.0 to 37.0 | 1.892, 1.45 | 1.88, 1.78 | 1.83, 1.58 | +0.84, 19 | 780 |
| ss_low | 1.5579, 1.8827 | 194.1 | 26.9 to 32.5 | 1.866, 1.3775 | 1.85, 1.82 | 1.74, 1.57 | +0.99, 19 | 795 |
| ff_high | 1.3807, 1.7084 | 317.2 | 34.8 to 43.0 | 1.467, 1.5225 | 1.22, 1.53 | 1.90, 1.24 | +2.64, 54 | 570 |

Every row of the bench is met at all nine runs. The varactor stays at or below 1.892 V (tt_low), 108 mV under the row, the bank's low end at or below 1.558 GHz where the passives are low and its high end at or above 1.7035 GHz where they are high (ss, 23 MHz over 1.68 GHz). The pair's gate-drain peak, 1.88 V at ff_hot and tt_low, is 70 mV under the kit's 1.95 V. The pushing lies between +0.84 MHz/V (tt_low) and +4.09 MHz/V (ss_cold), every figure positive. The least gain, 26.9 MHz/V at ss_low, and the pushing at ss_cold are the figures nearest their limits. The CPU seconds are the bench's own figure, with five to eight other simulations on the machine.

With xmcopy at 3/0.25 (b198888, the same runs) the pushing lay between -3.27 MHz/V (ss_low) and +2.29 MHz/V (ss_cold), with +0.71, +1.33 and +0.29 MHz/V at tt, ss and ff, and the other figures within 0.04 V, 2 MHz of the bank's ends and 11 points of overlap of these. The short copy's current rose with its drain voltage, which follows vdd through the pMOS diode, and lifted the taps with the supply. In operating points of the bias block and the oscillator at tt with the tank held (development deck, schematic), xmcopy's current rose by 4.1% and tf by 22 mV from 1.75 to 1.85 V with 3/0.25, and by 1.5% and 17 mV with 11/4. A rise of the taps acts as a fall of vtune, so the 0.055 V/V less lift, with the tuning gain of about 35 MHz/V, accounts for the pushing's rise of 1.3 to 1.9 MHz/V (Copy device's own noise). xrsupply, 80 kΩ, was sized against the short copy. About 0.07 V/V more rise of tf would bring the spread back about zero, which a smaller xrsupply gives; it has not been run.

On the circuit of 946f35f, the first tap reference, the same bench gave the varactor at most 1.927 V (tt_low), the pushing -4.54 to +2.93 MHz/V, and the gain's top step 9.1% and 16.2% under the chord at tt and ss (Gain flatness). The circuits of c166fd2 to f039ef9 lowered the string's resistance, lifted the taps by 20 to 50 mV, moved the fingers of groups e and f, took xmcopy's gate behind the tail filter and decoupled tf.

The figures before, on the circuit of ecb1eaa, are those of the same bench at tt on ecb1eaa (378 CPU seconds) and, at ss and ff, those of 6975d80 (Stress at the compliance ends), whose oscillator cells are the same. The design review gives, for the crossings at ecb1eaa, a varactor voltage of 2.006 V at tt_low, 1.999 V at ss_low and 1.956 V at ff_hot, and bank low ends of 1.613 GHz at tt_low and 1.5918 GHz at ss_low. ss_cold, tt_high and ff_high were not run on ecb1eaa. The pushing before comes from development runs of the characterisation on ecb1eaa's circuit at 0.85 V scaled with the corner's supply (Tap reference): -14.8 MHz/V at tt in band 33, -15.4 at ss in band 50 and -13.6 at ff in band 15. The design review gives -35.3 MHz/V at tt in band 33 from frequencies that moved 1.8 MHz for each 50 mV, where these runs moved 0.7 MHz. The cause of the difference was not found.

| figure, before and after | tt | ss | ff |
|---|---|---|---|
| band_low_ghz | 1.4946, 1.4650 | 1.4157, 1.3858 | 1.5810, 1.5520 |
| band_high_ghz | 1.8130, 1.7935 | 1.7249, 1.7035 | 1.9095, 1.8928 |
| overlap_pct | 315.3, 271.5 | 239.3, 210.5 | 347.3, 307.6 |
| chord gain (MHz/V) | 30.3 to 38.4, 31.2 to 38.8 | 29.5 to 36.5, 29.1 to 34.8 | 31.7 to 39.1, 32.9 to 41.7 |
| varactor (V) | 1.79, 1.63 | 1.66, 1.53 | 1.93, 1.81 |
| pair gate-drain, drain-source (V) | 1.44, 1.55; 1.50, 1.62 | 1.24, 1.50; 1.25, 1.52 | 1.62, 1.59; 1.73, 1.70 |
| pushing (MHz/V) | -14.8, +2.10 | -15.4, +2.89 | -13.6, +1.63 |
| CPU seconds | 378, 723 | 340, 541 | 352, 892 |

The CPU time grew by a half to a whole. div_retime's three flops on the tank add their devices to every point, more bands reach the range where the bank is wider, the three pushing points add about 30 seconds, and every operating point now goes through gmin stepping.

### Gain flatness

The local gain over 0.1 V steps of the window (scaled with vdd) from seven points, each run 40 ns from its operating point and counted over the next 8 ns, in the band nearest 1.64 GHz, against the chord gain over the window (development runs of the characterisation on the circuit of c166fd2, schematic):

| corner, band | chord (MHz/V) | local gain over the six steps (MHz/V) | largest departures |
|---|---|---|---|
| tt, 38 | 34.50 | 33.20, 33.06, 33.75, 35.71, 36.80, 34.50 | +6.7%, -4.2% |
| ss, 54 | 31.80 | 30.46, 30.90, 32.16, 33.91, 33.39, 29.96 | +6.6%, -5.8% |
| ff, 20 | 37.40 | 36.63, 35.99, 35.99, 37.40, 39.59, 38.78 | +5.9%, -3.8% |

The gain is flat within 8% of the chord at tt, ss and ff. It is highest in the fourth and fifth steps, where groups e and f overlap, and lowest at the bottom of the window. The same sweeps with group e at 4 fingers and group f at 9 gave +7.8% and -6.8% at tt, +7.7% and -6.2% at ss and +7.8% and -5.6% at ff, and with group f at 11 up to +12.4% at ff, with the chord 8 to 14% higher.

#### Top step on the first reference

On 946f35f, with the top group at 1.45 V and 7 fingers, the local gain's top step fell 9.1% below the chord at tt (band 38) and 16.2% at ss (band 54), against +3.9% at ff (band 20), from the same sweeps. The top group's local gain peaks 0.35 V below its bias at tt and 0.49 V at ss, below the window's top, and no group lay beyond it.

When the filter was added the bank moved up by 0.3 to 2.8 MHz and the swing at ff rose by 4%. The bench starts the oscillator from an operating point, where the timer holds the bypass open. As the oscillation builds, the tail node's mean voltage moves, and the gate-drain capacitance of the 180 tail devices carries that step onto the filtered gate, where it stays for the filter's 7 µs. A 250 ns run from the operating point at tt gave 3.46 mA of tail current, against 3.35 mA for the unfiltered oscillator (development runs, build/vco2). After a start from en low the filtered tail settles at 3.357 mA, since the bypass ties the gate to xmref while the oscillation builds. The figures above therefore describe a tail about 3% above the chip's, and the chip's bank lies nearer the figures before the filter. With the timer's delay node started at zero (`.ic v(xvco.delayed)=0`) the bypass stays closed through a short run, and the same run from the operating point came to 3.355 mA after 200 ns, but it was still 2% high at 20 ns, where the bench counts.

The largest switch gate-drain voltage comes from an on switch, whose gate sits at vdd over nodes at vss, so it follows the supply (1.90 V at ff_high, where vdd is 1.89 V).

With bit 3's MIM units drawn at half their area (`tests/faults/vco_bank_bit3_half.patch`), the bank leaves a gap of five units wherever the band code crosses a multiple of 16, and the bench printed overlap_pct = -19.4 at band 31 at tt on b15cb5d, against the row's 25%. The patch now draws the 44.2 fF units' bit 3 at bit 2's width. It has not been run on the present bank.

## Pair voltages at the low-passive crossings

The crossing runs at b15cb5d (`make crossings`, 2026-12-22, schematic with the extracted CML cell) found the pair above the kit's 1.95 V at the three crossings with low res and cap. Its gate-drain peak was 2.05, 2.04 and 2.16 V at ff_hot, tt_low and ss_low, and its drain-source peak 2.02 V at ss_low, each in band 63. The tank swung 1.43 to 1.60 V there, against 0.53 to 0.68 V at the high-passive crossings.

### Cause

The swing follows the tail current, which the 180:1 mirror copies from the bias block's beta multiplier on res_high_po. A development deck of the bench's circuit (bias block, oscillator, coil, LO buffer and extracted CML cell) ran band 63 at vtune 1.15 V for 40 ns from the operating point at tt, with each passive set on its own (2026-12-22, circuit of b15cb5d). The tail current is the mean current into the coil's centre tap over the last 10 ns.

| res, cap | high, high (tt_high) | low, high | high, low | low, low (tt_low) |
|---|---|---|---|---|
| ib_vco (µA) | 16.5 | 26.1 | 16.5 | 26.1 |
| tail current (mA) | 2.86 | 4.67 | 2.92 | 4.82 |
| band 63 (GHz) | 1.720 | 1.722 | 1.905 | 1.909 |
| differential tank peak (V) | 0.68 | 1.16 | 0.82 | 1.43 |
| pair gate-drain (V) | 1.37 | 1.82 | 1.49 | 2.04 |

The resistor corner takes res_high_po from 370 to 277 Ω/sq, and the reference current rises 1.58 times, nearly as R^-1.6. The tail follows by 1.63 times and the swing by 1.71 times. The cap corner alone moves band 63 up by 11%, where the coil's parallel resistance is higher, and adds a factor of 1.21 to the swing.

Each pair gate sits at the gate bias and follows the opposite drain through its 0.5 pF coupling at about 0.8 of that drain's swing. Its gate-drain peak is the tank top over the gate's trough, about vdd - vgate + 1.8·A for a single-ended amplitude A, so it grows nearly twice as fast as the swing. The drain-source peak is the tank top over the tail's trough.

### Fix

The gate bias moved from tap t7 (1.05 V at 1.8 V) to tap t9 (1.35 V). The gate's trough and the tail, which follows the gate, both rise by 0.3 V (scaled with vdd), so both peaks fall while the swing, which the tail current sets, stays where it was. With tap t8 (1.20 V) the same deck still gave 2.03 V of gate-drain at ss_low. The tail devices gain 0.2 to 0.3 V of drain voltage, so the tail current rises by 3 to 9%, and the swing at the high-passive and slow corners by 7 to 10%.

A tail current that follows the resistor less was not chosen. The bias block also feeds the pump and the CML cells, and a reference made from a resistor and a device voltage still goes as 1/R, which would leave a factor of about 1.34 from the resistor corner (a calculation, not a run), with the cap corner's share on top.

The pair now enters triode near its own drain's trough. In band 63 the gate rises above the drain by at most 0.49 V at tt, 0.62 V at ff and 1.00 V at ss_low, against 0.13, 0.23 and 0.74 V before (development deck). The noise budget at tt still improves by 0.6 dB, because the swing rose. The gate's highest point is 1.94 V above vss at ss_low (1.66 V before), and the gate-source peak there is 1.24 V.

A start from en low at ss_cold (development deck, band 34 at 0.76 V, en raised through 1 kΩ at 10 ns, a 40 fC differential kick at 60 ns, 600 ns) shows the same start-up as before. The tail current arrives 0.3 to 0.4 µs after en in both, the differential swing first exceeds 0.1 V at 528 ns (551 ns before), and at 590 ns the swing is 0.39 V with 2.12 mA of tail (0.35 V and 1.94 mA before).

### Figures

The vco bench ran at every corner by `signoff sim crossings/soalo.toml vco --corner NAME --samples 0` on 2026-12-22, at b15cb5d with the gate bias on t9, schematic with the extracted CML cell. The figures before come from the crossing runs at b15cb5d and, for tt, ss and ff, from the previous version of the Schematic results table. Every row of the bench is met at all nine corners.

| corner | pair gate-drain (V), before, after | pair drain-source (V), before, after | largest swing (V), before, after | least swing (V) | chord gain (MHz/V) | CPU seconds |
|---|---|---|---|---|---|---|
| tt | 1.62, 1.38 | 1.77, 1.53 | 0.96, 1.02 | 0.61 | 31.0 to 39.2 | 315 |
| ss | 1.43, 1.20 | 1.71, 1.49 | 0.78, 0.84 | 0.45 | 29.8 to 37.1 | 277 |
| ff | 1.80, 1.56 | 1.82, 1.57 | 1.12, 1.21 | 0.78 | 32.2 to 39.9 | 304 |
| ss_cold | 1.20, 0.97 | 1.64, 1.41 | 0.53, 0.58 | 0.33 | 30.0 to 37.7 | 266 |
| ff_hot | 2.05, 1.74 | 1.87, 1.66 | 1.48, 1.46 | 0.96 | 35.7 to 43.8 | 322 |
| tt_high | 1.37, 1.13 | 1.67, 1.43 | 0.68, 0.73 | 0.41 | 31.4 to 39.5 | 243 |
| tt_low | 2.04, 1.78 | 1.93, 1.71 | 1.43, 1.47 | 0.94 | 31.7 to 38.4 | 336 |
| ss_low | 2.16, 1.86 | 2.02, 1.81 | 1.60, 1.58 | 1.04 | 30.1 to 35.5 | 274 |
| ff_high | 1.29, 1.02 | 1.62, 1.36 | 0.54, 0.60 | 0.35 | 32.4 to 40.6 | 232 |

The bank ends moved by at most 2.2 MHz (the top of ff_hot) and the least overlap by at most 2.7 points of a step. The same bands reach the range, except at tt (19 to 48, was 18 to 47) and ff (0 to 30, was 0 to 29). The switch gate-drain and junction voltages and the varactor voltage moved by at most 0.04 V, and the switches' drain-source voltage, which has no row, by at most 0.08 V.

The model bench at tt (`signoff sim signoff/soalo.toml model --corner tt --samples 0`, 456 CPU seconds) gives these figures against a run of the same bench at b15cb5d before the change, both estimates from the schematic with the extracted CML cell.

| figure | before | after |
|---|---|---|
| oscillator core power at band 34 (mW) | 6.24 | 6.69 |
| vco_noise_dbc (dBc/Hz at 1 MHz) | -122.9 | -123.5 |
| figure of merit (dBc/Hz) | 179.3 | 179.6 |
| tail pushing (kHz/µA) | -3.40 | -2.96 |
| band, vtune and gain at N = 16.4 | 34, 0.840 V, 34.9 MHz/V | 34, 0.823 V, 34.8 MHz/V |
| jitter_ps (row jitter, at most 2.0) | 2.266 | 2.262 |

The core power is 3.72 mA from 1.8 V, 0.25 mA more than before. The band table moved up by 0.40 to 0.76 MHz over the 64 bands. The pump bench at tt (145 CPU seconds) gives a reference spur of -100.9 dBc, as in the sign-off run at e2cfded.
