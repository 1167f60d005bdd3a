`timescale 1ps / 1fs

module logic_bench;

    `include "analog_tables.svh"

    // SETTINGS
    localparam int HOLD_WINDOW = 1024;
    localparam real STEP_PS = 10000.0;
    localparam real FORCE_TAU_PS = 50000.0;
    localparam real LOOP_TAU_PS = 300000.0;
    localparam int WATCHDOG_CYCLES = 64;
    localparam int TRIM_SETTLE = 13;

    string scenario;
    int corner;
    real reference;
    int phase_step;
    real offset_hz;
    int failures;

    // DESIGN
    logic clk;
    logic rst_n;
    logic pre;
    logic fb;
    logic [2:0] reg_addr;
    logic reg_write;
    logic [15:0] reg_wdata;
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

    task automatic fail(input string message);
        failures++;
        $display("fail %s at %0.3f us", message, $realtime / 1e6);
    endtask

    // ANALOG MODEL
    logic reference_running;
    logic oscillator_running;
    real vctrl;
    real drift;

    function automatic real tuning(input int band_code, input real volts);
        int last;
        int i;
        real v0, v1, f0, f1;
        last = TABLE_POINTS - 1;
        i = 0;
        while (i < last - 1 && volts > table_vctrl[corner][band_code][i + 1]) begin
            i++;
        end
        v0 = table_vctrl[corner][band_code][i];
        v1 = table_vctrl[corner][band_code][i + 1];
        f0 = table_frequency[corner][band_code][i];
        f1 = table_frequency[corner][band_code][i + 1];
        return f0 + (f1 - f0) * (volts - v0) / (v1 - v0);
    endfunction

    function automatic int band_now();
        return $isunknown(band) ? 8 : int'(band);
    endfunction

    function automatic real oscillator();
        return tuning(band_now(), vctrl) + drift;
    endfunction

    function automatic real window_low();
        return 0.4;
    endfunction

    function automatic real window_high();
        return table_vdd[corner] - 0.4;
    endfunction

    // VCTRL where the band runs at 16 times the reference, held within the window
    function automatic real lock_voltage();
        real target;
        real v0, v1, f0, f1;
        int code;
        code = band_now();
        target = 16.0 * reference - drift;
        if (tuning(code, window_low()) >= target) return window_low();
        if (tuning(code, window_high()) <= target) return window_high();
        for (int i = 0; i < TABLE_POINTS - 1; i++) begin
            v0 = table_vctrl[corner][code][i];
            v1 = table_vctrl[corner][code][i + 1];
            f0 = table_frequency[corner][code][i];
            f1 = table_frequency[corner][code][i + 1];
            if (f1 >= target || i == TABLE_POINTS - 2) return v0 + (v1 - v0) * (target - f0) / (f1 - f0);
        end
        return window_high();
    endfunction

    function automatic real tap(input logic [2:0] code);
        case (code)
            3'd1: return table_vdd[corner] / 2.0;
            3'd2: return table_v_low[corner];
            3'd3: return table_v_high[corner];
            3'd4: return window_low();
            3'd5: return window_high();
            default: return vctrl;
        endcase
    endfunction

    // vforce drives VCTRL to its tap. Released, the pump pulls it toward lock, or down once
    // the reference has stopped, because the detector then sees FB edges only.
    always begin
        real goal;
        real tau;
        #(STEP_PS);
        goal = vctrl;
        tau = LOOP_TAU_PS;
        if (!$isunknown(sel) && sel >= 3'd1 && sel <= 3'd5) begin
            goal = tap(sel);
            tau = FORCE_TAU_PS;
        end else if (cp_en === 1'b1) begin
            goal = reference_running ? lock_voltage() : window_low();
        end
        vctrl = vctrl + (goal - vctrl) * (1.0 - $exp(-STEP_PS / tau));
        if (vctrl < window_low()) vctrl = window_low();
        if (vctrl > window_high()) vctrl = window_high();
    end

    // FB is the oscillator over 16 and PRE is FB over 4
    initial begin
        fb = 1'b0;
        wait (oscillator_running === 1'b1);
        #(16.0e12 / oscillator() * phase_step / 16.0);
        forever begin
            #(8.0e12 / oscillator());
            if (oscillator_running) fb = ~fb;
        end
    end

    int fb_edges;
    initial begin
        pre = 1'b0;
        fb_edges = 0;
        forever begin
            @(posedge fb);
            fb_edges++;
            if (fb_edges == 2) begin
                pre = ~pre;
                fb_edges = 0;
            end
        end
    end

    // CLK is the reference over 4
    initial begin
        clk = 1'b0;
        forever begin
            #(2.0e12 / reference);
            if (reference_running) clk = ~clk;
        end
    end

    // REGISTER PORT
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
        reg_addr = 3'd0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
        reg_addr = 3'd0;
    endtask

    // UNKNOWN OUTPUTS
    logic checking;
    int unknown_seen;
    always @(negedge clk) begin
        if (checking === 1'b1 && unknown_seen == 0 && ($isunknown(band) || $isunknown(trim) || $isunknown(sel)
                || $isunknown(cp_en) || $isunknown(lock) || $isunknown(error) || $isunknown(reg_rdata))) begin
            unknown_seen = 1;
            fail($sformatf("unknown output: band %b trim %b sel %b cp_en %b lock %b error %b rdata %b",
                band, trim, sel, cp_en, lock, error, reg_rdata));
        end
    end

    // ORDER OF TRIM, VCTRL RELEASE AND PUMP ENABLE
    // Outputs are read between CLK edges. TRIM may change only with SEL not 0 and CP_EN low on
    // both sides of its edge, and CP_EN may rise only TRIM_SETTLE cycles or more after it.
    logic [3:0] trim_before;
    logic [2:0] sel_before;
    logic cp_en_before;
    int trim_age;
    int trim_changes;
    int pump_enables;
    int settled_min;
    always @(negedge clk) begin
        if (checking !== 1'b1 || rst_n !== 1'b1) begin
            trim_before = trim;
            sel_before = sel;
            cp_en_before = cp_en;
            trim_age = 0;
        end else begin
            if (trim !== trim_before) begin
                trim_changes++;
                trim_age = 0;
                if (sel_before === 3'd0 || sel === 3'd0 || cp_en_before !== 1'b0 || cp_en !== 1'b0)
                    fail($sformatf("TRIM moved from %0d to %0d with SEL %0d then %0d and CP_EN %b then %b",
                        trim_before, trim, sel_before, sel, cp_en_before, cp_en));
            end else begin
                trim_age++;
            end
            if (cp_en === 1'b1 && cp_en_before !== 1'b1) begin
                pump_enables++;
                if (settled_min < 0 || trim_age < settled_min) settled_min = trim_age;
                if (trim_age < TRIM_SETTLE)
                    fail($sformatf("CP_EN rose %0d CLK cycles after TRIM moved to %0d", trim_age, trim));
            end
            trim_before = trim;
            sel_before = sel;
            cp_en_before = cp_en;
        end
    end

    // STEPS
    real released_at;
    real lock_at;
    logic [15:0] result;
    logic [15:0] gain;
    logic [15:0] status;

    task automatic apply_reset();
        rst_n = 1'b0;
        #200000;
        rst_n = 1'b1;
        released_at = $realtime;
        checking = 1'b1;
    endtask

    // Waits for the pump to be enabled after calibration, then for LOCK; returns 1 once locked.
    task automatic calibrate(input real lock_wait_us, output logic locked);
        real limit;
        locked = 1'b0;
        limit = $realtime + 200.0e6;
        while (cp_en !== 1'b1 && $realtime < limit) #(STEP_PS);
        if (cp_en !== 1'b1) begin
            fail("calibration never enabled the pump");
            return;
        end
        read_register(3'd5, result);
        read_register(3'd6, gain);
        limit = $realtime + lock_wait_us * 1e6;
        while (lock !== 1'b1 && $realtime < limit) #(STEP_PS);
        if (lock === 1'b1) begin
            locked = 1'b1;
            lock_at = $realtime;
        end
        read_register(3'd4, status);
    endtask

    task automatic report(input logic locked);
        $display("result band %0d trim %0d gain %0d error %0d lock %0d lost %0d lock_us %0.2f",
            result[3:0], result[7:4], gain[11:0], status[2], locked, status[1],
            locked ? (lock_at - released_at) / 1e6 : -1.0);
    endtask

    // A locked loop must hold LOCK with no loss over several hold windows.
    task automatic hold(input int windows);
        repeat (windows * (HOLD_WINDOW + 16)) begin
            @(posedge clk);
            if (lock !== 1'b1) begin
                fail("LOCK fell in a locked loop");
                return;
            end
        end
        read_register(3'd4, status);
        if (status[1]) fail("loss of lock in a locked loop");
    endtask

    // SCENARIOS
    initial begin
        logic locked;
        logic [15:0] value;
        int cycles;

        if (!$value$plusargs("scenario=%s", scenario)) scenario = "calibrate";
        if (!$value$plusargs("corner=%d", corner)) corner = 0;
        if (!$value$plusargs("reference=%f", reference)) reference = 250.0e6;
        if (!$value$plusargs("phase=%d", phase_step)) phase_step = 0;
        if (!$value$plusargs("offset=%f", offset_hz)) offset_hz = 0.0;
        load_tables();
        failures = 0;
        unknown_seen = 0;
        trim_changes = 0;
        pump_enables = 0;
        settled_min = -1;
        checking = 1'b0;
        drift = 0.0;
        reg_addr = 3'd0;
        reg_write = 1'b0;
        reg_wdata = 16'd0;
        reference_running = 1'b1;
        if (scenario == "dead_oscillator") oscillator_running = 1'b0;
        else oscillator_running = 1'b1;
        vctrl = table_vdd[corner] / 2.0;
        rst_n = 1'b1;
        #1000;

        if (scenario == "calibrate") begin
            apply_reset();
            calibrate(30.0, locked);
            report(locked);
            if (locked) hold(4);
        end else if (scenario == "dead_oscillator") begin
            apply_reset();
            calibrate(30.0, locked);
            report(locked);
        end else if (scenario == "reset_search") begin
            apply_reset();
            // into the second search step, off the clock edges
            #(((64 + 300) * 4.0e12 / reference) + 3333);
            if (dut.state !== 4'd2) fail("the search was not running when reset came");
            rst_n = 1'b0;
            #1000;
            if (band !== 4'd8 || trim !== 4'd7 || sel !== 3'd1 || cp_en !== 1'b0 || lock !== 1'b0 || error !== 1'b0)
                fail($sformatf("outputs in reset: band %0d trim %0d sel %0d cp_en %b lock %b error %b",
                    band, trim, sel, cp_en, lock, error));
            #500000;
            rst_n = 1'b1;
            released_at = $realtime;
            calibrate(30.0, locked);
            report(locked);
            if (locked) hold(1);
        end else if (scenario == "dead_reference") begin
            apply_reset();
            calibrate(30.0, locked);
            report(locked);
            if (!locked) begin
                fail("no lock before the reference stopped");
            end else begin
                @(posedge clk);
                #1000;
                reference_running = 1'b0;
                cycles = 0;
                // LOCK is read just after each PRE edge, once that edge's flops have settled
                while (lock === 1'b1 && cycles < 10 * WATCHDOG_CYCLES) begin
                    @(posedge pre);
                    #1;
                    cycles++;
                end
                $display("watchdog pre_cycles %0d", cycles);
                // two PRE edges for the heartbeat's synchroniser and one for the flag
                if (cycles > WATCHDOG_CYCLES + 3) fail($sformatf("LOCK fell %0d PRE cycles after CLK stopped", cycles));
                #2000000;
                reference_running = 1'b1;
                calibrate_again(locked);
            end
        end else if (scenario == "loss") begin
            apply_reset();
            calibrate(30.0, locked);
            report(locked);
            if (!locked) begin
                fail("no lock before the drift");
            end else begin
                // the band's curve moves so that the loop, with VCTRL at the window
                // edge, runs offset_hz off
                if (offset_hz > 0) drift = 16.0 * reference + offset_hz - tuning(band_now(), window_low());
                else drift = 16.0 * reference + offset_hz - tuning(band_now(), window_high());
                cycles = 0;
                while (lock === 1'b1 && cycles < 4 * (HOLD_WINDOW + 16)) begin
                    @(posedge clk);
                    cycles++;
                end
                $display("loss clk_cycles %0d vctrl %0.3f offset_mhz %0.1f", cycles, vctrl,
                    (oscillator() - 16.0 * reference) / 1e6);
                #(20 * STEP_PS);
                if (lock === 1'b1 || cycles > 2 * (HOLD_WINDOW + 16))
                    fail($sformatf("LOCK still high %0d CLK cycles after the loop went %0.0f MHz off", cycles, offset_hz / 1e6));
                read_register(3'd4, value);
                if (!value[1]) fail("no sticky loss of lock");
                if (value[7:4] == 4'd9 || value[7:4] == 4'd8) fail("auto-restart did not run the sequence again");
            end
        end else if (scenario == "manual") begin
            apply_reset();
            // the register block leaves reset two CLK edges after RST_N
            repeat (4) @(posedge clk);
            write_register(3'd1, 16'h0035);
            write_register(3'd0, 16'h000f);
            calibrate(30.0, locked);
            if (band !== 4'd5 || trim !== 4'd3) fail($sformatf("overrides gave band %0d trim %0d", band, trim));
            report(locked);
        end else begin
            fail({"no scenario ", scenario});
        end

        $display("order pump_enables %0d trim_changes %0d settled_min %0d", pump_enables, trim_changes, settled_min);
        $display("failures %0d", failures);
        $finish;
    end

    task automatic calibrate_again(output logic locked);
        logic [15:0] value;
        real limit;
        locked = 1'b0;
        limit = $realtime + 10.0e6;
        while (cp_en === 1'b1 && $realtime < limit) #(STEP_PS);
        if (cp_en === 1'b1) begin
            fail("the sequence did not run again after the reference came back");
            return;
        end
        calibrate(30.0, locked);
        read_register(3'd4, value);
        $display("after reference back lock %0d lost %0d", locked, value[1]);
        if (!locked) fail("no lock after the reference came back");
        if (!value[1]) fail("no sticky loss of lock after the reference stopped");
    endtask

endmodule
