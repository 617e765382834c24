# Loop bring-up notes

The loop was first closed on behavioural stand-ins (`benches/behavioural`), then each block was swapped for its transistors one at a time with `python3 benches/loop.py --stand-in BLOCK ...`, which takes the remaining blocks from `spice/`.

## Two co-simulations in one ngspice process

The first stand-in divider was a counter in Icarus beside the Icarus modulator. ngspice stopped with "This VVP simulation has already run and can not be reused", because libvvp serves one d_cosim instance a process. The counter was moved to Verilator (`ngspice vlnggen`), which ran alone, but beside the Icarus modulator ngspice crashed with a segmentation fault right after the operating point. The stand-in divider therefore runs the integer channel N = 16 with the word held by sources, and the modulator first met the loop together with the transistor divider, which needs no co-simulation.

## Behavioural loop at N = 16

With every block a stand-in, the loop bench found band 22, gain code 25 (34.9 MHz/V) and a lock voltage of 0.815 V, and the loop held lock over the last 200 reference cycles with no slip and a mean time error of 24.8 ps (run `loop.py --stand-in` for all six blocks at tt, 5.17 us simulated, 54 CPU seconds for the loop run).

## Run time of the transistor loop

A closed-loop run costs about 4.5 ms of CPU a time point for the pfd, pump, bias and filter (1577 s for 4.17 us at 12.2 ps, with the oscillator and divider behavioural), and the divider bench alone takes about 10 ms a time point (3.4 Newton iterations a point, two thirds of the time in device evaluation). At 50 steps a VCO cycle the whole transistor loop therefore needs well over the 30 minutes a corner that the specification allows for one run. `.option bypass=1` and a looser reltol changed the divider's cost by less than the run-to-run spread. The sign-off bench therefore runs the two runs that take its place, and `make loop-whole` keeps the single transistor run as a recorded long run.

## Port modifiers of XSPICE bridges

The first settling run held the modulator in reset, so the ideal divider divided by 16 and the loop pulled vtune to 0.12 V. The adc_bridge of the stand-in digital block was written `[%vd(tankp tankn) ref pfd_en]`, and XSPICE carries a port-type modifier on to the ports that follow it, so ref and pfd_en were taken as one differential input. Each port now carries its own modifier (`%v(ref) %v(pfd_en)`).

## Tank start at ss

The loop bench starts the tank from an initial condition, since ngspice adds no noise. With the two tank nodes 0.2 V apart, the sweep run at ss (band 50) stopped with "out of range for cosh" in the varactor model during the first Newton steps. A 40 mV imbalance starts the oscillator as well (0.60 V peak a side within 40 ns at ss) and ran cleanly, so the bench uses 40 mV at every corner.

## Figures of the first transistor loop

At tt the loop bench (`signoff sim signoff/soalo.toml loop --corner tt`, schematic) found band 34, gain code 34 (35.2 MHz/V) and a lock voltage of 0.801 V from its sweep. The settling run held lock over the last 200 reference cycles with no slip and a mean time error of 13.1 ps after a 1 ns start, in 1880 CPU-seconds for 4.12 us. Ten cycles of the whole transistor loop in lock counted right, and every comparison over 100 ps moved the pump node the right way (checked on that run's saved waveforms), with 14.7 mW of analog supply power. That transistor run cost 652 CPU-seconds for 0.226 us, 2.9 CPU-seconds a simulated nanosecond. The single transistor run through settling and the window (4.2 us) would therefore take about 3.4 CPU-hours. One was started and stopped unfinished after 65 CPU-minutes.

The settling runs at ss and ff (same bench, `--corner ss` and `--corner ff`) held lock with no slip and mean errors of -0.6 ps and 10.9 ps.

In the whole sign-off run (`signoff run signoff/soalo.toml` from `.ci/run` in a fresh clone), the loop bench gave no slip at tt, ss and ff, mean errors of 13.2, -0.6 and 10.8 ps, and 14.7 mW at tt. In each transistor run in lock all ten comparisons over 100 ps moved the pump node the right way. The settling runs took 1689, 1681 and 1731 CPU-seconds and the transistor runs 592, 545 and 622 CPU-seconds (tt, ss, ff), and the whole sign-off took 70 minutes on 8 cores.
