# Calibration logic and loop model notes

## Logic

The logic is one top, `soalo_logic` (`rtl/soalo_logic.sv`), clocked by the 100 MHz reference. Its register port is synchronous to the reference, and read data is registered one cycle after the address. The divider output clocks only the 8-bit Gray counter in `rtl/divider_counter.sv`, which the reference domain reads on its falling edge through two flops and turns into the number of divider edges in each reference cycle. The band search, the gain trim and the lock detector all count from that number.

| module | file | function |
|---|---|---|
| registers | rtl/registers.sv | register map, sticky loss of lock |
| sequencer | rtl/sequencer.sv | start-up and calibration states, force taps, pfd, bias and modulator enables |
| band_search | rtl/band_search.sv | six successive-approximation counts and one neighbour count at 8 over 512 cycles |
| gain_trim | rtl/gain_trim.sv | two counts at 8 over 2048 cycles at the low and high taps, gain code by restoring division |
| lock_detect | rtl/lock_detect.sv | four equal 256-cycle windows set locked, a running edge difference of two sets loss of lock |
| divider_counter | rtl/divider_counter.sv | Gray counter on div_out and its synchroniser |
| mash | rtl/mash.sv | MASH 1-1-1 and 1-1, held in reset at word 8 until the loop closes |

The sequencer runs through bias wait (1 us), vtune precharge at the middle tap (2 us), band search, gain trim, settling at the middle tap (3 us), lock wait and locked. Its cycle counter is cleared on every step into a timed state, including the step from the band search straight to settling that a manual gain code takes. The gain trim waits 5 us on each tap before its count, because the forced pump output reaches C2 through the force resistance and R2 (about 1.5 us at tt). A completed write of the channel register restarts from band search in every state from band search on. A loss of lock restarts from the precharge when restart is enabled, and otherwise returns to lock wait with the sticky flag set. Calibration fails only when the search ends at band 0 or 63 with the channel more than three counts (4.7 MHz) beyond that band at the middle tap. The sequencer then holds the middle tap with the pfd disabled and never asserts locked.

The gain code is the number of pump units that holds Kvco·Icp/N at 35 MHz/V times 150 uA over 16.4, less the 24 units of code 0. Kvco is the count difference across the 0.6 V chord, and one unit is taken as 3 uA times 0.80, the pump's charge per cycle over its DC current as the pump bench measures it on the schematic at tt (0.81 at ss, 0.79 at ff). A code beyond 0 or 63 is clamped and flagged in the status, and the loop still closes.

The gain trim registers the product of the channel and its constant a cycle ahead of the division, and the band search registers its final comparisons in a state of their own before the choice, so that neither sits on a single-cycle path from the channel register. The channel changes only on a write, which restarts the calibration. The modulator is held in its asynchronous reset, with its word at 8, while the loop is open. The hold is released on the falling reference edge, so the word still changes only there.

### Registers

| address | name | bits | reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 restart on loss of lock, 2 dither, 3 MASH 1-1 mode, 4 manual band, 5 manual gain | 0x06 |
| 1 | channel | 28:24 integer part, 23:0 fraction | 16.0 |
| 2 | trim | 4:0 signed pump trim | 0 |
| 3 | manual | 5:0 band, 13:8 gain code | band 32, gain 26 |
| 4 | lock | 3:0 equal windows to lock (0 reads as 1) | 4 |
| 5 | status | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 calibration failed, 3 gain saturated, 7:4 state, 13:8 band, 21:16 gain code | 0 |

### Outputs

| port | width | drives |
|---|---|---|
| band | 6 | vco band |
| gain | 6 | pump gain |
| trim | 5 | pump trim |
| force_select | 2 | pump force taps, 01 low, 10 middle, 11 high |
| pfd_enable | 1 | pfd en |
| bias_enable | 1 | bias en |
| word | 5 | divider word, changed on the falling reference edge |
| status | 4 | gain saturated, calibration failed, loss of lock, locked |

Synthesis with Yosys (`make logic-synth`: `read_slang`, `synth`, the typical sky130_fd_sc_hd Liberty for `dfflibmap` and `abc`) gives 3113 cells and 29317 um² of cell area (`make logic-synth` on the RTL of f271a91, 22 December 2026).

## Model

`model/loop_model.sv` is the real-number model of the analog loop for Icarus. It reads its parameters from the file named by `+params=FILE` and stops on a missing file, a missing or unknown name, or a line that does not hold one name and one number. `+vtune0=V` sets the starting voltage of every filter node.

