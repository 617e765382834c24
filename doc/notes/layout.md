# Layout of the CML 2/3 cell

The cell of spice/cml_div23.spice is drawn by layout/cml_div23.py with klayout.db, and `make layout` writes it to build/gds/cml_div23.gds. Both CML cells of the divider are instances of it. signoff/cml_div23.toml signs the cell off on its own (DRC in the kit's KLayout deck and in Magic's full rules, LVS, capacitance-only extraction and the cml bench), and signoff/soalo.toml gives every bench of the loop the extracted netlist through its [[cell]] entry.

## Floorplan

The switching devices stand in one row with their gates facing down, each pair on an island of its own. The data, regeneration and swallow pairs have two fingers of 3 um a half, drawn a a b b: each half's two fingers share its one drain strip, so that the true and complement outputs carry one drain strip each, and the common node takes the middle strip and both end strips. The halves' centroids lie two finger pitches (0.96 um) apart, mirror images of each other about the middle strip. The clock pairs have four fingers of 2.5 um a half, drawn a a b b b b a a, so that both halves share one centroid and own two drain strips each. Each island ends in a tied-off gate on either side, whose gate and outer strip are joined in li and wired to the common node. All strips are 0.33 um wide. The swallow gate of the master latch (pb) is one device of two fingers on an island of its own. Each latch's islands stand in the order clock, data or swallow, and regeneration. A first redrawing gave every pair four fingers a half; it made the cell 118.8 um wide, and the divider then failed under mismatch at ss (Failures met while drawing).

The five tails and the bias diode are one island of unit fingers, 4 by 1 um, in a second row, mirrored so that their gates face the gate channel from below. It holds ten fingers a tail in the order of the latches above (buffer, divider slave, divider master, end-of-cycle slave, end-of-cycle master), which share the vss strips between them, and the diode's one finger after the divider master's tail, so that the ratio of ten is one of unit fingers. A tied-off finger, its gate on the vss strip at its right, parts the diode's ib strip from the next tail's vss strip, and the island ends in a tied-off gate on each side. The island is centred under the switching row, and each tail's drain runs along the tail channel to its riser. The p inverter stands at the right end of the switching row, with the pmos in its own well and tap and a tied-off gate at each side of both devices.

Gate fingers of one net are joined in pairs by a poly bar below the diffusion, under the drain strip between them, and each pair has one contact there, which halves the gate stubs. Every finger is contacted at that end only. Clock fingers contacted at both ends were drawn and taken out again (Failures met while drawing).

All other wiring runs in three channels of met2 tracks, 0.30 um wide: the drain and source channel above the switching row, the gate channel between the rows, and the tail channel below the tails. Every source and drain strip rises or falls in met1 to its net's track, and every gate pad falls in met1 to its track. A net that is needed in two channels crosses the rows once in met3. Nets that share a track row lie in separate spans, which the script checks before it writes the GDS. The true tracks of the latch and clock nets lie in one group of rows and their complements in a second group, split by the static pb row, with the same order in both groups. Neighbouring tracks of the two halves of a pair would swing in opposite senses and load each other twice over. In the first drawing with adjacent halves, qp and qn were coupled by 9.1 fF and ckp and ckn by 6.1 fF (extraction of that drawing). The loads hang from the vdd rail in met1 above their latches, and their lower heads drop in met3 to the channel.

The bias diode's 0.45 pF decoupling capacitor sits at the left. The two clock coupling capacitors and the two 20 kohm clock bias resistors sit under the tail channel, and the tank's clock enters on the coupling capacitors' top plates in met4.

Substrate taps run along both sides of the switching row and below the tail row. The switching row's taps reach the vss tracks through the gaps between the islands, and the tail row's tap is tied wherever a vss strip's stub crosses it.

| port | layer | place |
|---|---|---|
| vdd | met1 | rail along the top, a pin at each end |
| vss | met2 | strap along the tail channel, a pin at each end |
| clkp, clkn | met4 | top plates of the coupling capacitors |
| outp, outn, modoutp, modoutn | met2 | drain channel |
| modinp, modinn, p, ib | met2 | gate channel |

## Supply current

The tails' current leaves the cell by the tail channel's first row, a met2 strap 1.2 um wide that runs the width of the cell with a vss pin at each end. Each tail's source strips fall to it directly, so no tail current crosses between channels on its way out. Each tail's drain net rises from the tail channel to its clock pair in one met3 riser, and each load's lower head drops to its track through two via1 cuts and one via2 cut.

