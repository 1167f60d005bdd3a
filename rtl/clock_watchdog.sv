// Flags a stopped CLK from the prescaler's domain.
`timescale 1ns / 1ps

module clock_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic clock,
    input  logic reset_n,
    input  logic heartbeat,
    output logic dead
);

    logic beat;
    logic last_beat;
    logic [$clog2(LIMIT+1)-1:0] idle;

    synchronizer beat_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .data   (heartbeat),
        .synced (beat)
    );

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            last_beat <= 1'b0;
            idle <= '0;
            dead <= 1'b0;
        end else begin
            last_beat <= beat;
            if (beat != last_beat) begin
                idle <= '0;
                dead <= 1'b0;
            end else if (32'(idle) == LIMIT - 1) begin
                dead <= 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end

endmodule
