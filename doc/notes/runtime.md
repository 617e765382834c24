# Sign-off run time

`signoff run signoff/soalo.toml` runs every bench at tt, ss and ff, the mismatch samples, and then the three planted faults, on eight worker slots. It starts the benches in the order of the first specification row that reads each. The locked limits list the loop's rows first, so the order is loop, divider, model, vco, pump and logic. The loop bench, the longest chain of runs, then starts at once beside the divider runs, and the shorter benches fill the slots behind it. The faults start only when every bench has ended. A run is therefore about the CPU of all the bench runs over eight, followed by the faults.

Before the limits were reordered the loop bench started only when the last pump sample had started, so a run was the sum of three stretches: the benches ahead of the loop, the loop bench and the faults. The first three rows below were run that way.

## Clean-clone runs

Each row is one run of `.ci/run` in a fresh clone of main with an empty HOME, on this machine.

| commit | whole run (min) | ahead of the loop (min) | loop bench (min) | faults (min) | CPU (min) |
|---|---|---|---|---|---|
| a8d1b4d, every run in one process | 86.7 | 37.5 | 25.2 to 27.0 | 21.4 | 438 |
| a78c53c, independent runs side by side | 69.0 | 36.7 | 18.0 to 19.3 | 11.8 | 478 |
| ca895bd, side by side only on free processors | 85.7 | 36.6 | 34.7 to 36.9 | 11.3 | 449 |
| 5bb8275, as ca895bd with the loop's rows first | 61.9 | none, the loop starts first | 23.6 to 27.2 | 12.8 | 418 |
| be7b5f5, with the drawn cml cell's configuration beside soalo's and the extracted cell in soalo's benches | 66.7 | none, the loop starts first | failed at tt, about 30 at ss and ff | 13.0 | 481 |
| e2cfded, as be7b5f5 with every bench run through | 70.4 | none, the loop starts first | 26.1 to 27.6 | 15.1 | 502 |
| c61e0d7, as e2cfded with the flow bench and two crossing rows, on a faster machine | 42.7 | none, the loop starts first | 14.6 and 15.0 at tt and ss, ff stopped after 16.0 | 5.7 | not given, 237 by the benches' own figures without the loop at ff |

CPU seconds by bench and corner (the benches' own cpu_s or cpu_seconds figures, schematic):

| bench | a8d1b4d tt / ss / ff | a78c53c tt / ss / ff | ca895bd tt / ss / ff | 5bb8275 tt / ss / ff | samples, in all (a8d1b4d, a78c53c, ca895bd, 5bb8275) |
|---|---|---|---|---|---|
| vco | 495 / 354 / 412 | 751 / 624 / 690 | 660 / 525 / 574 | 505 / 411 / 497 | |
| divider | 1393 / 1342 / 1469 | 1410 / 1365 / 1483 | 1247 / 1176 / 1267 | 1160 / 1104 / 1168 | 5 at ss: 6875, 5341, 4694, 4320 |
| pump | 355 / 289 / 338 | 396 / 308 / 354 | 384 / 313 / 356 | 367 / 310 / 358 | 30: 2512, 2701, 2967, 2860 |
| model | 939 / 573 / 587 | 1048 / 596 / 658 | 1074 / 582 / 557 | 990 / 512 / 495 | |
| loop | 1492 / 1485 / 1600 | 1989 / 1984 / 2182 | 2226 / 2231 / 2415 | 1918 / 1915 / 2128 | |

The divider figures of a8d1b4d are ngspice's analysis time alone, the later ones the whole process.

In the run at be7b5f5, `make test` ran `signoff run signoff/cml_div23.toml` beside `signoff run signoff/soalo.toml`. The cell's configuration ended after 19.7 minutes (its spec check 736 s, with the cml bench's 319, 258 and 390 CPU seconds at tt, ss and ff, and its two faults 444 s). soalo's benches ended 53 minutes after its start, five minutes later than at 5bb8275, and its faults took 13.0 minutes. soalo's own failures in that run are in doc/notes/layout.md. The divider took 1262 and 1324 CPU seconds at tt and ff and the loop 1809 and 2007 at ss and ff, with the extracted cell and 11 to 13 processes on eight processors in the first 20 minutes. The machine's user and system time for the whole run was 28874 seconds.

