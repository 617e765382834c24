# Divider design notes

The divider is two CML 2/3 cells (`cml_div23`), the interface (`div_interface`), two static CMOS 2/3 cells (`cmos_div23`), the extension (`div_extend`) and the CML retiming (`div_retime`), wired in `spice/divider.spice`. Each cell samples its modulus input at the clock edge on which its output falls and swallows one input period at the next edge when p is high. The CMOS cells take and give the modulus active low, so cell 4 held by en4 asserts cell 3's modulus input and cell 3 becomes the last cell. The extension's output d is retimed three times more in `div_retime` before it leaves the divider as div_out.
## Timing of the word register

d is the multiplexer output retimed on the falling edge of clk (cell 3's input clock), half a clk period after the rising edge of f3 or f4 that ends a period. The word register has two ranks, both clocked by d ahead of the CML retiming, so the logic's word must settle before d, which leads div_out by the retiming's latency (Word hand-off below). The first rank takes the word from the logic, and the second rank takes the first rank's p bits and drives p3 to p0. A word loaded on one edge of d therefore sets the period that starts on the next one, and div_out follows each edge of d by a fixed retiming latency. The cells read their p bits late in that period, well after the second rank has changed.

ext comes from the first rank, so it is known a whole period before the period that it sets. The en4 flop takes it on the rising edge of the selected output (f3, or f4, which rises with f3), keeps its complement (hold) and gives en4 one stage later. en4 thus changes about 0.6 ns after the period starts, and cell 3 samples its modulus input 2 ns after the start at 2.0 GHz. The multiplexer gives f4, or f3 while hold is high. hold turns the f3 branch on before en4 stops cell 4, and a copy delayed by four inverters keeps it on until a released cell 4 has raised f4, so the multiplexer output stays high through either switch. Cell 4 is held with its divider flop set and its output forced low, so after en4 rises the first toggle is a fall and the next rise of f4 ends a whole four-cell period.

Two earlier versions failed. The first retimed on the rising edge of clk and loaded a single register on div_out, which then fell on the clk edge at which cell 3 samples its modulus input in the shortened chain. Every change from 16 to 31 down to 8 to 15 came too late for cell 3, and that period ran to 8 whatever the word. A zero-delay model of the chain showed it. The second retimed on the falling edge and latched ext while f3 was high. That works at tt, but at ss en4 fell 750 ps after the falling clk edge, about 270 ps before cell 3 sampled, which left too little for cell 4's gates and cell 3's setup. The divider bench at ss counted 8 for 20 of its 102 periods, each a change from four cells to three with a swallow in the new word. The run with constant words had passed, because its only such change was to 8, which needs no swallow.

## Word hand-off

The logic changes the word on the falling reference edge, and the word register takes it on d, which leads div_out by the retiming's latency. In lock div_out lies within the modulator's wander of the rising reference edge. The word changed half a reference period after one rising edge must therefore settle at the register before the earliest d edge near the next one, and the word of the period before must still be held at the latest d edge near the first. The setup side is the row divider_handoff. Its margin is 1.77 ns or more at every corner, against the row's 0.5 ns, so the hand-off is a single step and no second register on div_out is built.

The divider edge that ends period k lies sum(M_i - N)·T_vco from the reference edge that it is locked to, the sum taken over the periods before it. Lock centres that displacement on its mean, so the divider edge, and d with it, comes earliest where the sum is least. The early wander is the mean less the least value, and the late wander the greatest value less the mean. `benches/mash_wander.py` takes both from `rtl/mash.sv`, run in Icarus through `tb/wander_tb.sv` for 65536 reference cycles from reset with dither on and seed 1, as the chip runs it, on six channels. A test holds the RTL's words against the model's, and the figures at 16.4 and 16.0 against their known values. The run costs about 3 CPU seconds and no ngspice time, and the divider bench makes it at every corner.

| channel | early wander | late wander |
|---|---|---|
| 16.0 | 0.626 ns | 0.625 ns |
| 16.01 | 1.206 ns | 1.174 ns |
| 16.1 | 1.182 ns | 1.180 ns |
| 16.4 | 1.098 ns | 1.098 ns |
| 16.5 | 0.910 ns | 0.908 ns |
| 16.8 | 1.072 ns | 1.071 ns |

The design review gives 1.10 ns at 16.4, which this reproduces, and 1.24 ns at 16.1, two VCO periods there, against 1.18 ns here. Over a million cycles of the bit-exact model the early wander grows slowly, to 1.20 ns at 16.1 and 1.23 ns at 16.01 (development runs of `model/mash.py`).

d leads the div_out edge that follows it by the retiming's latency, which follows the tank period: it is longest at 1.60 GHz and shortest at 2.0 GHz. The divider bench prints, at each corner, the largest and least lead over every judged edge of its three segments as d_lead_ns and d_lead_least_ns, and the largest and least delay from a word source's change to its bit's change at div_extend, through the kit buffers that drive the word bus, as word_delay_ns and word_delay_least_ns.

handoff_margin_ns is half a reference period less the early wander, the largest lead and the largest word delay. handoff_hold_ns is half a reference period and the least word delay, less the late wander, plus the least lead, which is the time from the latest d edge of the period before to the change.

The register's own setup and hold are not part of these figures. Development runs of one flop of the word register, clocked like d through the extension's drivers with 60 fF and fed through buf_2, swept the bit's change against the clock in 10 ps steps (schematic, at 66d868e's circuit). A rising bit was taken when it came 0.14, 0.16 and 0.13 ns before the clock's crossing at tt, ss and ff, and missed 10 ps later. A falling bit was still taken when it came 0.14, 0.20 and 0.11 ns after the crossing, because the input gate's nfet stays on until the clock's complement has fallen, so the register holds a falling bit for up to 0.21 ns.

| corner | d lead, largest and least | word delay, largest and least | handoff_margin_ns | handoff_hold_ns |
|---|---|---|---|---|
| tt | 1.800 and 1.267 ns | 0.140 and 0.091 ns | 1.855 ns | 5.159 ns |
| ss | 1.674 and 1.135 ns | 0.171 and 0.120 ns | 1.950 ns | 5.057 ns |
| ff | 1.907 and 1.386 ns | 0.116 and 0.069 ns | 1.771 ns | 5.255 ns |
| tt, -40 C | 1.828 and 1.278 ns | 0.147 and 0.092 ns | 1.819 ns | 5.171 ns |
| ss, -40 C | 1.693 and 1.084 ns | 0.196 and 0.121 ns | 1.905 ns | 5.005 ns |

