// Register block of the PLL control, synchronous to CLK.
`timescale 1ns / 1ps

module control_registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [2:0]  address,
    input  logic        write,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    output logic        enable,
    output logic        restart,
    output logic        auto_restart,
    output logic        manual,
    output logic [3:0]  band_override,
    output logic [3:0]  trim_override,
    output logic [9:0]  threshold,
    output logic [15:0] trim_target,
    output logic        clear_lost,

    input  logic        lock,
    input  logic        lost,
    input  logic        error,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [11:0] gain
);

    // ADDRESSES
    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] OVERRIDE = 3'd1;
    localparam logic [2:0] THRESHOLD = 3'd2;
    localparam logic [2:0] TRIM_TARGET = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] RESULT = 3'd5;
    localparam logic [2:0] GAIN = 3'd6;

    // WRITES
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b1;
            restart <= 1'b0;
            auto_restart <= 1'b1;
            manual <= 1'b0;
            band_override <= 4'd8;
            trim_override <= 4'd7;
            threshold <= 10'd255;
            trim_target <= 16'd2300;
            clear_lost <= 1'b0;
        end else begin
            restart <= write && address == CONTROL && write_data[1];
            clear_lost <= write && address == STATUS && write_data[1];
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable <= write_data[0];
                        auto_restart <= write_data[2];
                        manual <= write_data[3];
                    end
                    OVERRIDE: begin
                        band_override <= write_data[3:0];
                        trim_override <= write_data[7:4];
                    end
                    THRESHOLD: threshold <= write_data[9:0];
                    TRIM_TARGET: trim_target <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        case (address)
            CONTROL: read_data = {12'd0, manual, auto_restart, 1'b0, enable};
            OVERRIDE: read_data = {8'd0, trim_override, band_override};
            THRESHOLD: read_data = {6'd0, threshold};
            TRIM_TARGET: read_data = trim_target;
            STATUS: read_data = {8'd0, state, 1'b0, error, lost, lock};
            RESULT: read_data = {8'd0, trim, band};
            GAIN: read_data = {4'd0, gain};
            default: read_data = 16'd0;
        endcase
    end

endmodule
