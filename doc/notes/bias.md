# Bias reference design notes

## Cascode headroom of the output mirrors

The first output mirrors were 4/1 pfet_01v8 devices. At 20 uA they needed 1.38 V of source-gate drop (0.4 V of overdrive), and the quarter-size diode that sets the cascode gate put that gate at 0.14 V. The mirror devices were then left about 0.35 V of drain voltage, close to their saturation limit. The mirrors are now 8/1 (0.3 V of overdrive) with 8/0.5 cascodes and a 2/1 cascode diode, which leaves each mirror about 0.4 V.

## Oscillator output while disabled

With en low, xoffvco pulls ib_vco to vss. The oscillator's tail filter bypass is timed from its own mirror current (VCO design notes, Tail mirror filter), so emptying the mirror node restarts the bypass timer, and every enable starts the tail with the filter shorted.
