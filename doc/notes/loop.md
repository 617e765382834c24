# Loop bench notes

The whole transistor loop at 50 steps a VCO cycle costs 1.84 CPU-seconds a simulated nanosecond at tt, so one run through settling and the lock window (2.865 us) took 5261 CPU-seconds (`make loop-whole` at 0e801a8, `benches/results/loop_whole_tt.txt`, no slip and a mean phase error of 10.8 ps in the window). The loop bench (`benches/loop.py loop`) therefore runs the two runs that take its place at each corner, after a characterisation at that corner. `benches/loop.py loop --whole` runs the single transistor run instead (`make loop-whole`), and `benches/loop.py model` runs the model bench.

## Characterisation

The bench runs the model's characterisation (`model/characterise.py`) at its corner, and writes the fitted parameter file for the model's step. Sign-off starts the loop bench after every other bench, so its characterisation runs the pump, the oscillator and the two divider runs side by side however busy the machine is, and so do the settling run and the ten-cycle transistor run. From it the bench takes the band nearest the channel (N = 16.4, 1.64 GHz), the tuning curve of that band through its three force taps, the divider's delay for each modulus and its word latency. The gain code holds Kvco·Icp/N at its nominal value from the chord between the low and high taps, with the pump's charge share of 0.86, and the lock voltage is where the tuning curve meets the channel.

## Settling run

The pfd, pump, filter and bias are transistors. XSPICE's event-driven oscillator (d_osc) stands for the VCO and its tank, and the modulator and the divider run in one Icarus process through d_cosim. Only divided edges reach the analog side.

| part | model |
|---|---|
| oscillator | d_osc on vtune, a table of the quadratic tuning curve through the three measured taps from 0.30 to 1.40 V (scaled with vdd) at 50 mV points, at half the tank frequency; both its edges count |
| varactor load | 0.75 pF of cap_mim_m3_1 on vtune, the load that C3 counts |
| divider | counts oscillator cycles of each modulus, takes the word where the transistor divider's load edge d comes, for the period one latency later, and raises one of eight lines (moduli 13 to 20) a cycle before the period ends |
| divider delay | each line is delayed by a channel cycle and that modulus' measured delay, less the bridge and gate delays, then merged into div_out through a 50 ps bridge |
| reference | a gated ring of event-driven gates (100 MHz exactly) through a 200 ps bridge and the kit's buf_2 |
| start | the reference is started on the divider: its first edge leads the divider edge after two equal periods by 1 ns, and the pfd and the modulator are enabled 3 ns ahead of it |
| step | 280 reference cycles after the start the fraction rises by 0.1 (1677722 of 2^24), to N = 16.5, on a falling reference edge, and the run goes on for 150 cycles |

The load edge d comes before div_out by the retiming's latency, so the fitted divider takes its word a whole number of channel cycles after the count's end: the mean characterised delay less the mean time by which d precedes div_out, rounded (`settle_load_cycles`, with that time as `settle_d_lead_ps`, from the two characterisation runs at 1.64 GHz of `benches/divider_char.py`). Rounding moves the load by at most half a cycle, 0.3 ns, inside the hand-off margin of more than 2 ns (divider notes, Word hand-off). With this load point the loop locks at tt, ss and ff with no slip in the settling and transistor runs, the settling run's mean phase errors over the lock window are -22.9, -26.2 and -23.5 ps, and the model's step level lies within -7.2, -2.0 and -7.4 % of the settling run's (loop bench in the clean-clone sign-off run at 0f0cbf7: the settling run with a fitted oscillator and divider, the transistor run on the schematic with the extracted CML cell). `tests/test_fitted_divider.py` holds a word changed half a cycle before that edge against the period after next, and one changed half a cycle after it against the period one later.

Two timing rules of the co-simulation set the run's step. d_cosim feeds its inputs to Icarus only when an analog step is accepted, and an output that comes later than its delay after the input forces the analog step back. With a co-simulation delay of 1 ps or 30 ps and block outputs timed inside Icarus, the analog solver later fell behind the Icarus time ("XSPICE time is behind vtime", then "time reversal in Icarus Shim VPI"), which moves inputs by up to 260 ps. Every output of the block now changes on an input edge, and the co-simulation delay (500 ps) is not below the largest analog step (500 ps), so every output is taken at once. The settling run has given no such message since. The second rule is d_osc's own: it queues its next edge from the last accepted time point, so the analog step must stay under half its period. At half the tank frequency that half period is 0.61 ns.