In the run at e2cfded every bench of soalo.toml ran through with the extracted cell. soalo's spec check took 3273 s and its faults 905 s, and the cell's own configuration, beside it, ended after about 20 minutes (spec 741 s, faults 455 s). CPU seconds by bench at tt / ss / ff: vco 755 / 682 / 750, divider 1416 / 1378 / 1456 and 5586 in its five samples, pump 367 / 307 / 322 and 2386 in its 30 samples, model 1106 / 625 / 614, loop 1910 / 1935 / 2003. Against the run at 5bb8275 on the cell's schematic, the divider took 22 to 25% more, the oscillator 50 to 66% more and the loop about the same (-6 to +1%). The cell's configuration ran beside soalo's in this run and not in that one, so part of the rise comes from the busier machine. The machine's user and system time was 30152 seconds. The run ended 4.6 minutes inside the 75 that CI allows, so a bench added to either configuration needs CPU taken out first.

The run at c61e0d7 (2026-12-22) was made on a machine about two to two and a half times faster than the runs before it. The same benches at the same corners took that much less CPU than at e2cfded: the pump 2.3 to 2.5 times less, the oscillator 2.1 to 2.3, the divider and the model 2.0 to 2.1 and the loop 2.0 at tt and ss. The oscillator and divider circuits changed at 40fc239 between the two runs, so the pump bench, whose pfd and pump did not change, gives the cleanest ratio. A `make loop-whole` run and an oscillator sweep shared the machine for part of the run, which raises its CPU figures, so the machine's own ratio may be somewhat higher. soalo's spec check took 2201 s and its faults 340 s, and the cell's configuration beside it ended with its spec check at 425 s and its faults at 272 s. The CI log does not give the machine's user and system time.

CPU seconds by bench at tt / ss / ff in that run: vco 352 / 308 / 324, divider 709 / 666 / 709 and 2528 in its five samples, pump 148 / 125 / 141 and 998 in its 30 samples, model 522 / 295 / 300, loop 952 / 983 at tt and ss, and the logic bench 42 in Icarus. The loop bench at ff stopped after 16.0 minutes when its ten-cycle transistor run failed in ngspice, and printed no CPU figure. The cml bench took 159 / 133 / 193 and the faults of soalo.toml 1786 in all by their own figures. The flow bench, new in this run, took 632 CPU-seconds and 390 s of wall time on 2 cores. Its row comes after the others, so it started 28.8 minutes into the spec check and ended 1.4 minutes before the check did. The two crossing rows add a divider run at ss and -40 °C (472 CPU-seconds) and a vco run at ff, 85 °C and 1.71 V (316).

By the same ratio these additions would cost about 1260 to 1580 CPU-seconds for the flow bench and 1580 to 1970 for the two crossing runs on the machine of the earlier runs, together about 47 to 59 CPU-minutes, or six to seven and a half minutes of eight processors. That is more than the 4.6 minutes left inside CI's 75 at e2cfded.

## The oscillator on its own tap reference

The clean-clone run of `.ci/run` at 12ee4f0 (2026-12-23) was the first with the oscillator's taps from its own reference, the whole tank load in the oscillator's characterisation deck and gmin stepping at every operating point of it. Its loop bench stopped at every corner in the oscillator point's operating point (`doc/notes/loop.md`, Operating point with the oscillator's tap reference), so the loop's share is missing, and a sweep of the tuning curves ran beside it at low priority on three processors for its first 60 minutes. soalo's spec check took 4369 s, and the run was stopped in the faults. CPU seconds by bench, the benches' own figures, against the clean-clone run at c61e0d7 above:

| bench | c61e0d7 tt / ss / ff | 12ee4f0 tt / ss / ff | other runs at 12ee4f0 |
|---|---|---|---|
| vco | 352 / 308 / 324 | 876 / 580 / 963 | 799 at ff, 85 C and 1.71 V |
| divider | 709 / 666 / 709 | 1477 / 1444 / 1485 | 956 to 1232 in each of the five samples |
| pump | 148 / 125 / 141 | 582 / 545 / 560 | 23 to 79 in each of the 30 samples |
| model | 522 / 295 / 300 | 1294 / 669 / 687 | |
| flow | | 738 at tt | |

