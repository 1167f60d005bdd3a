// Counts its own clock while a window opened in the CLK domain is open.
`timescale 1ns / 1ps

module window_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             window,
    output logic [WIDTH-1:0] count,
    output logic             done
);

    logic open;
    logic was_open;

    synchronizer window_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .data   (window),
        .synced (open)
    );

    // The count holds from the edge that sees the window closed, one edge before done
    // toggles, so the CLK domain reads a settled count once done has crossed.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            was_open <= 1'b0;
            count <= '0;
            done <= 1'b0;
        end else begin
            was_open <= open;
            if (open && !was_open) begin
                count <= WIDTH'(1);
            end else if (open && count != '1) begin
                count <= count + 1'b1;
            end
            if (!open && was_open) begin
                done <= ~done;
            end
        end
    end

endmodule
