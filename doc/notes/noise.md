# Noise budget notes

The noise budget (`model/budget.py`) gives the integrated jitter of the loop from 10 kHz to 50 MHz on the fractional channel N = 16.4, with the share of each source, and the free-running oscillator's phase noise at 1 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise. No figure is the jitter of a noiseless run. The model bench calls it at tt with the corner's fitted parameters and the gain code that the logic chose, and it writes `budget.txt` in its work folder with each figure marked as an estimate.

## Loop

The open loop is Icp·Kvco·Z(s)/(N·s) with half a reference period of sampling delay. Icp is (pump_least_units + gain code) · pump_unit_a, the pump's charge per cycle and not its DC current. Z(s) is the passive filter's transimpedance from the pump node to vtune, from the fitted C1, R2, C2, R3 and C3. Kvco is the local slope of the fitted tuning curve at the lock voltage of the band whose lock voltage lies nearest the middle tap. A timing error at the PFD reaches the output through G/(1+G), and oscillator or vtune noise through 1/(1+G). Each output density is integrated single-sided over the band and expressed as rms jitter in ps.

## Sources

| share | source | how it is estimated |
|---|---|---|
| mash | modulator quantisation | 2^17 words of `rtl/mash.sv` on N = 16.4 with its dither, run in Icarus and checked word for word against `model/mash.py`. The cumulative modulus error times the oscillator period is the timing error at the PFD, so the fractional spurs of the RTL's own pattern count |
| divider | delay that follows the modulus | div_delay_s_13 to _20 under the same sequence, less its mean |
| folded | pump nonlinearity | the same errors plus the divider spread through the pump's charge against phase error, offset to the static phase error where the charge nets zero; the residual from a straight-line fit, divided by its slope, is a timing error |
| vco | oscillator | tank ISF with the device noise near the carrier, and frequency pushing with the device noise near zero frequency, below |
| pump, bias | pump output current | .noise of the output current with up on, down on and both on, gated by the reset pulse and the mean phase error on each side; flicker is scaled by the duty squared and the white part by the duty |
| filter | R2 and R3 | 4kT/R through the filter to vtune, then through the oscillator gain and 1/(1+G) |
| pfd | reference buffer and PFD inputs | .noise of the reference buffer's first stage and of the PFD's two input gates at their trip points, integrated to 100 GHz and divided by the slope of their output edge in a transition of the reference path; white at the reference rate |

The modulator, divider and folded terms come from one sequence, so they are correlated. jitter_ps adds them as one sequence and adds the other shares in root sum of squares.

The folded term uses the pump bench's measured charge curve when the caller passes it. Without one it uses a stand-in: the kink that pump_mismatch makes between the up and the down current, with the reset pulse's constant charge. The curve must cover the whole phase error sequence. At N = 16.4 that spans about -1.2 to +1.1 ns before the static offset, which a curve measured over ±1.2 ns may not reach. Where the last two measured slopes at an end agree within 5%, the budget continues the curve in a straight line for up to 0.5 ns beyond that end, and `budget.txt` says how far the phase errors ran past the measured ends and for what share of the cycles. An end that bends is not extended, and a sequence that runs past it is refused. The pump bench's curve should span ±1.5 ns.

## Oscillator

The oscillator's phase noise is the sum of two parts. The fast part is the noise that sits near the carrier and its harmonics and reaches the phase through the tank's impulse sensitivity function (ISF). The slow part is each source's noise near zero frequency, which moves the bias, the amplitude and, through the varactors, the frequency. Both parts come from one operating point, the band and tuning voltage of the lock point, with the oscillator's coil, bias block, LO buffer (100 fF a side) and first CML cell, under trap integration at 50 steps a cycle.

### Frequency pushing

One transient holds a reference oscillator and three copies of it on one time grid. Each copy carries a static current, present from the operating point on, into one node.

