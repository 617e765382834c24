`timescale 1ns / 1fs

module step_tb;

    localparam logic [23:0] STEP_FRACTION = 24'd335544;

    logic       reference = 1'b0;
    logic       rst_n;
    logic [5:0] band, gain;
    logic [4:0] integer_part;
    logic [23:0] fraction;
    logic [4:0] word;
    logic       div_out;
    logic       pfd_enable = 1'b0;
    logic       bias_enable = 1'b0;
    real        vtune, vco_hz;

    mash modulator (
        .clk(reference), .rst_n, .integer_part, .fraction, .dither_enable(1'b1), .mode(1'b0), .word
    );

    loop_model model (
        .reference, .bias_enable, .pfd_enable, .band, .gain, .trim(5'd0), .force_select(2'b00), .word,
        .locked(1'b0), .div_out, .vtune, .vco_hz
    );

    always #5 reference = ~reference;

    initial begin
        int    band_code, gain_code, channel_integer, channel_fraction, file;
        real   step_ns, stop_ns;
        string path;
        logic [28:0] stepped;

        rst_n = 1'b0;
        band_code = 32;
        gain_code = 26;
        channel_integer = 16;
        channel_fraction = 6710886;
        step_ns = 5000.0;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "step_tb: no output file, give +out=FILE");
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("gain_code=%d", gain_code));
        void'($value$plusargs("integer=%d", channel_integer));
        void'($value$plusargs("fraction=%d", channel_fraction));
        void'($value$plusargs("step_ns=%g", step_ns));
        stop_ns = step_ns + 10000.0;
        void'($value$plusargs("stop_ns=%g", stop_ns));
        band = 6'(band_code);
        gain = 6'(gain_code);
        integer_part = 5'(channel_integer);
        fraction = 24'(channel_fraction);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "step_tb: cannot open %s", path);
        $fdisplay(file, "# time_s vtune_v");

        // the pfd starts halfway between reference edges, with the modulator already running
        repeat (2) @(posedge reference);
        #1 rst_n = 1'b1;
        bias_enable = 1'b1;
        @(negedge reference);
        pfd_enable = 1'b1;

        fork
            begin
                #(step_ns - $realtime);
                stepped = {integer_part, fraction} + {5'd0, STEP_FRACTION};
                @(posedge reference);
                {integer_part, fraction} = stepped;
            end
            forever begin
                @(posedge reference);
                #0.001 $fdisplay(file, "%.6e %.6f", $realtime * 1e-9, vtune);
            end
        join_none
        #(stop_ns - $realtime);
        disable fork;
        $fclose(file);
        $display("step_tb: %0d to %.6f at %.0f ns, %.0f ns simulated", channel_integer,
                 channel_integer + channel_fraction / 16777216.0 + 0.02, step_ns, $realtime);
        $finish;
    end

endmodule
