`timescale 1ns / 1fs

// modulator and start of the transistor loop, in one Icarus process
module locked_digital (
    input  logic [2:0] inputs,
    output logic [5:0] outputs
);

    logic divided, reference, enable, start;
    logic [4:0] word;

    assign divided = inputs[2];
    assign reference = inputs[1];
    assign enable = inputs[0];
    assign outputs = {start, word};

    loop_start start_edge (.divided(divided), .start(start));

    mash_cosim modulator (.control({reference, enable}), .word(word));

endmodule
