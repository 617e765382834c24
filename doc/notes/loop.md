# Loop bring-up notes

The loop was first closed on behavioural stand-ins (`benches/behavioural`), then each block was swapped for its transistors one at a time with `python3 benches/loop.py --stand-in BLOCK ...`, which takes the remaining blocks from `spice/`.

## Two co-simulations in one ngspice process

The first stand-in divider was a counter in Icarus beside the Icarus modulator. ngspice stopped with "This VVP simulation has already run and can not be reused", because libvvp serves one d_cosim instance a process. The counter was moved to Verilator (`ngspice vlnggen`), which ran alone, but beside the Icarus modulator ngspice crashed with a segmentation fault right after the operating point. The stand-in divider therefore runs the integer channel N = 16 with the word held by sources, and the modulator first met the loop together with the transistor divider, which needs no co-simulation.

## Behavioural loop at N = 16

With every block a stand-in, the loop bench found band 22, gain code 25 (34.9 MHz/V) and a lock voltage of 0.815 V, and the loop held lock over the last 200 reference cycles with no slip and a mean time error of 24.8 ps (run `loop.py --stand-in` for all six blocks at tt, 5.17 us simulated, 54 CPU seconds for the loop run).