The filter is C1 at the pump output, R2 in series with C2, and R3 to C3 at vtune, with the force tap joined to the pump output through force_r_ohm. The model diagonalises the symmetric form of the network once for each force state (three modes, one of them the charge-conserving mode of the open filter), and advances the modes exactly between events, since the pump and force currents are constant there. The oscillator runs at f = f_band (1 + a1·dv + a2·dv²) with dv measured from the middle tap. Its phase is integrated exactly in a1 and by the trapezoid rule in a2, and the next divider edge is found by Newton steps on that phase. A change of the pump, force, band or gain restarts the prediction, so no signal toggles at the oscillator rate.

The divider loads its word on its own output edge, and a word loaded on one edge sets the period that starts div_latency_periods - 1 edges later. div_out rises after the delay of the modulus of the period that ends (moduli without a measured delay take the nearest measured one). The modulus follows the hardware rule, 16 plus the low four bits when bit 4 is set and 8 plus the low three bits otherwise. The pfd is tristate with a reset pulse of pfd_reset_s. The up current is the effective unit times (24 + gain) plus the trim bits 3 to 0, and the down current carries the mismatch and the 16 units of trim bit 4. A pump pulse stops when the pump output comes within 0.1 V of a rail, which stands in for the pump's loss of compliance during acquisition.

Immediate assertions stop the run when vtune leaves the rails, when a loaded word is unknown or below 8, and, while locked, when the word changes within 50 ps of the load edge. Outside lock such a word is taken mixed, bit by bit from a fixed-seed random choice.

## Results

### Logic bench

The logic bench (`tb/logic_bench.py`, row logic_bench) runs each case in its own Icarus process around the model, two at a time, with the committed tt parameter file. Every case that searches prints the band it chose, and the bench judges that band against the parameter file's band table. The band nearest the channel is accepted, and so is its neighbour when the neighbour lies at most one count of the search (1.5625 MHz, modulus 8 over 512 reference cycles) farther from the channel, because the search cannot tell two such bands apart. Every settle that runs on into lock wait must last exactly 300 cycles.

The figures below come from `signoff sim signoff/soalo.toml logic --corner tt` on the logic and bench of f271a91, run on 22 December 2026. The bench took 43.2 CPU-seconds of Icarus, against 39.5 CPU-seconds for the twelve cases before.

| case | result | figure |
|---|---|---|
| cold_16_0 | pass | cold start 106.2 us, band 25 |
| cold_16_4 | pass | cold start 106.2 us, band 34 |
| cold_16_8 | pass | cold start 106.2 us, band 42 |
| calibration_failure | pass | bank moved 10% up, band 0, never locked |
| gain_saturated | pass | oscillator gain tripled, code 0 flagged, locked, band 34 |
| residual_3mhz | pass | loss of lock 8.56 us after the loop was opened 3 MHz off |
| lock_hold | pass | locked 50 us on 16.4 without loss |
| channel_write | pass | 16.0 to 16.8 while locked, relocked after 103.1 us, bands 25 and 42 |
| channel_write_held | pass | the same with restart on loss of lock disabled |
| reset_band_search | pass | outputs at reset values, relocked after 106.2 us |
| reset_gain_trim | pass | outputs at reset values, relocked after 106.2 us |
| mash_1_1 | pass | words within 15 to 18, a span of 1 over 5000 cycles in lock |
| manual_band_gain | pass | locked 18.8 us after enable |
| manual_gain | pass | gain code 34 held, band searched, one settle of 300 cycles, locked after 55.1 us |

The cold start is the same on every channel because every count has a fixed length and lock is declared at a window boundary. With the lock detector patched to clear its running difference at every window (`tests/faults/lock_window_clear.patch`), residual_3mhz fails and the bench reports one failure.

The band check was tried on copies of the logic with the search changed, in development runs of the bench on the same day. A plain successive approximation without the neighbour count chooses band 33 on 16.4, 3.76 MHz below the channel where band 34 lies 0.97 MHz above it, and nine cases fail (calibration_failure as well, since that copy also skips the end check). With the comparison of the count against the band below reversed, bands 26, 33 and 41 are chosen and eleven cases fail. With the comparison against the band above reversed, band 43 is chosen on 16.8 and three cases fail. With the counter left uncleared after the search, manual_gain settles for 260 cycles and fails.

### Calibration failure at the top of the bank

calibration_failure_top moves every band of the parameter file 10% down, so band 63 (1.7996 GHz at tt) lands at 1.6196 GHz, below the channel 16.8. The search must then end on band 63 with calibration failed set, the pfd off and no lock within 200 us, the mirror image of calibration_failure at band 0.

