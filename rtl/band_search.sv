`timescale 1ns / 1ps

module band_search #(
    parameter int COUNT_CYCLES = 512,
    parameter int SETTLE_CYCLES = 4,
    // a band at either end of the bank still serves within 3 counts (4.7 MHz) of the channel
    parameter int REACH_SIXTYFOURTHS = 192
) (
    input  logic        reference,
    input  logic        rst_n,
    input  logic        run,
    input  logic [3:0]  edges,
    input  logic [28:0] channel,
    output logic [5:0]  band,
    output logic        done,
    output logic        failed
);

    typedef enum logic [2:0] {IDLE, MEASURE, DECIDE, NEIGHBOUR, COMPARE, CHOOSE, FINISHED} state_t;

    state_t      state;
    logic [5:0]  result;
    logic [2:0]  bit_index;
    logic [9:0]  cycle;
    logic [11:0] count;
    logic [11:0] last_count, below_count, above_count;
    logic        measuring_neighbour;
    logic        last_kept;

    // target and counts in 1/64 of a count, N times 4096
    logic [16:0] target;
    logic [17:0] count_scaled, below_scaled, above_scaled;
    logic [17:0] below_error, above_error, count_error;
    logic        count_nearer_below, above_nearer, count_over_target, count_out_of_reach;

    assign target = channel[28:12];
    assign count_scaled = {count, 6'd0};
    assign below_scaled = {below_count, 6'd0};
    assign above_scaled = {above_count, 6'd0};
    assign below_error = (below_scaled > {1'b0, target}) ? below_scaled - {1'b0, target} : {1'b0, target} - below_scaled;
    assign count_error = (count_scaled > {1'b0, target}) ? count_scaled - {1'b0, target} : {1'b0, target} - count_scaled;
    assign above_error = (above_scaled > {1'b0, target}) ? above_scaled - {1'b0, target} : {1'b0, target} - above_scaled;

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            result <= '0;
            band <= 6'd32;
            bit_index <= 3'd5;
            cycle <= '0;
            count <= '0;
            last_count <= '0;
            below_count <= '0;
            above_count <= '0;
            measuring_neighbour <= 1'b0;
            last_kept <= 1'b0;
            count_nearer_below <= 1'b0;
            above_nearer <= 1'b0;
            count_over_target <= 1'b0;
            count_out_of_reach <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    result <= '0;
                    bit_index <= 3'd5;
                    band <= 6'd32;
                    measuring_neighbour <= 1'b0;
                    cycle <= '0;
                    count <= '0;
                    state <= MEASURE;
                end

                // settle, then count divider edges
                MEASURE: begin
                    cycle <= cycle + 10'd1;
                    if (cycle >= 10'(SETTLE_CYCLES))
                        count <= count + 12'(edges);
                    if (cycle == 10'(SETTLE_CYCLES + COUNT_CYCLES - 1))
                        state <= state_t'(measuring_neighbour ? COMPARE : DECIDE);
                end

                // successive approximation, keeping the bit while the band sits at or below the channel
                DECIDE: begin
                    last_count <= count;
                    last_kept <= (count_scaled <= {1'b0, target});
                    if (count_scaled <= {1'b0, target})
                        result <= band;
                    if (bit_index == 3'd0) begin
                        state <= NEIGHBOUR;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        band <= ((count_scaled <= {1'b0, target}) ? band : result) | (6'd1 << (bit_index - 3'd1));
                        cycle <= '0;
                        count <= '0;
                        state <= MEASURE;
                    end
                end

                // the last trial was either the band below the channel or the one above it
                NEIGHBOUR: begin
                    cycle <= '0;
                    count <= '0;
                    if (last_kept) begin
                        below_count <= last_count;
                        if (result == 6'd63) begin
                            band <= result;
                            failed <= ({1'b0, target} > {6'd0, last_count, 6'd0} + 18'(REACH_SIXTYFOURTHS));
                            state <= FINISHED;
                        end else begin
                            band <= result + 6'd1;
                            measuring_neighbour <= 1'b1;
                            state <= MEASURE;
                        end
                    end else begin
                        above_count <= last_count;
                        band <= result;
                        measuring_neighbour <= 1'b1;
                        state <= MEASURE;
                    end
                end

                // the comparisons are registered a cycle before the choice, to keep them off its path
                COMPARE: begin
                    count_nearer_below <= (count_error < below_error);
                    above_nearer <= (above_error < count_error);
                    count_over_target <= (count_scaled > {1'b0, target});
                    count_out_of_reach <= (count_error > 18'(REACH_SIXTYFOURTHS));
                    state <= CHOOSE;
                end

                CHOOSE: begin
                    state <= FINISHED;
                    if (last_kept) begin
                        band <= count_nearer_below ? result + 6'd1 : result;
                    end else if (result == 6'd0 && count_over_target) begin
                        band <= result;
                        failed <= count_out_of_reach;
                    end else begin
                        band <= above_nearer ? result + 6'd1 : result;
                    end
                end

                FINISHED: done <= 1'b1;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
