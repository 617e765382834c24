# Noise budget notes

The noise budget (`model/budget.py`) gives the integrated jitter of the loop from 10 kHz to 50 MHz on the fractional channel N = 16.4, with the share of each source, and the free-running oscillator's phase noise at 1 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise. No figure is the jitter of a noiseless run. The model bench calls it at tt with the corner's fitted parameters and the gain code that the logic chose, and it writes `budget.txt` in its work folder with each figure marked as an estimate.

## Loop

The open loop is Icp·Kvco·Z(s)/(N·s) with half a reference period of sampling delay. Icp is (pump_least_units + gain code) · pump_unit_a, the pump's charge per cycle and not its DC current. Z(s) is the passive filter's transimpedance from the pump node to vtune, from the fitted C1, R2, C2, R3 and C3. Kvco is the local slope of the fitted tuning curve at the lock voltage of the band whose lock voltage lies nearest the middle tap. A timing error at the PFD reaches the output through G/(1+G), and oscillator or vtune noise through 1/(1+G). Each output density is integrated single-sided over the band and expressed as rms jitter in ps.

## Sources

| share | source | how it is estimated |
|---|---|---|
| mash | modulator quantisation | 2^17 words of `rtl/mash.sv` on N = 16.4 with its dither, run in Icarus and checked word for word against `model/mash.py`. The cumulative modulus error times the oscillator period is the timing error at the PFD, so the fractional spurs of the RTL's own pattern count |
| divider | delay that follows the modulus | div_delay_s_13 to _20 under the same sequence, less its mean |
| folded | pump nonlinearity | the same errors plus the divider spread through the pump's charge against phase error, offset to the static phase error where the charge nets zero; the residual from a straight-line fit, divided by its slope, is a timing error |
| vco | oscillator | ISF from charge kicks and device noise at the cycle's bias points, below |
| pump, bias | pump output current | .noise of the output current with up on, down on and both on, gated by the reset pulse and the mean phase error on each side; flicker is scaled by the duty squared and the white part by the duty |
| filter | R2 and R3 | 4kT/R through the filter to vtune, then through the oscillator gain and 1/(1+G) |
| pfd | reference buffer and PFD inputs | .noise of the reference buffer's first stage and of the PFD's two input gates at their trip points, integrated to 100 GHz and divided by the slope of their output edge in a transition of the reference path; white at the reference rate |

The modulator, divider and folded terms come from one sequence, so they are correlated. jitter_ps adds them as one sequence and adds the other shares in root sum of squares.

The folded term uses the pump bench's measured charge curve when the caller passes it. Without one it uses a stand-in: the kink that pump_mismatch makes between the up and the down current, with the reset pulse's constant charge. The curve must cover the whole phase error sequence. At N = 16.4 that spans about -1.2 to +1.1 ns before the static offset, which a curve measured over ±1.2 ns may not reach. Where the last two measured slopes at an end agree within 5%, the budget continues the curve in a straight line for up to 0.5 ns beyond that end, and `budget.txt` says how far the phase errors ran past the measured ends and for what share of the cycles. An end that bends is not extended, and a sequence that runs past it is refused. The pump bench's curve should span ±1.5 ns.

## Oscillator

The oscillator runs with its coil, bias block, LO buffer (100 fF a side) and first CML cell at the band and vtune of the lock point, under trap integration at 200 steps a cycle. After 60 cycles of settling, one transient applies 48 kicks of 20 fC, sixteen phases each into tankp, the gate node gp and the tail node, eight cycles apart. The rising zero crossings of the differential tank voltage in the last four cycles between kicks are fitted with one common period and one time offset a stretch, and the change of offset at each kick gives the phase shift per charge. A Fourier series to the fifth harmonic represents the ISF of each node, and the tankn and gn sides are the tankp and gp sides half a cycle later.

The device noise comes from .noise at sixteen bias points of the cycle. At each point the tank, gate and tail nodes are held at their transient voltages, and the currents into the holding sources, weighted by each node's ISF at that phase, are summed by current-controlled sources. Correlations between nodes are kept because one device drives several held nodes. The white part is the output density at the carrier frequency, averaged over the cycle (the time-averaged method of Hajimiri and Lee). The flicker part takes each device's 1/f generator at 1 MHz, signed by the ISF difference of the nodes that it drives (pair transistors, tail mirror and bias block), averaged over the cycle and squared. The default solver is kept, because KLU breaks .noise.

## Results

Development run at tt on the schematic netlist, with hand-made parameters (bands 1.490 to 1.815 GHz, 0.0215/V tuning, pump unit 2.58 µA with 24 least units and gain code 26, filter 0.85 pF, 20 kΩ, 50 pF, 4 kΩ, 2 pF, pump mismatch 1%, reset 200 ps) and the first loop's divider delays (75 to 128 ps by modulus). The loop is band 34 at 0.80 V, 35.2 MHz/V and 129 µA, with a 0.81 MHz crossover and 60° of phase margin.