The script sizes every path that carries a tail's current against the DC limits of the kit's technology LEF, which are given at a junction temperature of 90 C: a cut of mcon, via1 or via2 and a micrometre of met1, met2 or met3 width. The current is the highest ib_cml of the bias block's operating point over tt, ss and ff, low, typical and high passives, 1.71, 1.8 and 1.89 V and -40, 27 and 85 C (`make bias-current`, which writes `layout/bias_current.txt`), times each tail's ratio to the ib diode read from the schematic. The fingers of one gate net share that net's current equally, and the two halves of a pair share their tail, so each source or drain strip is entered with the larger of the two halves' shares beside it, a bound that holds in any static state of the latches, including a stopped clock. The drain strip of a two-finger half thus carries its whole tail, more than one via1 cut's limit, and gets two via1 cuts side by side at its track, where its neighbours' stubs, which end in lower rows, leave room. A strip between two tail fingers carries two tenths of a tail. A latch's nets carry at most its tail's current in the drain and tail channels, the vdd rail and the vss strap carry all five tails, and the gate channel carries only ib. li and licon have no DC limit in the LEF and are not checked. The script refuses to write a layout in which any path exceeds its limit and names each such path, and `make layout` prints the worst ratio.

## Figures

The cell measures 96.7 by 55.1 um. Its LVS figure cml_div23.area_um2 is 5325 um2 (`signoff run signoff/cml_div23.toml --only drc,lvs,pex` on the drawing of commit bb534b7). The first redrawing, with four fingers a half for every pair (commit adba4d2), measured 118.8 by 52.8 um, 6268 um2 and 469 fF of wiring, and the drawing before both, with two fingers a half and no end gates, 75.2 by 54.9 um, 4123 um2 and 361 fF (`signoff run` on the cell at c48cfb1). The extracted wiring on the nets that set the speed is given below, each the sum of its capacitance to ground and to every other net in the extracted netlist of bb534b7, with the first redrawing's in parentheses.

| net | fF | net | fF | difference |
|---|---|---|---|---|
| qp | 23.5 (33.7) | qn | 24.6 (34.8) | 4.6% |
| qmp | 18.4 (27.3) | qmn | 16.6 (24.4) | 10.2% |
| mmp | 16.8 (25.1) | mmn | 15.5 (22.3) | 7.7% |
| modoutp | 15.4 (22.2) | modoutn | 16.9 (24.8) | 8.8% |
| ckp | 26.6 (28.3) | ckn | 27.9 (30.0) | 4.7% |
| outp | 3.8 (5.0) | outn | 3.8 (5.5) | 0.7% |

Every true and complement output carries one drain strip from each pair. qmp carries the swallow device's drain strip as well, and mmp that of the modin device, because the circuit hangs those devices on one side only; that strip and its stub give qmp its 10% over qmn. modoutn lies further from the devices than modoutp, because the complement group of rows starts four rows further up the drain channel and five rows further down the gate channel, which lengthens each of its stubs by 2.4 or 3.0 um. The same offset gives qn and ckn their few per cent more.

The cell's highest input frequency into the next cell is 4.5, 3.5 and 5.5 GHz at tt, ss and ff (cml bench in the clean-clone run of `.ci/run` at b9d2576, whose extraction gave cml_div23.wiring_fF = 396.8 and the table above), against 3.75, 3.0 and 4.5 GHz for the first redrawing and 4.25, 3.50 and 5.25 GHz for the drawing before it. The row is 2.0 GHz.

The current check printed a worst ratio of 0.72, on the vdd rail (1.61 mA in 0.8 um of met1), with 32.1 uA from the bias block at ss, low passives, 85 C and 1.89 V. The loads' heads carry 0.321 mA through one via2 cut (0.67) and two via1 cuts (0.55), and so do the drain strips of the two-finger halves through their two via1 cuts (0.55). The vss strap carries 1.64 mA in 1.2 um of met2 (0.49). With the same current the drawing before the redrawing's vss riser would have carried 1.64 mA through one via2 cut, 3.4 times the limit, its 0.30 um vss track 2.0 times, and the single via1 cuts at the load heads and the middle strips 1.1 times.

## Failures met while drawing

Each was reported by `signoff run` on the cell (drc or lvs) and mended in the script.