The table's straight segments depart from the quadratic curve by the figure `oscillator_table_error_hz`, which the bench prints. Before the start the divider periods of the settling run were 9756.1 ps at 1.64 GHz, within 0.1 ps of 16 oscillator cycles. The reference edge at ref moves by about 2 ps from cycle to cycle with the analog time grid, which limits the resolution of the offset figure.

The lock figures (slips and mean phase error) are taken over the last 200 reference cycles before the step, from 0.8 us after the start, when vtune has settled. A window after the step would not serve: a frequency step leaves a type-2 loop a phase error whose integral charges the filter to the new vtune, and over the 200 cycles after a step at 1.5 us the mean error was 64.6 ps, against 0.2 ps over the 50 cycles before it (an earlier settling run at tt with the step at 150 cycles, a straight tuning curve of 35.2 MHz/V through 1.64 GHz at 0.80 V and a divider delay of 100 ps, before the characterisation was joined to the bench).

## Step against the model

The model repeats the settling run's start and step (`model/preset_step_tb.sv` with the bench's parameter file, band and gain code). Every filter node starts at the lock voltage, the modulator is held in reset until the first reference edge, and that edge leads the divider edge that ends the next period of 16 by 1 ns. The fraction steps on the same falling reference edge as in the settling run, so both runs take the same words throughout. The model's vtune is written every 0.1 ns. In both runs the step time is the first rising reference edge that accumulates the new fraction, and vtune is averaged over each reference period and then over a centred window of 5 periods. The excursion is taken from the mean of the 50 periods before the step, and the final excursion from the last 50 periods.

| figure | meaning |
|---|---|
| loop.step_time_error_pct | the model's time for vtune to rise from half to nine tenths of its final excursion, against the transistor run's, 100·(model − transistors)/transistors |
| loop.step_level_error_pct | the same for vtune's mean rate over that rise, four tenths of the final excursion over that time |

Both crossings are interpolated between the averaged periods. Both figures follow the loop's own dynamics. In the model at tt, with the parameter file, band 34 and gain code 39 of the loop bench's tt run on the benches of this section, 0.7 and 1.3 times the pump current (pump_unit_a) moved the rate by -36.9% and +35.7% and the time by +65.7% and -27.6%, and 0.7 and 1.3 times R2 moved the rate by -34.7% and +30.5% and the time by +59.9% and -24.7% (development runs of `model/preset_step_tb.sv` from the settling run's start, with the parameter file so scaled). The measurement's tests hold the linear loop's response with the same changes, which both figures must tell apart from nominal by more than 20%.

Earlier definitions did not. In the same runs the peak excursion moved by 0.3% and 1.1% for 0.7 and 1.3 times the pump current and by 3.0% for either R2: it is mostly the final excursion, ΔN·fref/Kvco, which both sides take from the same tuning curve. The time to half the final excursion moved by +29.0% and -15.1% for the pump current and +18.6% and -8.5% for R2, because it includes the few reference periods that the step takes through the modulator and the divider.

## Ten cycles of the transistor loop

The ten cycles start in lock. The filter starts where the settling run comes to rest, the fitted curve's lock voltage (the settling run's filter, averaged over the 50 periods before the step, rested 0.21, -0.21 and 0.10 mV from it at tt, ss and ff in the clean-clone run at b9d2576), moved by the whole loop's own oscillator error there. That error comes from a short run of the whole transistor loop at the lock voltage before the reference starts (24 ns, the tank's frequency counted over the last 10 ns), because in the loop the divider's retiming flops and the wiring load the tank, which the oscillator bench's circuit leaves out. The tank then runs 7.06 MHz (0.43%) below the characterisation at tt (development run of the loop bench at tt), and the start voltage is where the tuning curve, scaled by that ratio, meets the channel: 1.026 V at tt, 0.20 V above the fitted lock voltage.