| figure | estimate | line in the plan's budget |
|---|---|---|
| share_mash_ps | 1.13 ps | 1.35 ps |
| share_folded_ps, stand-in kink of 1% mismatch | 0.43 ps | 0.3 ps |
| share_divider_ps, 53 ps spread of the first loop | 4.51 ps | 0.2 ps |
| share_vco_ps | 17.1 ps | 0.4 ps |
| share_pump_ps | 1.24 ps | 0.5 ps with bias |
| share_bias_ps | 0.011 ps | |
| share_filter_ps | 0.094 ps | 0.1 ps |
| share_pfd_ps (0.40 ps rms an edge) | 0.075 ps | 0.2 ps |
| jitter_ps | 17.8 ps | 1.55 ps against the 2.0 ps row |
| vco_noise_dbc, white part alone | -116.3 dBc/Hz | -114 dBc/Hz stretch row |
| vco_noise_dbc with the flicker part | -84.2 dBc/Hz | |

The run took 344 CPU seconds: 298 for the ISF transient, 8 for the oscillator's .noise, 2 for the pump's, 30 for the input gates' sweeps and .noise, and 3 for the modulator in Icarus. The jitter row is not met. The divider term waits for the retimed divider, whose spread of 2 ps would bring it near 0.2 ps. The oscillator's flicker part, 32 dB above its white part at 1 MHz, is not credible for an LC oscillator and is taken to come from the gate and tail ISFs, whose mean carries the drift of the slow bias recovery after each kick (below). Until the ISF of those nodes is measured after the bias has recovered, the oscillator share and jitter_ps are dominated by that error.

The divider term is linear in the delays. Computed with the same parameters and the Python reference sequence of the modulator (2^17 words), the first loop's delay pattern scaled to a 2 ps spread gives 0.17 ps, a delay that rises evenly with the modulus gives 0.001 ps, and the worst of 200 random patterns with a 2 ps spread gives 0.31 ps. The plan's 0.2 ps therefore holds for a pattern like the first loop's, and a retimed divider whose 2 ps spread alternates between neighbouring moduli could reach 0.3 ps.

## Design notes

### Oscillator ISF run time

The ISF transient with 48 kicks eight cycles apart after 60 cycles of settling takes about 310 CPU seconds at tt, more than the 5 CPU minutes that the whole budget aims at. A shorter run with 36 kicks six cycles apart after 40 cycles, reading the last three cycles of each stretch, took 159 CPU seconds but read the tankp ISF three times larger (0.6 against 0.2 rad/pC), because amplitude and bias had not recovered three cycles after a kick. The longer spacing was kept, and the budget overruns its CPU aim.

### Slow recovery after gate and tail kicks

A kick into gp or the tail moves a bias that recovers through the 20 kΩ gate feed and the tail capacitor in about 10 ns, longer than the stretch between kicks. Part of that drift lands in the fitted offsets and shows as a large mean ISF on those nodes (the crossings miss the common-period fit by up to 0.5 ps). The gate and tail ISFs, and so the flicker part, carry that error.

### Oscillator ISF against an unkicked twin

A deck with two identical oscillators, with their loads, on one time grid, of which only one is kicked, gives the phase shift of each kick as the difference of the two oscillators' crossing times. Before the first kick the two sets of crossings agree to better than 0.001 fs, so the start-up drift and the integration error cancel exactly. A probe run at tt (band 34, 0.80 V, 190 cycles, 404 CPU seconds) kicked tankp twice, gp once and the tail once, 40 cycles apart, with 20 fC each.

| kick | shift at the first crossing | shift 35 to 40 cycles later |
|---|---|---|
| tankp, phase 0.10 | 3.72 mrad | 3.95 mrad, settled within 10 cycles |
| tankp, phase 0.86 | 3.71 mrad | 3.12 mrad, settled within 15 cycles |
| gp, phase 0.11 | 5.1 mrad | 18.9 mrad, still drifting back |
| tail, phase 0.12 | -0.8 mrad | -3.6 mrad, still falling at 0.09 mrad a cycle |

The tank's shift settles within 15 cycles to within 20% of its first value, so the tank ISF is about 0.2 rad/pC with a small slow part. The gate and tail kicks move biases whose effect on the frequency lasts longer than 40 cycles (25 ns), and their settled shifts are several times their fast ones. Fitting the kicked oscillator alone with start-up modes in place of the twin gave settled sensitivities that changed sign with the chosen time constants, so the twin is needed for any slow part.

A dense run with 24 kicks three cycles apart, the kinds interleaved in a repeating order, fitted as a sum of steps and settling modes of 3, 10 and 30 cycles (112 cycles, 230 CPU seconds), left 100 to 350 fs of residual and gave settled sensitivities 200 times too large. The slow responses of the gate kicks overlap for many kicks, and a repeating order of kinds makes their settling modes nearly collinear. That estimate was not kept, and the budget still uses the kick method above. The next run should space the gate and tail kicks by at least 40 cycles with the tank kicks between them in an irregular order, or hold the gate and tail ISFs to their fast part and measure their slow part as a frequency sensitivity to the gate and tail bias.

### MOSFET noise generators

ngspice joins a MOSFET's noise generators with a dot (onoise.m.x1.m0.1overf) and a resistor's with an underscore (onoise_r1_1overf). The first reader knew only the underscore, so it took every transistor as silent and gave the pump 0.01 nA/√Hz from its resistors alone. It now reads both forms.

### Reference buffer at its trip point

Holding the whole kit buffer at its trip point and dividing its output noise by its output slope gave 5.3 ps an edge. The second stage's small-signal gain amplifies the first stage's noise far more than the load-limited edge slope grows, so the buffer is now judged at its first stage.

### Pump noise when both units are on

With both units on, the reference and replica noise reaches the output through the up and the down mirror with opposite signs and largely cancels, so the output noise is lower than with one unit on.