| copy | node | current | source it stands for |
|---|---|---|---|
| tankp | tank | 100 µA | the tank side of the pair's drain-to-source noise |
| gate | gp | 0.5 µA | the gate-bias feed and ladder |
| tail | tail | 30 µA | the tail device, and the tail side of the pair's noise |
| group, one for each varactor group | the group's tankp-side node (vap to vfp) | 0.5 µA | the varactor bias network, below |

The tail and gate currents are about 1% of what their nodes carry, and the tank's is larger because the coil returns it to the supply. After 36 cycles the difference between a copy's rising crossings and the reference's is fitted with a straight line over 24 cycles, and its slope gives the frequency change. The two halves of the window must agree within 5% or 500 Hz, so a bias that is still recovering is refused rather than read as a frequency. The ratio of frequency change to current is the pushing gain K of that node. The pair's drain-to-source gain is the tail gain less the tank gain.

The device noise comes from .noise at sixteen bias points of the reference's last cycle. At each point the tank, gate and tail nodes are held at their transient voltages. The current into each holding source is the Norton current of every device at that node, and current-controlled sources sum them weighted by the node's K, so the output is the frequency noise in Hz/√Hz with the currents of one device into several nodes added with their signs. The white part is averaged over the cycle as a density. The flicker part of each device is averaged over the cycle as an amplitude, because its weights are constants and its sign does not change, and then squared and summed over the devices. The phase density is S_φ(f) = S_f(f)/f².

ib_vco is left free. The noise of the bias block, of xmref and of the mirror filter's resistor then reaches the held tail through the filter in the .noise run itself, and the tail's pushing gain weights it, so each of these sources is seen through its own transfer to the frequency. A static current into ib_vco would take the filter's 7 µs to reach the tail, far longer than the pushing window, so there is no mirror copy. The slow part is read at ten offsets a decade from 1 kHz to 100 MHz, and S_φ is interpolated between them in log-log over the loop's band. The tank ISF part is white in phase rate and falls as 1/f² from its 1 MHz value.

The pushing gain is a static sensitivity, so this part holds for offsets well below the bias recovery bandwidth of about 16 MHz that the 20 kΩ gate feeds and their 0.5 pF set. That covers 1 MHz and the loop band. Above it the slow part is overstated, and share_vco_ps carries it unchanged to 50 MHz. A differential current into gp and gn moves the frequency only at second order in a symmetric oscillator, so the gate resistors' own noise largely cancels and the common noise of the ladder and gate feed remains.

### Varactor bias network

Each varactor group's two nodes, vap and van to vfp and vfn, take their bias from a tap of the ladder (ta to tf) through a 20 kΩ feed each, and every tap is decoupled to vss. The noise of the feeds and of the ladder moves these nodes directly, and the varactors turn it into frequency. The budget reads the network from the oscillator's netlist. A group node is a varactor's terminal other than vtune, its side is the tank node that its coupling capacitor reaches, and the two sides of a group share one feed node. The network is every resistor reached from the group nodes through resistors, short of the supplies, vtune and the held nodes, less the gate feed, which keeps its own group.

A current into one group node moves its tap, and with it every tap of the ladder and the gate bias. The sensitivities therefore come from one solve. The pushing transient carries a copy for each group, and the group copies, the gate copy and the reference also save their gate and group nodes. The mean of each node over its own oscillator's 24-cycle window gives each copy's shift of every control, where a control is a group's two sides or gp and gn added. The seven frequency changes solved against the seven copies' control shifts give each control's sensitivity for one side, the two sides being equal by the oscillator's symmetry. A shift matrix with a condition number of 1000 or more is refused.

In the .noise runs of the slow part, voltage-controlled sources add every group node's voltage, weighted by its sensitivity, to the weighted holder currents. The network's noise then lands in the same output as the other slow sources, correlated as the circuit makes it, since the ladder reaches the groups directly and the gp and gn holders through the gate feed. With gp and gn held, the group voltages of the .noise run and the pushing of the holders' currents add up to the free circuit's response, so the sensitivities are those with the gate held. The tank is held as well, which at low offsets is what the coil does to it. The noise of vtune itself stays in the filter's share.

