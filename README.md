# soalo

soalo is the local-oscillator synthesizer IP of a software-defined radio receiver chip. It is a fractional-N charge-pump PLL on SKY130 at 1.8 V that locks an LC oscillator at 1.60 to 1.68 GHz to a 100 MHz reference. Its divider is a chain of 2/3 cells whose range is extended at the 15/16 boundary by shunting the last cell, and the switch is seamless under the MASH 1-1-1 modulator's dithering, so every channel (N = 16.0 to 16.8) crosses the boundary without a wrong-length period.

```
ref ──► PFD ──up/dn──► PUMP ──► FILTER ──vtune──► VCO + coil ──┬──► LO buffer ──► lo_p, lo_n
         ▲              ▲ gain, trim, force                ▲ band │
         │              │                                  │      ▼
         └─ div_out ◄─ EXTEND ◄─ CMOS 2/3 ◄─ CMOS 2/3 ◄─ INTERFACE ◄─ CML 2/3 ◄─ CML 2/3
                                   ▲ word register, loaded on the divider's own output edge
                                   └── word[4:0] from the MASH, changed on the falling reference edge
 BIAS: beta multiplier with start-up, mirrored to the VCO, CML cells, interface, LO buffer and pump amplifiers
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with the reason for each device size beside it. `spice/divider.spice` and `spice/soalo.spice` are the parents that benches include. The modulator is synthesisable SystemVerilog in `rtl/`, and runs inside the transistor loop through ngspice's d_cosim with Icarus, its word reaching the divider through the kit's `sky130_fd_sc_hd__buf_2` cells.

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. `signoff run signoff/soalo.toml` judges the rows of the specification; rows not met yet are listed, with their reasons, in `signoff/pending`.

| figure | value | run |
|---|---|---|
| cycle slips over the last 200 reference cycles, tt / ss / ff | 0 / 0 / 0 | loop bench settling run (fitted oscillator, ideal dividers, transistor pfd, pump, filter and bias) in `signoff run signoff/soalo.toml` |
| mean pfd time error over those cycles, tt / ss / ff | 13.2 / -0.6 / 10.8 ps | loop bench settling run, as above |
| ten cycles of the whole transistor loop in lock, tt / ss / ff | no slip and no correction of the wrong sign at any corner | loop bench transistor run, as above |
| analog supply power in lock, tt | 14.7 mW | loop bench transistor run, as above |
| presets found by the loop bench, tt | band 34, gain code 34 (35.2 MHz/V), lock at 0.80 V | loop bench sweep of the transistor oscillator |
| divider wrong periods, tt / ss / ff, and ss with five mismatch samples | 0 / 0 / 0, and 0 in every sample | divider bench in `signoff run signoff/soalo.toml`, schematic |
| divider ordered modulus pairs, tt / ss / ff | 64 / 64 / 64 | divider bench, schematic |
| divider output delay, tt / ff | 105 ps / 463 ps | divider bench, schematic |
| VCO bank at the window ends, tt | 1.490 to 1.815 GHz, bands of 4.4 to 5.3 MHz near the channels | `benches/vco_sweep.py`, schematic |
| VCO gain on the channel bands, tt | 32.8 to 37.7 MHz/V | `benches/vco_sweep.py`, schematic |
| pump current, gain codes 0 to 63, tt | 72 to 261 uA, within 1% from 0.21 to 1.49 V | `benches/pump_bench.py`, schematic |
| loop crossover and phase margin, 150 uA, 35 MHz/V, N = 16.4 | 0.95 MHz, 58 degrees | `benches/loop_filter_check.py`, calculation |

![lock transient](doc/plots/lock_transient.png)

The lock transient above is the loop bench's settling run at tt in the whole sign-off run (fitted oscillator and ideal dividers, transistor pfd, pump, filter and bias). The pfd starts at about 0.1 us with the divider 1 ns late, and the bands of points are the modulator's own phase wander. `doc/plots/lock_transient.py` draws it from the run's waveform table.

The whole transistor loop costs far more than the 30 CPU minutes a corner that sign-off allows for one run, so the loop bench runs the two runs that the specification allows in its place (see the design notes in `doc/notes/loop.md`). `make loop-whole` runs the single transistor run and records its printout in `benches/results/loop_whole_tt.txt`. At the 2.6 CPU-seconds a simulated nanosecond that the ten-cycle transistor run took at tt, it needs about 3 CPU-hours, and it has not been completed yet.

## Using it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool of this machine kind. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | runs the closed loop on transistors at the typical corner, prints its figures and writes `doc/plots/lock_transient.png` |
| `make test` | builds the logic, runs the unit tests and the modulator bench, then `signoff run signoff/soalo.toml`, whole |

`.ci/run` installs what the tests import (`python3 -m pip install numpy pytest`). The plot of `make loop` also needs matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| spice | one subcircuit a file, with the divider and the loop as parents |
| benches | ngspice decks and the bench scripts that signoff runs; `benches/behavioural` holds the stand-ins the loop was first closed on |
| rtl, tb | logic and its benches |
| model | the modulator's reference equations |
| signoff | soalo.toml, the locked limits, pending |
| doc | design review table and design notes |
| tests | unit tests of the measurements, cases and faults |
