`timescale 1ns / 1ps

// words of the modulator on one channel, one a line, from its release out of reset
module wander_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  integer_part;
    logic [23:0] fraction;
    logic [4:0]  word;

    int    channel_integer, channel_fraction, count, file;
    string path;

    mash modulator (
        .clk, .rst_n, .integer_part, .fraction, .dither_enable(1'b1), .mode(1'b0), .word
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("integer=%d", channel_integer) || !$value$plusargs("fraction=%d", channel_fraction)
                || !$value$plusargs("count=%d", count) || !$value$plusargs("dump=%s", path)) begin
            $display("usage: +integer=N +fraction=F +count=C +dump=PATH");
            $finish_and_return(2);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot open %s", path);
            $finish_and_return(2);
        end
        integer_part = 5'(channel_integer);
        fraction = 24'(channel_fraction);

        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;

        // the word register moves on the falling edge after each rising one
        repeat (count) begin
            @(posedge clk);
            @(negedge clk);
            #1 $fdisplay(file, "%0d", word);
        end
        $fclose(file);
        $finish_and_return(0);
    end

endmodule
