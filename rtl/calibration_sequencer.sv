// Start-up, band search, range check, gain count, trim and lock detection on CLK.
`timescale 1ns / 1ps

module calibration_sequencer #(
    parameter int STARTUP_CYCLES = 64,
    parameter int SEARCH_SETTLE = 8,
    parameter int FORCE_SETTLE = 64,
    parameter int SEARCH_WINDOW = 256,
    parameter int GAIN_WINDOW = 512,
    parameter int HOLD_WINDOW = 1024,
    parameter int TRIM_SETTLE = 13
) (
    input  logic        clock,
    input  logic        reset_n,

    input  logic        enable,
    input  logic        restart,
    input  logic        auto_restart,
    input  logic        manual,
    input  logic [3:0]  band_override,
    input  logic [3:0]  trim_override,
    input  logic [9:0]  threshold,
    input  logic [15:0] trim_target,
    input  logic        clear_lost,

    output logic        pre_window,
    input  logic        pre_done,
    input  logic [11:0] pre_count,
    output logic        fb_window,
    input  logic        fb_done,
    input  logic [12:0] fb_count,
    input  logic        clock_dead,

    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [2:0]  select,
    output logic        pump_enable,
    output logic        lock,
    output logic        lost,
    output logic        error,
    output logic [3:0]  state,
    output logic [11:0] gain
);

    // STATES AND FORCE TAPS
    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        STARTUP     = 4'd1,
        SEARCH      = 4'd2,
        RANGE_LOW   = 4'd3,
        RANGE_HIGH  = 4'd4,
        GAIN_LOW    = 4'd5,
        GAIN_HIGH   = 4'd6,
        TRIM        = 4'd7,
        ACQUIRE     = 4'd8,
        LOCKED      = 4'd9,
        PUMP_SETTLE = 4'd10
    } state_t;

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        OPEN   = 2'd1,
        WAIT   = 2'd2
    } phase_t;

    localparam logic [2:0] RELEASE = 3'd0;
    localparam logic [2:0] V_MID = 3'd1;
    localparam logic [2:0] V_LOW = 3'd2;
    localparam logic [2:0] V_HIGH = 3'd3;
    localparam logic [2:0] V_MIN = 3'd4;
    localparam logic [2:0] V_MAX = 3'd5;

    localparam logic [3:0] START_BAND = 4'd8;
    localparam logic [3:0] RESET_TRIM = 4'd7;

    state_t current;
    phase_t phase;
    logic [11:0] timer;
    logic done_seen;
    logic [1:0] position;
    logic [12:0] first_count;
    logic good;
    logic manual_mode;
    logic [3:0] searched_band;
    logic [3:0] trimmed;
    logic [3:0] trim_code;
    logic trim_start;
    logic trim_done;

    trim_select trim_rule (
        .clock  (clock),
        .reset_n(reset_n),
        .start  (trim_start),
        .gain   (gain),
        .target (trim_target),
        .code   (trim_code),
        .done   (trim_done)
    );

    // MEASUREMENT OF THE PRESENT STATE
    logic use_fb;
    logic [11:0] settle_cycles;
    logic [11:0] window_cycles;
    logic done_now;
    logic [12:0] count_now;
    logic arrived;
    logic finished;
    logic [12:0] measured;
    logic [12:0] error_count;
    logic [12:0] half_cycles;
    logic [3:0] final_band;

    always_comb begin
        use_fb = current == GAIN_LOW || current == GAIN_HIGH;
        case (current)
            SEARCH: settle_cycles = 12'(SEARCH_SETTLE);
            RANGE_LOW, RANGE_HIGH, GAIN_LOW, GAIN_HIGH: settle_cycles = 12'(FORCE_SETTLE);
            ACQUIRE, LOCKED: settle_cycles = 12'd1;
            default: settle_cycles = 12'(STARTUP_CYCLES);
        endcase
        case (current)
            GAIN_LOW, GAIN_HIGH: window_cycles = 12'(GAIN_WINDOW);
            LOCKED: window_cycles = 12'(HOLD_WINDOW);
            default: window_cycles = 12'(SEARCH_WINDOW);
        endcase
        done_now = use_fb ? fb_done : pre_done;
        count_now = use_fb ? fb_count : {1'b0, pre_count};
        arrived = done_now != done_seen;
        // a stopped PRE or FB reads as a count of zero after twice the window
        finished = phase == WAIT && (arrived || timer == 2 * window_cycles - 1);
        measured = arrived ? count_now : 13'd0;
        error_count = measured > 13'(window_cycles) ? measured - 13'(window_cycles)
                                                    : 13'(window_cycles) - measured;
        half_cycles = measured > first_count ? measured - first_count : 13'd0;
    end

    assign final_band = {searched_band[3:1], measured >= 13'(threshold)};

    // SEQUENCE
    task automatic begin_measurement;
        phase <= SETTLE;
        timer <= '0;
    endtask

    task automatic start_over;
        current <= STARTUP;
        begin_measurement();
        pre_window <= 1'b0;
        fb_window <= 1'b0;
        searched_band <= START_BAND;
        trimmed <= RESET_TRIM;
        position <= 2'd3;
        lock <= 1'b0;
        error <= 1'b0;
        gain <= '0;
        good <= 1'b0;
        manual_mode <= 1'b0;
    endtask

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            current <= STARTUP;
            phase <= SETTLE;
            timer <= '0;
            done_seen <= 1'b0;
            pre_window <= 1'b0;
            fb_window <= 1'b0;
            searched_band <= START_BAND;
            trimmed <= RESET_TRIM;
            position <= 2'd3;
            first_count <= '0;
            good <= 1'b0;
            manual_mode <= 1'b0;
            lock <= 1'b0;
            lost <= 1'b0;
            error <= 1'b0;
            gain <= '0;
            trim_start <= 1'b0;
        end else begin
            trim_start <= 1'b0;
            if (clear_lost) begin
                lost <= 1'b0;
            end

            if (!enable) begin
                current <= IDLE;
                begin_measurement();
                pre_window <= 1'b0;
                fb_window <= 1'b0;
                searched_band <= START_BAND;
                lock <= 1'b0;
                manual_mode <= 1'b0;
            end else if (restart || current == IDLE) begin
                start_over();
            end else if (current == STARTUP) begin
                if (timer == settle_cycles - 1) begin
                    begin_measurement();
                    if (manual) begin
                        manual_mode <= 1'b1;
                        trimmed <= trim_override;
                        current <= PUMP_SETTLE;
                    end else begin
                        current <= SEARCH;
                    end
                end else begin
                    timer <= timer + 1'b1;
                end
            end else if (current == TRIM) begin
                if (trim_done) begin
                    trimmed <= trim_code;
                    current <= PUMP_SETTLE;
                    begin_measurement();
                end
            end else if (current == PUMP_SETTLE) begin
                // A new code switches pump units on and off and kicks the pump's bias, so the
                // pump stays off and VCTRL forced for TRIM_SETTLE cycles after TRIM moves.
                if (timer == 12'(TRIM_SETTLE) - 1) begin
                    current <= ACQUIRE;
                    good <= 1'b0;
                    begin_measurement();
                end else begin
                    timer <= timer + 1'b1;
                end
            end else if (current == LOCKED && clock_dead) begin
                // CLK stopped for a while, so the loop lost its reference
                lock <= 1'b0;
                lost <= 1'b1;
                pre_window <= 1'b0;
                if (auto_restart) begin
                    start_over();
                end else begin
                    current <= ACQUIRE;
                    good <= 1'b0;
                    begin_measurement();
                end
            end else begin
                case (phase)
                    SETTLE: begin
                        if (timer == settle_cycles - 1) begin
                            phase <= OPEN;
                            timer <= '0;
                            done_seen <= done_now;
                            pre_window <= !use_fb;
                            fb_window <= use_fb;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end
                    OPEN: begin
                        timer <= timer + 1'b1;
                        if (timer == window_cycles - 1) begin
                            phase <= WAIT;
                            pre_window <= 1'b0;
                            fb_window <= 1'b0;
                        end
                    end
                    default: begin
                        timer <= timer + 1'b1;
                        if (finished) begin
                            begin_measurement();
                            case (current)
                                SEARCH: begin
                                    // too slow, so a lower code is wanted
                                    if (measured < 13'(threshold)) begin
                                        searched_band[position] <= 1'b0;
                                    end
                                    if (position == 2'd0) begin
                                        if (final_band == 4'd0 || final_band == 4'd15) begin
                                            current <= RANGE_LOW;
                                        end else begin
                                            current <= GAIN_LOW;
                                        end
                                    end else begin
                                        position <= position - 1'b1;
                                        searched_band[position - 1'b1] <= 1'b1;
                                    end
                                end
                                RANGE_LOW: begin
                                    first_count <= measured;
                                    current <= RANGE_HIGH;
                                end
                                RANGE_HIGH: begin
                                    error <= measured < 13'(SEARCH_WINDOW) || first_count > 13'(SEARCH_WINDOW);
                                    current <= GAIN_LOW;
                                end
                                GAIN_LOW: begin
                                    first_count <= measured;
                                    current <= GAIN_HIGH;
                                end
                                GAIN_HIGH: begin
                                    // half the difference of two half-cycle counts, halves rounded up
                                    gain <= 12'((14'(half_cycles) + 14'd1) >> 1);
                                    trim_start <= 1'b1;
                                    current <= TRIM;
                                end
                                ACQUIRE: begin
                                    if (error_count <= 13'd1) begin
                                        good <= 1'b1;
                                        if (good) begin
                                            lock <= 1'b1;
                                            current <= LOCKED;
                                        end
                                    end else begin
                                        good <= 1'b0;
                                    end
                                end
                                LOCKED: begin
                                    if (error_count > 13'd1) begin
                                        lock <= 1'b0;
                                        lost <= 1'b1;
                                        if (auto_restart) begin
                                            start_over();
                                        end else begin
                                            current <= ACQUIRE;
                                            good <= 1'b0;
                                        end
                                    end
                                end
                                default: ;
                            endcase
                        end
                    end
                endcase
            end
        end
    end

    // OUTPUTS
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            select <= V_MID;
            pump_enable <= 1'b0;
            band <= START_BAND;
            trim <= RESET_TRIM;
        end else begin
            case (current)
                RANGE_LOW: select <= V_MIN;
                RANGE_HIGH: select <= V_MAX;
                GAIN_LOW: select <= V_LOW;
                GAIN_HIGH: select <= V_HIGH;
                ACQUIRE, LOCKED: select <= RELEASE;
                default: select <= V_MID;
            endcase
            pump_enable <= current == ACQUIRE || current == LOCKED;
            band <= manual_mode ? band_override : searched_band;
            // TRIM follows only while CP_EN is low and SEL is not 0 as driven, so a restart
            // returns it to code 7 one cycle after vforce has taken VCTRL and the pump is off.
            if (!pump_enable && select != RELEASE) begin
                trim <= trimmed;
            end
        end
    end

    assign state = current;

endmodule
