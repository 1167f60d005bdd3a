// Two-flop synchroniser for a level crossing into this clock's domain.
`timescale 1ns / 1ps

module synchronizer #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clock,
    input  logic reset_n,
    input  logic data,
    output logic synced
);

    logic first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= RESET_VALUE;
            synced <= RESET_VALUE;
        end else begin
            first <= data;
            synced <= first;
        end
    end

endmodule