### Tank ISF

A second transient holds two identical oscillators on one time grid, of which only one is kicked. After 30 cycles it applies 20 kicks of 20 fC into tankp, six cycles apart, at phases spread evenly over the cycle in a scrambled order. The kicks are placed on the period of the pushing run's reference, which has the same step. The phase shift of a kick is the change of the difference between the two oscillators' crossing times, read at the last crossing at least one kick width (10 ps) before the kick and at the same place before the next kick. A kick that overlaps a crossing would otherwise move the crossing that the reading starts from. The start-up drift and the integration error are common to both oscillators, and twins that differ by more than 1 fs before the first kick are refused. A Fourier series to the fifth harmonic represents the ISF, and tankn is tankp half a cycle later.

At the same sixteen bias points the currents into the tankp and tankn holders are weighted by the ISF less its mean, and the output density at the carrier frequency, averaged over the cycle, is the phase-rate density of the time-averaged method of Hajimiri and Lee. The mean is left out because noise near zero frequency belongs to the slow part. The .noise runs keep the default solver, because KLU breaks .noise.

### Figure of merit

The check is FOM = -L(1 MHz) + 20 log(f0/1 MHz) - 10 log(P/1 mW), with P the supply power of the oscillator core, read as the coil's centre-tap current over the last ten cycles of the ISF run. An LC oscillator of this kind usually lands between 180 and 190 dBc/Hz.

## Results

The first development run used an earlier method, with ib_vco held, a mirror copy in the pushing run, and the slow part read at 1 MHz alone and carried to the band as 1/f² and 1/f³. It ran `python3 -m model.budget` at tt on a schematic netlist of the oscillator of that time (without the mirror filter), bias, buffer, CML and PFD cells, whose pump sub-cells come from an earlier netlist, with hand-made parameters (bands 1.490 to 1.815 GHz, 0.0215/V tuning, pump unit 2.58 µA with 24 least units and gain code 26, filter 0.85 pF, 20 kΩ, 50 pF, 4 kΩ, 2 pF, pump mismatch 1%, reset 200 ps) and the first loop's divider delays (75 to 128 ps by modulus). The loop is band 34 at 0.80 V, 35.2 MHz/V and 129 µA, with a 0.81 MHz crossover and 60° of phase margin. Every figure is an estimate.

| figure | estimate | line in the plan's budget |
|---|---|---|
| share_mash_ps | 1.13 ps | 1.35 ps |
| share_folded_ps, stand-in kink of 1% mismatch | 0.43 ps | 0.3 ps |
| share_divider_ps, 53 ps spread of the first loop | 4.51 ps | 0.2 ps |
| share_vco_ps | 1.63 ps | 0.4 ps |
| share_pump_ps | 1.24 ps | 0.5 ps with bias |
| share_bias_ps | 0.011 ps | |
| share_filter_ps | 0.094 ps | 0.1 ps |
| share_pfd_ps (0.40 ps rms an edge) | 0.075 ps | 0.2 ps |
| jitter_ps | 5.29 ps | 1.55 ps against the 2.0 ps row |
| vco_noise_dbc | -104.3 dBc/Hz | -114 dBc/Hz stretch row |

The oscillator figures of the same run follow. The oscillator runs at 1.6371 GHz at 50 steps a cycle, 0.13% below its frequency at 200 steps.

