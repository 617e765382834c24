`timescale 1ns / 1fs

// the fitted divider on a 1 GHz tank, with a new word offset_ns after each period's end
module fitted_divider_tb;

    localparam real CYCLE = 0.5;
    localparam int PERIODS = 24;

    logic       oscillator = 1'b0;
    logic [4:0] word = 5'd16;
    logic [7:0] lines;
    logic       announced;
    logic [4:0] sequence_words [8] = '{5'd14, 5'd19, 5'd13, 5'd20, 5'd17, 5'd15, 5'd18, 5'd16};

    real offset;
    int  periods = 0;

    fitted_divider divider (.oscillator, .word, .lines, .announced);

    always #(CYCLE) oscillator = ~oscillator;

    initial begin
        if (!$value$plusargs("offset_ns=%f", offset)) begin
            $display("usage: +offset_ns=T");
            $finish_and_return(2);
        end
    end

    always @(posedge announced) begin
        $display("announce %.3f %0d", $realtime, 13 + $clog2(lines));
        if (periods == PERIODS)
            $finish_and_return(0);
    end

    // the period ends one cycle after its line rises
    always @(posedge announced) begin
        #(CYCLE + offset);
        word = sequence_words[periods % 8];
        periods = periods + 1;
        $display("word %.3f %0d", $realtime, word);
    end

endmodule
