Design review
=============

The plan was reviewed before design against the specification. Each finding below was shown with a failing case, and the plan was changed before any circuit was drawn. No limit of the specification was eased. The last column names the test or run that covers the fix; where that part is not built yet it says so, and the part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain trim counted the divider at 16 over 1024 reference cycles (1.56 MHz a count). At 15 MHz/V the chord is 7.7 counts, so the gain is off by up to 26% and the bandwidth reaches 0.64 MHz at ff and 1.44 MHz at ss.
     - fatal
     - Count at 8 over 2048 cycles (0.39 MHz a count) across a 0.6 V chord between vdd-scaled taps, with a least gain of 25 MHz/V, so a chord is at least 36 counts (6%).
     - Rows bandwidth and phase_margin (model bench, with the RTL's count quantisation).
   * - 2
     - R2·C2 spans 0.74 to 1.31 of nominal between ff and ss, not 0.81 to 1.20. With the gain error the phase margin fell to 49.7° at ss and the bandwidth below 0.7 MHz at ff.
     - fatal
     - The pump unit is a fraction of vdd across res_high_po, so Icp·R2 is a resistor ratio and vdd cancels against the force taps. The filter is centred at 0.95 MHz with C2/C1 near 60.
     - Pump unit in ``spice/pump.spice``. Rows bandwidth and phase_margin, and rows model_step_level and model_step_time at every corner.
   * - 3
     - MASH 1-1-1 quantisation through the filter integrates to 1.38 ps, not 0.6 ps. A hot trim then pushed the total past 2.0 ps.
     - serious
     - MASH budgeted at 1.35 ps nominal and 1.56 ps at the top of the bandwidth spread, 1.53 ps in total.
     - Row jitter (model bench noise budget).
   * - 4
     - The lock detector read the Gray count on the rising reference edge, where the divider edges sit in lock. Half the locked windows counted 255 or 257, and cold start overran 120 µs.
     - fatal
     - The count is read on the falling reference edge, 3.9 to 6.1 ns from every divider edge in lock.
     - Row cold_start, and the logic bench's cold start on 16.4.
   * - 5
     - The divider row asks for all 64 ordered pairs of moduli 13 to 20, which a MASH 1-1-1 alone never makes (13 after 13, 20 after 20).
     - fatal
     - The divider sequence opens with 65 moduli that hold all 64 pairs, then the modulator's own output follows.
     - Row divider_pairs (divider bench).
   * - 6
     - The divider bench changed the word at one fixed time, while in lock the change moves by ±1.8 VCO periods and in acquisition sweeps the whole period. A split read at 15/16 gives 31 or 8.
     - serious
     - The divider loads the word on its own output edge into a register that drives the cells. The bench moves the change by the modulator's wander.
     - Rows divider_periods and divider_mismatch (divider bench). The sweep run is written but not yet a bench of the configuration.
   * - 7
     - At 15 MHz/V the window spans 2.5 bands, and a plain successive approximation at 3.1 MHz a count ends up to 7.9 MHz off, so vtune leaves the window.
     - serious
     - Search at 8 with a final comparison against the neighbouring band, a window of 0.55 to 1.15 V and at least 25 MHz/V.
     - Rows bank_low, bank_high and band_overlap (VCO bench), the logic bench's cold starts on 16.0 and 16.8, and row cold_start.
   * - 8
     - The gain code spanned 4.9:1 while gain, bias, capacitance and N spread 7.2:1. A saturated code meant calibration failure.
     - serious
     - A 6-bit code over a vdd/R unit (72 to 261 µA). A saturated gain code is flagged and the loop still closes.
     - Gain code in ``spice/pump.spice``. Logic bench case gain_saturated.
   * - 9
     - The extension retimed its output with cell 2's modulus pulse, which comes once per output period, so the flop passed a constant.
     - serious
     - Retime with cell 3's input clock.
     - Row divider_periods (divider bench).
   * - 10
     - MASH charge pulses put 0.16 to 0.28 V spikes on C1, which push the pump out of compliance at the window's edges and fold noise into the band.
     - serious
     - Window narrowed to 0.55 to 1.15 V. Pump currents held within 1% from 0.3 V below to 0.3 V above it.
     - Rows static_phase_error and reference_spur at every corner (pump bench).
   * - 11
     - Benches, mismatch samples and fault reruns add up to about 300 CPU-minutes.
     - minor
     - Loop run held near 20 minutes a corner, faults on short benches, and the two-run split that the specification allows where a corner passes 30 minutes.
     - CI time.
   * - 12
     - The vtune precharge at power-on was missing from the start-up budget, and bandwidth was not defined.
     - minor
     - Precharge counted in the 3 µs. Bandwidth is the open-loop unity-gain crossover in every figure.
     - Row cold_start (model bench).

Cases from the second review
----------------------------

These cases were first worked through by reading and arithmetic. Each is now covered by a bench named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Locked at 1640 MHz, the oscillator drifts until vtune reaches its limit 3 MHz short of the channel. A 256-cycle window counts 255 or 256, never off by two, so loss of lock is never set while the loop slips a cycle every 5.5 µs. Any error below 6.4 MHz behaves so.
     - serious
     - lock_detect keeps a running difference of divider and reference edges from the first of the four windows, never cleared between windows. At two it clears locked and sets loss of lock.
     - Logic bench case residual_3mhz, and the planted fault that clears the difference every window.
   * - 14
     - A trim code that nulls 15 ps of switch skew with a 200 ps reset pulse unbalances the currents by 7.5%. Against the MASH's 0.24 ns rms of error magnitude, half that mismatch folds about 9 ps rms of white noise, of which about 1.6 ps passes the loop. The total reaches 2.2 ps while the jitter budget has no such term.
     - serious
     - Measure pump charge against phase error over ±1.2 ns at the chosen trim code, add the folded MASH noise to the jitter estimate, and choose a trim code that meets both rows.
     - Pump bench charge curve over ±1.2 ns at the chosen code, and the folded term of the model bench noise budget. The trim search still chooses the code on the phase error alone.
   * - 15
     - A new channel written while locked goes straight to the modulator. The old band then needs 1.25 V (1.43 V with the search error), outside the window, while the edge counts still match and locked stays high.
     - serious
     - A completed channel write clears locked and restarts from band search, whether or not restart on loss of lock is enabled.
     - Logic bench case channel_write.

Review of the first closed loop
-------------------------------

The first loop was read as built, from its netlists, its benches and fresh runs of the divider bench at tt, ss and ff and of the loop bench at tt (schematic), with the modulator's bit-exact reference in numpy.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - div_out's delay follows the modulus of the period that ends (at tt 128 ps after a 16 or a 20, 75 ps after a 19, the same pattern at ss and ff). Retiming on cell 3's input clock leaves the delays of cells 1 and 2 and the ac-coupled interface in div_out. Under the modulator at N = 16.4 that is 15.5 ps rms at the PFD and about 5.6 ps rms of output jitter at tt.
     - fatal
     - div_retime retimes div_out again on cell 2's input clock, then on the rising and then the falling edge of the tank, and converts to CMOS with a dc-coupled stage whose delay does not follow the duty cycle.
     - Project rows divider_delay_spread (at most 2 ps) and divider_retime_margin (at least 100 ps), divider bench at tt, ss and ff; row jitter, whose divider term takes the measured delays.
   * - 17
     - The divider bench measured the delay from the last input edge before each output edge, so it wrapped at the 500 ps clock period (ff read 463 ps, slower than tt at 105 ps).
     - serious
     - The delay is measured from the input edge that ends the count.
     - Divider measurement tests, among them a trace past one clock period (``tests/test_divider_measure.py``).
   * - 18
     - The ten-cycle transistor run was judged on count and sign alone. Started at the sweep's lock voltage, its vtune fell by 0.1 V with a mean error of -450 ps, which a reader could not tell from a drift.
     - minor
     - The run prints its vtune drift and mean error beside the count and starts from the filter state at which the settling run comes to rest (the fitted curve's lock voltage, from which that run's filter rests within 0.31 mV at the three corners) corrected for the fitted oscillator's known error, so that it runs beside the settling run.
     - Loop bench printout of the transistor run at every corner.
   * - 19
     - At N = 16.4 the settling run's vtune carried 7.7 mV at 20 MHz from the modulator's near-periodic pattern, a fractional spur of -43 dBc and about 0.9 ps rms on its own.
     - serious
     - The noise budget takes the MASH term from the RTL's own sequence on the channel, spurs included.
     - Row jitter, from the model bench noise budget at tt, whose MASH term runs the RTL modulator in Icarus on the channel.
   * - 20
     - The loop bench took 48 CPU-minutes a corner and the whole CI 70 minutes, before the model, VCO, pump and logic benches existed.
     - serious
     - An event-driven fitted oscillator in the settling run, no separate first-edge runs, and a shorter divider sequence with the same pairs.
     - CI time, recorded with each landing.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - signoff runs a command bench once for each corner and sample, so the pump bench runs 33 times and the divider bench 8 times. A loop bench with its own transistor step would end CI near 64 to 72 minutes.
     - serious
     - The step against the model runs inside the settling run. A mismatch sample of the pump bench does only its trim search. The loop bench characterises only what it needs at its band.
     - CI time, recorded with each landing.
   * - 22
     - The jitter budget had no line for the MASH noise that the trimmed pump folds, and a 3 ps divider spread gives about 0.32 ps, more than the 0.3 ps line for PFD, divider and reference together.
     - serious
     - New lines of 0.3 ps for the folded pump term, 0.2 ps for a divider spread held to 2 ps, and 0.2 ps for PFD and reference. Total 1.55 ps, 1.74 ps at the top of the bandwidth spread.
     - Row jitter, from the model bench noise budget at tt, with the folded term from the pump characterisation's charge curve and the divider term from the measured delays.
   * - 23
     - div_retime's data path delay is fixed in time while its sampling clocks slow down in the loop (cell 1's output period is 1.19 to 1.25 ns at 1.60 to 1.68 GHz against 1.00 ns in the divider bench), so a sampling edge clear of the data in the bench can land inside the modulus spread in the loop and make div_out jump by about 1.2 ns with the modulus.
     - serious
     - Each retiming step's data-to-edge margin is measured with the eight moduli at 1.60, 1.68 and 2.0 GHz, and the smallest is held to 100 ps at every corner.
     - Project row divider_retime_margin, divider bench at tt, ss and ff.
   * - 24
     - The model's assertion that the word is stable at the divider's load edge fired on ordinary cold starts, because the divider runs free at 8 through calibration and its edges can cross the falling reference edge at loop closure.
     - minor
     - The stable word is asserted only while locked. During acquisition the model's divider takes the mixed word.
     - Logic bench cold-start cases.

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The divider bench drove the chain from 0.6 V a side behind 300 Ω, with ideal 20 µA references, at every corner, while the oscillator swings 0.28 to 0.48 V a side at tt and less at ss, and the bias block gives 12 to 28 µA over the corners.
     - serious
     - The divider bench, its mismatch samples, the characterisation behind the model and loop benches, and the cml bench each run the oscillator at their own corner first and drive the chain with its least swing over the bands that reach 1.58 to 1.70 GHz, behind the coil's series elements, with ib1, ib2 and ib_if from the bias block: 0.344, 0.304 and 0.390 V a side at tt, ss and ff, and 0.219 V at ss and -40 °C. A weak tank loses cycles from the bench's start state, which put a word change 0.14 ns from a load edge at ss, so each run first runs the start word alone and anchors the word changes on its own load edges. Every divider row holds. The spread at 2.0 GHz is 0.56, 0.75 and 0.28 ps and 1.42 ps at ss and -40 °C, the least retiming margin 189, 143, 200 and 147 ps (``doc/notes/divider.md``, Drive and Results).
     - Rows divider_periods, divider_pairs, divider_mismatch, divider_delay_spread, divider_retime_margin, their rows at ss and -40 °C, and cml_speed; ``tests/test_drive.py``, ``tests/test_divider_bench.py``, ``tests/test_divider_char.py``.
   * - 26
     - The ten transistor cycles were judged by the count of div_out edges and the sign of corrections over 100 ps, so a period one tank cycle long or short passed, and the modulator started from reset, so vtune's drift showed a start-up.
     - serious
     - The ten-cycle run saves the tank, the divider's load edge and the word bits, and judges every div_out period's length in tank cycles against the word in force with the divider bench's own measurement. The RTL modulator is clocked through the settling run's count of reference edges at the start of the run, the first reference edge comes at the loop's own phase error on that cycle, and the filter starts at the whole loop's own lock voltage. The bench prints the periods judged, the wrong ones and the corrections of each sign, and fails with fewer than three judged corrections. A wrong period or correction counts as a slip.
     - Rows lock and lock_typical; ``tests/test_loop_measure.py``.
   * - 27
     - The reference spur was read with the divider edge held at one lag, which is integer-N operation, while under MASH 1-1-1 the edge wanders about 430 ps rms and the mean pump current carries a line at the reference.
     - minor
     - The pump bench drives the PFD's divider input with the RTL modulator's own lags on N = 16.4 over 64 cycles, shifted to the loop's lock point until the charge nets under 0.2 fC a cycle, at the corner's highest oscillator gain. The spur is -78.7, -81.8 and -75.5 dBc at tt, ss and ff, against -100.5, -101.6 and -98.3 dBc integer-N, which stays printed (``doc/notes/pump.md``, Spur under the modulator).
     - Row reference_spur; ``tests/test_pump_measure.py`` (the lags from the words, the typical span, the lock shift and the line at the reference).
   * - 28
     - The model's step started from 0 V at an arbitrary phase while the settling run started in lock, and the level figure, the peak excursion, is mostly ΔN·fref/Kvco from the same curve on both sides, so it could not see the pump current.
     - serious
     - ``model/preset_step_tb.sv`` starts the model as the settling run starts, and both step N from 16.4 to 16.5 on the same reference edge. loop.step_level_error_pct is now the mean rate of vtune while it rises from half to nine tenths of its final excursion and loop.step_time_error_pct the time that rise takes, on vtune averaged over each reference period and then over five (finding 39). 0.7 and 1.3 times the pump current moved the rate by -36.9% and +35.7%, and 0.7 and 1.3 times R2 by -34.7% and +30.5% (``doc/notes/loop.md``, Step against the model).
     - Rows model_step_level and model_step_time; ``tests/test_loop_measure.py`` (the linear loop with 0.7 and 1.3 times the pump current and R2).
   * - 29
     - The logic bench never checked which band the search chose, and ran the channel write only with restart on loss of lock enabled.
     - serious
     - Each cold start prints its band and the bench accepts only the band nearest the channel in the parameter file's table, or its neighbour within one count. The channel write also runs with restart disabled. A plain successive approximation and each reversed comparison fail the bench on copies of the logic (``doc/notes/logic.md``).
     - Row logic_bench (14 cases); ``tests/test_logic_bench.py``.
   * - 30
     - The folded pump term comes from a static charge curve taken at gain code 26 while the loop runs near code 33, and the pump has memory, which a static curve cannot show. The budget is given at N = 16.4 alone.
     - serious
     - Not built yet. The curve is still taken at code 26, and the dynamic measurement (the RTL modulator's lags through the transistor pfd, pump and filter, with a fitted memory model folded over the budget's whole sequence) has not been run. The jitter row stands in ``signoff/pending``.
     - Row jitter (pending).
   * - 31
     - The three cures tried for jitter each straightened the pump's two slopes. A constant offset current would keep every cycle on one side, but it moves the static phase error near 1.3 ns, against the 25 ps row on the same channel. Most of the MASH term lies between 5 and 50 MHz, where the filter's third pole near 20 MHz leaves the shaped noise flat, and the pump's share is about 27 times its current's shot noise.
     - serious
     - Not built yet. The offset current is ruled out. Equal slopes with a reset-charge code, filtered mirror gates in the pump, and a third pole near 8 MHz are the next attempts on the jitter row, which stands in ``signoff/pending``.
     - Rows jitter (pending), phase_margin and static_phase_error.
   * - 32
     - The oscillator's device voltages were read at the window's ends only, while out of lock the pump can hold vtune at its compliance ends, where the varactor at ff in band 63 would pass 2.0 V.
     - serious
     - The vco bench runs bands 0 and 63 at 0.25 and 1.45 V (scaled with vdd) as well. The varactor reached 2.10 V at ff with vtune at the floor, over its 2.0 V. The top varactor group is now fed from a 1.65 V tap instead of vdd and the groups are re-placed at 0.30 to 1.65 V, which gives 1.79, 1.66 and 1.93 V at tt, ss and ff; every other stress row holds there (``doc/notes/vco.md``, Stress at the compliance ends). The crossing runs (``doc/notes/crossings.md``) take ss at -40 °C first.
     - Rows vco_varactor, vco_switch_gate_drain, vco_pair_gate_drain, vco_pair_drain_source and the hot rows; ``tests/test_vco_bench.py``.
   * - 33
     - The CML cell was to be drawn with no speed figure on its schematic. Cell 1's output node has a time constant near 200 ps that wiring will lengthen, and at 12 µA of bias the tails carry 120 µA and the swing falls under what the data pairs need, so 2.0 GHz at ss after extraction might hold by 10% at best.
     - serious
     - The cml bench ran on the schematic before the cell was drawn, at every corner and at ss with 12 µA in the cell and the oscillator's least swing. The drawing keeps the two halves of each pair's tracks apart, so that they do not load each other twice over, and its clock coupling sits beside the middle of the clock tracks.
     - Row cml_speed on the extracted cell at tt, ss and ff, and the 12 µA check at ss on the schematic and on the extracted cell (doc/notes/divider.md).
   * - 34
     - The logic has two clocks and half-cycle paths, and left unconstrained the Gray count from div_out into the reference domain would be timed as a related 1 ns path, whose slack clock skew alone can make negative.
     - serious
     - The flow's SDC declares the reference with both edges and div_out as a 4 ns clock, and bounds the Gray count into the synchroniser, and the release of reset into the Gray counter, by one div_out period without clock latency and with no hold check (``doc/notes/flow.md``).
     - Rows logic_setup_slack and logic_hold_slack (flow bench).
   * - 35
     - The gain trim took a charge share of 0.86 while the pump bench measures 0.79 to 0.81, so the loop gain was about 7% low, and the step from the band search straight to settling left the cycle counter running, so that settle lasted 1 to 512 cycles.
     - minor
     - The gain trim, the loop bench's preset and the pump bench's spur code take 0.80. The crossovers at tt now lie from 0.912 to 0.998 MHz (0.860 MHz at worst before), with 55.3° the least phase margin at ss. The steps out of restart and out of the search clear the counter, and the bench times every settle at 300 cycles.
     - Rows bandwidth, phase_margin, cold_start and logic_bench (case manual_gain).
   * - 36
     - A dynamic run of 300 to 500 cycles cannot be folded into a band that starts at 10 kHz (a fold known to be 0.74 ps read 0.07 to 1.11 ps over 60 windows), and a stimulus without the lock point's offset nets about 7 fC a cycle and drifts vtune by about 60 mV.
     - serious
     - Not built yet, with finding 30. The run is to be offset by the loop's lock point, and the pump's memory fitted from it and folded over the budget's whole sequence, with the fit's residual and the static figure printed beside it.
     - Row jitter (pending).
   * - 37
     - A constant charge on the reset pulse moves both sides' intercepts together, so it cannot remove the step between them or the curvature within a side, and equal slopes with today's step still fold about 0.79 ps.
     - serious
     - Not built yet. The up code is to be set once at each corner for equal slopes and the reset-charge code searched in each sample for the static phase error; what is left of the step and curvature becomes the pump's next target.
     - Rows jitter (pending) and static_phase_error.
   * - 38
     - A third pole at 5 MHz leaves 49.6° of phase margin at ss at the same crossover and 46.9° at the top of the gain spread. The charge share of 0.80 raises the loop gain by about 7.5% and the modulator's term with it.
     - serious
     - The charge share of 0.80 is in the gain trim (finding 35), and the jitter baseline was computed again with it (2.32 ps at tt). The third pole is unchanged; only a pole near 8 MHz, checked at ss at the top of the gain spread, is to be tried.
     - Rows phase_margin and jitter (pending).
   * - 39
     - The overshoot above the final excursion, and any figure normalised to the final excursion, hardly moves with the pump current.
     - serious
     - The level figure is a rate, the mean rise rate between half and nine tenths of the final excursion, which moves by more than 20% for 0.7 and 1.3 times the pump current or R2 in the model and in the linear loop of the tests.
     - Rows model_step_level and model_step_time.
   * - 40
     - Taking the modulator's state from the settling run would put the ten-cycle run after it, on the critical path.
     - serious
     - The RTL modulator is deterministic, so the ten-cycle run's Icarus block clocks it through the settling run's 280 reference edges in its first microseconds and checks its last two words against those of ``model/mash.py``. The two runs stay side by side; the whole loop's oscillator point adds about 90 CPU seconds before the ten cycles.
     - CI time in the closing note.
   * - 41
     - At ss and -40 °C the divider bench stopped with "the traced count ends disagree", because div_out came about 1.6 ns later than at ss and 85 °C, and with the oscillator's own swing the delay spread over the moduli reached 7.5 ps at 2.0 GHz.
     - serious
     - The measurement takes only whole tank periods from its traces and moves each segment's window by div_out's delay (L1 below). The conversion of div_retime and the interface's first inverter were resized for the slow cold crossing (C1). With the drive of finding 25 the spread there is 1.42 ps and the least retiming margin 147 ps.
     - Rows divider_delay_spread_cold and divider_retime_margin_cold at ss and -40 °C; ``tests/test_divider_measure.py``.
   * - L1
     - With the extracted CML cells in the divider bench, div_out came 3.3 to 4.0 ns after its count end at ss. The measurement's trace through the stages then landed whole tank periods apart and stopped a mismatch sample, the last period of the 1.60 GHz segment ended after the run, and the delay spread at 2.0 GHz rose to 2.13 ps against the 2 ps of divider_delay_spread, because the retiming's conversion followed the level of the shared bias node of div_retime.
     - serious
     - The measurement takes only the whole number of tank periods from the traces and moves each segment's window on by div_out's delay, and the run ends 8 ns after the last edge of the extension (the measurement part of finding 41). The conversion mirrors a bias diode of its own, which brought the spread at ss to 1.15 ps. The loop bench's transistor runs put 1 Tohm from every node to ground, after the run at tt stopped with a Newton iterate across a varactor.
     - Rows divider_delay_spread, divider_retime_margin, divider_periods and divider_mismatch, and the loop rows, at tt, ss and ff with the extracted cell (doc/notes/layout.md, The extracted cell in the loop).