| oscillator figure | estimate |
|---|---|
| tank ISF, rms and mean | 0.161 and -0.001 rad/pC |
| pushing gain of tankp | +1.4 Hz/µA |
| pushing gain of gp | -617 kHz/µA |
| pushing gain of the tail | -3.28 kHz/µA |
| pushing gain of ib_vco | +476 kHz/µA |
| pushing gain of the pair's drain to source | -3.28 kHz/µA |
| L(1 MHz), tank ISF part | -125.6 dBc/Hz |
| L(1 MHz), slow white part | -111.3 dBc/Hz |
| L(1 MHz), slow flicker part | -105.3 dBc/Hz |
| L(1 MHz), slow part of the mirror group (bias block and xmref) | -104.3 dBc/Hz |
| L(1 MHz), slow part of the tail device | -128.3 dBc/Hz |
| L(1 MHz), slow part of the gate feed | -133.2 dBc/Hz |
| L(1 MHz), slow part of the pair | -142.4 dBc/Hz |
| L(1 MHz), slow part of all other devices | -134.4 dBc/Hz |
| core power, 1.8 V and the coil's 3.36 mA | 6.05 mW |
| figure of merit, whole oscillator | 160.7 dBc/Hz |
| figure of merit, tank ISF part alone | 182.1 dBc/Hz |

The tank gain is small because the coil returns a static current at tankp to the supply. The halves of the gate, tail and mirror windows agreed within 0.8%, those of the tank within 30 Hz, and the twins of the ISF run agreed exactly before the first kick. The run took 164 CPU seconds: 84 for the pushing transient, 49 for the ISF transient, 6 for the oscillator's .noise, 2 for the pump's, 20 for the input gates' sweeps and .noise, and 3 for the modulator in Icarus. The same run on a more heavily loaded machine took 223 CPU seconds with the same figures.

The jitter row is not met. The divider term waits for the retimed divider, whose spread of 2 ps would bring it near 0.2 ps. The oscillator term is four times its line in the plan, and the stretch row is missed by 10 dB. The tank ISF part alone lands at a figure of merit of 182 dBc/Hz, inside the usual range of an LC oscillator, so the tank, the pair and their loads are not the problem. The slow part of the mirror group dominates. The flicker of the mirror's reference device xmref (3 by 0.25 µm, -107.0 dBc/Hz alone) and of the bias core's xmn1 (-111.3 dBc/Hz) reaches the tail through the 180:1 mirror unfiltered, and the tail current pushes the frequency by 3.3 kHz/µA. Leaving the mirror group out of the same figures gives -122.9 dBc/Hz and a figure of merit of 179 dBc/Hz, and the oscillator term would come near 0.17 ps. That is a calculation from this run's figures, not a run. The oscillator term therefore waits for a tail mirror whose noise is filtered well below 1 MHz or whose reference device is much larger.

The divider term is linear in the delays. Computed with the same parameters and the Python reference sequence of the modulator (2^17 words), the first loop's delay pattern scaled to a 2 ps spread gives 0.17 ps, a delay that rises evenly with the modulus gives 0.001 ps, and the worst of 200 random patterns with a 2 ps spread gives 0.31 ps. The plan's 0.2 ps therefore holds for a pattern like the first loop's, and a retimed divider whose 2 ps spread alternates between neighbouring moduli could reach 0.3 ps.

### Filtered tail mirror

The oscillator now carries the mirror filter and its start-up bypass (VCO design notes, Tail mirror filter). Two development runs of `python3 -m model.budget` at tt, with the method above, used the parameters, header, charge curve and gain code 34 of the pump's development run, on a schematic netlist of all cells in which only the oscillator and the bias block differ. The loop is band 34 at 0.80 V, 35.2 MHz/V and 149.6 µA of pump charge, with a 0.93 MHz crossover and 58.8° of phase margin. Every figure is an estimate from the schematic.

