`timescale 1ns / 1fs

// start rises on the divider edge that ends the second of two periods within 1% of each other, since the
// transistor divider gives short periods while the tank starts; the bench delays start into the reference
// and the enable
module loop_start (
    input  logic divided,
    output logic start
);

    realtime last_edge, last_period, period;

    initial begin
        start = 1'b0;
        last_edge = 0.0;
        last_period = 0.0;
    end

    always @(posedge divided) begin
        period = $realtime - last_edge;
        if (last_period > 0.0 && period > 0.99 * last_period && period < 1.01 * last_period)
            start <= 1'b1;
        last_period = last_edge > 0.0 ? period : 0.0;
        last_edge = $realtime;
    end

endmodule