The same benches ran with five to eight other simulations on the machine in development runs at 1d22560, whose circuits are those of 12ee4f0: the vco bench took 723, 541 and 892 CPU seconds at tt, ss and ff, the divider bench 1249, 882 and 975, and the model bench at tt 1138 with `make model-params`. The oscillator's characterisation costs about twice its old time a point, from div_retime's devices on the tank and gmin stepping at every operating point, and the divider, pump and model benches take it for their drive and gain points. The divider bench at ss took 1444 CPU seconds at 12ee4f0 against 882 at 1d22560 for the same decks, so the run at 12ee4f0 ran its simulations more slowly than the development runs. No clean-clone run at 554c05f or later had ended when these notes were written.

## Bench CPU against what the rows read

Each bench was run once at tt with `signoff sim` on 0e801a8, with two to six other simulations on the machine, to see where its CPU goes. The figures are the benches' own.

| bench at tt | CPU seconds | where it goes |
|---|---|---|
| vco | 520 a run (tt, and tt at 85 C and 1.71 V) | 71 oscillator points of 20 ns, 7.3 s each: the bank's ends at four voltages, the 28 bands that reach the range with one either side at two taps, two points of the search, and three supplies for the pushing |
| divider | 688 | the sequence, 558 s of analysis; the drive, 101 to 111 s for 12 oscillator points; the held run |
| pump | 384 | the trim search (three codes), the charge curve, the oscillator's gain points, the integer ripple and two modulated runs of 68 cycles |
| model | 884 | characterisation 477 (pump 153, oscillator 101, divider 222), noise budget 348, fitted loops 51, cold starts 8 |
| loop | 1095 | characterisation 398, settling run 282, ten transistor cycles 321, the transistor oscillator's point 93 |

Every part of these runs is read by a row or by a figure that a row needs, so the CPU was looked for in how the runs are made:

- Gmin stepping at each of the oscillator's operating points costs nothing measurable. Two points took 14.0 CPU seconds with it and 15.9 without on the same machine. The 2000 fixed steps of each point's transient are what cost.
- A larger start kick of the tank (0.3 V a side instead of 20 mV), to shorten the 12 ns skip, pulled the bias and varactor nodes at the operating point and left one of two points at 0.08 V of swing at 12 ns, so the skip stays.
- A 20 ps maximum step in the divider's run halves its analysis, but moves the delay spread at 1.68 GHz from 0.36 to 1.12 ps against the row's 2 ps (`doc/notes/divider.md`, Run time), so the step stays at 10 ps.
- klu in the oscillator's points gave the same frequency to 1e-9 in about 12% less time, but the loop's transistor run stopped with klu on a varactor's cosh at ff, and the points run about a thousand times a sign-off run, so it was not taken.

Eight simulations at once took 20.5 CPU seconds each for the same two oscillator points that took 14.0 with four on the machine, and sixteen at once took 23.0, so the machine's throughput is reached at eight simulators, and each simulator's CPU rises by about 45% from a half-loaded to a fully loaded machine. A sign-off run is therefore set by its CPU over eight, and by its tail. Sign-off starts a configuration's runs in the order of the rows that read them, and the rows of `signoff/soalo.toml` come after the locked ones, so the divider's run at ss and -40 °C starts last. In the clean-clone run at 0e801a8 it ran about 20 minutes on a machine otherwise nearly idle. The divider bench now runs its sequence as three parts side by side (`doc/notes/divider.md`, Parts and mismatch samples), whose longest is 336 ns of the 806. It starts the first part at once and each other part when a processor is free. In the clean-clone run at 52e1c32 it still took as many workers as processors were free when it started, which for the run at ss and -40 °C was one, so that run's parts went one after another. It started 50.8 minutes into soalo's spec check and ended the check 13.0 minutes later. That run shared the machine with the oscillator's tuning sweep (two processes) and `make loop-whole` (one) throughout, and it failed: soalo's spec check took 3829 s and its faults 1332 s, the whole `.ci/run` 5212 s (86.9 minutes), and row divider_pairs found 63 pairs at ss, because the two halves at 2.0 GHz then shared only one modulus (`doc/notes/divider.md`, Pair across the halves at ss). The machine's user time for the run was 26960 seconds. The next clean-clone run, at 96e0635, started all three parts at once however busy the machine was. In the first half of the run that put about 22 simulations on the eight processors, and the divider's runs took 1.8 times their CPU on a machine with few others (1254 CPU seconds at tt against 688, and 890 to 945 in a sample against about 560). After 31 minutes the loop and divider runs alone had started and the model bench had only begun, so that run was stopped, and the parts now start one at a time while the machine is full.

