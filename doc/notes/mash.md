# MASH modulator notes

## Bench exit status in Icarus

In Icarus, `$fatal` and `$stop` under `vvp -N` both set a non-zero exit status but print their own lines after the summary, so `N passed, N failed` would not be the last line. The bench ends with `$finish_and_return`, which sets the exit status of vvp and prints nothing.

## SystemVerilog that Icarus rejects

Icarus 13 rejected three constructs in the bench's reference model: an associative array (`int seen[int]`), an assignment pattern with `default`, and an assignment to a slice of an unpacked array. The bench uses a fixed 32-entry array for the values seen and clears its carry history in loops.

## Time step tolerance under XSPICE

ngspice reduces trtol to 1 as soon as a deck holds an XSPICE device, and says so in its log. The adc_bridge of the co-simulation therefore tightens the truncation-error step control of the whole loop deck. In the demonstration deck the maximum step already bound the step, so the row count moved by less than 1%. A loop deck that relies on truncation error rather than a maximum step should expect smaller steps once the modulator is co-simulated.

## Cost of the co-simulation

d_cosim steps Icarus forward at every accepted analog time point, not only at reference edges, so its cost follows the step count. At a 12.5 ps maximum step the modulator with its bridges and buffers added about 8 CPU seconds a simulated microsecond to a deck of one inverter and five idle buffers (16 s over 2 us, 62 s against 46 s). About 6 of the 8 came from d_cosim itself, 1 from the adc_bridge, and the rest from the dac_bridges and the buffers. At a 100 ps maximum step the addition was about 2 s a microsecond.

## Reset of the co-simulated wrapper

A variable initialiser makes no falling edge in Icarus (a flop reset by `logic r = 1'b0` stayed unknown in a two-line check), so registers with an asynchronous reset could start unknown under d_cosim. The wrapper drives its reset high at start and low 10 ps later, which gives the flops a falling edge. The run pin then releases the modulator on a rising reference edge, whose own flop updates still see the reset, so the sequence starts on a known edge.

## First sum registered ahead

The routed logic missed setup by 0.55 ns at the slow corner (ss_100C_1v60, 5% derate) through the three chained accumulators, 24, 16 and 8 bits in one 10 ns cycle. The first accumulator's sum is now a register of its own, loaded a cycle ahead from its previous value, the fraction and the next dither bit (the LFSR's next bit 0 is its present bits 21 and 20 combined). Only the second and third adders then sit between registers. The register has no asynchronous reset. While the modulator is held in reset it loads the first sum after reset, the fraction plus the seed's dither bit, on every rising reference edge, so the reference must run for at least one edge of the reset. The chip holds the modulator in reset through the whole calibration, and every bench wrapper releases it on a rising edge at which the reset still acts. A fraction or dither change while the modulator runs takes effect one cycle later than before. No such change occurs, because a channel write restarts the calibration.

The words are unchanged. The modulator bench (`make rtl-test`) is bit-exact with its reference on all ten sequences. The budget's word generator (`model/mash_words.sv`), whose reset pulse had no clock edge, now holds its reset over one rising edge, and gave the same 100,000 words on 16.4 as the previous modulator with the previous generator. The co-simulated wrapper gave the same 3,000 words with run high from the start and with run rising at 37 ns (Icarus, development runs).

## Recombination registered with the carries

With the word timed against the load edges on d, the routed logic missed setup by 0.098 ns at the slow corner on the half period from the carry registers through the recombination and the integer part's adder into the word register (flow bench at 488e47b, `doc/notes/flow.md`). The recombination is now formed from the carries as they are about to be registered, the two previous carries of the second and third stages taken from their registers, and the sum of -3 to +4 is registered with the carries on the rising edge. Only the integer part's 5-bit adder is left in the half period. The registers of the first carry and of the oldest carries of the second and third stages held nothing else and are gone.

The words are unchanged. The modulator bench (`make rtl-test`) is bit-exact with its reference on all ten sequences, the mode changes between MASH 1-1 and 1-1-1 included, and the logic bench gave 14 cases and no failure (development run at 4583890). The flow bench then met setup by 0.173 ns and hold by 0.112 ns, with no violation (development run at 4583890, routed logic), and its worst setup path is now the word's own path to its output port.