| figure | unfiltered mirror | filtered mirror |
|---|---|---|
| vco_noise_dbc | -103.1 dBc/Hz | -122.8 dBc/Hz |
| share_vco_ps | 1.602 ps | 0.222 ps |
| L(1 MHz), tank ISF part | -125.6 dBc/Hz | -126.1 dBc/Hz |
| L(1 MHz), slow white and flicker parts | -110.2 and -104.1 dBc/Hz | -130.3 and -127.4 dBc/Hz |
| L(1 MHz), slow part of the mirror group | -103.2 dBc/Hz | -135.8 dBc/Hz |
| L(1 MHz), slow part of the tail device | -128.3 dBc/Hz | -127.7 dBc/Hz |
| L(1 MHz), slow part of the filter resistor and switch | | -165.9 dBc/Hz |
| pushing gain of the tail | -3.28 kHz/µA | -3.48 kHz/µA |
| oscillator frequency, core power | 1.6371 GHz, 6.05 mW | 1.6386 GHz, 6.24 mW |
| figure of merit, whole oscillator | 159.6 dBc/Hz | 179.1 dBc/Hz |
| CPU seconds | 234 | 283 |

The earlier method, with ib_vco held and the slow part carried from 1 MHz, gave -104.3 dBc/Hz and 1.472 ps on the unfiltered netlist with the same settings. The method alone therefore moves the unfiltered oscillator by 1.2 dB and 0.13 ps, and the filter takes its term from 1.60 to 0.22 ps. The stretch row of -114 dBc/Hz is met with 8.8 dB to spare. The tail device's own flicker now leads the slow part, and the whole oscillator's figure of merit of 179.1 dBc/Hz comes within 3.3 dB of the tank ISF part's.

Both runs start the oscillator from an operating point. With the filter, the tail then carries about 3% more current than after a start with the bypass (VCO design notes, Schematic results), which shows in the frequency and core power of the filtered column.

The model bench at tt (`signoff sim signoff/soalo.toml model --corner tt --samples 0`, on the cells of the working tree with the filter in place) gave vco_noise_dbc = -122.8 dBc/Hz and share_vco_ps = 0.219 ps, against -104.3 dBc/Hz and 1.52 ps in the last sign-off run. Its cold start stayed at 106.2 µs.

### Jitter row

The jitter row (at most 2.0 ps at tt) was missed with 6.91 ps in the sign-off run before the three attempts below, of which 6.41 ps was the folded term. Each attempt is recorded with its runs in the notes of its block.

| attempt | change | where it is recorded |
|---|---|---|
| 1 | 1 pF on each cascode gate of the pump | pump notes, Charge asymmetry and the folded term |
| 2 | PFD output pairs gated by the reset and tapered to the switch gates, so both pulses end on one reset edge | PFD notes, Attempt 2 on the jitter row |
| 3 | pump drain nodes of a folded layout, a quarter-size replica at four times the unit current, and a smaller up steering nfet, so the trim code lands near zero | pump notes, Drain capacitance, aligned charge and pump noise |

With all three in the cells, `signoff sim signoff/soalo.toml model --corner tt --samples 0` gave the figures below. The model bench then folded the modulator's errors through the charge curve at trim code 0. The loop locks at the code that the pump's own search chooses (1 at tt), so the model bench now measures the curve at that code. The second column is the same budget with that curve (`pump_char.characterise` with the search, at tt, through the budget's own functions with the model run's parameters and gain code 33). Every figure is an estimate from the schematic.

| figure | curve at trim code 0 | curve at the chosen code |
|---|---|---|
| share_mash_ps | 1.213 ps | 1.213 ps |
| share_folded_ps | 1.264 ps | 1.663 ps |
| modulator, divider and folded terms together | 1.81 ps | 2.113 ps |
| share_vco_ps, share_pump_ps | 0.235, 0.740 ps | the same |
| jitter_ps | 1.969 ps | 2.25 ps |