## CPU by bench before and after the divider's parts

The benches' own CPU seconds in the clean-clone runs at 0e801a8 (the divider's sequence in one run) and at 0f0cbf7 (in three parts, each started when a processor is free), summed over each bench's runs:

| bench | 0e801a8 | 0f0cbf7 |
|---|---|---|
| divider, 3 corners, 5 samples and ss at -40 C | about 9100 | 8163 |
| loop, 3 corners | about 4850 | 5257 |
| vco, 3 corners and ff at 85 C and 1.71 V | about 3720 | 2580 |
| pump, 3 corners and 30 samples | about 3090 | 2217 |
| model, 3 corners | about 2860 | 1879 |
| flow | | 669 |

The circuits are the same in both runs, so the differences come from the machine's load and speed, which move a bench's CPU by a third or more between runs, and not from the benches. At 0f0cbf7 soalo's spec check took 3177 s and its faults 1142 s, and the whole `.ci/run` 4381 s (73.0 minutes, rc 0, soalo OPEN on the jitter and quad rows, cml_div23 PASS), against 2854 s, 684 s and 59.7 minutes at 0e801a8. The run is inside CI's 75 minutes and outside the 60 that the run time aims under. The divider's parts did not shorten it on this machine, and the CPU of the benches, not the tail, sets the time: the loop and divider runs alone held the machine for the first 30 minutes, with the cml cell's configuration and its faults beside them.

## Machine speed

The clean-clone run of `.ci/run` at c674d9a (2026-12-24) was stopped after 121 minutes, and CI's own run of the next commit, c1a140c, did not end within CI's 7200 s. In the stopped run the unit tests, the modulator bench and cml_div23's configuration ended (SIGNOFF PASS, its spec check 1483 s and its faults 1261 s against 802 and 681 s at 0f0cbf7). soalo's spec check ended ERROR after 6783 s with 16 of its 51 items passed, and every failure was a time-out, none a missed limit: the loop bench's ten-cycle run ran past the bench's own 25 minutes at tt and ff, and sign-off's time-outs stopped the divider bench at ff (60 minutes) and the model bench at tt (40 minutes).

The machine gives eight processors, AMD EPYC at 1996 MHz. One oscillator deck of eight points of the vco bench, run alone on the idle machine, took 95 to 101 CPU-seconds, 12 to 12.6 a point, against 7.0 to 7.3 a point in the runs at 0e801a8 with two to six other simulations beside them. One oscillator point alone took 14.1 s, four at once 18.2 s each and eight at once 26.3 s each, so eight simulators together do the work of about 4.3 alone. The benches' own CPU seconds at ss in the stopped run were about twice those at 0f0cbf7: divider 2104 (its mismatch samples 1635 to 1764, the run at -40 C 1585), loop 3037 (characterisation 1256, settling run 914, ten-cycle run 742, the transistor oscillator's point 121), model 1417 (characterisation 1261: pump 199, oscillator 489, divider 570), pump 1055 and vco 1578. A sign-off run on this machine therefore needs about half the CPU of the run at 0f0cbf7 to end within CI's 75 minutes.

## Simulations made once a run

The stopped run showed two kinds of repeated work. The model and loop benches ran the same characterisation decks at each corner, the pump, oscillator and divider decks identical but for the first comment line of each bench's cells file, so each corner paid for its characterisation twice (1256 and 1261 CPU-seconds at ss). And of the 479 oscillator points in the decks that the run left, 122 were points that another bench had run at the same corner with the same circuit: the divider bench's drive, the model's and the loop's characterisation and the vco bench's search run the same bands at the same taps. A planted fault's benches, in their patched copy, ran again every circuit that the patch leaves as it was.

