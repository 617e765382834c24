`timescale 1ns / 1ps

module registers (
    input  logic        reference,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,

    output logic        enable,
    output logic        restart_on_loss,
    output logic        dither_enable,
    output logic        mash_mode,
    output logic        manual_band_enable,
    output logic        manual_gain_enable,
    output logic [28:0] channel,
    output logic        channel_written,
    output logic [4:0]  trim,
    output logic [5:0]  manual_band,
    output logic [5:0]  manual_gain,
    output logic [3:0]  windows_to_lock,
    output logic        loss_of_lock,

    input  logic        lost,
    input  logic        locked,
    input  logic        calibration_failed,
    input  logic        gain_saturated,
    input  logic [3:0]  state,
    input  logic [5:0]  band,
    input  logic [5:0]  gain
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    localparam logic [2:0] TRIM    = 3'd2;
    localparam logic [2:0] MANUAL  = 3'd3;
    localparam logic [2:0] LOCK    = 3'd4;
    localparam logic [2:0] STATUS  = 3'd5;

    logic [31:0] status;

    assign status = {10'd0, gain, 2'd0, band, state, gain_saturated, calibration_failed, loss_of_lock, locked};

    always_ff @(posedge reference or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            restart_on_loss <= 1'b1;
            dither_enable <= 1'b1;
            mash_mode <= 1'b0;
            manual_band_enable <= 1'b0;
            manual_gain_enable <= 1'b0;
            channel <= {5'd16, 24'd0};
            channel_written <= 1'b0;
            trim <= '0;
            manual_band <= 6'd32;
            manual_gain <= 6'd26;
            windows_to_lock <= 4'd4;
            loss_of_lock <= 1'b0;
            read_data <= '0;
        end else begin
            channel_written <= write_enable && address == CHANNEL;

            if (write_enable) begin
                case (address)
                    CONTROL: {manual_gain_enable, manual_band_enable, mash_mode, dither_enable, restart_on_loss, enable}
                                 <= write_data[5:0];
                    CHANNEL: channel <= write_data[28:0];
                    TRIM:    trim <= write_data[4:0];
                    MANUAL:  {manual_gain, manual_band} <= {write_data[13:8], write_data[5:0]};
                    LOCK:    windows_to_lock <= (write_data[3:0] == 4'd0) ? 4'd1 : write_data[3:0];
                    default: ;
                endcase
            end

            // sticky until a one is written to its status bit
            if (lost)
                loss_of_lock <= 1'b1;
            else if (write_enable && address == STATUS && write_data[1])
                loss_of_lock <= 1'b0;

            case (address)
                CONTROL: read_data <= {26'd0, manual_gain_enable, manual_band_enable, mash_mode, dither_enable,
                                       restart_on_loss, enable};
                CHANNEL: read_data <= {3'd0, channel};
                TRIM:    read_data <= {27'd0, trim};
                MANUAL:  read_data <= {18'd0, manual_gain, 2'd0, manual_band};
                LOCK:    read_data <= {28'd0, windows_to_lock};
                STATUS:  read_data <= status;
                default: read_data <= '0;
            endcase
        end
    end

endmodule