Beyond 0.2 ns the slopes at the chosen code are 124.6 µA late and 118.4 µA early, and the lines through them meet the zero 2.15 fC apart. The down side loses more of its DC current to the drain nodes during a pulse than the up side. A wider up steering nfet (8 µm, the second row of the pump's third attempt) gives a smaller step but slopes of 126.4 and 114.0 µA at its chosen code of 3, and 3.49 ps of folded term. Lowering the bandwidth shrinks the modulator's term but not the folded one. With the same curve the three terms together are 2.02, 1.94 and 1.87 ps at crossovers of 0.82, 0.76 and 0.70 MHz, so even at the row's lowest bandwidth the jitter would stay near 2.0 ps (a calculation with the budget's functions, not a model bench run). Down output stacks 3.6 and 5.4 % larger (development runs of `pump_char.characterise` with the search at tt) made the search choose codes 5 and 7, and the slopes beyond 0.2 ns stayed 6.1 µA apart (128.6 and 122.5 µA, 130.6 and 124.5 µA), because a trim that adds up current restores the charge balance of the reset pulse by splitting the slopes again. The row therefore stays open. What remains is a pump whose down side delivers the same share of its DC current as the up side, or a trim that acts on the charge of the reset pulse instead of the up current.

Together the three attempts brought the row from 6.91 to 2.27 ps, and the oscillator and divider circuits mended at 40fc239 left it at 2.26 ps in the clean-clone run at c61e0d7. The gain trim on the measured charge share of 0.80 raises the loop gain, and with it the row stood at 2.32 ps in the clean-clone run at 397c2a4. The development run at e7e66c7, whose divider characterisation takes the oscillator's own swing, gave 2.30 ps, of which 1.70 ps was the folded term.

### Varactor bias network

The two runs below are `signoff sim signoff/soalo.toml model --corner tt --samples 0`, the first on ecb1eaa without the varactor bias network in the budget, the second on d34c363 with it. Both lock on band 33 at 0.884 V with 34.2 MHz/V at tt, and every figure is an estimate from the schematic.

| figure | without the network | with the network |
|---|---|---|
| jitter_ps | 2.329 ps | 2.329 ps |
| share_mash_ps | 1.336 ps | 1.336 ps |
| share_folded_ps | 1.732 ps | 1.732 ps |
| share_divider_ps | 0.0322 ps | 0.0322 ps |
| share_vco_ps | 0.199 ps | 0.206 ps |
| share_pump_ps | 0.737 ps | 0.737 ps |
| share_bias_ps | 0.0082 ps | 0.0082 ps |
| share_filter_ps | 0.085 ps | 0.085 ps |
| share_pfd_ps | 0.081 ps | 0.081 ps |
| vco_noise_dbc | -123.5 dBc/Hz | -122.9 dBc/Hz |
| L(1 MHz), slow white and flicker parts | -130.9 and -128.2 dBc/Hz | -128.1 and -128.2 dBc/Hz |
| L(1 MHz), slow part of the varactor bias network | | -129.4 dBc/Hz |
| L(1 MHz), slow part of the gate feed | -133.9 dBc/Hz | -136.0 dBc/Hz |
| L(1 MHz), slow part of all other devices | -135.8 dBc/Hz | -167.9 dBc/Hz |
| figure of merit, whole oscillator | 179.6 dBc/Hz | 178.9 dBc/Hz |
| CPU seconds of the pushing transient | 75.5 | 245.8 |

The tank ISF part (-126.8 dBc/Hz), the tail's slow part (-128.5 dBc/Hz) and every loop share other than the oscillator's are the same in both runs. The ladder's resistors were in the group of all other devices before, where only their path through the gate feed was counted. The gate feed's share fell by 2.1 dB. That fits xrgate's noise reaching the groups through te with the opposite sign to its path into the gate holders, but the runs do not separate the two paths.

The sensitivities of the second run, both sides of a control together, are below. The groups' sum, -34.8 MHz/V, agrees within 2% with the tuning gain that the model fitted at the lock point, of opposite sign because a group node rises where vtune falls across the varactor.