Crossings, flow and the loop at ff
----------------------------------

These cases were found by the crossing runs, the logic flow and the clean-clone sign-off run, and were fixed as shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 1.71 V and -40 °C (findings 41 and 44) div_out's delay followed the modulus by 8.73 ps at 2.0 GHz. The conversion's regular-threshold followers left its pair's gates near threshold, and the idle mirror diode was still drifting at the next edge.
     - serious
     - Low-threshold followers and pair in the conversion, and a twice as wide first inverter in the interface (spread 0.51 ps, margin 187 ps there).
     - Rows divider_delay_spread_cold and divider_retime_margin_cold at ss and -40 °C, and ``make crossings``.
   * - C2
     - With low res and cap the beta multiplier's current rises about 1.6 times and the tank swing 1.7 times, and the pair's gate-drain voltage reached 2.05 to 2.16 V at ff and 85 °C, tt and ss with low passives.
     - serious
     - The pair's gate bias moved from 1.05 V to 1.35 V (gate-drain 1.86 V at the worst crossing).
     - Rows vco_pair_gate_drain_hot and vco_pair_drain_source_hot at ff, 85 °C and 1.71 V, and ``make crossings`` for the two crossings that a row cannot set.
   * - C3
     - The routed logic missed setup by 0.76 ns at the slow corner (ss_100C_1v60, 5% derate) on single-cycle paths through the modulator's three chained accumulators, the gain trim's product and the band search's final comparisons.
     - serious
     - The first sum, the product and the comparisons are registered a cycle ahead, with the modulator's words unchanged.
     - Row logic_setup_slack (flow bench), the modulator bench and the logic bench.
   * - C4
     - With the pair's gate at 1.35 V the ten-cycle transistor run at ff stopped at 68.9 ns on a Newton iterate of -721 V in a varactor's cosh.
     - minor
     - The transistor decks use the default solver in place of klu, with which the ff deck ran through under signoff's start-up file, where it had stopped with klu.
     - Rows lock and lock_offset at ff.

