`timescale 1ps/1ps
module div_behav (input [5:0] inputs, output reg [0:0] out);
  wire clk = inputs[5];
  wire [4:0] word = inputs[4:0];
  reg [4:0] count = 5'd0;
  reg [4:0] modulus = 5'd16;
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