The modulator starts in the state that the settling run reaches on reference edge 280, just before its step. The Icarus block clocks the RTL modulator through a reset edge and 279 more edges, 1 fs a half period, at the start of the run, and checks its last two words against `model/mash.py`. Until the start the divider holds the word before the last, so the start logic sees equal periods. On the start edge the word bus takes the modulator's word, and from the first reference edge the modulator runs on the reference. The first reference edge comes at the phase error that the loop in lock has on that cycle: each word sets the divider period that ends three edges later, so each error is the last one plus its period's departure from N, and the mean over the settling run's lock window is zero. On N = 16.4 that error follows the words' five-cycle pattern between -0.37 and +0.49 ns, and on cycle 281 it is +0.125 ns.

The run saves the tank, the divider's load edge and the word bits. It judges the length of every div_out period from the one before the first reference edge on, in tank cycles against the word in force at its load edge, with the divider bench's own measurement (`benches/divider_measure.py`). It also judges every comparison whose error is over 100 ps by the sign of the pump node's step across its pulses, and the bench fails with fewer than three judged comparisons or fewer than ten judged periods. A wrong period or a wrong correction counts as a slip in the rows lock and lock_typical. The bench prints the counts beside its drift, the change of vtune's mean from the first five whole cycles to the last five, which takes out the words' five-cycle ripple.

## Figures

The figures below come from the schematic, in one run of `benches/loop.py loop` at each corner with the corner's signoff header and a netlist of the current leaf cells in `spice/` (div_retime included), run outside signoff because the configuration's library did not list div_retime yet. The settling run's first error came out about 0.1 ns over its aim of 1 ns, and the transistor run's about 0.1 ns over its aim of 0.2 ns, because the kit buffer on the reference is slower than the 0.2 ns that the start network allows for it.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, gain code | 34, 34 | 50, 37 | 14, 33 | characterisation |
| chord gain (MHz/V) | 34.97 | 33.53 | 35.52 | characterisation |
| lock voltage of the tuning curve (V) | 0.828 | 0.856 | 0.876 | characterisation |
| oscillator table against the curve (Hz) | 403 | 634 | 812 | characterisation |
| slips, 200 cycles before the step | 0 | 0 | 0 | settling run |
| mean phase error, 200 cycles before the step (ps) | 0.6 | -31.9 | 13.7 | settling run |
| first phase error (ps) | 1102 | 1074 | 1125 | settling run |
| settled vtune (V) | 0.8277 | 0.8562 | 0.8757 | settling run |
| step peak excursion, transistors / model (mV) | 75.0 / 62.7 | 78.1 / 63.4 | 75.6 / 64.8 | settling run, model |
| step final excursion, transistors / model (mV) | 60.9 / 54.2 | 63.7 / 54.0 | 59.8 / 56.0 | settling run, model |
| time to half the final excursion, transistors / model (ns) | 162 / 180 | 179 / 196 | 152 / 169 | settling run, model |
| step_level_error_pct | -16.5 | -18.9 | -14.3 | settling run, model |
| step_time_error_pct | 10.8 | 9.5 | 11.7 | settling run, model |
| transistor oscillator against the table at the settled vtune (kHz) | -226 | -239 | not printed | oscillator point |
| slips and wrong corrections, ten transistor cycles | 0, 0 | 0, 0 | no run | transistor run |
| first and mean phase error, ten transistor cycles (ps) | 327, -95 | 296, -173 | no run | transistor run |
| vtune drift over the ten cycles (mV) | -58 | -51 | no run | transistor run |
| analog supply power (mW) | 16.2 | 14.1 | no run | transistor run |
| CPU-seconds: characterisation, settling run, transistor run, whole bench | 416, 514, 394, 1331 | 449, 477, 398, 1331 | 978 in all up to the failure | |

The settling run simulates 4.36 us and the transistor run 0.165 us. The settling run took 60234 time points at tt, about 138 a reference cycle, most of them in the pfd and pump pulses around the reference edges and at the falling edges of ref and div_out. With several other simulations running on the machine it cost 514 CPU-seconds at tt, against 1689 CPU-seconds for 4.1 us of the earlier settling run.

