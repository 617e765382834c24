`timescale 1ns / 1ps

module mash_tb;

    localparam logic [21:0] SEED = 22'h000001;
    localparam int DUMP_COUNT = 2000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [4:0]  integer_part;
    logic [23:0] fraction;
    logic        dither_enable;
    logic        mode;
    logic [4:0]  word;

    int passed = 0;
    int failed = 0;

    mash #(.DITHER_SEED(SEED)) dut (
        .clk, .rst_n, .integer_part, .fraction, .dither_enable, .mode, .word
    );

    always #5 clk = ~clk;

    // reference state, integer arithmetic on the classic combinational form
    int unsigned reference_lfsr;
    int unsigned accumulator[3];
    int          carry_history[3][3];
    int          expected;

    task automatic reference_reset();
        reference_lfsr = SEED;
        accumulator = '{0, 0, 0};
        foreach (carry_history[stage, age])
            carry_history[stage][age] = 0;
        expected = 0;
    endtask

    task automatic reference_step();
        int unsigned total;
        int          dither_bit;
        bit          third = (mode == 1'b0);

        dither_bit = dither_enable ? int'(reference_lfsr % 2) : 0;

        for (int stage = 0; stage < 3; stage++)
            for (int age = 2; age > 0; age--)
                carry_history[stage][age] = carry_history[stage][age - 1];

        total = accumulator[0] + fraction + dither_bit;
        carry_history[0][0] = total / (1 << 24);
        accumulator[0] = total % (1 << 24);

        total = accumulator[1] + accumulator[0] / (1 << 8);
        carry_history[1][0] = total / (1 << 16);
        accumulator[1] = total % (1 << 16);

        if (third) begin
            total = accumulator[2] + accumulator[1] / (1 << 8);
            carry_history[2][0] = total / (1 << 8);
            accumulator[2] = total % (1 << 8);
        end else begin
            accumulator[2] = 0;
            for (int age = 0; age < 3; age++)
                carry_history[2][age] = 0;
        end

        expected = carry_history[0][0]
                 + carry_history[1][0] - carry_history[1][1]
                 + carry_history[2][0] - 2 * carry_history[2][1] + carry_history[2][2];

        reference_lfsr = ((reference_lfsr << 1) | (((reference_lfsr >> 21) ^ (reference_lfsr >> 20)) & 1))
                       & 32'h3FFFFF;
    endtask

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic start(input logic [4:0] channel_integer, input logic [23:0] channel_fraction,
                         input logic channel_dither, input logic channel_mode);
        @(negedge clk);
        rst_n = 1'b0;
        integer_part = channel_integer;
        fraction = channel_fraction;
        dither_enable = channel_dither;
        mode = channel_mode;
        reference_reset();
        #1;
        check("word known in reset", !$isunknown(word));
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;
    endtask

    // one word a cycle, compared after each falling edge
    task automatic run(input string name, input int cycles, input int lowest, input int highest,
                       input bit every_value, input int dump_file = 0);
        int mismatches = 0;
        int unknowns = 0;
        int outside = 0;
        longint offset_sum = 0;
        longint error;
        longint tolerance;
        bit seen[32];

        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            reference_step();
            @(negedge clk);
            #1;
            if ($isunknown(word)) begin
                unknowns++;
                continue;
            end
            if (word != integer_part + expected)
                mismatches++;
            if (word < lowest || word > highest)
                outside++;
            seen[word] = 1;
            offset_sum += int'(word) - int'(integer_part);
            if (dump_file != 0 && cycle < DUMP_COUNT)
                $fdisplay(dump_file, "%0d", word);
        end

        check({name, ": no unknown word"}, unknowns == 0);
        check({name, ": bit-exact with the reference"}, mismatches == 0);
        check({name, ": no word outside the range"}, outside == 0);
        if (every_value)
            for (int value = lowest; value <= highest; value++)
                check($sformatf("%s: word %0d seen", name, value), seen[value]);

        // The mean error is bounded by the first residue (1), the second stage's first difference (1),
        // the third stage's second difference (2) and the dither, at most one LSB a cycle.
        error = offset_sum * 16777216 - longint'(cycles) * fraction;
        tolerance = 4 * 16777216 + (dither_enable ? cycles : 0);
        check({name, ": mean modulus"}, error <= tolerance && -error <= tolerance);
        $display("%s: %0d cycles, mean offset %.8f against %.8f, %0d mismatches", name, cycles,
                 real'(offset_sum) / cycles, real'(fraction) / 2.0 ** 24, mismatches);
    endtask

    string dump_path;
    int    dump_file = 0;

    initial begin
        if ($value$plusargs("dump=%s", dump_path)) begin
            dump_file = $fopen(dump_path, "w");
            if (dump_file == 0) begin
                $display("cannot open %s", dump_path);
                $finish_and_return(2);
            end
        end

        // power-up
        rst_n = 1'b0;
        integer_part = 'x;
        fraction = 'x;
        dither_enable = 'x;
        mode = 'x;
        #1 check("word known at power-up reset", !$isunknown(word));

        // MASH 1-1-1, channel 16.4
        start(5'd16, 24'd6710886, 1'b1, 1'b0);
        run("16.4 mash 1-1-1", 65536, 13, 20, 1'b1, dump_file);
        if (dump_file != 0)
            $fclose(dump_file);

        start(5'd16, 24'd13421773, 1'b1, 1'b0);
        run("16.8 mash 1-1-1", 16384, 13, 20, 1'b1);

        start(5'd16, 24'hFFFFFF, 1'b1, 1'b0);
        run("top fraction mash 1-1-1", 16384, 13, 20, 1'b0);

        start(5'd16, 24'd1677722, 1'b0, 1'b0);
        run("16.1 mash 1-1-1 no dither", 16384, 13, 20, 1'b0);

        // MASH 1-1
        start(5'd16, 24'd6710886, 1'b1, 1'b1);
        run("16.4 mash 1-1", 16384, 15, 18, 1'b1);

        // integer channels
        start(5'd16, 24'd0, 1'b0, 1'b0);
        run("16.0 no dither", 1024, 16, 16, 1'b1);

        start(5'd8, 24'd0, 1'b0, 1'b0);
        run("calibration word 8", 1024, 8, 8, 1'b1);

        // asynchronous reset between clock edges
        @(posedge clk);
        #3 rst_n = 1'b0;
        #0.5 check("reset sets the word without a clock edge", word == 5'd16);

        // mode change without reset
        start(5'd16, 24'd6710886, 1'b1, 1'b0);
        run("before mode change", 4096, 13, 20, 1'b0);
        mode = 1'b1;
        run("after change to 1-1", 4096, 15, 18, 1'b0);
        mode = 1'b0;
        run("after change to 1-1-1", 4096, 13, 20, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule
