# Layout of the CML 2/3 cell

The cell of spice/cml_div23.spice is drawn by layout/cml_div23.py with klayout.db, and `make layout` writes it to build/gds/cml_div23.gds. Both CML cells of the divider are instances of it. signoff/cml_div23.toml signs the cell off on its own (DRC in the kit's KLayout deck and in Magic's full rules, LVS, capacitance-only extraction and the cml bench), and signoff/soalo.toml gives every bench of the loop the extracted netlist through its [[cell]] entry.

## Floorplan

The switching devices stand in one row with their gates facing down. Each latch has its clock pair, then its data pair and its regeneration pair, and every pair is drawn a b b a with two fingers for each half, so both halves share one centroid. Where a data pair and a regeneration pair share an output, their diffusion is merged across the shared drain. The five tails are identical eight-finger devices in a second row, mirrored so that their gates face the same gate channel from below, each under its own latch. The bias diode sits at the left end of the tail row and the p inverter at the right end of the switching row, with the pmos in its own well and tap.

All wiring runs in three channels of met2 tracks: the drain and source channel above the switching row, the gate channel between the rows, and the tail channel below the tails. Every source and drain strip rises in met1 to its net's track, and every gate pad falls in met1 to its track. A net that is needed in two channels crosses the rows once in met3. Each differential net has its two tracks side by side, and nets that share a track row lie in separate spans, which the script checks before it writes the GDS. The loads hang from the vdd rail in met1 above their latches, and their lower heads drop in met3 to the channel. The coupling capacitors, the bias decoupling capacitor and the two 20 kohm clock bias resistors sit at the left, where the tank's clock enters on the coupling capacitors' top plates in met4.

Substrate taps run along both sides of the switching row and below the tail row, and reach the vss tracks through the gaps between the diffusions.

| port | layer | place |
|---|---|---|
| vdd | met1 | rail along the top |
| vss | met2 | first track of the drain channel |
| clkp, clkn | met4 | top plates of the coupling capacitors |
| outp, outn, modoutp, modoutn | met2 | drain channel |
| modinp, modinn, p, ib | met2 | gate channel |

## Failures met while drawing

Each was reported by `signoff run` on the cell (drc or lvs) and mended in the script.

| check | cause | fix |
|---|---|---|
| rpm.1a (KLayout) | the 0.35 um bias resistors got rpm 0.29 um beyond the poly, 0.93 um wide in all | rpm is at least 1.27 um wide, as the kit's own 0.35 um resistor draws it |
| li.5 (both decks) | li ended at the diffusion edge, so on the 0.65 and 1 um devices the last contact had less than 0.08 um of li | li runs 0.02 um past each end of the diffusion |
| met1.4, met1.5 (both decks) | the met1 straps that tie the taps to vss began 0.015 um below the lower tap's contact | the straps start at the tap's edge |
| m2.2 (both decks) | via pads 0.32 and 0.37 um wide stood out of 0.30 um tracks and left notches under 0.14 um between them | tracks are 0.38 um wide, so every via pad lies inside its track |
| m3.2 (both decks) | the riser from the decoupling capacitor was drawn by hand and not entered in the list of risers, so another riser was placed 0.2 um from it; riser ends were kept only 0.17 um apart | every riser is entered, and risers in one column keep 0.7 um between their ends |
| m3.6 (both decks) | where a riser had to move aside, the via2 left at the load's head had a lone met3 pad of 0.11 um2 | the head has only via1, and a met2 jog carries the net to the moved riser |
| licon.7 (Magic) | tap contacts 0.115 um from the end of a tap strip, and a 0.40 um wide ntap | contacts start 0.21 um inside the strip, and the ntap is 0.42 um wide |
| capm.11 (Magic) | the first coupling capacitor's bottom plate ended 1.0 um from the second capacitor's capm | the two coupling capacitors are 1.5 um apart |
| via.2 (both decks) | the bias diode's gate contact and a tail's gate contact landed 0.15 um apart on the ib track | the bias diode moved into the tail row |
| x.1b (KLayout) | risers centred between two terminals fell off the 5 nm grid, and separately rounded edges gave a 0.195 um via2 | every centre is put on the grid before a shape's edges are taken from it |
| lvs | with the tails in their own row, the pb riser was placed in the middle of the drain channel's pb span, so the gate channel's pb track ran into the p track of the same row and shorted them | a riser between channels goes where the gate channel needs it, and the script refuses two nets of one row whose spans come within 1.2 um |
| lvs | the pmos's poly contact lay outside the npc band of the nmos, so Magic left its gate open | the pmos has its own npc over its gate contact |
