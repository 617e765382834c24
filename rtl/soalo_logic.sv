`timescale 1ns / 1ps

module soalo_logic (
    input  logic        reference,
    input  logic        rst_n,
    input  logic        div_out,

    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,

    output logic [5:0]  band,
    output logic [5:0]  gain,
    output logic [4:0]  trim,
    output logic [1:0]  force_select,
    output logic        pfd_enable,
    output logic        bias_enable,
    output logic [4:0]  word,
    output logic [3:0]  status
);

    logic        enable, restart_on_loss, dither_enable, mash_mode;
    logic        manual_band_enable, manual_gain_enable;
    logic [28:0] channel;
    logic        channel_written;
    logic [5:0]  manual_band, manual_gain;
    logic [3:0]  windows_to_lock;
    logic        loss_of_lock;

    logic [3:0]  state;
    logic        search_run, trim_run, lock_run, mash_run;
    logic        search_done, search_failed;
    logic [5:0]  search_band;
    logic        trim_done, gain_saturated;
    logic [1:0]  trim_tap;
    logic [5:0]  trim_gain;
    logic        detector_locked, lost;
    logic        locked, calibration_failed;
    logic [3:0]  edges;
    logic        mash_released;
    logic        mash_rst_n;

    registers registers (
        .reference, .rst_n, .address, .write_data, .write_enable, .read_data,
        .enable, .restart_on_loss, .dither_enable, .mash_mode, .manual_band_enable, .manual_gain_enable,
        .channel, .channel_written, .trim, .manual_band, .manual_gain, .windows_to_lock, .loss_of_lock,
        .lost, .locked, .calibration_failed, .gain_saturated, .state, .band, .gain
    );

    sequencer sequencer (
        .reference, .rst_n, .enable, .restart_on_loss, .manual_band_enable, .manual_gain_enable,
        .channel_written, .search_done, .search_failed, .trim_done, .trim_tap,
        .detector_locked, .lost,
        .state, .bias_enable, .pfd_enable, .force_select, .search_run, .trim_run, .lock_run, .mash_run,
        .locked, .calibration_failed
    );

    divider_counter divider_counter (.reference, .rst_n, .div_out, .edges);

    band_search band_search (
        .reference, .rst_n, .run(search_run), .edges, .channel,
        .band(search_band), .done(search_done), .failed(search_failed)
    );

    gain_trim gain_trim (
        .reference, .rst_n, .run(trim_run), .edges, .channel,
        .tap(trim_tap), .gain(trim_gain), .saturated(gain_saturated), .done(trim_done)
    );

    lock_detect lock_detect (
        .reference, .rst_n, .run(lock_run), .edges, .windows_to_lock,
        .locked(detector_locked), .lost
    );

    // the modulator is held in reset at word 8 until the loop closes; the hold moves on the falling
    // edge so that the word still changes only there
    always_ff @(negedge reference or negedge rst_n) begin
        if (!rst_n)
            mash_released <= 1'b0;
        else
            mash_released <= mash_run;
    end

    assign mash_rst_n = rst_n & mash_released;

    mash #(.WORD_RESET(5'd8)) mash (
        .clk(reference), .rst_n(mash_rst_n), .integer_part(channel[28:24]), .fraction(channel[23:0]),
        .dither_enable, .mode(mash_mode), .word
    );

    assign band = manual_band_enable ? manual_band : search_band;
    assign gain = manual_gain_enable ? manual_gain : trim_gain;
    assign status = {gain_saturated && !manual_gain_enable, calibration_failed, loss_of_lock, locked};

endmodule