At ff the transistor run stopped before its first time point (below), so the bench failed there after its settling run and the model's step, whose figures were read from the run's tables with the bench's own measurement. The model's peak excursion runs 14 to 19% below the transistors' at the three corners, and its half time 10 to 12% longer, both inside the 20% of the specification but with little margin on the level. The filtered final excursions also differ (54 against 61 to 64 mV), though both runs share the tuning curve through the same three taps, which puts 2 MHz at about 57 mV. The modulator's wander, of a few millivolts even after averaging over five periods, accounts for part of that, and the rest has not been traced.

The ten transistor cycles start about 7 mV above the settled vtune, since the transistor oscillator runs 0.23 MHz below the table at that voltage. Their mean error of -95 and -173 ps and the drift of about -55 mV come from the modulator's start. At tt the first four divider periods are 16 cycles each (the reset word, then the modulator's first word, held through the word register's one period of latency), so each brings the divider about 220 ps forward, and the period lengths that follow (measured from successive errors: 16, 17, 16, 17, 16, 17) are those of the modulator's reference sequence. The pump answers the leading divider with negative corrections, which lower vtune. The settling run starts the same way (its first errors fall by 245 to 263 ps a cycle for four cycles).

## Design failures

### Two co-simulations in one ngspice process

The first stand-in divider was a counter in Icarus beside the Icarus modulator. ngspice stopped with "This VVP simulation has already run and can not be reused", because libvvp serves one d_cosim instance a process. Every co-simulated part of a run now sits in one Icarus top (`benches/behavioural/settle_digital.sv`, `benches/behavioural/locked_digital.sv`).

### Port modifiers of XSPICE bridges

The first settling run held the modulator in reset, so the divider divided by 16 and the loop pulled vtune to 0.12 V. The adc_bridge was written `[%vd(tankp tankn) ref pfd_en]`, and XSPICE carries a port-type modifier on to the ports that follow it, so ref and pfd_en were taken as one differential input. Each port now carries its own modifier.

### Tank start at ss

With the two tank nodes 0.2 V apart, the oscillator run at ss (band 50) stopped with "out of range for cosh" in the varactor model during the first Newton steps. A 40 mV imbalance starts the oscillator as well and runs cleanly, so the ten-cycle run uses 40 mV at every corner.

### Settling run on a behavioural analog oscillator

The earlier settling run put a fitted analog quadrature oscillator on the tank nodes at 50 steps a VCO cycle, and took 1689 to 1731 CPU-seconds a corner for 4.1 us, 48 CPU-minutes a corner with its transistor run. It also settled about 60 mV from the transistor oscillator's lock voltage, through its own integration error, so the ten-cycle run had to start from the sweep's lock voltage, and over that run vtune fell from 0.80 to 0.70 V. The event-driven oscillator removed both.

### First edge of the transistor divider

The transistor divider gave its first rising edges at 6.7 and 11.6 ns, a short period while the tank grows, and the period after them was still 35 ps longer than 16 cycles of the channel. A start taken from a count of edges put the first reference edge 0.33 ns ahead of the divider instead of 0.2 ns. The start logic now waits for two divider periods within 1% of each other.

### Transistor run at ff

At ff (-40 °C, 1.89 V) the ten-cycle transistor run stopped in the BSIM parameter check with "u0 at current temperature = -0.00398 is not positive" for xloop.xdivider.xextend.xdrive.xn, the nfet of the extension's output inverter (nfet_01v8, w=5.2 nf=2 l=0.15, kit bin nshort_model.16). The settling run has no transistor divider and ran at ff. The inverter's nfet now has 2.5 um fingers (w=5 nf=2, `spice/div_extend.spice`), in a bin whose mobility stays positive at -40 C, and the loop bench has run through at ff since.

### Varactor iterate at ff with the pair's gate at 1.35 V

In the clean-clone run at c61e0d7, the first with the oscillator's gate bias at 1.35 V (`doc/notes/vco.md`, Pair voltages at the low-passive crossings), the ten-cycle transistor run at ff stopped at 68.9 ns with "-721.339 out of range for cosh" in a varactor of group c, followed by a time step too small at tankp. The single transistor run of `make loop-whole` at tt stopped the same way at 708 ns (795 V, group d). The settling run and the transistor runs at tt and ss ran through. Each is a Newton iterate far outside the circuit's range, which the varactor model's cosh cannot take, not a state that the circuit reaches.