| check | cause | fix |
|---|---|---|
| rpm.1a (KLayout) | the 0.35 um bias resistors got rpm 0.29 um beyond the poly, 0.93 um wide in all | rpm is at least 1.27 um wide, as the kit's own 0.35 um resistor draws it |
| li.5 (both decks) | li ended at the diffusion edge, so on the 0.65 and 1 um devices the last contact had less than 0.08 um of li | li runs 0.02 um past each end of the diffusion |
| met1.4, met1.5 (both decks) | the met1 straps that tie the taps to vss began 0.015 um below the lower tap's contact | the straps start at the tap's edge |
| m2.2 (both decks) | via pads 0.32 and 0.37 um wide stood out of 0.30 um tracks and left notches under 0.14 um between them | the met2 pads of via1 and via2 are drawn long along the tracks (0.32 by 0.26 um and 0.37 by 0.28 um), so every pad lies inside its 0.30 um track |
| m3.2 (both decks) | the riser from the decoupling capacitor was drawn by hand and not entered in the list of risers, so another riser was placed 0.2 um from it; riser ends were kept only 0.17 um apart | every riser is entered, and risers in one column keep 0.7 um between their ends |
| m3.6 (both decks) | where a riser had to move aside, the via2 left at the load's head had a lone met3 pad of 0.11 um2 | the head has only via1, and a met2 jog carries the net to the moved riser |
| licon.7 (Magic) | tap contacts 0.115 um from the end of a tap strip, and a 0.40 um wide ntap | contacts start 0.21 um inside the strip, and the ntap is 0.42 um wide |
| capm.11 (Magic) | the first coupling capacitor's bottom plate ended 1.0 um from the second capacitor's capm | the two coupling capacitors are 1.5 um apart |
| via.2 (both decks) | the bias diode's gate contact and a tail's gate contact landed 0.15 um apart on the ib track | the bias diode moved into the tail row |
| x.1b (KLayout) | risers centred between two terminals fell off the 5 nm grid, and separately rounded edges gave a 0.195 um via2 | every centre is put on the grid before a shape's edges are taken from it |
| lvs | with the tails in their own row, the pb riser was placed in the middle of the drain channel's pb span, so the gate channel's pb track ran into the p track of the same row and shorted them | a riser between channels goes where the gate channel needs it, and the script refuses two nets of one row whose spans come within 1.2 um |
| lvs | the pmos's poly contact lay outside the npc band of the nmos, so Magic left its gate open | the pmos has its own npc over its gate contact |
| lvs | a riser that could not stand at the coupling capacitor's contact strip moved right and took a met3 jog with it, which reached the other coupling capacitor's plate and shorted ckp to ckn | the riser looks for room over its own capacitor's plate, leftwards, and the script stops when there is none |
| capm.2b_a (KLayout), capm.11 (Magic) | the riser of a clock bias resistor's head, moved aside by the risers above it, came within 1.2 um of a coupling capacitor | the coupling capacitors stand 5.5 um to the right of the resistors' last head, and the resistors 1.5 um further left |
| li.3 (both decks) | the li tie of each island's end gate was drawn as an L of 0.17 um bars, which left a notch of 0.07 um between the bar and the gate's pad | the tie is a solid box from the outer strip to the pad |
| m1.2 (both decks) | with the clock fingers contacted at both ends on a 0.8 um pitch, the 0.32 um met1 pads of via1 came 0.11 um from the neighbouring stubs | via1's met1 pads are 0.26 um across the stubs and 0.32 um along them |
| ct.4 (KLayout), li.6 (Magic) | with the gaps between islands cut to 0.5 um, the tie of the gap after the p inverter's nmos fell beyond the end of the tap strip, with no li under its mcon | the pmos and its well start 1.6 um further right |
| divider at ss | the clock fingers contacted at both ends, each upper contact rising in met1 between two strip stubs to a track segment above its clock pair, raised the wiring of ckp and ckn from 28.3 and 30.0 fF to 50.4 and 56.8 fF, and with the 0.1 pF coupling the clock at the gates fell by about 13%. The divider bench at ss found no period of 13, 15, 17 or 19 at 2.0 GHz, and at ss and -40 C div_out no longer followed one tank edge. With 0.15 pF coupling, ss still lost 15 and 19 and the cold crossing's least word change margin fell to 0.03 ns (development runs of `signoff sim signoff/soalo.toml divider --corner ss --samples 0` on those drawings) | each finger is contacted at its lower end only. The clock fingers are 2.5 um, four a half, so that each finger's poly and gate are half of the 5 um finger's and its distributed time constant a quarter |
| divider under mismatch at ss | the first redrawing gave every pair four fingers a half, which made the switching row 43 um longer and the cell 118.8 um wide, and lengthened every latch net's tracks with it (the wiring table above). At ss and 2.0 GHz, cell 2's end-of-cycle output reached cell 1's end-of-cycle master about 60 ps later than with the drawing before, late in the master's tracking half period (development run of sample 1's deck with each drawing's extraction: its zero crossing 406 ps after the tank's rising edge against 347 ps), and in three of the five mismatch samples that master never set, so cell 1 never divided by 3 (`signoff sim signoff/soalo.toml divider --corner ss --samples 5` on 89b85c6: "no period of [13, 15, 17, 19] at 2000mhz"; the same five samples on the cell's schematic held). Moving the latch outputs' rows nearest the devices still lost three of five | the data, regeneration and swallow pairs have two fingers of 3 um a half, drawn a a b b, and the five tails and the diode are one array of unit fingers sharing their vss strips, so that the cell is 96.7 um wide. The same bench then held all five samples with no wrong period |

