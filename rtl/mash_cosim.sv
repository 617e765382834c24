`timescale 1ns / 1ps

`ifndef INTEGER_PART
`define INTEGER_PART 16
`endif
`ifndef FRACTION
`define FRACTION 6710886
`endif
`ifndef DITHER_ENABLE
`define DITHER_ENABLE 1
`endif
`ifndef MODE
`define MODE 111
`endif
`ifndef DITHER_SEED
`define DITHER_SEED 1
`endif

// control is reference and run
module mash_cosim (
    input  logic [1:0] control,
    output logic [4:0] word
);

    logic reference, run, reset_n;

    assign reference = control[1];
    assign run = control[0];

    // A falling edge 10 ps after start makes the asynchronous resets act. After that, run releases the
    // modulator on a rising reference edge, whose own flop updates still see the reset, and holds it at once.
    initial begin
        if (`MODE != 111 && `MODE != 11)
            $fatal(1, "MODE must be 111 or 11");
        reset_n = 1'b1;
        #0.01 reset_n = 1'b0;
    end

    always @(posedge reference or negedge run)
        reset_n <= run;

    mash #(
        .DITHER_SEED(22'(`DITHER_SEED)),
        .WORD_RESET(5'(`INTEGER_PART))
    ) modulator (
        .clk(reference),
        .rst_n(reset_n),
        .integer_part(5'(`INTEGER_PART)),
        .fraction(24'(`FRACTION)),
        .dither_enable(1'(`DITHER_ENABLE)),
        .mode(`MODE == 11),
        .word(word)
    );

endmodule
