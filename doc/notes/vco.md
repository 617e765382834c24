# VCO, coil and LO buffer design notes

## Coil coupling sign

The first coil model gave 1.0 nH differential instead of 3.0 nH and a Q of 3.4. The two half inductors were written from each end towards the centre tap, so with a positive K the differential current ran through them in opposite senses and the mutual term subtracted. The second half is now written from the centre tap towards its end, which makes the coupling add. An AC check of the coil alone gives 3.04 nH and Q = 10 at 1.64 GHz.

## Gate bias and tail headroom

With the class-C gate bias at 0.6 V the pair needed most of that voltage as gate-source drop, and the tail node sat at 0.02 to 0.18 V. The tail mirror was in triode, the supply current was 0.55 mA instead of 3 mA and the oscillator did not build up within 80 ns. The gate bias was raised to 0.9 V and the pair widened to 80 um, which leaves the tail mirror about 0.3 V at start-up and still keeps the pair out of triode at the tank peak.

## Start-up kick

A kick applied as an initial condition on the pair gates pulled the shared bias ladder down through the gate feed resistors, and the core then took over 80 ns to recover. The same kick also once drove the varactor model's cosh term out of range during Newton iterations and stopped the run. The testbench now kicks the tank with a 0.1 pC current pulse after the operating point, which leaves the bias untouched.

## Varactor gate resistance

Single wide varactors (one gate finger of 36 to 84 um) did not raise the gain in proportion to their width, and at 84 um the gain changed sign. The kit model puts the gate resistance in series in proportion to W/L, so a wide finger reaches several hundred ohms and its capacitance is not seen at 1.6 GHz. Every varactor is now built from 5 um fingers (w=5 l=0.5 with m), whose quality factor is high at the tank frequency.

## Gain flatness at the corners

Four varactor groups biased at 0.75, 1.05, 1.35 and 1.65 V gave a gain flat within 5.5% at tt, but 22% at ff and 11% at ss (band 32, vco_sweep.sp). The kit moves the varactor threshold by 0.112 V between the ss and ff corners, and the ladder taps move with vdd, so the group transitions slide against the fixed window. Six groups at 0.3, 0.6, 0.9, 1.2, 1.5 and 1.8 V now reach past both ends of the window, and the local gain stays within 1.7% (tt), 2.3% (ff) and 3.9% (ss) of its chord.

## LO buffer tail headroom

With an nfet_01v8 pair and a 1.0 V input common mode, the pair needed 0.93 V of gate-source drop and left the tail mirror 0.07 V. The buffer drew 1.5 mA instead of 2.2 mA. The pair is now nfet_01v8_lvt at 16 um with a 1.15 V common mode, which leaves the tail 0.33 V.

## Schematic results

All figures come from the schematic, with benches/vco_sweep.sp run through benches/vco_sweep.py (coil, vco, bias, lo_buffer and the first cml_div23 cell on the tank, 100 fF a side on the buffer outputs, vtune through 1 kohm).

| quantity | tt | ss | ff |
|---|---|---|---|
| band 0 over the window (GHz) | 1.490 to 1.506 | 1.413 to 1.426 | 1.574 to 1.593 |
| band 63 over the window (GHz) | 1.787 to 1.815 | 1.707 to 1.730 | 1.873 to 1.906 |
| bands holding 1.60, 1.64, 1.68 GHz | 25, 34, 42 | 41, 48, 56 | 4, 13, 23 |
| chord gain on those bands (MHz/V) | 32.8, 35.2, 37.7 | 31.2, 33.2, 35.7 | 33.1, 35.3, 38.0 |
| local gain against chord, band 32 or 34 | within 1.7% | within 3.9% | within 2.3% |
| band step at 1.60 to 1.68 GHz (MHz) | 4.42 to 5.26 | | |
| smallest overlap of adjacent bands | 3.08 steps | | |
| tank differential peak at 1.64 GHz over the window (V) | 0.65 to 0.69 | 0.58 to 0.63 | 0.67 to 0.70 |
| LO buffer differential peak, lowest (V) | 0.81 | 0.63 | 0.80 |
| VCO, LO buffer, bias power (mW) | 5.8, 3.6, 0.33 | 5.1, 3.2, 0.30 | 6.2, 3.9, 0.35 |

The ss and ff gain flatness rows come from the six-group design at band 32 before the divider cell replaced its 30 fF placeholder, which moved the tank by 0.4 MHz.
