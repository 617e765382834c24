`timescale 1ns / 1fs

module cold_start_tb;

    localparam real TIMEOUT_NS = 200e3;
    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    // enable, restart on loss of lock, dither
    localparam logic [31:0] RUN = 32'h7;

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
    real         vtune, vco_hz;

    soalo_logic control (
        .reference, .rst_n, .div_out, .address, .write_data, .write_enable, .read_data,
        .band, .gain, .trim, .force_select, .pfd_enable, .bias_enable, .word, .status
    );

    loop_model model (
        .reference, .bias_enable, .pfd_enable, .band, .gain, .trim, .force_select, .word,
        .locked(status[0]), .div_out, .vtune, .vco_hz
    );

    always #5 reference = ~reference;

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(posedge reference);
        #1 address = where;
        write_data = value;
        write_enable = 1'b1;
        @(posedge reference);
        #1 write_enable = 1'b0;
    endtask

    initial begin
        int  integer_part;
        int  fraction;
        real start_ns;

        // an initialiser makes no falling edge, so the reset is driven here
        rst_n = 1'b0;
        integer_part = 16;
        fraction = 0;
        void'($value$plusargs("integer=%d", integer_part));
        void'($value$plusargs("fraction=%d", fraction));

        repeat (3) @(posedge reference);
        #1 rst_n = 1'b1;
        start_ns = $realtime;
        write_register(CHANNEL, {3'd0, 5'(integer_part), 24'(fraction)});
        write_register(CONTROL, RUN);

        fork
            wait (status[0] === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;

        $display("cold_start_us = %.3f", ($realtime - start_ns) / 1e3);
        $display("band = %0d", band);
        $display("gain_code = %0d", gain);
        $display("gain_saturated = %0d", status[3]);
        $display("vtune_v = %.4f", vtune);
        $display("locked = %0d", status[0] === 1'b1);
        if (status[0] !== 1'b1)
            $fatal(1, "cold start: no lock within %.0f us", TIMEOUT_NS / 1e3);
        $finish;
    end

endmodule
