`timescale 1ns / 1fs

`ifndef INTEGER_PART
`define INTEGER_PART 16
`endif
`ifndef WORD_LATENCY
`define WORD_LATENCY 1
`endif
`ifndef LOAD_CYCLES
`define LOAD_CYCLES 0
`endif

// The divider as its characterisation sees it: a period of the modulus counted in oscillator cycles, and
// a word taken LOAD_CYCLES oscillator cycles after each period's end, where the transistor divider's load
// edge d comes, that sets the period WORD_LATENCY ends later. Each modulus from 13
// to 20 has its own output line, raised one oscillator cycle before the period ends, which the bench
// delays by that cycle and the modulus' measured delay and merges into div_out. Every output change thus
// follows an oscillator edge at once and leaves the co-simulation a delay longer than the analog step.
// The oscillator input runs at half the tank frequency and both its edges count, which halves the events
// that the analog solver must meet.
module fitted_divider (
    input  logic       oscillator,
    input  logic [4:0] word,
    output logic [7:0] lines,
    output logic       announced
);

    localparam int PULSE = 4;

    logic [4:0] count;
    logic [4:0] modulus;
    logic [4:0] loaded [1:`WORD_LATENCY];
    int since;
    int after_end;

    initial begin
        if (`LOAD_CYCLES < 0 || `LOAD_CYCLES > 12)
            $fatal(1, "LOAD_CYCLES %0d is outside 0 to 12, the shortest period less one", `LOAD_CYCLES);
        lines = 8'd0;
        count = 5'd0;
        since = 0;
        after_end = 0;
        modulus = 5'(`INTEGER_PART);
        for (int stage = 1; stage <= `WORD_LATENCY; stage++)
            loaded[stage] = 5'(`INTEGER_PART);
    end

    assign announced = |lines;

    always @(oscillator) begin
        since <= since + 1;
        if (since == PULSE - 1)
            lines <= 8'd0;

        // a cycle before the period's end
        if (count == modulus - 5'd2) begin
            if (modulus < 5'd13 || modulus > 5'd20)
                $fatal(1, "modulus %0d is outside 13 to 20", modulus);
            lines <= 8'd1 << (modulus - 5'd13);
            since <= 0;
        end

        // period end
        if (count >= modulus - 5'd1) begin
            count <= 5'd0;
            modulus <= loaded[`WORD_LATENCY];
            after_end <= 1;
        end else begin
            count <= count + 5'd1;
            after_end <= after_end + 1;
        end

        // load edge
        if (count >= modulus - 5'd1 ? `LOAD_CYCLES == 0 : after_end == `LOAD_CYCLES) begin
            loaded[1] <= word;
            for (int stage = 2; stage <= `WORD_LATENCY; stage++)
                loaded[stage] <= loaded[stage - 1];
        end
    end

endmodule