The tt and ss rows come from `signoff sim signoff/soalo.toml divider --corner CORNER --samples 0` at 50f4537, and the ff row from the same command at 66d868e, whose circuit is the same. The same bench at 1d22560, whose oscillator takes its taps from its own reference and carries the whole tank load, drives the chain with 0.338, 0.307 and 0.359 V a side at tt, ss and ff and gives the same leads, word delays and margins to the last digit at ss and within 1 ps at tt and ff (handoff_margin_ns 1.855, 1.950 and 1.771 ns, d_lead_ns 1.799, 1.674 and 1.907 ns), with delay spreads of 0.57, 0.74 and 0.26 ps and retiming margins of 188.5, 143.4 and 200.6 ps. The tt and ss commands also ran their corner at -40 C for the crossing rows, and ff already runs at -40 C. The runs took 621, 642 and 915 CPU seconds at tt, ss and ff, and 705 and 650 at -40 C, on a machine shared with other simulations. All are schematic with the extracted CML cell, and every divider row held in every run. Their delays, spreads and retiming margins lie within 0.5 ps of the Results below at tt, ss and ff.

`flow/constraint.sdc` times the word against the same edges. The word must settle 3.5 ns before the rising reference edge. That is the early wander of 1.21 ns, the largest lead of 1.91 ns (ff), the register's setup of 0.16 ns and 0.2 ns for the bus to the divider, an estimate for about 1 mm of wire, rounded up. The latest d edge of the period before comes 0.12 ns after the rising edge, the late wander of 1.20 ns less the least lead of 1.08 ns (ss at -40 C), and with the register's hold of 0.21 ns the word must hold 0.35 ns past that edge, rounded up. The output delays are therefore 3.5 and -0.35 ns, against 1.5 and -1.3 ns before, which stood for a load on div_out. The flow run with these delays (`signoff sim signoff/soalo.toml flow` at 488e47b) met hold by 0.100 ns and missed setup by 0.098 ns, on the modulator's half-cycle path from carry1 to the word register's bit 4, not on the word's own path (flow notes, Word constraint and the modulator's half-cycle path).

## CML latch gain

The first CML cell had 2 um hold pairs and 3 um data pairs. Their overdrive was near 0.4 V at 100 uA a side, more than the 0.3 V swing could steer, and the latches never regenerated: the outputs followed the clock at about 50 mV. Data pairs of 6 um, hold pairs of 6 um and 2 kohm loads (0.4 V at 200 uA) fixed it.

## Bias current extremes

At ss with 12 uA in ib, cell 2 miscounted. Cell 1's output swing was 0.13 V a side, too small to switch cell 2's clock pair at 120 uA. The output buffer loads went up to 3 kohm, which gives 0.36 V a side at 12 uA and clips near 0.6 V at 28 uA without harm, because the buffer drives only ac-coupled inputs.

At ss with 28 uA, cell 2 lost its swallow. A resistor in series with the ib diode had lifted the clock common mode with the current, and the 1.75 kohm common-mode resistor of the modulus latch had pulled the middle level down, so the clock switches ran out of drain voltage. The diode alone now sets the clock common mode, and the common-mode resistor is 1.25 kohm. Two cells and the interface then divide correctly at ss and ff with 12 and 28 uA.

## Start-up

Without initial conditions the CML latches start near their balanced point and resolve in a way that differs from corner to corner. The first div_out edges of the word-16 start-up then fell 4 ns apart between tt and ss, half a period, which would put the word changes of the bench on the edges. The divider bench sets every cell and flop to the state of word 16 with its outputs low. With the old 0.6 V drive the first edge of d came between 1.6 and 3.0 ns into the run (schematic, development runs of the bench's circuit with ten moduli at tt, ss and ff at 2.0 GHz and at tt at 1.6 GHz), and the bench's sequence started two periods of the start word later.

A weaker tank loses cycles from that state. With the oscillator's 0.30 V a side at ss the second edge of d came four tank cycles early, and every later edge 2.2 ns earlier than with 0.6 V (d at 2.13, 8.29 and 16.40 ns against 3.14, 11.36 and 19.41 ns, 25 ns development runs of the bench's deck at ss). One word change then came 0.14 ns from the load edge that took it (divider bench at ss on the drive of the next section, before the change below). Each run of the divider bench and of the characterisation therefore runs the start word alone first, for three and a half periods (31 ns at 2.0 GHz; two and a half, 23 ns and about 20 CPU seconds, before the change in the next section), and takes a load edge that ends a whole period as its anchor (Short first period at the fast cold crossing). The sequence's first edge is that edge less two periods of 16, and the word changes are placed from it. The nearest word change to a load edge is then 2.34 ns at ss and 2.27 ns at ss and -40 C.

### Short first period at the fast cold crossing

`make crossings` at ec522d2 stopped the divider bench at ff with high passives, -40 C and 1.89 V: the held run's d edges came at 1.90, 7.06 and 15.16 ns, so its first period was 10 tank cycles, and the edge nearest the third expected (18.6 ns) put the sequence's first edge at -0.84 ns. Anchored there, the earliest first word change (half a period after that edge, less 1.2 ns of wander) would have come 60 ps after the run's first edge, where the register could take it a period early. The held run now lasts three and a half periods (31 ns at 2.0 GHz), and the anchor is the first load edge, two periods or more into the run, that ends a whole period of the start word (within half a tank cycle) and whose period before that begins a tank cycle or more before the earliest first word change (`benches/divider_stimulus.py`, anchored_first_edge, with `tests/test_divider_anchor.py`). At ff_high that is the fourth edge, 23.26 ns, and the sequence starts at 7.26 ns. Where the third edge met the old rule, as at 2.13, 8.29 and 16.40 ns at ss above, it still is the anchor, and the sequence is the same.

## Time step at a word edge

