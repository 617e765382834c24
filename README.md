# soalo

soalo is the local-oscillator synthesizer IP of a software-defined radio receiver chip. It is a fractional-N charge-pump PLL on SKY130 at 1.8 V that locks an LC oscillator at 1.60 to 1.68 GHz to a 100 MHz reference. Its divider is a chain of 2/3 cells whose range is extended at the 15/16 boundary by shunting the last cell, and the switch is seamless under the MASH 1-1-1 modulator's dithering, so every channel (N = 16.0 to 16.8) crosses the boundary without a wrong-length period.

```
ref ──► PFD ──up/dn──► PUMP ──► FILTER ──vtune──► VCO + coil ──┬──► LO buffer ──► lo_p, lo_n
         ▲              ▲ gain, trim, force                ▲ band │
         │              │                                  │      ▼
         └─ div_out ◄─ RETIME ◄─ EXTEND ◄─ CMOS 2/3 ◄─ CMOS 2/3 ◄─ INTERFACE ◄─ CML 2/3 ◄─ CML 2/3
                                   ▲ word register, loaded on d ahead of the retiming
                                   └── word[4:0] from the MASH, changed on the falling reference edge
 LOGIC (ref clock): registers, sequencer, band search, gain trim, MASH 1-1-1 with LFSR, lock detector
 BIAS: beta multiplier with start-up, mirrored to the VCO, CML cells, interface, LO buffer and pump amplifiers
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with the reason for each device size beside it. `spice/divider.spice` and `spice/soalo.spice` are the parents that benches include. The calibration logic and the modulator are synthesisable SystemVerilog in `rtl/` under the top `soalo_logic`. The real-number model of the analog loop (`model/loop_model.sv`) runs that logic in Icarus with parameters fitted to block simulations at each corner, and the noise budget (`model/budget.py`) estimates the jitter from the oscillator's impulse sensitivity, device noise from `.noise` and the modulator's own sequence.

The two CML 2/3 cells are instances of the one drawn block, which `layout/cml_div23.py` draws with klayout.db (`make layout` writes `build/gds/cml_div23.gds`). `signoff/cml_div23.toml` signs the cell off alone, with DRC, LVS, a capacitance-only extraction and its speed into the next cell. Every bench of `signoff/soalo.toml` simulates the cell's extracted netlist. `doc/notes/layout.md` describes the drawing and what the extraction moved.

## Results

Each row of the table below names the run that made its figures and whether they come from the blocks' schematics with the extracted netlist of the CML cell, which every transistor bench simulates, from the model fitted at the corner, the routed logic or the extracted layout. The run-time notes (`doc/notes/runtime.md`, Runs behind the hand-kept results tables) describe each run named. `make results` writes this table and the datasheet's from the reports of one whole sign-off run (`make test`) with its commit and date above it, and no whole run of the present design has ended yet. Rows not met yet are listed, with their reasons, in `signoff/pending`, and the crossings of the ranges are recorded in `benches/results/crossings.txt` (`make crossings`).

<!-- begin results table -->

| figure | tt | ss | ff | source and bench |
|---|---|---|---|---|
| bank at the window ends (GHz) | 1.465 to 1.794 | 1.386 to 1.704 | 1.552 to 1.893 | schematic, vco (1d22560) |
| least band overlap (% of a step) | 272 | 210 | 308 | schematic, vco (1d22560) |
| largest switch gate-drain, pair drain-source, at the window's and the pump's compliance ends (V) | 1.82, 1.62 | 1.73, 1.52 | 1.91, 1.70 | schematic, vco (1d22560) |
| largest varactor voltage, at the window's and the pump's compliance ends (V) | 1.63 | 1.53 | 1.81 | schematic, vco (1d22560) |
| supply pushing at the middle tap, band nearest 1.64 GHz (MHz/V) | +2.10 | +2.89 | +1.63 | schematic, vco (1d22560) |
| pair gate-drain, pair drain-source at ff, 85 C and 1.71 V (V) | | | 1.88, 1.75 | schematic, vco (1d22560) |
| varactor (V), bank at the window ends (GHz) at ff, 85 C and 1.71 V | | | 1.87; 1.548 to 1.883 | schematic, vco (1d22560) |
| divider drive: the oscillator's least swing a side (V) | 0.344 | 0.304 (0.266 to 0.338 in the samples) | 0.390 | schematic, divider (e7e66c7) |
| wrong divider periods, and in 5 mismatch samples | 0 | 0, and 0 in each | 0 | schematic, divider (e7e66c7) |
| ordered modulus pairs | 64 | 64 | 64 | schematic, divider (e7e66c7) |
| word hand-off margin, d's largest and least lead over div_out (ns) | 1.85; 1.80, 1.27 | 1.95; 1.67, 1.14 | 1.77; 1.91, 1.38 | schematic, divider (1d22560) |
| div_out delay at 2.0 GHz, mean of the moduli (ps) | 3004.0 | 3079.0 | 2952.0 | schematic, divider (e7e66c7) |
| delay spread over the moduli (ps) | 0.56 | 0.75 (0.73 to 0.90 at 2.0 GHz in the samples) | 0.28 | schematic, divider (e7e66c7) |
| least retiming margin (ps) | 189 | 143 | 200 | schematic, divider (e7e66c7) |
| drive, delay spread, least retiming margin at ss and -40 C (V, ps, ps) | | 0.219, 1.42, 147 | | schematic, divider (e7e66c7) |
| static phase error after trim, 10 samples (ps) | -2.3 to 2.7 | -2.6 to 6.3 | -2.1 to 4.4 | schematic, pump |
| static phase error untrimmed, 10 samples (ps) | -31.6 to 52.1 | -46.6 to 67.2 | -30.7 to 42.0 | schematic, pump |
| reference spur under the modulator, N = 16.4 (dBc) | -78.7 | -81.8 | -75.5 | schematic, pump (f271a91) |
| integer-N spur, information (dBc) | -100.5 | -101.6 | -98.3 | schematic, pump (f271a91) |
| pfd reset pulse (ps) | 231 | 302 | 179 | schematic, pump |
| pump charge per cycle over DC current | 0.80 | 0.81 | 0.79 | schematic, pump |
| cold start, worst of N = 16.0, 16.4, 16.8 (us) | 106.2 | 106.2 | 106.2 | model |
| bandwidth over N = 16.0, 16.4 and 16.8 (MHz) | 0.912 to 0.998 | 0.948 to 1.008 | 0.931 to 1.006 | model (f271a91) |
| phase margin, worst channel (deg) | 57.6 | 55.3 | 58.6 | model (f271a91) |
| integrated jitter, N = 16.4 (ps rms) | 2.40 | | | model estimate (1d22560) |
| oscillator phase noise at 1 MHz (dBc/Hz) | -121.5 | | | estimate, model (1d22560) |
| cycle slips, settling run and ten transistor cycles | 0, 0 | 0, 0 | 0, 0 | schematic, loop (397c2a4) |
| mean pfd error over the last 200 cycles (ps) | -24.3 | -27.8 | -26.6 | schematic, loop settling run (e7e66c7) |
| ten transistor cycles in lock: periods judged and wrong, corrections right and wrong | 12, 0; 11, 0 | 12, 0; 8, 0 | 12, 0; 11, 0 | schematic, loop transistor run (397c2a4) |
| ten transistor cycles in lock: mean error (ps), vtune drift (mV) | 13.0, -8.3 | -10.9, -8.0 | 35.2, -7.7 | schematic, loop transistor run (397c2a4) |
| step against the model, rise rate / rise time (%) | -4.6 / 5.2 | 2.1 / -2.1 | 3.0 / -2.9 | model against schematic, loop settling run (e7e66c7) |
| analog supply power in lock (mW) | 17.86 | 15.41 | 19.71 | schematic, loop transistor run (397c2a4) |
| logic bench cases, failures, unknown outputs after reset | 14, 0, 0 | | | model, logic (f271a91) |
| worst setup slack, worst hold slack (ns) | 0.173, 0.112 | | | routed logic, flow (4583890) |
| routing, antenna and DRC violations | 0 | | | routed logic, flow |
| logic power at the reference rate (mW) | 5.20 | | | routed logic, flow |
| logic area (um2), cells | 39509, 4418 | | | routed logic, flow |
| total power, analog in lock and logic (mW) | 23.04 | | | schematic loop and routed logic, goal (397c2a4) |
| CML 2/3 cell: highest input frequency into the next cell, at the divider's drive (GHz) | 4.75 | 3.75 | 5.5 | extracted, cml (cml_div23.toml, e7e66c7) |
| CML 2/3 cell: area (um2), extracted wiring (fF) | 5325, 397 | | | layout, lvs and pex (cml_div23.toml, b9d2576) |

<!-- end results table -->

The noise budget's shares of the jitter at tt are 1.49 ps from the MASH quantisation, 1.69 ps from the MASH noise that the pump's charge curve folds at the trim code of the pump's own search, 0.21 ps from the oscillator, 0.74 ps from the pump, 0.09 ps from the filter, 0.08 ps from the pfd, 0.03 ps from the divider's delay spread and 0.01 ps from the bias, each an estimate (model bench at tt on 1d22560). The jitter row is missed, at 2.40 ps against 2.0 ps, after three recorded attempts, which `doc/notes/noise.md` gives with what remains.

![lock transient](doc/plots/lock_transient.png)

The lock transient above is the loop bench's settling run at tt in the clean-clone run at e2cfded (event-driven oscillator and divider fitted to the corner, transistor pfd, pump, filter and bias). The pfd starts with the divider 1.1 ns late, and the dashed line marks the step of N from 16.40 to 16.42. The bands of points are the modulator's own phase wander. `doc/plots/lock_transient.py` draws it from the run's waveform table.

The whole transistor loop costs about 2.6 CPU-seconds a simulated nanosecond, far more than the 30 CPU minutes a corner that sign-off allows for one run, so the loop bench runs the two runs that the specification allows in its place (see `doc/notes/loop.md`). `make loop-whole` runs the single transistor run, about 3 CPU-hours at tt, and records its printout in `benches/results/loop_whole_tt.txt`. No such run has completed yet.

### Figures of the benches

| figure | definition |
|---|---|
| vco.band_low_ghz, vco.band_high_ghz | lowest frequency of the bank at the low end of the tuning window, and highest at the high end (0.55 and 1.15 V at 1.8 V, scaled with vdd) |
| vco.overlap_pct | least overlap of bands b and b' adjacent in frequency, (f_hi(b) - f_lo(b')) / (f_lo(b') - f_lo(b)), with f_lo and f_hi a band's frequencies at the window's ends, over the bands that reach 1.58 to 1.70 GHz |
| divider.wrong_periods | periods of div_out whose length in tank cycles differs from the word in force, over the whole run at a corner, and over the 2.0 GHz segment alone in a mismatch sample, which stops after it |
| divider.delay_spread_ps | largest spread of div_out's delay over the moduli 13 to 20, measured from the tank edge that ends each count, at 2.0, 1.68 and 1.60 GHz |
| divider.retime_margin_ps | least distance from a data edge to a sampling edge in any of the three retiming steps of div_retime, at 2.0, 1.68 and 1.60 GHz |
| pump.phase_error_ps | divider lag behind the reference at which the pump's charge per cycle is zero, at the trim code found by the bench's search |
| pump.spur_dbc | reference spur from vtune's component at the reference while the PFD's divider input follows the modulator's own lags on N = 16.4 over 64 cycles, about the loop's lock point, at the corner's highest oscillator gain (narrowband FM); pump.spur_integer_dbc gives the integer-N figure beside it |
| model.bandwidth_mhz, model.phase_margin_deg | open-loop unity-gain crossover and phase margin of the fitted loop at the gain code that the logic chose, worst of N = 16.0, 16.4 and 16.8 |
| model.jitter_ps | integrated output jitter from 10 kHz to 50 MHz at N = 16.4 (estimate) |
| loop.step_level_error_pct | after a step of N from 16.4 to 16.5, the model's mean rate of vtune while it rises from half to nine tenths of its final excursion, against the transistor settling run's, as 100 (model - transistors) / transistors, on vtune averaged over each reference period and then over five; the model starts as the settling run starts |
| loop.step_time_error_pct | the same comparison for the time that rise takes |

## Registers

The register port is synchronous to the reference on a 32-bit bus with a 3-bit address. Read data is registered one cycle after the address.

| address | name | bits | reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 restart on loss of lock, 2 dither, 3 MASH 1-1 mode, 4 manual band, 5 manual gain | 0x06 |
| 1 | channel | 28:24 integer part, 23:0 fraction (a completed write restarts calibration) | 16.0 |
| 2 | trim | 4:0 signed pump trim | 0 |
| 3 | manual | 5:0 band, 13:8 gain code | band 32, gain 26 |
| 4 | lock | 3:0 equal windows to lock (0 reads as 1) | 4 |
| 5 | status | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 calibration failed, 3 gain saturated, 7:4 state, 13:8 band, 21:16 gain code | 0 |

## Layout of the repository

| folder | contents |
|---|---|
| spice | one subcircuit a file, with the divider and the loop as parents |
| benches | the bench scripts and decks that signoff runs, and the block characterisation that the model and loop benches share; `benches/behavioural` holds the settling run's fitted oscillator and divider, and `benches/results` the recorded results of the long runs |
| rtl, tb | logic and its benches |
| model | real-number loop model, characterisation, loop response, noise budget and the modulator's reference equations |
| layout | the drawing script of the CML 2/3 cell |
| flow | the logic's OpenROAD design configuration, constraints, flow hooks, activity testbench and the flow bench |
| crossings | configurations that add the six crossings of the ranges to the sign-off configurations, for `make crossings` |
| signoff | soalo.toml, cml_div23.toml, the locked limits, pending |
| doc | datasheet, design review table, design notes, and the plots with the scripts that draw them |
| tests | unit tests of the measurements, cases and faults |

## Using it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, Python 3 with the klayout module, and `signoff`, the sign-off tool of this machine kind. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`. Every target below installs the Python packages that it needs (numpy, scipy, matplotlib, pytest and klayout) through `make setup`, or needs none.

