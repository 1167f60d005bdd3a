// Counts half cycles of its clock while a window opened in the CLK domain is open.
`timescale 1ns / 1ps

module half_cycle_counter #(
    parameter int WIDTH = 13
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             window,
    output logic [WIDTH-1:0] count,
    output logic             done
);

    logic open;
    logic was_open;
    logic falling_first;
    logic falling_open;
    logic falling_seen;
    logic closed;

    // WINDOW ON THE RISING EDGE
    synchronizer window_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .data   (window),
        .synced (open)
    );

    // WINDOW ON THE FALLING EDGE
    // This pair sees a change of the window first only when it came while the clock was high.
    // Each synchroniser decides only for its own edges, so a late resolution in either one
    // still gives a whole count of the edges in the window.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            falling_first <= 1'b0;
            falling_open <= 1'b0;
        end else begin
            falling_first <= window;
            falling_open <= falling_first;
        end
    end

    // COUNT
    // Each rising edge counts two, for itself and the falling edge after it. A window that
    // opens while the clock is high takes one more, for the falling edge before its first
    // rising edge, and one that closes while the clock is high one less. The count holds one
    // edge before done toggles, so the CLK domain reads a settled count.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            falling_seen <= 1'b0;
            was_open <= 1'b0;
            closed <= 1'b0;
            count <= '0;
            done <= 1'b0;
        end else begin
            falling_seen <= falling_open;
            was_open <= open;
            closed <= !open && was_open;
            if (open && !was_open) begin
                count <= {(WIDTH-1)'(1), falling_seen};
            end else if (open && count[WIDTH-1:1] != '1) begin
                count <= count + WIDTH'(2);
            end else if (!open && was_open && !falling_seen) begin
                count <= count - 1'b1;
            end
            if (closed) begin
                done <= ~done;
            end
        end
    end

endmodule