The first ss run of the divider bench stopped at 509.9 ns with a time step too small at a corner of a word source (vword0), in the middle of a period. The generator now puts every corner of the word sources on the 10 ps grid of the run.

## CML retiming

The delay of d after the tank edge that ends a count follows the modulus, through the swallows of cells 1 and 2 and the duty cycle that the ac-coupled interface sees. div_retime takes that spread out in three CML flops. The first is clocked by cell 1's output (c2p, c2n, cell 2's input clock) and changes on its rising edge. The second and third are clocked by the tank. The second changes on the rising edge of tankp - tankn, and the third on the falling edge half a tank period later. Every edge of either clock lies a fixed delay after a rising tank edge, so the output of each flop no longer carries the count's own timing. A follower pair, a low-threshold NMOS pair with a PMOS mirror load and two inverters then convert the third flop's output to CMOS without ac coupling, so the conversion's delay does not follow the duty cycle.

The first flop takes d at full CMOS levels on its master's data pair, with an inverter for the complement. Its latches run from 100 uA tails with 4 kohm loads, and those of the second and third flops from 200 uA tails with 2 kohm loads. The tails, the followers and the pair's tail mirror a local diode that a PMOS mirror feeds from a copy of the interface's ib_if current, so the clocks that are coupled onto the local bias node reach no other block. Both clock inputs are ac-coupled onto that diode's level like those of the CML cells. The tails and bias of div_retime are sized for about 1.2 mA, about 2.2 mW at 1.8 V, which takes the CML cells, interface and retiming past the 5 mW line of the power budget. The third flop accounts for 0.4 mA of it, and the divider's supply current rose by 0.37 mA with it in the development runs at ss (3.02 to 3.39 mA at 1.71 V, schematic). The tank flops share one clock input, which adds two coupling capacitors of 0.1 pF to the tank, and the oscillator sees them beside cell 1's own.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| tankp, tankn | input | the tank, clock of the second and third flops |
| c2p, c2n | input | cell 1's output, clock of the first flop |
| d | input | the extension's clk-retimed output |
| div_out | output | divider output to the pfd |
| ib | input | gate of an existing 20 uA mirror diode (ib_if in the divider) |

Each step samples with the data settled clear of its sampling edge. d comes 300 to 690 ps after the rising edge of c2 that launched it (tt, ss and ff, divider bench runs of the version in Slow cold crossing), so the next rising edge of c2, 1.0 ns on, samples it near the middle. The first flop's output comes 170 to 290 ps after a rising tank edge, and the next rising tank edge samples it. The second flop's output comes 45 to 75 ps after a rising tank edge (ff and ss), and the third flop samples it on the falling edge that follows. The data paths are fixed in time while the clock periods grow as the input frequency falls, so the margin that ends on the sampling edge grows from 2.0 GHz down to 1.60 GHz and the one that starts at the launching edge stays about the same.

## Delay that follows the modulus at ss

Two retiming steps left a small delay that still followed the modulus at ss. c2 reaches the first flop through coupling capacitors, and the longer low phase of cell 1's swallow shifts their coupled level for a few nanoseconds, so the first flop's output comes up to 18 ps earlier after an odd modulus. Its edges reach the second flop's master early in the tracking phase, which then has up to 18 ps longer to settle before it holds.

The stage delays of a development run at ss with the two steps (17 moduli at 2.0 GHz, schematic) show where this reaches div_out. The second flop's output crossed zero 66.6 to 66.9 ps after the tank edge for every modulus, but its swing 50 to 300 ps after the crossing was about 2 mV larger after an odd modulus. The conversion behind it follows the level of its input well past the crossing, and its delay was 474.8 ps after a 17 against 476.5 to 476.8 ps after the even moduli. Over the second half of that run, after the start-up had settled, the odd moduli came 1.30 ps earlier than the even ones and the spread was 2.46 ps.

A third flop on the tank samples the second flop's output after its swing has settled, so the swing that the conversion sees no longer follows the modulus. Clocked on the rising edge, one tank period after the second flop, it gave 0.13 ps between odd and even moduli and a spread of 0.48 ps over the second half of the same development run, and the divider bench gave a spread of 0.87 ps at ss and 0.22 ps at tt. Its data edges then come only the second flop's own delay after the rising edge that launched them, 74 ps at ss and 60 ps at tt in those runs, and the retiming margin row, which holds every step to 100 ps on either side of its data, was missed. The third flop therefore samples on the falling tank edge, half a period after the second flop, where its data lies about 175 ps before the sampling edge at 2.0 GHz and ss and more at the lower frequencies. Its input has settled for less time there, and the development run at ss gave -0.32 ps between odd and even moduli and a spread of 0.84 ps over the second half (0.18 and 0.42 ps at ff). That version is kept.

The versions tried are below. Odd against even is the mean delay of the odd moduli less that of the even ones. The development runs take both over the second half of a run of 17 moduli at 2.0 GHz at ss, and the divider bench over its whole 2.0 GHz segment (schematic throughout).

| version | run | odd against even | spread |
|---|---|---|---|
| two steps, 100 uA in both flops | divider bench, ss | -1.2 ps | 2.46 ps |
| two steps, twice the current in the second flop | divider bench, ss | -1.4 ps | 2.62 ps |
| the same | development | -1.30 ps | 2.46 ps |
| the same, the first flop and its clock level on a bias diode of their own | development | -0.84 ps | 1.88 ps |
| the same, and every other part on an ideal bias (diagnostic only) | development | -0.93 ps | 1.59 ps |
| third flop on the rising tank edge | development | 0.13 ps | 0.48 ps |
| the same | divider bench, ss | 0.03 ps | 0.87 ps |
| the same, and the first flop on a bias diode of its own | development | -0.18 ps | 0.89 ps |
| third flop on the falling tank edge | development | -0.32 ps | 0.84 ps |
| the same, kept | divider bench, ss | -0.53 ps | 1.47 ps |

A bias diode of its own for the first flop keeps the coupled level of c2 off the node that biases the conversion, which moved that node by about 0.4 mV with the modulus, but it removed only a third of the difference, and an ideal bias for the second flop and the conversion no more. The swing of the second flop's output was the larger part, which the third flop removes.

