`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 100,
    parameter int PRECHARGE_CYCLES = 200,
    parameter int SETTLE_CYCLES = 300
) (
    input  logic       reference,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart_on_loss,
    input  logic       manual_band_enable,
    input  logic       manual_gain_enable,
    input  logic       channel_written,
    input  logic       search_done,
    input  logic       search_failed,
    input  logic       trim_done,
    input  logic [1:0] trim_tap,
    input  logic       detector_locked,
    input  logic       lost,

    output logic [3:0] state,
    output logic       bias_enable,
    output logic       pfd_enable,
    output logic [1:0] force_select,
    output logic       search_run,
    output logic       trim_run,
    output logic       lock_run,
    output logic       mash_run,
    output logic       locked,
    output logic       calibration_failed
);

    localparam logic [1:0] TAP_MIDDLE = 2'b10;

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        BIAS_WAIT   = 4'd1,
        PRECHARGE   = 4'd2,
        RESTART     = 4'd3,
        BAND_SEARCH = 4'd4,
        GAIN_TRIM   = 4'd5,
        SETTLE      = 4'd6,
        LOCK_WAIT   = 4'd7,
        LOCKED      = 4'd8,
        FAILED      = 4'd9
    } state_t;

    state_t      current;
    logic [8:0]  cycle;
    logic        timer_done;
    state_t      after_band;

    assign state = current;
    assign after_band = state_t'(manual_gain_enable ? SETTLE : GAIN_TRIM);

    always_comb begin
        case (current)
            BIAS_WAIT: timer_done = (cycle == 9'(BIAS_CYCLES - 1));
            PRECHARGE: timer_done = (cycle == 9'(PRECHARGE_CYCLES - 1));
            SETTLE:    timer_done = (cycle == 9'(SETTLE_CYCLES - 1));
            default:   timer_done = 1'b0;
        endcase
    end

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            current <= IDLE;
            cycle <= '0;
        end else if (!enable) begin
            current <= IDLE;
            cycle <= '0;
        end else begin
            cycle <= timer_done ? '0 : cycle + 9'd1;

            case (current)
                IDLE:      begin current <= BIAS_WAIT; cycle <= '0; end
                BIAS_WAIT: if (timer_done) current <= PRECHARGE;
                PRECHARGE: if (timer_done) current <= RESTART;
                RESTART: begin
                    current <= state_t'(manual_band_enable ? after_band : BAND_SEARCH);
                    cycle <= '0;
                end

                // the counter runs free through the search, so it is cleared for the settle that may follow
                BAND_SEARCH:
                    if (search_done) begin
                        current <= state_t'(search_failed ? FAILED : after_band);
                        cycle <= '0;
                    end

                GAIN_TRIM:
                    if (trim_done) begin
                        current <= SETTLE;
                        cycle <= '0;
                    end

                SETTLE:    if (timer_done) current <= LOCK_WAIT;
                LOCK_WAIT: if (detector_locked) current <= LOCKED;

                LOCKED:
                    if (lost) begin
                        current <= state_t'(restart_on_loss ? PRECHARGE : LOCK_WAIT);
                        cycle <= '0;
                    end

                FAILED: ;

                default: current <= IDLE;
            endcase

            // a new channel always calibrates again
            if (channel_written && current >= RESTART) begin
                current <= RESTART;
                cycle <= '0;
            end
        end
    end

    // the blocks restart when their run drops, so these follow the state without a register
    assign search_run = (current >= BAND_SEARCH) && !manual_band_enable;
    assign trim_run = (current >= GAIN_TRIM) && (current <= LOCKED) && !manual_gain_enable;
    assign lock_run = (current == LOCK_WAIT) || (current == LOCKED);

    // outputs to the analog blocks
    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            bias_enable <= 1'b0;
            pfd_enable <= 1'b0;
            force_select <= 2'b00;
            mash_run <= 1'b0;
            locked <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            bias_enable <= (current != IDLE);
            pfd_enable <= (current == LOCK_WAIT || current == LOCKED);
            mash_run <= (current == LOCK_WAIT || current == LOCKED);
            case (current)
                PRECHARGE, RESTART, BAND_SEARCH, SETTLE, FAILED: force_select <= TAP_MIDDLE;
                GAIN_TRIM: force_select <= trim_tap;
                default:   force_select <= 2'b00;
            endcase
            locked <= (current == LOCKED) && !lost;
            calibration_failed <= (current == FAILED);
        end
    end

endmodule