The transistor decks then took `itl4=100`, and the next clean-clone run (f4f0013) stopped at the same time point. Run by hand, the ff deck of that run repeated the stop only with signoff's ngspice start-up file (`SPICE_USERINIT_DIR`, which selects the kit's HSPICE compatibility mode). With that file, the deck stopped at 68.9 ns as it stood and with `vntol=1e-7 abstol=1e-13`, and ran through to 165 ns with the default solver in place of klu (366 CPU-seconds), with gear integration, and with the oscillator's earlier 1.05 V gate bias (development runs on 2026-12-22). Runs by hand without the start-up file had all gone through and showed nothing. The transistor decks now use the default solver, which takes about 15% more CPU than klu and leaves the integration and the step as they were. Gear integration is not used, because it damps the tank.

### Whole loop's tank below the characterisation

With the modulator started in its locked state, the first ten-cycle run at tt still started about 7 MHz off the channel. Its start voltage came from one point of the oscillator bench's circuit, 32 kHz from the fitted table, but in the whole loop the tank ran 0.43% lower (7.07 MHz at 1.64 GHz at tt, and 9798 to 9801 ps for 16 cycles at every corner in the clean-clone runs at ac057d7 and 89b85c6). The divider's retiming flops and the wiring estimates on the tank load it, and the oscillator bench's circuit carries only the LO buffer and the first CML cell. The bench now measures the whole loop's own tank before the ten cycles, which costs about 80 CPU-seconds, and starts at 1.026 V at tt, 0.20 V above the fitted lock voltage (development run of the loop bench at tt). The same load is missing from the characterisation, so the model's band table and lock voltages, and the settling run's oscillator, sit about 0.4% above the loop's tank.

### Ripple of a step of 0.02

With the model started from the settling run's state, a step of N by 0.02 to 16.42 left vtune a ripple that no short average removes. The words on 16.42 repeat every 50 cycles, and their ripple, averaged over five periods, kept 1.8 mV rms and up to 4 mV on a response of 60 mV, with a slow part near 2 MHz. It moved the crossing times by several periods, so that 1.3 times the pump current moved the rise time by only -19% (development runs of the model). A step to 16.5, whose words repeat every two cycles, gives five times the response and leaves far less ripple.

### Step down to 16.3

The first step went down to 16.3, which keeps vtune away from the pump's upper compliance. In the settling run at tt the divider then led the reference by up to 1.5 ns during the response. The fitted divider then took the word at each period's end, about 3.6 ns before div_out, and the word changes half a reference period after each reference edge, so with the divider 1.2 ns ahead the period's end came before the change and took the previous word. A period of 19 cycles came where the modulator gave 14, the error jumped by 2.7 ns and vtune rang by ±300 mV. The transistor divider loads its word on d, which leads div_out by the retiming's latency alone (1.27 to 1.80 ns at tt in the divider bench, the larger at the lower input frequencies), and the fitted divider now loads at the same point (Settling run above). The loop only leads that far on such a large downward step, which a channel write does not make in lock because it restarts calibration. The step now goes up to 16.5, where the divider lags and the load moves away from the change.

### Operating point with the oscillator's tap reference

The clean-clone run of `.ci/run` at 12ee4f0, the first with the oscillator's taps from its own reference, stopped the loop bench at every corner in the deck of the oscillator point. At tt a varactor's cosh went out of range in the plain Newton steps and source stepping then found the operating point, which the log reader of that commit still counted as a failure (`doc/notes/vco.md`, Varactor model out of range). At ss and ff dynamic gmin, true gmin and source stepping all failed, and the transient's own operating point stopped with a time step too small. Every deck of the whole transistor loop now gives ngspice starting guesses (.nodeset) for the six taps, the twelve varactor group nodes and the gate bias at their values at tt, and the operating point then comes from one dynamic gmin stepping at tt, ss and ff (development runs of the three decks' operating points, schematic, 554c05f). A nodeset guides only the first iterations, so the point found is the circuit's own.