## Planted faults

signoff/cml_div23.toml plants two slips of the drawing in a copy of the project, each a patch to the script followed by `make layout`. With the slave latch's loads drawn 0.78 um long instead of 3.13 um, the latch no longer regenerates and the cml bench finds no frequency at which the cell divides, so cml_speed fails at every corner. LVS reports the two lengths as well. With the source and drain strips drawn 3.3 um wide instead of 0.33 um, DRC and LVS pass. In the earlier drawing, with two fingers a half, the extracted cell still divided to 2.0 GHz at ss (cml bench on the patched copy at 9fd9e8e), so cml_speed could not catch that slip. In the redrawn cell, with the tails one array of unit fingers under the switching row, the slip widens both rows tenfold in their strips and lengthens every track, and the patched cell divides only to 1.5 GHz at ss (2.0 at tt, 2.75 at ff; faults of `signoff run signoff/cml_div23.toml --only faults` on this drawing), so cml_speed fails there. The first redrawing, with four fingers a half, divided to 1.25 GHz at ss with the slip (cml bench on the patched copy of adba4d2).

## The extracted cell in the loop

In the clean-clone run of `.ci/run` at be7b5f5, `signoff/soalo.toml` gave the cell's layout key, so that every bench simulated the extracted netlist of both CML cells. The rows that ran held as before, and three runs stopped.

| figure | tt | ss | ff |
|---|---|---|---|
| wrong divider periods | 0 (0) | stopped | 0 (0) |
| delay spread over the moduli (ps) | 0.38 (0.26) | stopped | 0.30 (0.42) |
| least retiming margin (ps) | 189.0 (189.0) | stopped | 202.4 (174.2) |
| slips in the settling run and the ten transistor cycles | stopped | 0 (0) | 0 (0) |
| mean pfd error of the settling run (ps) | stopped | -28.4 (-31.6) | -24.2 (-29.3) |
| ten-cycle vtune drift (mV) | stopped | -20.0 (-23.7) | -30.2 (-30.9) |
| step error against the model, level / time (%) | stopped | -11.9 / -0.3 (-13.5 / 1.7) | -8.6 / 6.7 (-8.5 / 5.9) |
| analog power in lock (mW) | stopped | 14.9 (15.0) | 18.9 (19.0) |

Each figure is from the divider or loop bench of that run with the extracted cell, and the figure in parentheses from the same bench on the schematic cell in the run at 5bb8275. A development run of the loop bench at tt with an earlier drawing (tracks 0.38 um wide, the clock coupling at the left) had held every row, with no slip, a mean pfd error of -31.6 ps, a drift of -23.6 mV and 17.2 mW, and a divider run at tt with the same drawing gave 0 wrong periods, a spread of 0.26 ps and a margin of 189.2 ps.

The three runs that stopped are these. The divider bench at ss found no period of modulus 17 in its 1.60 GHz segment. Its mismatch sample 2 at ss stopped with "the traced count ends disagree", the message that a delay of div_out longer than the measurement expects gives at ss and -40 C. The loop bench's transistor run at tt stopped after 108.9 ns with a time step too small at the oscillator's node van, where the tank drives cell 1's clock input. Before it stopped, the kit's varactor model was evaluated at a voltage that gave its B source (bcg in xvco.xvfp) a cosh of -890, so a Newton iterate of the tank had run far off, under trapezoidal integration. The divider run at ss is not lost. Its waveform table, read afterwards with the bench's own functions, holds 88 judged periods with none wrong. Its delays by modulus are 3305.3 to 3307.4 ps at 2.0 GHz and 3807.4 to 3808.8 ps at 1.68 GHz, with 17 the earliest in both, and the 1.60 GHz segment holds every modulus but 17, whose period ends after the segment's fixed window. The spread at 2.0 GHz is then 2.1 ps, over the 2 ps of divider_delay_spread, against 1.47 ps with the schematic cell (5bb8275). The extracted cell therefore needs both a measurement whose windows follow the later div_out and a retiming that holds the spread at ss with the slower cell 1, before it can go into the loop. The three have been mended as follows, and every bench of soalo.toml now simulates the extracted cell.