| control | sensitivity (MHz/V) |
|---|---|
| gate, gp and gn | +1.97 |
| vap, van | +0.04 |
| vbp, vbn | -0.44 |
| vcp, vcn | -5.83 |
| vdp, vdn | -12.63 |
| vep, ven | -11.93 |
| vfp, vfn | -4.02 |

The gate's pushing gain of -526 kHz/µA is nearly all the tap shift that the current makes through xrgate, since gp and gn themselves move the frequency by only 1.97 MHz/V. The six group copies add 170 CPU seconds to the pushing transient. The bench took 12.0 minutes of wall time against 11.0 on the same two cores, with the rest of the machine busy in both runs.

### Tap reference

The oscillator's taps now come from a reference inside it (`doc/notes/vco.md`, Tap reference), whose devices the budget groups with all others ("other"). `signoff sim signoff/soalo.toml model --corner tt --samples 0` on 58be5b0, with the reference's copy device xmcopy at 3/0.25, and on 1d22560, with it at 11/4, gave:

| figure | 58be5b0 | 1d22560 |
|---|---|---|
| jitter_ps | 2.424 ps | 2.398 ps |
| share_mash_ps | 1.480 ps | 1.486 ps |
| share_folded_ps | 1.692 ps | 1.694 ps |
| share_vco_ps | 0.443 ps | 0.210 ps |
| share_pump_ps | 0.738 ps | 0.739 ps |
| vco_noise_dbc | -115.6 dBc/Hz | -121.5 dBc/Hz |
| L(1 MHz), slow part of all other devices | -116.5 dBc/Hz | -126.8 dBc/Hz |
| largest flicker generator at 1 MHz | xmcopy, -116.9 dBc/Hz | xmtail, -128.4 dBc/Hz (xmcopy -136.3) |

Against the 2.329 ps of ecb1eaa the MASH quantisation share rose from 1.336 to 1.486 ps and the folded share fell from 1.732 to 1.694 ps. The bandwidth row at tt reads 0.99 MHz on 1d22560, against 0.912 to 0.998 MHz over the three channels on f271a91, and a wider loop lets more of the modulator's noise through. The cause of the rise was not isolated.

## Design notes

### Last crossing of a slower copy

On 58be5b0 the model bench at tt stopped with "the oscillators drifted apart by more than a quarter cycle". The copies pushed through groups c and d ran about 0.27 ps a cycle slower than the reference, so the last of the reference's 63 crossings had no partner before the run's stop, and the pairing by nearest time matched it with the copy's crossing a cycle earlier. Every copy stayed within 17 ps of the reference. A reference crossing more than half a period outside the copy's first and last crossings now has no partner, the drift check reads only paired crossings, and the pushing window and each kick's level fail if one of theirs lacks a partner (`tests/test_budget.py`).

### Varactor bias network left out

The slow part held the tank, gate and tail nodes and weighted only their currents, so the noise of the 20 kΩ varactor feeds and of the ladder, which moves the group nodes directly, was counted only where it reached the gate holders, and the oscillator read -123.5 dBc/Hz. The group nodes are now weighted by their own sensitivities in the same output (Varactor bias network, above), and the oscillator reads -122.9 dBc/Hz.

### Kicks into the gate and tail nodes

The first estimate kicked gp and the tail as well as the tank and fitted one common period to the kicked oscillator's own crossings. A kick into gp or the tail moves a bias that recovers through the 20 kΩ gate feed and the tail capacitor over more than 25 ns, longer than the stretch between kicks. The drift landed in the fitted offsets, and the mean of the gate and tail ISFs drove a flicker part 32 dB above the white part, with L(1 MHz) at -84.2 dBc/Hz and share_vco_ps at 17.1 ps. A second attempt with 24 kicks three cycles apart against an unkicked twin, fitted as steps with settling modes of 3, 10 and 30 cycles, left 100 to 350 fs of residual and settled sensitivities 200 times too large, because the slow responses of the gate kicks overlapped and their modes were nearly collinear. The kicks now go into the tank alone, and the slow part is measured as a static frequency pushing.

