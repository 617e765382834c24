`timescale 1ns / 1ps

// modulator and an ideal divider in one Icarus process, since ngspice runs one vvp a process
module loop_digital (
    input  logic oscillator,
    input  logic reference,
    input  logic run,
    output logic divided
);

    logic [4:0] word;
    logic [4:0] count = 5'd0;
    logic [4:0] modulus = 5'd16;

    mash_cosim modulator (.control({reference, run}), .word(word));

    // the word is taken on the output edge, as in the transistor divider
    always @(posedge oscillator) begin
        if (count == modulus - 5'd1) begin
            count <= 5'd0;
            modulus <= word;
            divided <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == (modulus >> 1) - 5'd1)
                divided <= 1'b0;
        end
    end

    initial divided = 1'b0;

endmodule
