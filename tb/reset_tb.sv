`timescale 1ns / 1ps

module reset_tb;

    logic        reference = 1'b0;
    logic        div_out = 1'b0;
    logic        rst_n;
    logic [2:0]  address;
    logic [31:0] write_data;
    logic        write_enable;
    logic [31:0] read_data;
    logic [5:0]  band, gain;
    logic [4:0]  trim, word;
    logic [1:0]  force_select;
    logic        pfd_enable, bias_enable;
    logic [3:0]  status;
    logic [61:0] outputs;
    logic [61:0] unknown;

    soalo_logic control (
        .reference, .rst_n, .div_out, .address, .write_data, .write_enable, .read_data,
        .band, .gain, .trim, .force_select, .pfd_enable, .bias_enable, .word, .status
    );

    assign outputs = {read_data, band, gain, trim, force_select, pfd_enable, bias_enable, word, status};

    always #5 reference = ~reference;
    always #2.3 div_out = ~div_out;

    // every output bit that is ever unknown from a few cycles into reset to well after its release
    initial begin
        unknown = '0;
        rst_n = 1'b0;
        address = 'x;
        write_data = 'x;
        write_enable = 1'b0;
        repeat (3) @(posedge reference);
        repeat (5) begin
            @(negedge reference);
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
        #1 rst_n = 1'b1;
        repeat (40) begin
            @(negedge reference);
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
