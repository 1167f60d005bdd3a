// Pump trim code whose current times the gain count lies nearest the target product.
`timescale 1ns / 1ps

module trim_select (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [11:0] gain,
    input  logic [15:0] target,
    output logic [3:0]  code,
    output logic        done
);

    // The pump gives (20 + 3 code) x 8.25 uA, so code k beats k - 1 once the product at their
    // midpoint, (37 + 6k) / 2 x gain, is no larger than the target. The products rise with k,
    // so one adder steps through them in 15 cycles. A gain of zero takes code 15.
    logic [19:0] product;
    logic [19:0] increment;
    logic [3:0] candidate;
    logic running;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            product <= '0;
            increment <= '0;
            candidate <= '0;
            running <= 1'b0;
            code <= '0;
            done <= 1'b0;
        end else if (start) begin
            // 43 and 6 times the gain, for k = 1 and each further step
            product <= (20'(gain) << 5) + (20'(gain) << 3) + (20'(gain) << 1) + 20'(gain);
            increment <= (20'(gain) << 2) + (20'(gain) << 1);
            candidate <= 4'd1;
            running <= 1'b1;
            code <= 4'd0;
            done <= 1'b0;
        end else if (running) begin
            if (product <= {3'd0, target, 1'b0}) begin
                code <= candidate;
            end
            product <= product + increment;
            candidate <= candidate + 1'b1;
            if (candidate == 4'd15) begin
                running <= 1'b0;
                done <= 1'b1;
            end
        end else begin
            done <= 1'b0;
        end
    end

endmodule