`make test` now gives its two sign-off runs and their faults one store of results, `build/simcache` (`benches/sim_cache.py`). An oscillator point's measured record, the pump characterisation's DC, charge-curve and trim-search figures, and a whole batch run of the divider characterisation and of the noise budget's decks, are stored under the SHA-256 of all they depend on: the deck without its comment lines, with the project's included files spliced in and only the subcircuits that its instances reach (the kit's files by path, size and time), the .spiceinit beside the deck, the programs that a d_cosim loads, ngspice's version and binary, and for a measured record the source of the code that measured it. A bench that needs a result another has made takes it, and one that needs a result being made waits for it. A patch changes the key of every deck that reaches what it patches, so a fault's patched circuits are always simulated. Under `signoff sim`, where SOALO_SIM_CACHE is not set, everything runs.

Each bench's netlist holds every cell that the bench names, so a key of the whole included file would differ between benches whose cell lists differ, and would change with a patch to a cell that a deck never instantiates. The key therefore takes only the subcircuits reached from the deck's own instances. A subcircuit that no instance reaches is never expanded, so it cannot change a run. With it the oscillator deck of the divider bench's drive and of the loop's characterisation gave one key at tt and one at ss, from the folders of the stopped clean-clone run at 297c4a4, and the planted pump fault's model runs take the oscillator and divider characterisation that the run has made, since neither deck reaches the pump.

Magic extracts each finger of the drawn CML cell as a transistor of its own: 170 in the cell, of which 113 differ in nodes or sizes, each evaluated at every time point of every deck that holds the cell. At a corner without mismatch `benches/corner.py` now writes each set of transistors that share every node and every parameter as one of multiplicity m. Parallel transistors with the same nodes and sizes carry the same currents and charges, so the circuit is the same: the divider bench's held run at ss moved by at most 1e-11 V, in 12% less time, and a unit test holds four fingers, drawn and merged, to the same current within 1e-9. Each transistor draws its own mismatch, so the mismatch samples keep the netlist as extracted.

Of those 113, many are one finger drawn with drain and source the other way round, and four are dummies with every terminal on one node. The kit's transistors are symmetric, so a finger whose drain and source are swapped, with its areas and perimeters swapped as well, is the same device: two such fingers in ngspice carried the same transient current within 1e-15 A. A dummy carries nothing. The merge now orders drain and source before it compares, and leaves the dummies out, which leaves 73 transistors in the cell. Fingers with different areas stay apart, because one of averaged area moved a transient current by 2e-5 of itself. In 40 ns of the divider bench's first part at tt, run from the stopped run's folders, the new netlist took 56.5 CPU-seconds against 66.7 for the old, and moved every edge of div_out, the retiming and the cml outputs by less than 1 fs and of the CMOS clock by at most 49 fs.

`signoff sim signoff/soalo.toml vco --corner tt` on 2026-12-24 at 297c4a4's benches (schematic with the extracted CML cell, fingers merged) ran its two runs (tt, and tt at 85 °C and 1.71 V) side by side in 1437 and 1434 CPU-seconds, against 1917 and 1741 for the same command on the same machine earlier that day, and printed the figures of the results table at 0f0cbf7 (bank 1.465 to 1.794 GHz, overlap 271.5%, pushing 2.102 MHz/V, varactor 1.633 V). Run again with the same store it took 3.3 s and printed the same figures.

The loop bench no longer limits its runs in minutes (design failures, below), and `signoff/soalo.toml` sets patience = 2, which doubles sign-off's time-out for every bench: its minutes were set on machines that ran the sign-off about twice as fast as this one.

## Worker slots

`make test` runs the two configurations side by side, and each `signoff run` takes eight worker slots by default, so up to sixteen bench commands ran at once before their own side-by-side runs. The stopped clean-clone run at 297c4a4 held 17 runnable processes on the eight processors for its first hour, where eight simulators do the work of about 4.3 alone and sixteen do about 11% less than eight (Bench CPU against what the rows read).

A clean-clone run at a4616fc gave soalo's run six slots and the cml cell's three. It was stopped after 80 minutes, with soalo's spec check still in the pump samples. The cml cell's configuration ended after 38 minutes (SIGNOFF PASS, spec check 821 s, faults 1443 s), and from then on soalo's six slots, most of them pump samples of one process each, held the load at five to six, so two processors stood idle. The benches that had ended took much less CPU than in the run at 297c4a4: the loop bench 2600, 2459 and 2832 CPU-seconds at tt, ss and ff (characterisation 704 to 848), the divider bench 1710 to 1877 at the corners and 1600 to 1739 in the mismatch samples, the model bench 1090 at tt and 137 and 163 at ss and ff, whose characterisation the loop bench had made, and the vco bench 1133 and 957 at tt and ss. soalo's run now takes eight slots and the cml cell's two, so the cell's short run ends well inside soalo's and leaves it every processor.

The clean-clone run at ce1af7e, with those slots, took 6422 s (107.0 minutes) and 43579 CPU-seconds of user time. The cml cell's configuration passed (spec check 1446 s, faults 1577 s). soalo's spec check took 5270 s and its faults 1043 s, and it failed on the vco bench's run at ff, 85 °C and 1.71 V (design failures, Stored points in the order of their keys) besides the listed rows. The run ended inside CI's 120 minutes and outside the 75 that sign-off aims under.

## Runs behind the hand-kept results tables

Until the results tables were generated by `make results` from one sign-off run, the README's table was kept by hand, and each of its rows named the run that made it. The runs it named were these, as the README gave them:

The README's rows marked 1d22560 come from development runs of `signoff sim signoff/soalo.toml` on commit 1d22560 (2026-12-23): the vco and divider benches at tt, ss and ff and the model bench at tt, whose oscillator takes its varactor taps and gate bias from a reference inside it instead of a share of vdd and carries the tank's whole load, and the rows at ff, 85 C and 1.71 V from `make crossings` on the same commit, whose ff_hot crossing has those conditions (`doc/notes/vco.md`, Figures at every corner and crossing). The row marked 4583890 comes from a development run of `signoff sim signoff/soalo.toml flow` on that commit, whose constraints time the word against d. `benches/results/crossings.txt` holds every bench at the six crossings of the ranges on the same circuits. The README's rows marked e7e66c7 come from development runs of `signoff sim` on commit e7e66c7 (divider, cml and loop at tt, ss and ff, model at tt), whose divider, cml, model and loop benches drive the divider from the oscillator's least swing at their own corner, behind the coil's series elements, with the bias block's currents, and anchor the divider bench's word changes on the run's own load edges. The divider's ss column comes from one run with its five mismatch samples and the row at -40 C, its tt and ff columns from the same bench before the word changes were anchored, which moves the word changes and not the circuit, and the cml row from `signoff sim signoff/cml_div23.toml cml` at each corner. The README's rows marked 397c2a4 come from the clean-clone run of `.ci/run` at 397c2a4 on 2026-12-22 (45.9 minutes; soalo OPEN on the two rows of `signoff/pending`, jitter and vco_varactor, cml_div23 SIGNOFF PASS), whose loop bench starts the ten transistor cycles in lock, judges every divider period and correction, and compares the step with the model by rise rate and rise time. The same run gave every figure marked f271a91 again. The README's rows marked f271a91 come from development runs of `signoff sim signoff/soalo.toml` with that bench at tt, ss and ff on commit f271a91, which reads the spur under the modulator and the oscillator's stress at the pump's compliance ends, and takes the charge share of 0.80 in the gain trim. The divider and CML cell rows marked b9d2576 come from the clean-clone run of `.ci/run` at b9d2576 on 2026-12-22 (44.7 minutes; soalo OPEN on the jitter row alone, cml_div23 SIGNOFF PASS), with the redrawn cell of `doc/notes/layout.md`. Every other figure in this table, except the loop rows marked ac057d7, comes from one run of `.ci/run` in a fresh clone of main at commit c61e0d7 on 2026-12-22, which ran `signoff run signoff/soalo.toml` at tt, ss and ff with the extracted CML cell in every bench, and `signoff run signoff/cml_div23.toml` beside it. The cell's configuration ended OPEN (its one open item is a planted fault that the cell survives, listed in `signoff/pending`), and soalo's ended FAIL. The jitter row failed as listed in `signoff/pending`, and the loop bench at ff stopped: its ten-cycle transistor run ended at 68.9 ns on a Newton iterate of -721 V in a varactor's cosh. The loop rows marked ac057d7 come from the next clean-clone run of `.ci/run`, at ac057d7, whose ten-cycle run takes the default solver in place of klu (`doc/notes/loop.md`); its settling-run figures at tt and ss equal those of c61e0d7. Its loop figures were read from the bench's printout while that run was still going on. The crossing rows at ss and -40 C and at ff, 85 C and 1.71 V are rows of soalo's configuration and were met in the same run. The whole run took 42.7 minutes. The synthesis in the same run (`make logic-synth`, typical Liberty) gave 3045 cells and 29419 um2, before placement and routing.

The extraction moved these figures. Each is given with the extracted cell from the run at c61e0d7, and in parentheses with the cell's schematic from the divider, loop and vco benches of `.ci/run` at 96c2b03, which had ended when that run was stopped, before div_retime's conversion had a bias diode of its own (the run at 5bb8275 gave the same figures). The oscillator's gate bias, div_retime's low-threshold conversion and the interface's stronger inverter changed at 40fc239, between the two runs, so the divider, loop and vco figures differ by more than the extraction:

| figure | tt | ss | ff |
|---|---|---|---|
| div_out delay at 2.0 GHz, mean of the moduli (ps) | 3006.4 (3054.6) | 3076.5 (3305.5) | 2950.2 (2968.0) |
| delay spread over the moduli (ps) | 0.43 (0.26) | 0.67 (1.47) | 0.19 (0.42) |
| least retiming margin (ps) | 189 (189) | 159 (174) | 202 (174) |
| bank at the window ends (GHz) | 1.492 to 1.810 (1.493 to 1.811) | 1.414 to 1.723 (1.414 to 1.724) | 1.578 to 1.905 (1.579 to 1.907) |
| analog supply power in lock (mW) | 17.82 (17.3) | 15.45 (15.0) | 19.61 (19.0) |
| CML cell's highest input frequency into the next cell (GHz) | 4.25 (7.78) | 3.50 (6.28) | 5.25 (9.44) |

Without its own bias for the conversion, the extracted cell had spread div_out by 2.13 ps at ss, over the row's 2 ps (`doc/notes/divider.md`, Delay that follows the modulus at ss). The highest frequencies of the cell come from the cml bench of the run at c61e0d7 in 250 MHz steps, and those of the schematic from the bench as it stood at c48cfb1, with 50 MHz steps, which gave 4.38, 3.56 and 5.31 GHz extracted.

The datasheet kept a second table by hand beside its results table, of figures that describe the blocks without a row to judge them, until `make results` wrote those figures from the same run. Its rows, each with the run it named, were these (schematic with the extracted CML cell unless marked):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| div_out delay at 2.0 GHz, mean of the moduli (ps) | 3006.1 | 3076.2 | 2950.2 | 397c2a4 |
| PFD reset pulse (ps) | 231 | 302 | 179 | c61e0d7 |
| pump charge per cycle over DC current | 0.80 | 0.81 | 0.79 | c61e0d7 |
| ten transistor cycles: periods judged and wrong, corrections right and wrong, vtune drift (mV) | 12, 0; 11, 0; -8.3 | 12, 0; 8, 0; -8.0 | 12, 0; 11, 0; -7.7 | 397c2a4 |
| CML cell area (um2), extracted wiring (fF) | 5325, 397 | | | b9d2576, layout |
| routed logic: cells, area (um2) | 4257, 38242 | | | 397c2a4, routed logic |
| logic cells on the typical Liberty before placement | 3113 (29317 um2) | | | 397c2a4, synthesis |

The runs at 397c2a4 and b9d2576 are the clean-clone runs of `.ci/run` named above, and the run at 397c2a4 gave the cell the same area, wiring and highest input frequencies as the one at b9d2576 (4.5, 3.5 and 5.5 GHz at tt, ss and ff). The synthesis count came from `make logic-synth`, which `make test` ran in the run at 397c2a4. The datasheet's text beside the tables quoted, from other runs, the varactor's largest voltage of 1.63, 1.53 and 1.81 V at tt, ss and ff (development runs of the vco bench on 1d22560) and the jitter's shares at tt from the model bench of the sign-off run at 6a6cf30: 1.49 ps from the MASH quantisation, 1.69 ps folded by the pump's charge curve, 0.21 ps from the oscillator, 0.74 ps from the pump, 0.09 ps from the filter, 0.08 ps from the PFD, 0.03 ps from the divider's delay spread and 0.01 ps from the bias, each an estimate.

## What sets the time

With the loop's rows first (5bb8275), the benches took 47.9 minutes and held about 350 CPU-minutes, 44 minutes of eight processors, so the bench stretch is now set by throughput alone. The three loop corners and five of the eight divider runs took the eight slots at the start, and the loop corners ended after 23.6 to 27.2 minutes. The model, vco and pump runs followed as slots came free, the model at tt ended at 42.6 minutes and the last pump sample at 47.9. The faults then took 12.8 minutes. Every row figure and every per-corner figure of the README's table came out as in ca895bd.

The paragraphs below describe the runs before the reordering.

The stretch ahead of the loop holds about 270 CPU-minutes of vco, divider, model and pump runs, and it took 36.6 to 37.5 minutes in all three runs, whatever each bench did inside. The divider is 150 CPU-minutes of it: 802 ns at ten picoseconds a step at each corner, and 623 ns in each of the five mismatch samples, which now stop after the 2.0 GHz segment. Running a bench's independent simulations side by side does not shorten this stretch, because every slot is already busy, and the CPU time of each run grows when more simulators than processors share the machine. The oscillator bench split into four processes at the start of the run raised its CPU from 1260 to 2064 seconds in all, and stretched the divider runs beside it from 23 to 30 minutes.

The loop bench is the critical path after that. Its settling run is the longest single simulation, 641 to 896 CPU-seconds in the first two runs, and the ten-cycle transistor run beside it 476 to 718. The same settling deck, identical to the byte at tt, took 832 CPU-seconds in the second run and 1268 in the third, so the machine's own speed moves a run by a third from one hour to the next.

The faults run the vco bench and the model bench at three corners each, two corners of a fault at a time.

## Changes and their results

- The model and loop benches run the pump, oscillator and divider characterisation side by side, the model bench runs the trim search beside the nominal charge curve and the budget's noise simulations beside the cold starts, and the loop bench runs the settling run beside the ten-cycle transistor run. The loop bench fell from about 25 to about 18 minutes and the faults from 21.4 to 11.8 minutes (a78c53c).
- The divider's mismatch samples run the 2.0 GHz segment alone (`doc/notes/divider.md`, Parts and mismatch samples), 1068 CPU-seconds of the whole process a sample (a78c53c) against 1375 of analysis time alone before.
- klu in place of the default solver gives the divider bench the same figures to every printed digit at tt, ss, ff and in the samples, in 12 % less CPU time (ca895bd against a78c53c). It gives the ten-cycle transistor run the same div_out edges to 0.5 fs in 15 % less. In the settling run it moved the reference edges by 3 ps in 6 % less time, and in the pump's sessions, which run at a reltol of 1e-4, it took seven times as long and moved the static phase error from 5.62 to 6.33 ps (development runs at tt). Only the divider bench and the divider characterisation use it now. The ten-cycle run went back to the default solver at ac057d7, because with klu it stopped at ff on a varactor's cosh (`doc/notes/loop.md`).
- The oscillator bench gives a process at least twelve points, so only its main run of about 60 points is shared out.

## Design failures

**Side by side only on free processors.** Taking as many worker processes as processors were free, read from the kernel's count of runnable processes, made the model bench run its parts one after another while the divider and pump runs held the machine. The model bench at tt then took 19.9 minutes instead of 10.7, and the stretch ahead of the loop did not shorten (36.6 minutes). The loop bench, which takes at least three processes however busy the machine is, started its characterisation beside the last pump samples and took 7.5 minutes over it, then ran its settling run at 1140 to 1270 CPU-seconds. That run (ca895bd) took 85.7 minutes.

**The charge curve split between two processes.** See `doc/notes/model.md`, Failure notes. The curve stays one run.

**Limits in minutes on a slower machine.** The loop bench stopped any ngspice run that took longer than a set number of minutes by the clock: 25 for the ten-cycle run, 40 for the settling run and 10 for the transistor oscillator's point. On a machine half as fast, with every processor busy, the ten-cycle run at tt and ff passed its 25 minutes and the bench failed with no figure, though the run at ss ended in 742 CPU-seconds. The runs now have no limit of their own: ngspice ends a run whose step falls too small, and sign-off's time-out for the bench ends one that runs on.


**Stored points in the order of their keys.** The store handed the oscillator points still to be made to the bench in the order of their SHA-256 keys, so each deck ran its points in an order unlike the bench's own. Each point of a deck starts from the solution that the point before it left, and in the clean-clone run at ce1af7e the vco bench at ff, 85 °C and 1.71 V stopped when its fourth point (band 0 at 1.0925 V) hit a varactor's cosh at 18.5 ns. The same eight points in the bench's own order ran clean with the same netlist and start-up file, and the fourth alone ran clean too. The stopped deck failed in the same way with the cml cell unmerged, merged as at 297c4a4 and merged as now, so the merge is not the cause. The store now keeps the caller's order.