With the extracted cml cells the spread at ss and 2.0 GHz grew to 2.13 ps, over the row's 2 ps, with 17 the earliest (divider bench at ss with the extracted cells: a development run of 6e041d5 with the cell's layout key and the retiming's inner nodes saved, read with the measurement of 8ac0222). The three flops held their part: the third flop's output came 2819.4 to 2819.8 ps after the count end, 0.43 ps apart, against 1.78 ps at the second flop's output and 23.9 ps at the first's. The conversion behind the third flop took 485.9 to 487.8 ps, and its delay followed the mean level of the shared bias node while it converted, 779.4 to 780.4 mV, in the same order of the moduli, at about 1.85 ps/mV. The node moved with the modulus through the clock couplings and the flop tails on it. The followers and the pair's tail now mirror a diode of their own, fed by a third copy of the mirror (20 uA more, and a 0.45 pF capacitor), and the same bench with the circuits of 28b62ea gave a conversion spread of 0.81 ps and a div_out spread of 1.15, 0.69 and 0.60 ps at 2.0, 1.68 and 1.60 GHz, with no wrong period, 64 pairs and a least retiming margin of 158 ps.

| version | run | odd against even | spread |
|---|---|---|---|
| third flop on the falling tank edge, extracted cml cells | divider bench, ss | -0.93 ps | 2.13 ps |
| the same, the conversion on a bias diode of its own, kept | divider bench, ss | -0.28 ps | 1.15 ps |

Three versions with the first flop's clock dc-coupled through source followers, tried with two steps, were worse. With regular followers the clock's low level at ss fell to 0.17 V and its high level to 0.75 V, which starved the first flop's tails and stopped it. Low-threshold followers at 100 and 200 uA removed most of the first flop's movement (5 to 8 ps left at ss) but delayed its output to about 400 ps after a tank edge at ss, 100 ps before the sampling edge, where the second flop follows its data more closely, and the spread grew to 3.9 and 3.1 ps (development runs with 17 moduli at 2.0 GHz).

Every run starts from the bench's initial state, and div_out's delay then falls by 5 to 8 ps over the first six periods while the local bias node settles by about 3 mV (development runs at ss). The bench's sequence opens with 13 and four 20s in its first eight periods, so this start raises their means a little.

## Slow cold crossing

At the crossing ss_cold (ss, 1.71 V, -40 °C, high res and cap) the divider bench with the extracted cml cells spread div_out's delay over the moduli by 8.73 ps at 2.0 GHz, 4.89 ps at 1.68 GHz and 3.65 ps at 1.60 GHz (crossing runs at b15cb5d), with 16 the earliest and 20 the latest. The retiming flops were not the cause. A development run of the bench's deck at ss_cold, stopped at 330 ns with the retiming's inner nodes saved (circuits of b15cb5d), gave the same order and an 8.54 ps spread. The second and third flops' outputs crossed zero at the same time after the count end for every modulus, within 0.4 and 0.5 ps, and the whole spread arose in the conversion behind them.

The conversion's delay followed the time for which the third flop's output had been low before its rising edge. That output is high for 2.0 ns in a period of three cells and 4.0 ns in a period of four at 2.0 GHz, so the low time before the edge that ends a period is 4.0 ns for 16, 4.5 ns for 13 and 17, 5.0 ns for 14 and 18, 5.5 ns for 15 and 19 and 6.0 ns for 20, which is the order of the delays. With regular-threshold followers the pair's gates sat at 0.78 V at ss_cold, near the pair's threshold, and its tail had 1 to 4 mV of drain. The pair was driven weakly, and the third flop's output took 0.70 ns to reach the pair's output (aout) and 1.01 ns to reach div_out. While div_out is low the pair steers its current away from the PMOS mirror's diode (amid), which then charges toward vdd less a threshold on its own subthreshold current. At -40 °C it was still rising when the next edge came, from 883 mV 1 ns after the falling edge to 946 mV after a low time of 4.0 ns and 958 mV after 6.0 ns. The pair then had further to pull amid before the mirror's output turned on, and aout came 699 to 705 ps after the third flop's output, later by 3 ps for each nanosecond of low time. The slow edge of aout took the difference to 8.7 ps at div_out through the two inverters.