Review of the drawn CML cell
----------------------------

The drawn cell was read against the kit's technology LEF and run at ss, -40 °C and 1.71 V with the extracted cell. The findings below were fixed as shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The five tails' current, up to 1.64 mA where the bias block gives its most (32.1 µA at ss, low passives, 85 °C and 1.89 V), left the cell through one 0.30 µm met2 track and one met3 riser with a single via2 cut at each end, 3.4 times the LEF's limit for the cut and 2.0 times for the track. Single via1 cuts at the loads' heads and at the middle strips of the a b b a pairs carried a whole tail, 1.1 times their limit.
     - serious
     - A 1.2 µm met2 vss strap along the tail row with a pin at each end, two via1 cuts at each load head and on every drain strip that carries a whole tail, and a check in the layout script against the LEF's limits at the bias block's highest current, which gives each strip the larger share of the two halves beside it. Worst ratio 0.72, on the vdd rail.
     - ``make layout`` (the script refuses a layout over a limit), ``tests/test_layout_current.py`` (a path just inside its limit, the same path one cut short, and the drawing with a load head one cut short).
   * - 43
     - No island ended in a dummy gate, one half of every clock pair owned both end fingers, the outputs carried unequal drain strips, and the bias diode was one finger of another size at the far end of the tail row.
     - serious
     - Every pair on its own island with a tied-off gate at each end and the common node on the end strips: the data, regeneration and swallow pairs drawn a a b b, two fingers of 3 µm a half around its one drain strip, and the clock pairs a a b b b b a a. The five tails and the diode are one array of unit fingers, the diode's finger between the divider master's tail and the end-of-cycle slave's. A first redrawing with four fingers a half for every pair made the cell 118.8 µm wide and failed the divider under mismatch at ss (``doc/notes/layout.md``, Failures met while drawing); the cell is now 96.7 µm wide.
     - LVS of the cell with the dummies in the schematic, the extracted wiring table by net in ``doc/notes/layout.md``, ``tests/test_layout_current.py`` (every island ends in tied-off gates; a two-finger half's drain strip takes its whole tail and two via1 cuts), and divider_mismatch at ss.
   * - 44
     - The divider's delay spread at ss and -40 °C was 8.73 ps with the bench's own drive.
     - serious
     - Fixed by C1 above. With the oscillator's own swing there (finding 25) the spread is 1.42 ps and the least retiming margin 147 ps.
     - Rows divider_delay_spread_cold and divider_retime_margin_cold.
   * - 45
     - The planted layout faults do not show a slip that only the extraction reveals: LVS reports the short loads as well, and the wide strips leave cml_speed met.
     - minor
     - No further layout fault is planted yet. In the redrawn cell the wide strips slow the cell to 1.5 GHz at ss (2.0 at tt and 2.75 at ff), because every strip widens both rows and the tail array's ten unit fingers a tail lengthen every track under the switching row, so cml_speed now catches that slip and it has left ``signoff/pending``.
     - Faults of ``signoff/cml_div23.toml``.
   * - 46
     - The 5 µm clock fingers were contacted at one end only, and the notes and a comment did not say what was drawn (track widths, tail places, the bench's settling time).
     - minor
     - The clock fingers are 2.5 µm, four a half, so each finger's time constant is a quarter of the 5 µm finger's. Contacting them at both ends as well was drawn, and it raised each clock net's wiring from 28 to 50 fF and stopped the divider at ss, so the fingers stay contacted at one end. The notes and the cml bench's comment give the drawn widths, the tails' places and the 5 ns that the bench leaves out.
     - LVS and extraction of the cell, the divider bench at ss, ``doc/notes/layout.md`` (Failures met while drawing).

Review of the flow, the crossings and the benches that judge as the chip runs
-----------------------------------------------------------------------------

The landed design was read for the benches that judge it as the chip runs, with its flow and constraints and the noise budget recomputed from the component values.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The word register in div_extend is clocked by d, which leads div_out by div_retime's latency (1.13 to 1.43 ns at 2.0 GHz over the corners), while the constraints placed the load at div_out within 1.1 ns of the rising reference edge and the settling run's fitted divider loaded the word 3.6 ns before div_out, so the flow's slack on the word described no path of the chip.
     - serious
     - The divider bench measures d's lead over div_out and the word buffers' delay at its own corner, and takes the modulator's early wander from the RTL in Icarus over N = 16.0 to 16.8 (1.21 ns at 16.01, 1.10 ns at 16.4). It prints the hand-off margin, half a reference period less the wander, the largest lead and the buffers' delay: 1.85, 1.95 and 1.77 ns at tt, ss and ff (divider bench at 1d22560, schematic), so the word is handed over in one step. The constraints time the word against the earliest and latest d edge (output delays 3.5 and -0.35 ns), and the fitted divider loads on d. The modulator's recombination is registered with its carries, which the tighter output delay needed (setup slack 0.173 ns at 4583890).
     - Row divider_handoff (divider bench); rows logic_setup_slack and logic_hold_slack (flow bench); ``tests/test_divider_measure.py``, ``tests/test_mash_wander.py``, ``tests/test_fitted_divider.py``.
   * - 48
     - On the landed design the varactor reached 2.006 V at tt with low passives against the 2.0 V row, 1.999 V at ss with low passives and 1.956 V at ff with low passives, 85 °C and 1.71 V, and the bank's low end sat 8 MHz under 1.60 GHz at ss with low passives. The recorded crossing table predated the compliance-end points and the re-placed varactor groups.
     - serious
     - The taps and the gate bias come from a reference inside the oscillator that follows neither the supply nor the passives' spread (finding 60), group f at 9 fingers and group e at 3 hold the gain at the window's top, and the tank carries its whole load (finding 53). ``make crossings`` on the mended circuit (1d22560) and the vco bench at tt, ss and ff give the varactor at most 1.892 V (tt_low), the bank's low end at most 1.558 GHz where the passives are low and its high end at least 1.7035 GHz where they are high (vco bench, schematic). The rows vco_varactor_hot, bank_low_hot and bank_high_hot judge ff at 85 °C and 1.71 V in every sign-off run, beside the pair's hot rows.
     - Rows vco_varactor, vco_varactor_hot, bank_low, bank_high, bank_low_hot and bank_high_hot (vco bench); ``benches/results/crossings.txt`` (``make crossings``).
   * - 49
     - No figure of the README or the datasheet was measured on the design at the head of main. The README's results came from six commits, twelve of its rows named no run, a paragraph logged runs, and the two documents disagreed on ten rows (the logic's setup slack 0.143 against 0.052 ns, the varactor 1.79 against 1.95 V). Every plot predated the last circuit changes, and none named its run.
     - serious
     - ``make results`` (``doc/results.py``) writes the results tables of the README and the datasheet and the datasheet's table of bench figures from the reports of one whole sign-off run, and the datasheet's crossings table from ``benches/results/crossings.txt``, and names the commit and date of the run once above each table. ``make test`` writes the commit beside each report, and a missing report, row or figure, a report of another commit or of a modified tree fails. Each plot's script puts the commit of its run into the image, and every plot was drawn again (``make vco-tuning``, ``make loop``, ``make phase-noise``, ``make layout-plot``). The history of runs is kept in the run-time notes.
     - ``make results``; ``tests/test_results.py`` (known tables, a missing row or figure, a report of another commit, a modified tree, garbled inputs, a garbled or incomplete crossings file); ``tests/test_datasheet_plots.py`` (the run read from a table's generated line).
   * - 50
     - The flow wrote each corner's slew, capacitance and fanout violators and never read them, so a routed block with electrical violations reported 0.
     - minor
     - Each corner's report session appends OpenSTA's count of each limit, the bench checks the violator tables against those counts and adds the larger count of each limit over the slow and fast corners to flow.violations beside routing, antenna and DRC, and prints every count as its own figure. A missing, garbled or disagreeing report fails. At 2a16fad every count is 0.
     - Row logic_routed (flow bench); ``tests/test_flow.py`` (no violations, some, a garbled entry, counts that disagree or are missing, a missing report).
   * - 51
     - Calibration failure was tested at the bottom of the bank only (bank 10% high, band 0), so the failure branch at band 63 never ran.
     - minor
     - Case calibration_failure_top moves the bank 10% down and runs 16.8. It must end on band 63 with calibration failed set, the pfd off and no lock, and it does (15 cases, no failure, at 623e799).
     - Row logic_bench.
   * - 52
     - The noise budget's oscillator term left out the varactor bias network (the 20 kΩ feeds and the ladder taps), which moves the group nodes directly.
     - minor
     - The network is read from the oscillator's netlist, and each group's sensitivity is solved from pushed copies of every group and of the gate. The group nodes are weighted by it in the slow part's .noise output beside the held nodes' currents. At tt the network gives -129.4 dBc/Hz at 1 MHz on its own, the oscillator -122.9 against -123.5 dBc/Hz and its share 0.206 against 0.199 ps (model bench at d34c363 and ecb1eaa).
     - Row vco_phase_noise and the oscillator's share of row jitter (model bench); ``tests/test_budget.py`` (the network of a small netlist, netlists that do not pair, sensitivities of known copies in both orders and copies that cannot be told apart).
   * - 53
     - The vco bench, the divider's drive and the characterisation loaded the tank with cell 1 and the LO buffer alone, without div_retime's tank clock input or the parents' wire estimates, and vco.spice held no estimate of the tank's own wiring or of the MIM bottom plates, which the kit's model leaves out.
     - minor
     - vco.spice carries each MIM bottom plate as a capacitance to vss from the technology LEF's met3 figures (12.4 aF/µm² and 41 aF/µm of edge), with the couplings' plates on the tank, and 30 fF a side of tank wiring. The characterisation deck, which the vco bench, the drive, the pump's gain points and the model share, holds div_retime with cell 1's outputs on its clock inputs and reads the parents' tank wires from soalo.spice and divider.spice. At tt the bank's ends moved from 1.4946 and 1.8130 GHz to 1.4650 and 1.7935 GHz, with the reference of finding 60, and at ss its high end is 1.7035 GHz (vco bench at 1d22560 against 6975d80, schematic).
     - Rows bank_low and bank_high (vco bench); ``tests/test_vco_char.py`` (the parents' wires by side, a missing or garbled line, the loaded deck).
   * - 54
     - The settling run's figures were labelled schematic, while its oscillator and divider are event-driven fits.
     - minor
     - The results tables give each loop row its source by figure: the lock offset comes from the settling run with a fitted oscillator and divider, the slips from the settling and transistor runs, the power from the transistor run, and the step figures from the model against the settling run. The lock transient's panels are titled the same way.
     - ``doc/results.py``; ``tests/test_results.py`` (the loop rows' sources).
   * - 60
     - The frequency followed the supply at about its own tuning gain, because the varactor taps and the pair's gate bias were fractions of vdd, and no row or datasheet line bounded it.
     - serious
     - A copy of the tail's filtered bias current feeds two stacked low-threshold diodes and a resistor string from vss, whose taps bias the six varactor groups and the pair's gate. An 80 kΩ resistor from vdd to the string's top is the designed supply term that offsets the rise left in the device capacitances. The vco bench prints vco.pushing_mhz_per_v in the band nearest 1.64 GHz at the middle tap from runs at the corner's supply and 50 mV either side: +2.10, +2.89 and +1.63 MHz/V at tt, ss and ff, and +0.84 to +4.09 MHz/V at the six crossings, against -14.8, -15.4 and -13.6 MHz/V before (vco bench and ``make crossings`` at 1d22560, development runs of the characterisation on ecb1eaa, schematic). The copy device that feeds the reference is long, so that its noise stays off the taps: the oscillator's noise at 1 MHz is -121.5 dBc/Hz against -122.9 dBc/Hz on the vdd ladder (model bench at tt, estimates). The datasheet gives the supply noise that the jitter figure assumes.
     - Row vco_pushing (vco bench); ``tests/test_vco_measure.py`` (a known slope, either order, a missing or garbled point) and ``tests/test_vco_bench.py`` (the band and tap, vtune held, a failed point).
