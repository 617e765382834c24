`timescale 1ns / 1ps

module mash #(
    parameter logic [21:0] DITHER_SEED = 22'h000001,
    parameter logic [4:0]  WORD_RESET  = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  integer_part,
    input  logic [23:0] fraction,
    input  logic        dither_enable,
    input  logic        mode,
    output logic [4:0]  word
);

    localparam logic MODE_111 = 1'b0;

    logic        third_stage;
    logic [21:0] lfsr;

    logic [15:0] residue2;
    logic [7:0]  residue3;
    logic [24:0] sum1;
    logic [16:0] sum2;
    logic [8:0]  sum3;
    logic        next_dither;

    logic next_carry1, next_carry2, next_carry3;
    logic carry2, carry3, carry3_delayed;
    logic signed [3:0] offset, next_offset;

    assign third_stage = (mode == MODE_111);

    // accumulators, each fed by the top bits of the previous residue
    assign sum2 = {1'b0, residue2} + {1'b0, sum1[23:8]};
    assign sum3 = {1'b0, residue3} + {1'b0, sum2[15:8]};

    // x^22 + x^21 + 1, maximal length
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= DITHER_SEED;
        else
            lfsr <= {lfsr[20:0], lfsr[21] ^ lfsr[20]};
    end

    assign next_dither = dither_enable & (lfsr[21] ^ lfsr[20]);

    // The first sum is registered a cycle ahead, so that only the second and third adders sit
    // between registers. It has no asynchronous reset: while the modulator is held in reset it
    // loads the first sum after reset (fraction plus the seed's dither bit) on every clock edge.
    // A fraction or dither change while running then takes effect one cycle later.
    always_ff @(posedge clk) begin
        if (!rst_n)
            sum1 <= {1'b0, fraction} + {24'd0, dither_enable & DITHER_SEED[0]};
        else
            sum1 <= {1'b0, sum1[23:0]} + {1'b0, fraction} + {24'd0, next_dither};
    end

    // noise-shaping recombination, -3 to +4
    // It is formed from the carries as they are about to be registered and is registered with them,
    // so that only the integer part's adder sits in the half period before the word register. The
    // word equals that of the carries recombined after the edge.
    assign next_carry1 = sum1[24];
    assign next_carry2 = sum2[16];
    assign next_carry3 = sum3[8];

    always_comb begin
        next_offset = $signed({3'b000, next_carry1})
                    + $signed({3'b000, next_carry2}) - $signed({3'b000, carry2});
        if (third_stage)
            next_offset = next_offset
                        + $signed({3'b000, next_carry3}) - $signed({2'b00, carry3, 1'b0})
                        + $signed({3'b000, carry3_delayed});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset          <= '0;
            residue2        <= '0;
            residue3        <= '0;
            carry2          <= 1'b0;
            carry3          <= 1'b0;
            carry3_delayed  <= 1'b0;
        end else begin
            offset          <= next_offset;
            residue2        <= sum2[15:0];
            carry2          <= next_carry2;
            if (third_stage) begin
                residue3        <= sum3[7:0];
                carry3          <= next_carry3;
                carry3_delayed  <= carry3;
            end else begin
                residue3        <= '0;
                carry3          <= 1'b0;
                carry3_delayed  <= 1'b0;
            end
        end
    end

    // the divider reads the word half a reference period after the accumulators move
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= WORD_RESET;
        else
            word <= integer_part + {offset[3], offset};
    end

endmodule