The followers and the pair are now low-threshold devices (nfet_01v8_lvt), with their sizes unchanged. The followers drop 0.1 V less at 40 uA, and the pair carries its 80 uA from 0.78 V of gate at ss_cold, so the tail has drain voltage at every corner (0.08 V at ss_cold, 0.17 V at ss, 0.29 V at tt and 0.42 V at ff, from the operating point of the conversion alone with the third flop's output levels). In the same development run the third flop's output reached aout in 164.4 to 164.5 ps and div_out in 293.3 to 293.5 ps for every modulus, and the spread fell to 0.52 ps.

The design review's drive at this crossing, 0.2 V a side and 13.4 uA from the bias block in each of ib1, ib2 and ib_if, left the first step's margin short. With that drive and the new conversion, d came as late as 896 ps after the rising edge of c2 that launched it, 97.6 ps before the next one (development run to 150 ns). The latest d edges followed periods of 16 and 20, and the smaller swing of cell 2's output crossed the interface's ac-coupled inverter slowly, 163 to 168 ps from c3 to amp and 178 to 181 ps from amp to clkb. The interface's first inverter, its matched load on clkn and the inverter that restores the swing now have twice their widths. They take 139 to 144 ps and 120 to 122 ps in the same place, d comes 94 ps sooner and the first margin is 191.7 ps.

| version | run | spread at 2.0 / 1.68 / 1.60 GHz | least retiming margin |
|---|---|---|---|
| regular followers and pair, bench drive | divider bench at ss_cold, b15cb5d | 8.73 / 4.89 / 3.65 ps | 186.7 ps |
| the same | development, 330 ns | 8.54 ps | 186.8 ps |
| low-threshold followers and pair, bench drive | development, 330 ns | 0.52 ps | 186.8 ps |
| the same, 0.2 V a side and 13.4 uA | development, 330 ns | 1.32 ps | 97.6 ps (first step) |
| the same, and the interface's inverters doubled, kept | development, 806 ns | 1.37 / 1.13 / 1.01 ps | 147.1 ps (second step) |
| the version kept, bench drive | divider bench at ss_cold | 0.51 / 0.50 / 0.46 ps | 186.8 ps |

All runs are on the schematic with the extracted cml cell. The development runs are the bench's deck at ss_cold with the retiming's and interface's inner nodes saved, made in a run folder outside the repository on 2026-12-22, and their figures come from the bench's own measurement (the 2.0 GHz segment alone when the run stops early). Neither the periods nor the pairs were wrong in any of them.

| figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| wrong periods, ordered modulus pairs | 0, 64 | 0, 64 | 0, 64 | 0, 64 |
| delay at 2.0 GHz, moduli 13 to 20 | 3006.3 to 3006.7 ps | 3076.3 to 3077.0 ps | 2950.1 to 2950.2 ps | 3101.2 to 3101.7 ps |
| delay spread at 2.0 / 1.68 / 1.60 GHz | 0.43 / 0.39 / 0.30 ps | 0.62 / 0.67 / 0.58 ps | 0.16 / 0.12 / 0.19 ps | 0.51 / 0.50 / 0.46 ps |
| least retiming margin | 189.2 ps (third step) | 159.0 ps (second step) | 202.4 ps (third step) | 186.8 ps (third step) |
| first step margin at 2.0 GHz | 432.8 ps | 312.8 ps | 317.3 ps | 302.5 ps |
| analysis CPU seconds | 426 | 454 | 545 | 438 |

Each column is one run of `signoff sim crossings/soalo.toml divider --corner CORNER --samples 0` with the version kept (schematic with the extracted cml cell, on 2026-12-22, at b15cb5d with the changes of this section), two runs side by side. The five mismatch samples at ss (`--samples 5`, the 2.0 GHz segment) gave no wrong period, 64 pairs, spreads of 0.55 to 0.72 ps and a least margin of 154.9 ps, in 316 to 366 CPU seconds each.

The delays above are those that the bench measures from the count end, which it finds only to within whole tank periods. The conversion itself, from the third flop's output to div_out, now takes 201 ps at tt, 258 ps at ss, 158 ps at ff and 293 ps at ss_cold, against 247, 491, 173 and 1012 to 1021 ps before, so div_out comes 46, 234, 15 and about 723 ps sooner. At ss_cold the bench's delay fell by 224 ps because its count end moved by one tank period. The characterisation that feeds the model (`benches/divider_char.py` at 1.64 GHz with the tt header and netlist of the tt run above) gives 3611.4 to 3612.1 ps for every modulus, 8 included, and a latency of one period, in 79 CPU seconds.

The low-threshold pair now conducts its whole tail current, and the interface's wider inverters draw more while they sit at their threshold. The supply current of the bench's circuit rose by 0.047 mA at tt (3.422 to 3.469 mA, 6.24 mW at 1.8 V), 0.043 mA at ss and 0.049 mA at ff, and the conversion's change alone added 0.027 mA at ss_cold (development runs of the bench's deck at each corner, mean over 50 to 120 ns, which include the word buffers and the pfd load).

## Delay and margin measurement

The divider bench measures div_out's delay from the tank edge that ends each count, not from the last tank edge before div_out, which wraps at the tank period. Each div_out edge is traced back through the multiplexer output, the rising edge of cell 3's clock before it, the edge of cell 1's output before that and the rising tank edge before that, and each of these stages is shorter than the spacing of its own edges. In a period that switches between three and four cells the multiplexer gives an extra rising edge, which made 3 of the 12 traces of a characterisation run at 1.64 GHz at tt land one to three tank periods early. The median traced delay is therefore the reference, and each count ends at the tank edge nearest to div_out less that delay. With the extracted cml cells at ss the stages came near the spacing of their own edges: cell 3's clock came 477 to 508 ps after cell 1's output at 2.0 GHz, whose edges are 500 ps apart, and div_out 2.0 to 3.5 ns after the multiplexer. In mismatch sample 2 at ss of the clean-clone run at be7b5f5 the traced delays then fell into five groups one tank period apart, 2780 to 4780 ps, with 38 of 76 in one. The rule that most traces must agree with the result stopped that run, and the design review's finding 41 gives the same message at ss and -40 C. The traces now set only the whole number of tank periods, through their median, and each div_out edge must lie within a quarter of a tank period of its count end plus that delay, so that an output that does not follow one tank edge still stops the measurement. More than half of the edges must trace to a tank edge. The delay is measured separately in each frequency segment, because the retiming's latency in tank periods changes with the frequency. Each segment holds the div_out edges whose counts ended in it: its times are moved on by the median traced delay of the run, because div_out comes 3.3 to 4.0 ns after its count end with the extracted cells at ss, and the last period of the 1.60 GHz segment, a 17, had ended after the segment's fixed window and after the run's stop. The delay of each modulus is the mean over the periods of that modulus that end in the segment, and delay_spread_ps is the largest spread of the eight moduli over the three segments. A period across which the tank steps its frequency is not judged for its length, because the output's delay in tank cycles changes within it. The first ss run counted such a period as 15 cycles of a 16. A period is now left out when its count or the delay of its closing edge holds the step, which the div_out edges less the median traced delay show.

A retiming margin is the least distance from a data edge to the sampling edge on either side of it: the rising edges of d against the rising edges of c2 for the first flop, the rising output edges of the first flop against the rising tank edges for the second, and those of the second flop against the falling tank edges for the third. The bench prints them as first_margin, second_margin and third_margin in each segment, and retime_margin_ps is the least of the nine.

The bench's tank is a pair of behavioural sources around vdd at the drive of the next section, whose frequency steps, with its phase continuous, from 2.0 GHz to 1.68 GHz and then to 1.60 GHz, each step in the middle of a period of 16 that opens the slower segment. The 2.0 GHz segment holds the 65 moduli that cover every ordered pair of 13 to 20 and eight words of the modulator at N = 16.4. Each slower segment holds the eight moduli once. Every word change sits in the middle of its period, displaced by the modulator's phase wander of up to 1.2 ns. The divider sweep (`benches/divider_sweep.sp`), which serves no row, keeps 0.6 V a side.

## Drive

