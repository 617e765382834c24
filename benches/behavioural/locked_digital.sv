`timescale 1ns / 1fs

`ifndef INTEGER_PART
`define INTEGER_PART 16
`endif
`ifndef FRACTION
`define FRACTION 6710886
`endif
`ifndef DITHER_SEED
`define DITHER_SEED 1
`endif
`ifndef PRESET_CYCLES
`define PRESET_CYCLES 0
`endif
`ifndef HOLD_WORD
`define HOLD_WORD `INTEGER_PART
`endif
`ifndef PRESET_WORD
`define PRESET_WORD `INTEGER_PART
`endif

// modulator and start of the transistor loop, in one Icarus process
module locked_digital (
    input  logic [2:0] inputs,
    output logic [5:0] outputs
);

    localparam realtime PRESET_HALF_NS = 1e-6;

    logic divided, reference, enable, start;
    logic presetting, preset_clock, clock, reset_n;
    logic [4:0] word, held;

    assign divided = inputs[2];
    assign reference = inputs[1];
    assign enable = inputs[0];

    // the divider holds HOLD_WORD until the start, so its periods are equal while the start logic waits
    assign outputs = {start, start ? word : 5'(`HOLD_WORD)};

    loop_start start_edge (.divided(divided), .start(start));

    assign clock = presetting ? preset_clock : reference;

    mash #(
        .DITHER_SEED(22'(`DITHER_SEED)),
        .WORD_RESET(5'(`INTEGER_PART))
    ) modulator (
        .clk(clock),
        .rst_n(reset_n),
        .integer_part(5'(`INTEGER_PART)),
        .fraction(24'(`FRACTION)),
        .dither_enable(1'b1),
        .mode(1'b0),
        .word(word)
    );

    // With PRESET_CYCLES the modulator is clocked 1 fs a half period at the start: a reset edge, as the
    // settling run's first reference edge is, then the rest of that run's count. It leaves in the state
    // that the settling run reaches on its reference edge PRESET_CYCLES and runs on from the first
    // reference edge here. Without it the modulator starts from reset on the first reference edge.
    initial begin
        presetting = 1'b1;
        preset_clock = 1'b0;
        reset_n = 1'b1;
        held = 5'(`INTEGER_PART);
        #0.01 reset_n = 1'b0;
        if (`PRESET_CYCLES > 0) begin
            #PRESET_HALF_NS preset_clock = 1'b1;
            #PRESET_HALF_NS preset_clock = 1'b0;
            reset_n = 1'b1;
            repeat (`PRESET_CYCLES - 1) begin
                held = word;
                #PRESET_HALF_NS preset_clock = 1'b1;
                #PRESET_HALF_NS preset_clock = 1'b0;
            end
            #PRESET_HALF_NS;
            if (held !== 5'(`HOLD_WORD) || word !== 5'(`PRESET_WORD))
                $fatal(1, "locked_digital: words %0d, %0d after the preset, %0d, %0d expected", held, word,
                       `HOLD_WORD, `PRESET_WORD);
        end
        presetting = 1'b0;
    end

    always @(posedge reference or negedge enable)
        if (`PRESET_CYCLES == 0)
            reset_n <= enable;

endmodule