### Reading a kick too soon

Reading the kicked oscillator alone three cycles after each kick gave a tankp ISF of 0.6 rad/pC, three times the settled value, because the amplitude and bias had not recovered. Against the twin a tank kick's shift settles within 10 to 15 cycles to within 20% of its first value, and the reading six cycles after the kick leaves a drift of 1 to 4 fs a cycle on shifts near 300 fs. That remainder falls into the next kick's reading.

### Kick phases bunched into three groups

With the kicks placed on the lock frequency of the fitted tuning curve, which was 0.15% above the simulated oscillator's, each kick came 0.009 cycle earlier than planned. With a phase step of 0.35 cycle between kicks, the twenty phases crept into three groups about 0.15 cycle wide at 100 steps a cycle. At 50 steps, where the simulated period is longer still, the groups were about 0.03 cycle wide and the fit gave a first-harmonic ISF of 0.28 against 0.23 rad/pC. The kicks are now placed on the period of the pushing run's reference, which uses the same step, and the largest gap between kick phases is 0.05 cycle.

### Kick across a crossing

A kick 2 ps after a rising crossing read 3.0 mrad against 4.2 mrad for the kicks 0.03 and 0.06 cycle later in phase, because the 10 ps kick had already moved that crossing by part of its shift. Each shift is now read from the last crossing at least one kick width before the kick.

### Step size of the twin runs

The ISF transient was run at tt, band 34 and 0.80 V at three step sizes with the same kicks, each placed on the period expected at its own step. The twins share the integration error, so the shifts agree closely.

| steps a cycle | mean (rad/pC) | first harmonic, cos and sin (rad/pC) | second harmonic, cos (rad/pC) | rms (rad/pC) | CPU seconds |
|---|---|---|---|---|---|
| 200 | -0.0011 | 0.2265, 0.0075 | -0.0222 | 0.1611 | 318 |
| 100 | -0.0013 | 0.2267, 0.0075 | -0.0224 | 0.1614 | 163 |
| 50 | -0.0014 | 0.2268, 0.0075 | -0.0229 | 0.1614 | 82 |

Every coefficient at 50 steps lies within 0.001 rad/pC of its value at 200 steps, so both transients run at 50 steps and the budget comes within its CPU aim. The trapezoidal rule lengthens the simulated period by 0.13% at 50 steps against 200, and the kicks follow the simulated period.

### Filter not seen by the budget

With ib_vco held at each bias point, the budget weighted the noise of xmref and the bias block by the static pushing gain of ib_vco, and a filter between ib_vco and the tail gate was not seen. A development run with the first 150 kΩ and 20 pF filter read -102.8 dBc/Hz against -104.3 dBc/Hz without it. With ib_vco free but the slow part still read at 1 MHz alone, the same filter read -121.2 dBc/Hz and 0.21 ps, too low, because the slow part was carried to the band as 1/f² and 1/f³ while the filter passes more below 1 MHz. ib_vco is now free and the slow part is read over the band.

### MOSFET noise generators

ngspice joins a MOSFET's noise generators with a dot (onoise.m.x1.m0.1overf) and a resistor's with an underscore (onoise_r1_1overf). The first reader knew only the underscore, so it took every transistor as silent and gave the pump 0.01 nA/√Hz from its resistors alone. It now reads both forms.

### Reference buffer at its trip point

Holding the whole kit buffer at its trip point and dividing its output noise by its output slope gave 5.3 ps an edge. The second stage's small-signal gain amplifies the first stage's noise far more than the load-limited edge slope grows, so the buffer is now judged at its first stage.

### Pump noise when both units are on

With both units on, the reference and replica noise reaches the output through the up and the down mirror with opposite signs and largely cancels, so the output noise is lower than with one unit on.
