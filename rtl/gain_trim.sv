`timescale 1ns / 1ps

module gain_trim #(
    parameter int SETTLE_CYCLES = 500,
    parameter int COUNT_CYCLES = 2048,
    parameter real NOMINAL_GAIN_HZ_PER_V = 35e6,
    parameter real NOMINAL_PUMP_A = 150e-6,
    parameter real NOMINAL_N = 16.4,
    // effective unit, 3 uA of DC current times the pump's charge per cycle over its DC current, which the
    // pump bench gives as 0.80 at tt on the schematic (pump.charge_share_pct, 81% at ss and 79% at ff)
    parameter real UNIT_A = 3e-6 * 0.80,
    parameter int LEAST_UNITS = 24,
    parameter real CHORD_V = 0.6,
    parameter real REFERENCE_HZ = 100e6
) (
    input  logic        reference,
    input  logic        rst_n,
    input  logic        run,
    input  logic [3:0]  edges,
    input  logic [28:0] channel,
    output logic [1:0]  tap,
    output logic [5:0]  gain,
    output logic        saturated,
    output logic        done
);

    localparam logic [1:0] TAP_LOW = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b11;

    // units = CONSTANT N / (high count - low count), with N taken to 1/256 and the constant to 1/16
    localparam real COUNT_HZ = REFERENCE_HZ * 8.0 / COUNT_CYCLES;
    localparam real CONSTANT = NOMINAL_GAIN_HZ_PER_V * NOMINAL_PUMP_A / NOMINAL_N * CHORD_V / (COUNT_HZ * UNIT_A);
    localparam logic [11:0] CONSTANT_Q4 = 12'(int'(CONSTANT * 16.0 + 0.5));

    typedef enum logic [2:0] {IDLE, LOW, HIGH, DIVIDE, FINISHED} state_t;

    state_t      state;
    logic [11:0] cycle;
    logic [13:0] count, low_count;
    logic [13:0] chord;
    logic [32:0] remainder;
    logic [32:0] product;
    logic [32:0] divisor;
    logic [7:0]  units;
    logic [3:0]  quotient_bit;

    // The channel changes only on a write, which restarts the calibration, so its product with the
    // constant is registered a cycle ahead of the division's start, off the single-cycle path.
    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n)
            product <= '0;
        else
            product <= 33'(channel[28:16]) * 33'(CONSTANT_Q4);
    end

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            tap <= TAP_LOW;
            cycle <= '0;
            count <= '0;
            low_count <= '0;
            chord <= '0;
            remainder <= '0;
            divisor <= '0;
            units <= '0;
            quotient_bit <= '0;
            gain <= 6'd26;
            saturated <= 1'b0;
            done <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    tap <= TAP_LOW;
                    cycle <= '0;
                    count <= '0;
                    saturated <= 1'b0;
                    state <= LOW;
                end

                // counts at the two taps after the filter settles on each
                LOW, HIGH: begin
                    cycle <= cycle + 12'd1;
                    if (cycle >= 12'(SETTLE_CYCLES))
                        count <= count + 14'(edges);
                    if (cycle == 12'(SETTLE_CYCLES + COUNT_CYCLES - 1)) begin
                        cycle <= '0;
                        count <= '0;
                        if (state == LOW) begin
                            low_count <= count + 14'(edges);
                            tap <= TAP_HIGH;
                            state <= HIGH;
                        end else begin
                            chord <= count + 14'(edges) - low_count;
                            remainder <= product + 33'(14'(count + 14'(edges) - low_count)) * 33'd2048;
                            quotient_bit <= 4'd8;
                            units <= '0;
                            state <= DIVIDE;
                        end
                    end
                end

                // restoring division, one quotient bit a cycle, rounded by the half chord added above
                DIVIDE: begin
                    if (chord[13] || chord == 14'd0) begin
                        units <= 8'd255;
                        state <= FINISHED;
                    end else if (quotient_bit == 4'd8) begin
                        if (remainder >= (33'(chord) << 20)) begin
                            units <= 8'd255;
                            state <= FINISHED;
                        end else begin
                            quotient_bit <= 4'd7;
                            divisor <= 33'(chord) << 19;
                        end
                    end else begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            units[quotient_bit[2:0]] <= 1'b1;
                        end
                        divisor <= divisor >> 1;
                        if (quotient_bit == 4'd0)
                            state <= FINISHED;
                        else
                            quotient_bit <= quotient_bit - 4'd1;
                    end
                end

                FINISHED: begin
                    if (!done) begin
                        if (units < 8'(LEAST_UNITS)) begin
                            gain <= 6'd0;
                            saturated <= 1'b1;
                        end else if (units > 8'(LEAST_UNITS + 63)) begin
                            gain <= 6'd63;
                            saturated <= 1'b1;
                        end else begin
                            gain <= 6'(units - 8'(LEAST_UNITS));
                        end
                    end
                    done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