In the chip the chain's clock is the tank itself, whose swing falls with the band code and the tuning voltage, and its currents come from the bias block. The divider bench, its mismatch samples, the characterisation that the model and loop benches fit, and the cml bench each run the oscillator at their own corner first (`benches/drive.py`, with the oscillator bench's circuit of bias, core, coil, buffer and the first CML cell) and drive the chain with the least differential peak over the bands that reach 1.58 to 1.70 GHz, halved, a side. The source sits behind the coil's series elements, 1.0 nH and 1.5 ohm a half with k = 0.5 as in `spice/coil.spice`, and ib1, ib2 and ib_if come from the bias block, whose other outputs go into mirror diodes.

The swing changes monotonically with the band code and with vtune, so the least lies at a corner of the window, and at every corner run it lay at the lowest band that reaches, at the low tap. The search runs bands 0 and 63 at the window's two taps, places the first band that reaches 1.58 GHz at the high tap and the last that stays under 1.70 GHz at the low tap by interpolation, and runs those bands at both taps and the band just outside each, until the bracket holds. Ten or eleven points were run at each corner, in 50 to 63 CPU seconds.

| corner | drive a side | band and vtune of the least swing | frequency there |
|---|---|---|---|
| tt | 0.344 V | 19 at 0.550 V | 1.565 GHz |
| ss | 0.304 V | 37 at 0.523 V | 1.564 GHz |
| ff | 0.390 V | 0 at 0.578 V | 1.578 GHz |
| ss, -40 C | 0.219 V | 37 at 0.523 V | 1.565 GHz |

Each figure comes from the divider bench of `signoff sim signoff/soalo.toml divider --corner CORNER --samples 0` at e7e66c7 and the same bench before its word changes were anchored (tt and ff), schematic with the extracted CML cell. The 0.6 V of the old drive was 1.5 to 2.7 times these, and the old references gave 20 uA where the bias block gives 13.4 uA at ss and -40 C (design review, Runs at the slow and cold crossing).

## Results

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| wrong periods, of those judged | 0 of 89 | 0 of 88 | 0 of 89 | 0 of 89 |
| ordered modulus pairs | 64 | 64 | 64 | 64 |
| delay at 2.0 GHz, moduli 13 to 20 | 3003.9 to 3004.4 ps | 3078.8 to 3079.5 ps | 2951.8 to 2952.1 ps | 2640.1 to 2641.5 ps |
| delay spread at 2.0 / 1.68 / 1.60 GHz | 0.56 / 0.37 / 0.40 ps | 0.75 / 0.64 / 0.59 ps | 0.28 / 0.22 / 0.18 ps | 1.42 / 1.03 / 0.91 ps |
| first step margin at 2.0 / 1.68 / 1.60 GHz | 435 / 430 / 426 ps | 299 / 507 / 567 ps | 316 / 308 / 304 ps | 177 / 399 / 461 ps |
| second step margin at 2.0 / 1.68 / 1.60 GHz | 208 / 273 / 274 ps | 143 / 230 / 259 ps | 216 / 215 / 215 ps | 147 / 240 / 268 ps |
| third step margin at 2.0 / 1.68 / 1.60 GHz | 189 / 236 / 250 ps | 168 / 219 / 233 ps | 200 / 250 / 264 ps | 172 / 222 / 236 ps |
| nearest word change to a load edge | 1.98 ns | 2.34 ns | 2.37 ns | 2.27 ns |
| CPU seconds, drive and held run included | 585 | 719 | 714 | 695 |

The ss columns come from `signoff sim signoff/soalo.toml divider --corner ss --samples 0` at e7e66c7, and the tt and ff columns from the same command on the bench with the drive before its word changes were anchored (the anchor moves the word changes, not the circuit), schematic with the extracted CML cell, with three to seven other simulations on the machine. Every row holds at every corner. Against the 0.6 V drive and ideal references (clean-clone run at b9d2576) the spread at 2.0 GHz moved from 0.47, 0.72 and 0.23 ps to 0.56, 0.75 and 0.28 ps at tt, ss and ff, and from 0.60 to 1.42 ps at ss and -40 C, and the least retiming margin from 189, 151 and 202 ps to 189, 143 and 200 ps, and from 187 to 147 ps at ss and -40 C. At ss and -40 C div_out now comes 2.64 ns after its count end, against 3.08 ns at ss and 85 C.

With the second flop's clock taken the wrong way round in the two-step version (a development run at tt on a copy), the run still counted no wrong period and a second step margin of 229 ps against the rising tank edges, but the spread rose to 26.4 ps at 1.68 GHz and 9.9 ps at 1.60 GHz, because the falling edge then samples the first flop's output within 80 ps.

