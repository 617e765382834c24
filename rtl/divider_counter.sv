`timescale 1ns / 1ps

module divider_counter (
    input  logic       reference,
    input  logic       rst_n,
    input  logic       div_out,
    output logic [3:0] edges
);

    logic [7:0] count;
    logic [7:0] gray;
    logic [7:0] first_stage, second_stage;
    logic [7:0] sampled, previous;

    function automatic logic [7:0] to_gray(input logic [7:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [7:0] from_gray(input logic [7:0] value);
        logic [7:0] result;
        result[7] = value[7];
        for (int i = 6; i >= 0; i--)
            result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

    // the only logic clocked by div_out
    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count + 8'd1;
            gray <= to_gray(count + 8'd1);
        end
    end

    // read on the falling reference edge, away from the divider edges in lock
    always_ff @(negedge reference or negedge rst_n) begin
        if (!rst_n) begin
            first_stage <= '0;
            second_stage <= '0;
        end else begin
            first_stage <= gray;
            second_stage <= first_stage;
        end
    end

    assign sampled = from_gray(second_stage);

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            edges <= '0;
        end else begin
            previous <= sampled;
            edges <= 4'(sampled - previous);
        end
    end

endmodule
