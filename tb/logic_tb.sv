`timescale 1ns / 1fs

module logic_tb;

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    localparam logic [2:0] MANUAL  = 3'd3;
    localparam logic [31:0] RUN = 32'h7;
    localparam logic [31:0] RUN_HOLD = 32'h5;
    localparam logic [31:0] RUN_MASH_1_1 = 32'hF;
    localparam logic [31:0] RUN_MANUAL = 32'h37;
    localparam logic [31:0] RUN_MANUAL_GAIN = 32'h27;
    localparam logic [28:0] CHANNEL_16_0 = {5'd16, 24'd0};
    localparam logic [28:0] CHANNEL_16_4 = {5'd16, 24'd6710886};
    localparam logic [28:0] CHANNEL_16_8 = {5'd16, 24'd13421773};
    localparam logic [3:0] BAND_SEARCH = 4'd4;
    localparam logic [3:0] GAIN_TRIM = 4'd5;
    localparam logic [3:0] SETTLE = 4'd6;
    localparam logic [3:0] LOCK_WAIT = 4'd7;
    localparam int SETTLE_CYCLES = 300;
    localparam real COLD_START_LIMIT_US = 120.0;

    logic        reference = 1'b0;
    logic        rst_n;
    logic [2:0]  address = '0;
    logic [31:0] write_data = '0;
    logic        write_enable = 1'b0;
    logic [31:0] read_data;
    logic [5:0]  band, gain;
    logic [4:0]  trim, word;
    logic [1:0]  force_select;
    logic        pfd_enable, bias_enable, div_out;
    logic [3:0]  status;
    logic        loop_intact = 1'b1;
    real         vtune, vco_hz;

    soalo_logic control (
        .reference, .rst_n, .div_out, .address, .write_data, .write_enable, .read_data,
        .band, .gain, .trim, .force_select, .pfd_enable, .bias_enable, .word, .status
    );

    // the bench may open the loop between the logic and the pump; the word may then meet the load edge
    // before the logic sees the loss of lock, so the model's stable-word check stops with the loop
    loop_model model (
        .reference, .bias_enable, .pfd_enable(pfd_enable & loop_intact), .band, .gain, .trim, .force_select,
        .word, .locked(status[0] & loop_intact), .div_out, .vtune, .vco_hz
    );

    always #5 reference = ~reference;

    wire locked = (status[0] === 1'b1);
    wire lost = (status[1] === 1'b1);
    wire failed = (status[2] === 1'b1);
    wire saturated = (status[3] === 1'b1);

    // every settle that runs on into lock wait must last exactly its 3 us
    int settle_cycles = 0;
    int settles = 0;
    int settles_wrong = 0;

    always @(posedge reference) begin
        if (control.state == SETTLE) begin
            settle_cycles++;
        end else if (settle_cycles > 0) begin
            if (control.state == LOCK_WAIT) begin
                settles++;
                if (settle_cycles != SETTLE_CYCLES) begin
                    settles_wrong++;
                    $display("detail settle of %0d cycles", settle_cycles);
                end
            end
            settle_cycles = 0;
        end
    end

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(posedge reference);
        #1 address = where;
        write_data = value;
        write_enable = 1'b1;
        @(posedge reference);
        #1 write_enable = 1'b0;
    endtask

    task automatic start(input logic [28:0] channel, input logic [31:0] control_value);
        write_register(CHANNEL, {3'd0, channel});
        write_register(CONTROL, control_value);
    endtask

    // microseconds until locked, or -1 after the timeout
    task automatic wait_locked(input real timeout_us, output real elapsed_us);
        real begin_ns = $realtime;
        fork
            wait (locked);
            #(timeout_us * 1e3);
        join_any
        disable fork;
        elapsed_us = locked ? ($realtime - begin_ns) / 1e3 : -1.0;
    endtask

    task automatic report(input string name, input bit pass, input string figure, input real value);
        $display("detail settles %0d, wrong %0d", settles, settles_wrong);
        $display("case %s %s %s %.4g", name, pass && settles_wrong == 0 ? "pass" : "fail", figure, value);
    endtask

    // the bench judges the band against the parameter file's table
    task automatic report_search(input logic [28:0] channel);
        $display("search channel %0d band %0d", channel, band);
    endtask

    task automatic reset_pulse();
        @(posedge reference);
        #2 rst_n = 1'b0;
        repeat (5) @(posedge reference);
        #1 rst_n = 1'b1;
    endtask

    function automatic bit outputs_at_reset();
        logic [61:0] outputs;
        bit          known;
        outputs = {band, gain, trim, force_select, pfd_enable, bias_enable, word, status, read_data};
        known = 1'b1;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                known = 1'b0;
        return known && bias_enable === 1'b0 && pfd_enable === 1'b0 && force_select === 2'b00
            && word === 5'd8 && status === 4'd0;
    endfunction

    task automatic cold_start(input string name, input logic [28:0] channel);
        real elapsed_us;
        start(channel, RUN);
        wait_locked(200.0, elapsed_us);
        $display("detail band %0d gain %0d vtune %.4f", band, gain, vtune);
        report_search(channel);
        report(name, elapsed_us > 0.0 && elapsed_us <= COLD_START_LIMIT_US && !saturated
                     && vtune >= 0.55 && vtune <= 1.15,
               "cold_start_us", elapsed_us);
    endtask

    // a new channel clears locked and searches again, whether or not a loss of lock restarts
    task automatic channel_write(input string name, input logic [31:0] control_value);
        real elapsed_us;
        bit  cleared;
        start(CHANNEL_16_0, control_value);
        wait_locked(200.0, elapsed_us);
        report_search(CHANNEL_16_0);
        write_register(CHANNEL, {3'd0, CHANNEL_16_8});
        repeat (2) @(posedge reference);
        #1 cleared = !locked && control.state == BAND_SEARCH;
        wait_locked(200.0, elapsed_us);
        report_search(CHANNEL_16_8);
        report(name, cleared && elapsed_us > 0.0 && elapsed_us <= COLD_START_LIMIT_US, "relock_us",
               elapsed_us);
    endtask

    task automatic reset_during(input string name, input logic [3:0] phase);
        real elapsed_us;
        bit  clean;
        start(CHANNEL_16_4, RUN);
        wait (control.state == phase);
        repeat (300) @(posedge reference);
        @(posedge reference);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge reference);
        #1 clean = outputs_at_reset();
        repeat (2) @(posedge reference);
        #1 rst_n = 1'b1;
        repeat (5) @(posedge reference);
        #1 clean &= outputs_at_reset();
        start(CHANNEL_16_4, RUN);
        wait_locked(200.0, elapsed_us);
        report_search(CHANNEL_16_4);
        report(name, clean && elapsed_us > 0.0 && elapsed_us <= COLD_START_LIMIT_US, "relock_us", elapsed_us);
    endtask

    initial begin
        string name;
        real   elapsed_us, begin_ns;
        int    lowest, highest;
        bit    cleared;

        // an initialiser makes no falling edge, so the reset is driven here
        rst_n = 1'b0;
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "logic_tb: no case, give +case=NAME");
        repeat (3) @(posedge reference);
        #1 rst_n = 1'b1;

        if (name == "cold_16_0") cold_start(name, CHANNEL_16_0);
        else if (name == "cold_16_4") cold_start(name, CHANNEL_16_4);
        else if (name == "cold_16_8") cold_start(name, CHANNEL_16_8);

        // the bank misses the channel, so the search saturates and the loop stays open
        else if (name == "calibration_failure") begin
            start(CHANNEL_16_0, RUN);
            begin_ns = $realtime;
            wait_locked(200.0, elapsed_us);
            report(name, elapsed_us < 0.0 && failed && band == 6'd0 && !pfd_enable,
                   "band", band);
        end

        // the same failure at the top of the bank
        else if (name == "calibration_failure_top") begin
            start(CHANNEL_16_8, RUN);
            wait_locked(200.0, elapsed_us);
            report(name, elapsed_us < 0.0 && failed && band == 6'd63 && !pfd_enable,
                   "band", band);
        end

        // a gain beyond the code range is flagged and the loop still locks
        else if (name == "gain_saturated") begin
            start(CHANNEL_16_4, RUN);
            wait_locked(200.0, elapsed_us);
            report_search(CHANNEL_16_4);
            report(name, elapsed_us > 0.0 && saturated && (gain == 6'd0 || gain == 6'd63),
                   "gain_code", gain);
        end

        // 3 MHz off with the loop opened after lock, a slip every 5.5 us
        else if (name == "residual_3mhz") begin
            start(CHANNEL_16_4, RUN);
            wait_locked(200.0, elapsed_us);
            report_search(CHANNEL_16_4);
            if (elapsed_us < 0.0) begin
                report(name, 1'b0, "loss_after_us", -1.0);
            end else begin
                repeat (10) @(posedge reference);
                loop_intact = 1'b0;
                model.frequency_offset_hz = 3e6;
                begin_ns = $realtime;
                fork
                    wait (lost);
                    #40e3;
                join_any
                disable fork;
                report(name, lost && ($realtime - begin_ns) <= 30e3, "loss_after_us",
                       lost ? ($realtime - begin_ns) / 1e3 : -1.0);
            end
        end

        // lock holds on a fractional channel without a false loss of lock
        else if (name == "lock_hold") begin
            start(CHANNEL_16_4, RUN);
            wait_locked(200.0, elapsed_us);
            report_search(CHANNEL_16_4);
            cleared = 1'b0;
            fork
                wait (!locked || lost) cleared = 1'b1;
                #50e3;
            join_any
            disable fork;
            report(name, elapsed_us > 0.0 && !cleared, "locked_us_held", cleared ? 0.0 : 50.0);
        end

        else if (name == "channel_write") channel_write(name, RUN);
        else if (name == "channel_write_held") channel_write(name, RUN_HOLD);

        else if (name == "reset_band_search") reset_during(name, BAND_SEARCH);
        else if (name == "reset_gain_trim") reset_during(name, GAIN_TRIM);

        // MASH 1-1 swings the word by -1 to +2 about the integer part
        else if (name == "mash_1_1") begin
            start(CHANNEL_16_4, RUN_MASH_1_1);
            wait_locked(200.0, elapsed_us);
            report_search(CHANNEL_16_4);
            lowest = 31;
            highest = 0;
            repeat (5000) begin
                @(posedge reference);
                if (word < lowest) lowest = word;
                if (word > highest) highest = word;
            end
            $display("detail words %0d to %0d", lowest, highest);
            report(name, elapsed_us > 0.0 && locked && lowest >= 15 && highest <= 18 && highest > lowest,
                   "word_span", highest - lowest);
        end

        // manual codes skip the search and the trim
        else if (name == "manual_band_gain") begin
            write_register(MANUAL, {18'd0, 6'd34, 2'd0, 6'd34});
            start(CHANNEL_16_4, RUN_MANUAL);
            wait_locked(200.0, elapsed_us);
            report(name, elapsed_us > 0.0 && elapsed_us < 40.0 && band == 6'd34 && gain == 6'd34,
                   "lock_us", elapsed_us);
        end

        // a manual gain skips only the trim, so the settle follows the search
        else if (name == "manual_gain") begin
            write_register(MANUAL, {18'd0, 6'd34, 2'd0, 6'd32});
            start(CHANNEL_16_4, RUN_MANUAL_GAIN);
            wait_locked(200.0, elapsed_us);
            report_search(CHANNEL_16_4);
            report(name, elapsed_us > 0.0 && elapsed_us <= COLD_START_LIMIT_US && gain == 6'd34 && settles == 1,
                   "lock_us", elapsed_us);
        end

        else
            $fatal(1, "logic_tb: unknown case %s", name);

        $finish;
    end

endmodule