- The divider measurement follows div_out by any number of tank periods. The traced count ends set only the whole number of periods, through their median, each segment's window is moved on by div_out's median delay, and the run stops 8 ns after the last edge of the extension instead of 4 ns (`doc/notes/divider.md`, Delay and margin measurement).
- The spread at ss came from the retiming's conversion, whose delay followed the shared bias node of div_retime, and the conversion now has a bias diode of its own. A development run of the divider bench at ss with the extracted cells and the circuits of 28b62ea gave 1.15, 0.69 and 0.60 ps at 2.0, 1.68 and 1.60 GHz, with no wrong period (`doc/notes/divider.md`, Delay that follows the modulus at ss).
- The loop bench's transistor runs put 1 Tohm from every node to ground (`.option rshunt=1e12`), so that no node of the kit's varactor model is left without a dc path. The failure was repeatable: the locked deck of the stopped run, run again by hand in ngspice's HSPICE compatibility mode as the bench runs it, stopped at the same 108.9 ns, with a Newton iterate of about 111 V across a varactor. Run without that mode, the same deck ran through, so the stop is a numerical accident of this deck rather than of the circuit. With rshunt it ran through in the bench's mode. Damped integration ran through as well, but the mean vtune over the run's last 10 ns against its first 10 ns moved by +46.3 mV with gear and +2.3 mV with trap at xmu = 0.45, against -17.6 mV with rshunt and undamped trap, because the damping takes energy from the tank, so the integration stays trapezoidal and undamped. A development run of the loop bench at tt with the extracted cell, the new bias diode and rshunt held every row: no slip, a mean pfd error of -30.8 ps, a ten-cycle drift of -26.4 mV, 17.26 mW and a step error of -10.5 / 4.7 % (`signoff sim signoff/soalo.toml loop --corner tt` with the circuits and benches of 28b62ea, 1629 CPU seconds).

The clean-clone run of `.ci/run` at e2cfded, with these three mends and the cell's layout key in soalo.toml, held every divider and loop row at every corner, in 70.4 minutes. Its figures, with those of the cell's schematic in parentheses (the divider, loop and vco benches of the clean-clone run at 96c2b03, which had ended when that run was stopped; the conversion then shared the flops' bias):

| figure | tt | ss | ff |
|---|---|---|---|
| wrong divider periods, in five mismatch samples at ss | 0 (0) | 0, 0 in each (0, 0 in each) | 0 (0) |
| delay spread over the moduli (ps) | 0.44 (0.26) | 1.15 (1.47) | 0.25 (0.42) |
| spread at 2.0 GHz in the five samples (ps) | | 0.73 to 1.27 (1.14 to 1.49) | |
| least retiming margin (ps) | 189.2 (189.0) | 158.2 (174.5) | 202.4 (174.2) |
| slips in the settling run and the ten transistor cycles | 0 (0) | 0 (0) | 0 (0) |
| mean pfd error of the settling run (ps) | -30.8 (-28.3) | -28.8 (-31.6) | -23.9 (-29.3) |
| ten-cycle mean error (ps) and vtune drift (mV) | -54.6, -26.4 (-8.8, -23.9) | -38.2, -24.9 (-33.7, -23.7) | -9.7, -31.5 (-9.8, -30.9) |
| step error against the model, level / time (%) | -10.5 / 4.7 (-9.9 / 4.1) | -12.0 / -1.9 (-13.5 / 1.7) | -8.4 / 6.7 (-8.5 / 5.9) |
| analog power in lock (mW) | 17.26 (17.32) | 14.92 (15.05) | 18.93 (18.95) |

The ten-cycle mean error at tt moved from -8.8 ps on the schematic cell to -54.6 ps. No row reads it: it is the mean of ten transistor cycles that start from the settling run's end, and the settled mean over 200 cycles, which lock_offset holds to 100 ps, is -30.8 ps. The retiming margin at ss fell to 158 ps, where the first flop's output comes 315 to 342 ps after a rising tank edge at 2.0 GHz with the slower cell 1, against the row's 100 ps.

