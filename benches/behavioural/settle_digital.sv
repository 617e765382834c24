`timescale 1ns / 1fs

`ifndef INTEGER_PART
`define INTEGER_PART 16
`endif
`ifndef FRACTION
`define FRACTION 6710886
`endif
`ifndef STEP_FRACTION
`define STEP_FRACTION 335544
`endif
`ifndef STEP_CYCLES
`define STEP_CYCLES 250
`endif
`ifndef DITHER_SEED
`define DITHER_SEED 1
`endif

// modulator, fitted divider and start of the settling run, in one Icarus process
module settle_digital (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    logic oscillator, reference, enable, announced, start, stepped, reset_n;
    logic [7:0] lines;
    logic [4:0] word;
    logic [23:0] fraction;
    int cycles;

    assign oscillator = inputs[2];
    assign reference = inputs[1];
    assign enable = inputs[0];
    assign outputs = {lines, start, stepped};

    fitted_divider divider (.oscillator(oscillator), .word(word), .lines(lines), .announced(announced));

    loop_start start_edge (.divided(announced), .start(start));

    // the first rising reference edge with enable high releases the modulator
    initial begin
        reset_n = 1'b1;
        #0.01 reset_n = 1'b0;
    end

    always @(posedge reference or negedge enable)
        reset_n <= enable;

    mash #(
        .DITHER_SEED(22'(`DITHER_SEED)),
        .WORD_RESET(5'(`INTEGER_PART))
    ) modulator (
        .clk(reference),
        .rst_n(reset_n),
        .integer_part(5'(`INTEGER_PART)),
        .fraction(fraction),
        .dither_enable(1'b1),
        .mode(1'b0),
        .word(word)
    );

    // step of the fraction, on a falling reference edge clear of the accumulators
    initial begin
        stepped = 1'b0;
        cycles = 0;
    end

    always @(negedge reference) begin
        if (reset_n)
            cycles <= cycles + 1;
        if (cycles == `STEP_CYCLES)
            stepped <= 1'b1;
    end

    assign fraction = stepped ? 24'(`FRACTION + `STEP_FRACTION) : 24'(`FRACTION);

endmodule
