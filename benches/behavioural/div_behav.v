`timescale 1ps/1ps
module div_behav (input clk, input [4:0] word, output reg out);
  reg [4:0] count = 5'd0;
  reg [4:0] modulus = 5'd16;

  // the word is taken on the output edge, as the transistor divider does
  always @(posedge clk) begin
    if (count == modulus - 5'd1) begin
      count <= 5'd0;
      modulus <= word;
      out <= 1'b1;
    end else begin
      count <= count + 5'd1;
      if (count == (modulus >> 1) - 5'd1) out <= 1'b0;
    end
  end

  initial out = 1'b0;
endmodule
