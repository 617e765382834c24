`timescale 1ns / 1ps

module lock_detect #(
    parameter int WINDOW_CYCLES = 256
) (
    input  logic       reference,
    input  logic       rst_n,
    input  logic       run,
    input  logic [3:0] edges,
    input  logic [3:0] windows_to_lock,
    output logic       locked,
    output logic       lost
);

    logic [7:0]        cycle;
    logic [9:0]        window_edges;
    logic [3:0]        equal_windows;
    logic signed [3:0] difference;
    logic signed [4:0] next_difference;
    logic [9:0]        window_total;
    logic              window_end;

    assign window_end = (cycle == 8'(WINDOW_CYCLES - 1));
    assign window_total = window_edges + 10'(edges);

    // divider minus reference edges, held within the 4-bit range
    always_comb begin
        next_difference = 5'(difference) + $signed({1'b0, edges}) - 5'sd1;
        if (next_difference > 5'sd7)
            next_difference = 5'sd7;
        else if (next_difference < -5'sd8)
            next_difference = -5'sd8;
    end

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            window_edges <= '0;
            equal_windows <= '0;
            difference <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (!run) begin
            cycle <= '0;
            window_edges <= '0;
            equal_windows <= '0;
            difference <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            cycle <= cycle + 8'd1;
            window_edges <= window_end ? '0 : window_total;
            difference <= next_difference[3:0];
            lost <= 1'b0;

            // a slip of two edges either way, counted across windows
            if (locked && (next_difference >= 5'sd2 || next_difference <= -5'sd2)) begin
                locked <= 1'b0;
                lost <= 1'b1;
                equal_windows <= '0;
                difference <= '0;
                window_edges <= '0;
                cycle <= '0;
            end else if (window_end && !locked) begin
                // the running difference starts again with the first of the equal windows
                if (window_total == 10'(WINDOW_CYCLES)) begin
                    equal_windows <= equal_windows + 4'd1;
                    if (equal_windows + 4'd1 >= windows_to_lock)
                        locked <= 1'b1;
                end else begin
                    equal_windows <= '0;
                    difference <= '0;
                end
            end
        end
    end

endmodule
