// Calibration and lock control of the PLL, on CLK = REF/4 with PRE and FB counted in their own domains.
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PRE,
    input  logic        FB,
    input  logic [2:0]  REG_ADDR,
    input  logic        REG_WRITE,
    input  logic [15:0] REG_WDATA,
    output logic [15:0] REG_RDATA,
    output logic [3:0]  BAND,
    output logic [3:0]  TRIM,
    output logic [2:0]  SEL,
    output logic        CP_EN,
    output logic        LOCK,
    output logic        ERROR
);

    // RESETS
    logic clk_reset_n;
    logic pre_reset_n;
    logic fb_reset_n;

    reset_synchronizer clk_reset (.clock(CLK), .reset_n(RST_N), .synced_n(clk_reset_n));
    reset_synchronizer pre_reset (.clock(PRE), .reset_n(RST_N), .synced_n(pre_reset_n));
    reset_synchronizer fb_reset (.clock(FB), .reset_n(RST_N), .synced_n(fb_reset_n));

    // REGISTERS
    logic enable;
    logic restart;
    logic auto_restart;
    logic manual;
    logic [3:0] band_override;
    logic [3:0] trim_override;
    logic [9:0] threshold;
    logic [15:0] trim_target;
    logic clear_lost;
    logic lock;
    logic lost;
    logic [3:0] state;
    logic [11:0] gain;

    control_registers registers (
        .clock        (CLK),
        .reset_n      (clk_reset_n),
        .address      (REG_ADDR),
        .write        (REG_WRITE),
        .write_data   (REG_WDATA),
        .read_data    (REG_RDATA),
        .enable       (enable),
        .restart      (restart),
        .auto_restart (auto_restart),
        .manual       (manual),
        .band_override(band_override),
        .trim_override(trim_override),
        .threshold    (threshold),
        .trim_target  (trim_target),
        .clear_lost   (clear_lost),
        .lock         (LOCK),
        .lost         (lost),
        .error        (ERROR),
        .state        (state),
        .band         (BAND),
        .trim         (TRIM),
        .gain         (gain)
    );

    // COUNTING DOMAINS
    logic pre_window;
    logic [11:0] pre_count;
    logic pre_done;
    logic pre_done_synced;
    logic fb_window;
    logic [12:0] fb_count;
    logic fb_done;
    logic fb_done_synced;

    window_counter pre_counter (
        .clock  (PRE),
        .reset_n(pre_reset_n),
        .window (pre_window),
        .count  (pre_count),
        .done   (pre_done)
    );

    half_cycle_counter fb_counter (
        .clock  (FB),
        .reset_n(fb_reset_n),
        .window (fb_window),
        .count  (fb_count),
        .done   (fb_done)
    );

    synchronizer pre_done_sync (.clock(CLK), .reset_n(clk_reset_n), .data(pre_done), .synced(pre_done_synced));
    synchronizer fb_done_sync (.clock(CLK), .reset_n(clk_reset_n), .data(fb_done), .synced(fb_done_synced));

    // REFERENCE WATCHDOG
    logic [2:0] beat_divider;
    logic clock_dead;
    logic clock_dead_synced;

    // the heartbeat changes every fourth CLK cycle, slow enough for PRE down to 55 MHz
    always_ff @(posedge CLK or negedge clk_reset_n) begin
        if (!clk_reset_n) begin
            beat_divider <= '0;
        end else begin
            beat_divider <= beat_divider + 1'b1;
        end
    end

    clock_watchdog watchdog (
        .clock    (PRE),
        .reset_n  (pre_reset_n),
        .heartbeat(beat_divider[2]),
        .dead     (clock_dead)
    );

    synchronizer dead_sync (.clock(CLK), .reset_n(clk_reset_n), .data(clock_dead), .synced(clock_dead_synced));

    // SEQUENCER
    calibration_sequencer sequencer (
        .clock        (CLK),
        .reset_n      (clk_reset_n),
        .enable       (enable),
        .restart      (restart),
        .auto_restart (auto_restart),
        .manual       (manual),
        .band_override(band_override),
        .trim_override(trim_override),
        .threshold    (threshold),
        .trim_target  (trim_target),
        .clear_lost   (clear_lost),
        .pre_window   (pre_window),
        .pre_done     (pre_done_synced),
        .pre_count    (pre_count),
        .fb_window    (fb_window),
        .fb_done      (fb_done_synced),
        .fb_count     (fb_count),
        .clock_dead   (clock_dead_synced),
        .band         (BAND),
        .trim         (TRIM),
        .select       (SEL),
        .pump_enable  (CP_EN),
        .lock         (lock),
        .lost         (lost),
        .error        (ERROR),
        .state        (state),
        .gain         (gain)
    );

    // Both inputs are flop outputs, so the gate cannot glitch high.
    assign LOCK = lock && !clock_dead;

endmodule
