`timescale 1ns / 1ps

module mash_words;

    logic clk = 1'b0;
    logic rst_n;
    logic [4:0] word;
    integer file;
    integer count;
    integer k;

    mash dut (
        .clk(clk),
        .rst_n(rst_n),
        .integer_part(5'(`INTEGER_PART)),
        .fraction(24'(`FRACTION)),
        .dither_enable(1'b1),
        .mode(1'b0),
        .word(word)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        file = $fopen("words.txt", "w");
        if (file == 0)
            $fatal(1, "cannot write words.txt");

        // a variable initialiser makes no falling edge, so the reset is driven low after start, and
        // held over one rising edge, on which the modulator loads its first sum
        rst_n = 1'b1;
        #0.5 rst_n = 1'b0;
        @(posedge clk);
        #1 rst_n = 1'b1;

        // one word a reference period, read after the falling edge that loads it
        @(posedge clk);
        for (k = 0; k < count; k = k + 1) begin
            @(negedge clk);
            #1 $fwrite(file, "%0d\n", word);
        end

        $fclose(file);
        $finish;
    end

endmodule
