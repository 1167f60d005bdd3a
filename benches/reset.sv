`timescale 1ps / 1fs

module reset_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pre = 1'b0;
    logic fb = 1'b0;
    logic oscillating = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic reg_write = 1'b0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic [3:0] band;
    logic [3:0] trim;
    logic [2:0] sel;
    logic cp_en;
    logic lock;
    logic error;

    pll_ctrl dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .PRE      (pre),
        .FB       (fb),
        .REG_ADDR (reg_addr),
        .REG_WRITE(reg_write),
        .REG_WDATA(reg_wdata),
        .REG_RDATA(reg_rdata),
        .BAND     (band),
        .TRIM     (trim),
        .SEL      (sel),
        .CP_EN    (cp_en),
        .LOCK     (lock),
        .ERROR    (error)
    );

    // CLOCKS
    // CLK runs at 63.75 MHz. FB and PRE start late, so the oscillator's domains first sit in
    // reset with no edge at all.
    always #7843 clk = ~clk;
    always #1700 if (oscillating) fb = ~fb;
    always @(posedge fb) pre <= ~pre;

    // UNKNOWN OUTPUT BITS
    logic [29:0] unknown = '0;
    logic checking = 1'b0;

    function automatic logic [29:0] outputs_unknown();
        logic [29:0] bits;
        bits = {reg_rdata, band, trim, sel, cp_en, lock, error};
        for (int i = 0; i < 30; i++) bits[i] = $isunknown(bits[i]);
        return bits;
    endfunction

    always @(negedge clk) if (checking) unknown |= outputs_unknown();

    initial begin
        #20000;
        rst_n = 1'b0;
        #1000;
        checking = 1'b1;
        unknown |= outputs_unknown();
        #200000;
        rst_n = 1'b1;
        // every register read once
        repeat (4) begin
            for (int address = 0; address < 8; address++) begin
                @(posedge clk);
                reg_addr <= 3'(address);
            end
        end
        #5000000;
        oscillating = 1'b1;
        #15000000;
        $display("unknown_outputs %0d", $countones(unknown));
        if (unknown != 0) $display("unknown bits %b (REG_RDATA, BAND, TRIM, SEL, CP_EN, LOCK, ERROR)", unknown);
        $finish;
    end

endmodule
