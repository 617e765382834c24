`timescale 1ns / 1ps

// The loop is taken as locked once the pfd is enabled. The divider then counts an oscillator at
// exactly 16.4 reference periods, from the word that it loads on each of its edges.
module activity_tb;

    localparam real REFERENCE_NS = 10.0;
    localparam real OSCILLATOR_NS = REFERENCE_NS / 16.4;
    localparam int WINDOW_CYCLES = 1000;
    localparam int TIMEOUT_CYCLES = 4000;

    // 16.4: integer part 16, fraction 0.4 of 2^24
    localparam logic [31:0] CHANNEL_16_4 = {3'd0, 5'd16, 24'd6710886};
    localparam logic [31:0] MANUAL_BAND_GAIN = {18'd0, 6'd34, 2'd0, 6'd34};
    // enable, restart on loss, dither, MASH 1-1-1, manual band and gain
    localparam logic [31:0] CONTROL_RUN = 32'h37;

    logic        reference = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_out = 1'b0;
    logic [2:0]  address = '0;
    logic [31:0] write_data = '0;
    logic        write_enable = 1'b0;
    wire  [31:0] read_data;
    wire  [5:0]  band, gain;
    wire  [4:0]  trim;
    wire  [1:0]  force_select;
    wire         pfd_enable, bias_enable;
    wire  [4:0]  word;
    wire  [3:0]  status;

    soalo_logic dut (
        .reference, .rst_n, .div_out, .address, .write_data, .write_enable, .read_data,
        .band, .gain, .trim, .force_select, .pfd_enable, .bias_enable, .word, .status
    );

    always #(REFERENCE_NS / 2) reference = ~reference;

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(negedge reference);
        address = where;
        write_data = value;
        write_enable = 1'b1;
        @(negedge reference);
        write_enable = 1'b0;
    endtask

    // divider: the period that starts on an edge is the word loaded on that edge
    logic closed = 1'b0;
    realtime next_edge;
    int modulus;

    initial begin
        wait (rst_n);
        next_edge = $realtime + 1.0;
        forever begin
            #(next_edge - $realtime);
            if (pfd_enable && !closed) begin
                closed = 1'b1;
                @(posedge reference);
                #0.2;
                next_edge = $realtime;
            end
            if ($isunknown(word) || word < 5'd8) begin
                $display("error: word %b loaded at %0t", word, $realtime);
                $fatal(1);
            end
            modulus = word;
            div_out = 1'b1;
            next_edge = next_edge + modulus * OSCILLATOR_NS;
            #(modulus * OSCILLATOR_NS / 2) div_out = 1'b0;
        end
    end

    int cycles = 0;
    always @(posedge reference) cycles <= cycles + 1;

    string vcd;
    int lowest, highest;
    realtime window_start;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("error: no +vcd=FILE");
            $fatal(1);
        end

        repeat (3) @(posedge reference);
        #1 rst_n = 1'b1;

        write_register(3'd1, CHANNEL_16_4);
        write_register(3'd3, MANUAL_BAND_GAIN);
        write_register(3'd0, CONTROL_RUN);

        while (status[0] !== 1'b1) begin
            @(posedge reference);
            if (cycles > TIMEOUT_CYCLES) begin
                $display("error: no lock after %0d reference cycles", cycles);
                $fatal(1);
            end
        end
        $display("locked_us = %.3f", $realtime / 1000.0);

        // the window in lock, dumped
        @(posedge reference);
        window_start = $realtime;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        lowest = 31;
        highest = 0;
        repeat (WINDOW_CYCLES) begin
            @(posedge reference);
            if (status[0] !== 1'b1 || status[1] !== 1'b0) begin
                $display("error: lock lost at %.3f us", $realtime / 1000.0);
                $fatal(1);
            end
            if (word < lowest) lowest = word;
            if (word > highest) highest = word;
        end
        $dumpflush;
        $display("window_us = %.3f", ($realtime - window_start) / 1000.0);
        $display("words = %0d %0d", lowest, highest);
        $finish;
    end

endmodule