`benches/divider_char.py` gives the model and the loop bench the delay by modulus and the word latency from one run at 1.64 GHz with the eight moduli and 8. With the three steps at tt it gave 3662.7 to 3663.6 ps for every modulus, 8 included, and a latency of one period, in 164 CPU seconds on the shared machine (schematic, run with the tt header and netlist of the divider bench's tt run). The third step adds half a tank period, 305 ps at 1.64 GHz, to the 3355.6 to 3356.2 ps of the two-step version, and leaves the latency in periods as it was, because div_out still follows each edge of d by far less than the shortest period. The characterisation writes the divider bench's own ngspice settings into a folder of its own. It now shares the moduli between two runs side by side (13, 20, 14, 19 and 15, then 18, 16, 17 and 8), each from the bench's start state, which must agree on the latency. At tt the two gave 3662.6 to 3663.4 ps and a latency of one period in 188 CPU seconds and 95 s of wall time, against 3662.7 to 3663.6 ps from the single run (schematic, run with the tt header and netlist of a model bench run at tt, on the shared machine); the half-picosecond differences come from the start states.

## Parts and mismatch samples

The bench is a command, `benches/divider.py`, which writes its run decks from `benches/divider.sp` with the corner's header and netlist, runs them with the bench's own settings and measures them. The sequence runs as three parts side by side, each from the bench's start state and anchored on the same held run: the 2.0 GHz segment in two halves of about equal length, the second starting two moduli before the first ends, so that both periods of every pair of successive moduli are judged inside one part, and the two slower segments behind two periods of the start word at 2.0 GHz. The delays of each modulus are pooled over the parts before their spread is taken, the pairs of the parts are joined, and the periods, d's leads, the word delays and the margins give their worst over the parts. signoff sets a seed only for a mismatch sample, and a sample runs the two parts at 2.0 GHz alone. The slower segments serve the retiming margin, whose row holds at the corners, while a period under mismatch goes wrong first at the fastest clock, which also carries every pair of moduli. A sample judges the periods, the pairs, the delays and the margins of that segment, and prints no figure of the slower segments and neither delay_spread_ps nor retime_margin_ps, which cover all three.

The parts are 335, 336 and 222 ns long against 806 ns for the whole sequence in one run. At tt they gave the figures of the single run to within 0.03 ps of delay spread at 2.0 and 1.60 GHz and 0.06 ps of retiming margin, 0.392 against 0.361 ps of spread at 1.68 GHz, and no wrong period in 92 judged (development runs at 0e801a8 and of the parts on the same circuits, schematic with the extracted cml cell). The least distance of a word change from a load edge moves from 2.36 to 2.26 ns, because each part scales the modulator's wander over its own moduli. The parts took 230, 228 and 152 CPU seconds of analysis against 558 for the single run, about 10% more in all with the machine more loaded, and the longest of them less than half the single run's time. Sign-off starts the divider's run at ss and -40 °C last, and that run had held the machine's tail alone for about 20 minutes (run-time notes).

**Pair across the halves at ss.** With the halves sharing only the modulus where they met, the clean-clone run at 52e1c32 found 63 pairs at ss against the row's 64. A run's first period is judged only if the div_out edge before it comes after the 10 ns of settling, and at ss that edge came at 9.58 ns, so the second half's first period, and with it the pair (18, 15) across the halves, was not judged. The second half now starts two moduli before the first half ends. At ss and at ss with -40 °C the bench then gave 64 pairs, no wrong period in 90 and 93 judged, a delay spread of 0.785 and 1.361 ps and a least retiming margin of 143.8 and 147.5 ps (development runs at 57e4275, schematic with the extracted cml cell).

At tt the command gave the figures of the deck it replaced to every printed digit: no wrong period in 89, 64 pairs, a spread of 0.26 ps, a least retiming margin of 189 ps and delays of 3054.5 to 3054.7 ps at 2.0 GHz, in 1342 CPU seconds of ngspice (`signoff sim signoff/soalo.toml divider --corner tt --samples 0`, schematic). Sample 1 at ss, run by hand with the header that signoff writes for that sample (seed 1, MC_MM_SWITCH=1), judged 73 periods with none wrong and 64 pairs, with delays of 3280.3 to 3281.8 ps, a spread of 1.49 ps and a least margin of 176 ps in the third step (schematic). Its last div_out edge came at 620.8 ns, 2.2 ns before the stop, and it took 1006 CPU seconds. Both runs shared the machine with about six other simulations. The CPU figures are those of the whole ngspice process, parsing included, where the results table above gives the analysis alone.

## Model bin at -40 C

A development run of the characterisation at ff stopped at -40 C, and so did the loop bench's transistor run at ff, because the kit's model check found a negative mobility in the bin of div_extend's output inverter (nfet_01v8 of 2.6 um fingers at l = 0.15). The divider bench's own settings turn that check off, which hid it there. The nfet now has 2.5 um fingers, whose bin is sound at -40 C, and a scan of every transistor geometry in `spice/` at ff and -40 C with the check on found no other. The loop bench then ran at ff in the whole sign-off run.

## Run time

The bench's run is held by its time step. ngspice takes exactly the 10 ps maximum step at 2.0 GHz (6008 points for 60 ns of the divider alone), at 3.4 Newton iterations a point and about 10 ms a point on an idle machine, three quarters of it in device evaluation. Parsing the models and the netlist adds about 9 s. Saving only the vectors that the measurement reads cut the cost by about 8%, and `.option bypass=1` or the sparse solver changed it by less than the spread between runs. The length of the run is therefore what can be cut. The old sequence of 100 moduli from a start-up of five periods took 865 ns, 800 to 1050 CPU seconds at tt, and once ran past the bench's 20-minute limit at ff on the shared machine. The new one starts at the third edge of d, holds the 65 moduli of the pairs and eight modulator words at 2.0 GHz and the two segments of nine periods for the margins, and stopped 4 ns after the last edge, 802 ns in all. With the extracted cml cells div_out comes up to 4.0 ns after its count end at ss, so the run now stops 8 ns after the last edge, at 806 ns, and a mismatch sample at 627 ns. The 65 moduli alone take 536 ns, so a run of this circuit cannot fall far below 10 CPU minutes even on an idle machine. With the retiming, which adds about 14% to the devices, a tt run took 1912 CPU seconds with the machine loaded by about nine simulations at once, and the tt, ss and ff runs of the version kept 1183, 1170 and 1234 CPU seconds with about three. The third retiming step adds four latches. Two development runs at ss with 17 moduli, started together, took 205 CPU seconds with two steps and 229 with three, about 12% more, and the tt, ss and ff runs of the three-step version kept took 1199, 1170 and 1557 CPU seconds with about eight other simulations on the machine.


A maximum step of 20 ps instead of 10 ps took the tt run from 558 to 324 CPU seconds of analysis, but moved the delay spread at 1.68 GHz from 0.36 to 1.12 ps, at 1.60 GHz from 0.36 to 0.81 ps, and every modulus's delay by about 0.5 ps (development runs at 0e801a8 of the single run's deck, schematic with the extracted cml cell). The spread row has a limit of 2 ps, so the step stays at 10 ps, 50 steps a cycle at 2.0 GHz, and the parts of the sequence run side by side instead.

## Speed of the CML cell

The `cml` bench of `signoff/cml_div23.toml` finds the highest input frequency at which one `cml_div23` divides by 2 and by 3 into the next cell. `benches/cml.py` writes and runs its decks, and `benches/cml_measure.py` judges each run.