`signoff sim signoff/soalo.toml logic` on the logic and bench of 623e799 ran 15 cases with no failure, 0 unknown outputs after reset and 46.3 CPU-seconds of Icarus. calibration_failure_top ended on band 63 with calibration failed set. The other fourteen cases gave the lock times of the table above. With the parameter file committed at that commit the cold starts chose bands 24, 33 and 41 on 16.0, 16.4 and 16.8, each an allowed one. Run with the unmoved parameter file in a development run of the same image, the case locks on band 41 and fails.

### Model runs

The model bench's cold starts use this logic. `signoff sim signoff/soalo.toml model --corner tt,ss,ff --samples 0` on f271a91, with the model's parameters characterised at each corner from the schematic and the extracted CML cell, chose gain codes 38, 38 and 39 on 16.0, 16.4 and 16.8 at tt with bands 25, 34 and 42, for crossovers of 0.912, 0.950 and 0.998 MHz and phase margins of 58.7°, 58.3° and 57.6°. At ss the crossovers are 0.949, 0.948 and 1.008 MHz with 55.3° the least margin, and at ff 0.931, 0.954 and 1.006 MHz with 58.6°. The clean-clone run at b9d2576, with the charge share of 0.86, had given a worst crossover of 0.860 MHz at tt.

The two runs below come from the model with the development parameters typed in from the tt figures of the pump, filter and oscillator notes (bank 1.490 to 1.815 GHz, 35 MHz/V, 10 kohm force source, 130 ps divider delay, 2.58 uA unit) and the gain trim's earlier charge share of 0.86.

| run | figure |
|---|---|
| `tb/cold_start_tb.sv`, N = 16.4 | locked at 106.2 us, band 34, gain code 34, vtune 0.806 V, 8.6 CPU-seconds |
| `tb/step_tb.sv`, band 34, gain code 34, N = 16.4 stepped by 0.02 at 5 us | vtune from 0.810 V to 0.865 V with a peak of 0.872 V, 1.6 CPU-seconds for 15 us |

## Failure notes

**Reset never reached the flops.** The first cold start ran with every divider count unknown. The bench declared its reset with an initialiser, which makes no falling edge in Icarus, so the asynchronous resets never fired. Each bench now drives its reset low in its initial block.

**Strings in case statements.** Icarus 13 compiled a `case` on a string but failed at run time with an operand width error. The parameter reader and the logic bench select by comparing strings in `if` chains.

**A long boolean return.** A function that returned `!$isunknown({...}) && ... == ...` over the top's outputs returned 0 with every term true. The check now collects the unknown bits in a loop and compares with `===`.

**Polled oscillator.** The first model re-predicted the divider edge every nanosecond and took 0.23 CPU-seconds a simulated microsecond with the taps forced. Predicting the edge by Newton steps on the exact phase and waking only on a change of the pump, force or band brought a cold start to about 9 CPU-seconds.

**Pump past the rails.** With the pfd enabled at an arbitrary phase and 1.6 MHz of error, the ideal pump drove vtune below 0 V within 0.2 us. The pump current now stops for the rest of a pulse when the pump output comes within 0.1 V of a rail.

**Open loop read as locked.** With the loop opened by the bench, the word met the load edge before the detector saw the loss, and the stable-word assertion stopped the run. The bench passes locked to the model only while its loop is closed.

**Slips of an open loop.** With the loop opened 3 MHz off, the divider loaded 16.424 on average against a word mean of 16.400, because edges near the word change take repeated or skipped words. Slips therefore come about every 7 us rather than 5.5 us, and loss of lock was set after 18.1 us. The case allows 30 us.

**Band choice unchecked.** The bench judged the cold starts by lock time, vtune and the saturation flag alone, so a search without its neighbour count, or with either final comparison reversed, passed every case while it locked on a band up to 5.2 MHz from the channel. Each case that searches now prints its band, and the bench judges it against the parameter file's table. The channel write also runs with restart on loss of lock disabled, so a write that restarts the calibration only when that bit is set fails.

**Failure at the top untested.** Calibration failure was run only with the bank moved up, so the search's failure branch at band 63 never ran. calibration_failure_top moves the bank 10% down and runs 16.8.

**Settle cut short after the search.** The sequencer's cycle counter runs free through the band search, and the step from the search straight to settling, which a manual gain code takes, did not clear it. The settle then lasted anywhere from 1 to 512 cycles. The steps out of restart and out of the search now clear the counter, and the bench times every settle.

**Gain trim on an old charge share.** The gain trim took one unit as 3 uA times 0.86, the charge share of the pump's first characterisation. The pump bench now gives 0.80 at tt (0.81 at ss, 0.79 at ff), so every code came out about 7% low and the worst crossover at tt was 0.874 MHz against the 0.95 MHz design point. The trim and the loop and pump benches' gain codes now use 0.80, and the crossovers at tt lie from 0.912 to 0.998 MHz (model bench on f271a91).
