`timescale 1ns / 1fs

// the loop bench's step on the model, from the settling run's start: every filter node at +vtune0, the
// modulator released on the first reference edge, which leads the divider edge after a whole period of
// the reset word by +lead_ns
module preset_step_tb;

    localparam realtime ENABLE_LEAD_NS = 3.0;
    localparam realtime HALF_PERIOD_NS = 5.0;

    logic        reference = 1'b0;
    logic        enable = 1'b0;
    logic        bias_enable = 1'b0;
    logic        reset_n, stepped;
    logic [5:0]  band, gain;
    logic [23:0] fraction;
    logic [4:0]  word;
    logic        div_out;
    real         vtune, vco_hz;
    int          band_code, gain_code, channel_integer, channel_fraction, step_fraction, step_cycles;
    int          after_cycles, cycles, file;
    realtime     lead_ns, sample_ns, first_ns;
    string       path;

    mash #(.WORD_RESET(5'd16)) modulator (
        .clk(reference), .rst_n(reset_n), .integer_part(5'(channel_integer)), .fraction, .dither_enable(1'b1),
        .mode(1'b0), .word
    );

    loop_model model (
        .reference, .bias_enable, .pfd_enable(enable), .band, .gain, .trim(5'd0), .force_select(2'b00), .word,
        .locked(1'b0), .div_out, .vtune, .vco_hz
    );

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "preset_step_tb: no output file, give +out=FILE");
        if (!($value$plusargs("band=%d", band_code) && $value$plusargs("gain_code=%d", gain_code)
              && $value$plusargs("integer=%d", channel_integer) && $value$plusargs("fraction=%d", channel_fraction)
              && $value$plusargs("step_fraction=%d", step_fraction) && $value$plusargs("step_cycles=%d", step_cycles)
              && $value$plusargs("after_cycles=%d", after_cycles) && $value$plusargs("lead_ns=%f", lead_ns)
              && $value$plusargs("sample_ns=%f", sample_ns)))
            $fatal(1, "preset_step_tb: give +band, +gain_code, +integer, +fraction, +step_fraction, +step_cycles, +after_cycles, +lead_ns and +sample_ns");
        if (channel_integer != 16)
            $fatal(1, "preset_step_tb: the modulator resets to a word of 16, not %0d", channel_integer);
        band = 6'(band_code);
        gain = 6'(gain_code);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "preset_step_tb: cannot open %s", path);
        $fdisplay(file, "# time_s vtune_v");
    end

    // start: the first reference edge leads the divider edge that ends the next period of 16 by lead_ns
    initial begin
        reset_n = 1'b1;
        #0.01 reset_n = 1'b0;
        bias_enable = 1'b1;
        @(posedge div_out);
        first_ns = $realtime + 16e9 / vco_hz - lead_ns;
        #(first_ns - ENABLE_LEAD_NS - $realtime) enable = 1'b1;
        #(first_ns - $realtime) reference = 1'b1;
        forever #HALF_PERIOD_NS reference = ~reference;
    end

    always @(posedge reference or negedge enable)
        reset_n <= enable;

    // step of the fraction on the falling reference edge that the settling run steps on
    initial begin
        stepped = 1'b0;
        cycles = 0;
    end

    always @(negedge reference) begin
        if (reset_n)
            cycles <= cycles + 1;
        if (cycles == step_cycles)
            stepped <= 1'b1;
    end

    assign fraction = stepped ? 24'(channel_fraction + step_fraction) : 24'(channel_fraction);

    // vtune brought to the sample time on every sample, and the reference edge that takes the step
    initial begin
        #(sample_ns);
        forever begin
            model.advance();
            $fdisplay(file, "%.6e %.7f", $realtime * 1e-9, vtune);
            #(sample_ns);
        end
    end

    initial begin
        @(posedge stepped);
        @(posedge reference);
        $fdisplay(file, "# step_s %.9e", $realtime * 1e-9);
        repeat (after_cycles) @(posedge reference);
        $fclose(file);
        $display("preset_step_tb: N = %0d + %0d / 2^24 stepped by %0d / 2^24 on the reference edge at %.1f ns",
                 channel_integer, channel_fraction, step_fraction, $realtime - after_cycles * 2 * HALF_PERIOD_NS);
        $finish;
    end

endmodule
