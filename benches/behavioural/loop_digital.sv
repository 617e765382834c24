`timescale 1ns / 1ps

// modulator and an ideal divider in one Icarus process, since ngspice runs one vvp a process
module loop_digital (
    input  logic oscillator,
    input  logic reference,
    input  logic run,
    output logic divided
);

    logic [4:0] word;

    mash_cosim modulator (.control({reference, run}), .word(word));

    div_behav divider (.inputs({oscillator, word}), .out(divided));

endmodule
