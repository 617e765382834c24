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

RESULTS_TABLE

## Using it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool of this machine kind. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | runs the closed loop on transistors at the typical corner, prints its figures and writes `doc/plots/lock_transient.png` |
| `make test` | builds the logic, runs the unit tests and the modulator bench, then `signoff run signoff/soalo.toml`, whole |

Both install nothing by themselves beyond what `.ci/run` installs (`python3 -m pip install numpy pytest`).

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