A run holds two copies of the circuit, one with p low and one with p high. Each copy drives its cell from a sine around vdd at the drive of the divider bench (Drive above), which the bench measures first at its own corner, behind the coil's series elements. The cell takes ib_cml1 from a bias block of its own and p through a kit buffer, and a string of kit resistors holds its modin asserted at a modout's levels, 0.25 V and 0.65 V under vdd at 1.8 V. Its load is a second cell on ib_cml2 with p low, the first retiming flop's clock input with both its latches on a bias diode fed from ib_if, and the 3 fF and 5 fF wire estimates of `spice/divider.spice` on each output.

Each run lasts 5 ns and then 42 input cycles, at 50 steps a cycle with trapezoidal integration. From 5 ns on, every output period must hold exactly 2 or 3 rising zero crossings of the differential input and stay high for one input cycle, at least 12 periods must be judged, and the next cell must divide the output by exactly 2. The outputs are taken at the middle of their swing, because the next cell and the flop see them through coupling capacitors, and near the top frequency the short high phase of a division by 3 no longer reaches zero. The high phase shows an inverted output in a division by 3 only, since both phases of a division by 2 last one cycle. The first 5 ns are left out because the next cell starts from its balanced operating point and its coupled clock level settles with the 20 kohm bias resistors. With only 3 ns left out, an earlier drawing of the cell with 12 uA at ss failed at 1.0 GHz, where the next cell's first period after 3 ns began on an edge of the cell's output, not one cell delay after it. A run in CI's sign-off, beside the loop's benches, took up to two minutes of wall time, and the bench is held to 230 to 360 CPU seconds a corner.

The scan starts at 1.0 GHz and steps by 1.0 GHz up to the first failure, and bisection then closes on the last pass to within 250 MHz, so the figure lies less than 250 MHz under the cell's limit. The first table holds the bench as it is, on the redrawn cell. The second holds the drawing before it with the fixed drive at afbfcd8, and the third runs of that drawing at commit c48cfb1, when the bench left out 10 ns and closed to 50 MHz, with its schematic column.

| corner | drive a side | highest input frequency | swing a side at 2.0 GHz by 2 and by 3 | runs | CPU seconds |
|---|---|---|---|---|---|
| tt | 0.344 V | 4.75 GHz | 0.503 and 0.535 V | 7 | 307 |
| ss | 0.304 V | 3.75 GHz | 0.474 and 0.523 V | 6 | 180 |
| ff | 0.390 V | 5.50 GHz | 0.462 and 0.482 V | 8 | 324 |

Each figure of the table above is one run of `signoff sim signoff/cml_div23.toml cml --corner CORNER` on the redrawn extracted cell at e7e66c7. With the fixed 0.2 V a side behind 300 ohm the same cell gave 4.5, 3.5 and 5.5 GHz (clean-clone run at b9d2576).

| corner | extracted | swing a side at 2.0 GHz by 2 and by 3 | runs | CPU seconds |
|---|---|---|---|---|
| tt | 4.25 GHz | 0.442 and 0.483 V | 7 | 290 |
| ss | 3.50 GHz | 0.416 and 0.485 V | 6 | 229 |
| ff | 5.25 GHz | 0.414 and 0.432 V | 8 | 359 |
| ss, 12 uA in the cell | 2.00 GHz | 0.202 and 0.266 V | 5 | 168 |

Each figure of the table above is one run of `signoff sim signoff/cml_div23.toml cml --corner CORNER` on the extracted cell at commit afbfcd8, with CML_CELL_BIAS=12e-6 for the last row, four runs side by side on the machine.

| corner | schematic | extracted | extracted, swing a side at 2.0 GHz by 2 and by 3 | extracted, runs and CPU seconds |
|---|---|---|---|---|
| tt | 7.781 GHz | 4.375 GHz | 0.436 and 0.472 V | 10, 529 |
| ss | 6.281 GHz | 3.562 GHz | 0.410 and 0.474 V | 9, 419 |
| ff | 9.438 GHz | 5.312 GHz | 0.410 and 0.425 V | 11, 617 |
| ss, 12 uA in the cell | 3.688 GHz | 2.219 GHz | 0.196 and 0.259 V | 8, 342 |

Each figure is one run of `signoff sim signoff/cml_div23.toml cml --corner CORNER` at commit c48cfb1, with `--schematic` for the schematic column and CML_CELL_BIAS=12e-6 for the last row, on a machine shared with up to four other simulations. A run of the extracted cell takes two to three times the CPU of the schematic's. CML_CELL_BIAS feeds the cell under test from an ideal 12 uA in place of ib_cml1, while the next cell and the flop stay on the bias block. signoff never sets it, so it serves only as a design check.

The extraction lowers the highest frequency by 40 to 44%. Its wiring adds 17 to 29 fF to each latch node and 25 to 27 fF to each clock node (doc/notes/layout.md), against 2 kohm loads. The row still holds by 78% at ss. With 12 uA in the cell the margin falls to 11%.

With the bias block, the division by 3 fails first at every corner while the division by 2 still passes. Its periods turn into 2 and 4 cycles alternately near the limit, and into 4 cycles each further up. With 12 uA in the cell, the cell itself still divides by 2 and by 3, but its output swing falls, and above the limit the next cell follows each edge of it instead of dividing.

The runs are short, while the cell's bias node settles over tens of nanoseconds. Development runs of the first version of the bench (3 ns left out) lasting 60 ns at 7.6 GHz (tt), 6.2 GHz (ss) and 9.3 GHz (ff) divided correctly throughout on the schematic, with the output swing a side 2 to 7% lower at the end than at 8 ns. At ss with 12 uA the swing kept falling. A 40 ns run at 3.6 GHz lost the next cell's division after 34 ns, when the swing a side had fallen from 0.19 to 0.16 V, and a 60 ns run at 3.3 GHz divided correctly throughout. The limit of that case in steady state therefore lies between 3.3 and 3.6 GHz on the schematic, below the bench's 3.69 GHz. Within about 1% of the top frequency the result also depends on the start. A 40 ns run at 7.804 GHz at tt, which passed in the bench, divided by 2 and 4 alternately from its first nanosecond.

The narrowest margin is that of the weakest bias at ss, where the cell's output swing into the next cell sets the limit. It is the case that the crossing runs at ss and -40 C, where the bias block gives 13.4 uA, will meet.
