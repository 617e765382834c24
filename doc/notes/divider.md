# Divider design notes

The divider is two CML 2/3 cells (`cml_div23`), the interface (`div_interface`), two static CMOS 2/3 cells (`cmos_div23`) and the extension (`div_extend`), wired in `spice/divider.spice`. Each cell samples its modulus input at the clock edge on which its output falls and swallows one input period at the next edge when p is high. The CMOS cells take and give the modulus active low, so cell 4 held by en4 asserts cell 3's modulus input and cell 3 becomes the last cell.

## Timing of the word register

div_out is the multiplexer output retimed on the falling edge of clk (cell 3's input clock), half a clk period after the rising edge of f3 or f4 that ends a period. The word register has two ranks, both clocked by div_out. The first rank takes the word from the logic, and the second rank takes the first rank's p bits and drives p3 to p0. A word loaded on one div_out edge therefore sets the period that starts on the next one. The cells read their p bits late in that period, well after the second rank has changed.

ext comes from the first rank, so it is known a whole period before the period that it sets. The en4 flop takes it on the rising edge of the selected output (f3, or f4, which rises with f3), keeps its complement (hold) and gives en4 one stage later. en4 thus changes about 0.6 ns after the period starts, and cell 3 samples its modulus input 2 ns after the start at 2.0 GHz. The multiplexer gives f4, or f3 while hold is high. hold turns the f3 branch on before en4 stops cell 4, and a copy delayed by four inverters keeps it on until a released cell 4 has raised f4, so the multiplexer output stays high through either switch. Cell 4 is held with its divider flop set and its output forced low, so after en4 rises the first toggle is a fall and the next rise of f4 ends a whole four-cell period.

Two earlier versions failed. The first retimed on the rising edge of clk and loaded a single register on div_out, which then fell on the clk edge at which cell 3 samples its modulus input in the shortened chain. Every change from 16 to 31 down to 8 to 15 came too late for cell 3, and that period ran to 8 whatever the word. A zero-delay model of the chain showed it. The second retimed on the falling edge and latched ext while f3 was high. That works at tt, but at ss en4 fell 750 ps after the falling clk edge, about 270 ps before cell 3 sampled, which left too little for cell 4's gates and cell 3's setup. The divider bench at ss counted 8 for 20 of its 102 periods, each a change from four cells to three with a swallow in the new word. The run with constant words had passed, because its only such change was to 8, which needs no swallow.

## CML latch gain

The first CML cell had 2 um hold pairs and 3 um data pairs. Their overdrive was near 0.4 V at 100 uA a side, more than the 0.3 V swing could steer, and the latches never regenerated: the outputs followed the clock at about 50 mV. Data pairs of 6 um, hold pairs of 6 um and 2 kohm loads (0.4 V at 200 uA) fixed it.

## Bias current extremes

At ss with 12 uA in ib, cell 2 miscounted. Cell 1's output swing was 0.13 V a side, too small to switch cell 2's clock pair at 120 uA. The output buffer loads went up to 3 kohm, which gives 0.36 V a side at 12 uA and clips near 0.6 V at 28 uA without harm, because the buffer drives only ac-coupled inputs.

At ss with 28 uA, cell 2 lost its swallow. A resistor in series with the ib diode had lifted the clock common mode with the current, and the 1.75 kohm common-mode resistor of the modulus latch had pulled the middle level down, so the clock switches ran out of drain voltage. The diode alone now sets the clock common mode, and the common-mode resistor is 1.25 kohm. Two cells and the interface then divide correctly at ss and ff with 12 and 28 uA.

## Start-up

Without initial conditions the CML latches start near their balanced point and resolve in a way that differs from corner to corner. The first div_out edges of the word-16 start-up then fell 4 ns apart between tt and ss, half a period, which would put the word changes of the bench on the edges. The divider bench sets every cell and flop to the state of word 16 with its outputs low, and the fifth edge then falls at 35.1 ns at tt and 34.3 ns at ss.

## Time step at a word edge

The first ss run of the divider bench stopped at 509.9 ns with a time step too small at a corner of a word source (vword0), in the middle of a period. The generator now puts every corner of the word sources on the 10 ps grid of the run.

## Run time

The divider bench (100 moduli, 865 ns at a 10 ps step) takes 800 to 1050 CPU seconds at tt, depending on the load of the machine. This is well above the 3 CPU minutes planned for it: the 65 moduli that hold all 64 pairs alone take about 550 ns of simulated time, about 9 CPU minutes at this step.

With the machine shared by several runs, `signoff sim signoff/soalo.toml divider --corner ff --samples 0` hit the bench's 20-minute limit and gave no figure, and the tt and ss runs of the same deck outside signoff took 1054 and 1181 CPU seconds. The bench needs a longer limit, or a shorter sequence, before it can stand in CI.