| command | what it does |
|---|---|
| `make layout` | draws the CML 2/3 cell into `build/gds/cml_div23.gds` |
| `make loop` | runs the loop bench at the typical corner (the settling run with the step against the model, then ten reference cycles of the whole transistor loop in lock), prints its figures and writes the lock transient |
| `make flow` | takes the logic through the OpenROAD flow and prints its slack, violations, power, area and cell count |
| `make crossings` | runs each block's shortest bench at the six crossings of the ranges and writes `benches/results/crossings.txt` |
| `make divider-sweep` | runs the divider with the word change stepped across the period and writes `benches/results/divider_sweep_tt.txt` |
| `make vco-tuning`, `make phase-noise` | run the oscillator sweep and the model bench at tt behind the datasheet's plots, and draw them |
| `make loop-whole` | runs the single transistor loop through settling and the window at tt, about 3 CPU-hours, and records its printout |
| `make model-params` | writes the model's parameters at tt, which the logic bench reads |
| `make results` | writes the results tables of this README and of the datasheet from the reports of the last `make test` |
| `make test` | draws the CML cell, builds and synthesises the logic, runs the unit tests and the modulator bench, then `signoff run` on every configuration in `signoff/`, side by side |

On a fresh machine of this kind, with the tools above in place, these two commands set the project up and run the whole sign-off:

```
make setup
make test
```
