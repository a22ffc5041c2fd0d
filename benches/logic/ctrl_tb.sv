// ==============================================================================
//  ctrl_tb.sv
//  Unit testbench of ulualf_ctrl around a behavioural loop
// ==============================================================================

`timescale 1ns/1ps

module ctrl_tb;

    // ---- loop constants -----------------------------------------------------
    localparam real VDD          = 0.7;
    localparam real REF_HZ       = 312.5e6;
    localparam real STEP_NS      = 0.02;
    localparam real C1_F         = 40e-12;
    localparam real R1_OHM       = 4.9e3;
    localparam real ICP_PER_CODE = 2e-6;
    localparam real PRESET_TAU   = 20.0;
    localparam real COMPARE_TAU  = 10.0;
    localparam real BAND8_HZ     = 3.6e9;
    localparam real BAND_RATIO   = 1.1;
    localparam real GAIN_PER_V   = 0.5;
    localparam real VCTRL_LOWEST = 0.08;
    localparam real VCTRL_HIGHEST = 0.62;

    // ---- registers ----------------------------------------------------------
    localparam logic [3:0] CTRL         = 4'd0;
    localparam logic [3:0] DIVIDER      = 4'd1;
    localparam logic [3:0] BAND         = 4'd2;
    localparam logic [3:0] CODE         = 4'd3;
    localparam logic [3:0] STATUS       = 4'd4;
    localparam logic [3:0] GAIN         = 4'd5;
    localparam logic [3:0] K_TRIM       = 4'd6;

    localparam logic [15:0] ENABLE      = 16'h0001;
    localparam logic [15:0] START       = 16'h0002;
    localparam logic [15:0] AUTO_RELOCK = 16'h0004;
    localparam logic [15:0] BAND_OVERRIDE = 16'h0008;
    localparam logic [15:0] CODE_OVERRIDE = 16'h0010;

    localparam int STATE_COUNT  = 6;
    localparam int STATE_CLOSED = 9;

    localparam logic [1:0] PRESET_MID = 2'd0;
    localparam logic [1:0] PRESET_PA  = 2'd1;
    localparam logic [1:0] PRESET_PB  = 2'd2;

    localparam logic [3:0] CAUSE_OFF_TOP       = 4'd1;
    localparam logic [3:0] CAUSE_COUNT_TIMEOUT = 4'd8;
    localparam logic [3:0] CAUSE_TRIM_TIMEOUT  = 4'd9;

    // Reset step, six search steps, three counts with their presets, the trim
    // and the lock preset, in reference cycles.
    localparam int CALIBRATION_LIMIT = 16 + 6 * (34 + 48) + 3 * (46 + 128) + 32 + 46;

    // ---- design -------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        fb = 1'b0;
    logic        clk_div2 = 1'b0;
    logic        cmp_hi = 1'b0;
    logic        cmp_lo = 1'b0;
    logic        bus_sel = 1'b0;
    logic        bus_write = 1'b0;
    logic [3:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic [15:0] bus_rdata;
    logic        enable, pump_en, pre, pre_follow, pre_charge;
    logic        vpre_pa, vpre_mid, vpre_pb, fast;
    logic [3:0]  band;
    logic [5:0]  code;
    logic [3:0]  m;
    logic        locked, cal_done, cal_fail, vctrl_edge;

    ulualf_ctrl dut (.*);

    // ---- reference clock ----------------------------------------------------
    // Offset from the loop's time step so that no edge shares a time point.
    initial begin
        #0.003;
        forever #1.6 clk_ref = ~clk_ref;
    end

    // ---- behavioural loop ---------------------------------------------------
    real  vc1 = 0.35;
    real  veff;
    real  vcompare = 0.35;
    real  phase = 0.0;
    real  scale = 1.0;
    real  ratio = BAND_RATIO;
    real  pump_scale = 1.0;
    real  gain = GAIN_PER_V;
    real  high_offset = 0.0;
    real  low_offset = 0.0;
    bit   loop_open = 1'b0;
    bit   up = 1'b0;
    bit   down = 1'b0;
    int   div_count = 0;

    real  band_now;
    real  preset_step;

    function automatic real band_hz(input int b);
        return scale * BAND8_HZ * (ratio ** (b - 8));
    endfunction

    always @(band or scale or ratio) band_now = band_hz(band);

    initial preset_step = 1.0 - $exp(-STEP_NS / PRESET_TAU);

    function automatic real clip(input real v);
        if (v < VCTRL_LOWEST)  return VCTRL_LOWEST;
        if (v > VCTRL_HIGHEST) return VCTRL_HIGHEST;
        return v;
    endfunction

    function automatic real preset_v();
        if (vpre_pa) return 0.36 * VDD;
        if (vpre_pb) return 0.64 * VDD;
        return 0.5 * VDD;
    endfunction

    always @(posedge clk_ref) up = 1'b1;

    always @(posedge clk_ref) begin
        #0.1;
        cmp_hi = vcompare > 0.7 * VDD + high_offset;
        cmp_lo = vcompare < 0.3 * VDD + low_offset;
    end

    initial begin : loop
        real current;
        forever begin
            #(STEP_NS);
            if (up && down) begin
                up   = 1'b0;
                down = 1'b0;
            end
            current = (pump_en && !loop_open) ? (real'(up) - real'(down)) * ICP_PER_CODE * code * pump_scale : 0.0;
            vc1  = clip(vc1 + current * STEP_NS * 1e-9 / C1_F);
            if (pre_follow && pre_charge) vc1 = vc1 + (preset_v() - vc1) * preset_step;
            veff = clip(vc1 + current * R1_OHM);
            vcompare = vcompare + (veff - vcompare) * STEP_NS / COMPARE_TAU;
            phase = phase + band_now * (1.0 + gain * (veff - 0.5 * VDD)) * STEP_NS * 1e-9;
            if (phase >= 1.0) begin
                phase    = phase - 1.0;
                clk_div2 = ~clk_div2;
                if (clk_div2) begin
                    div_count = div_count + 1;
                    if (div_count >= m) begin
                        div_count = 0;
                        fb        = 1'b1;
                        down      = 1'b1;
                    end else if (div_count == m / 2) begin
                        fb = 1'b0;
                    end
                end
            end
        end
    end

    // ---- checks -------------------------------------------------------------
    int failures = 0;
    int cases = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // ---- preset rules, every cycle ------------------------------------------
    logic pre_last = 1'b0;
    logic follow_last = 1'b0;
    int   follow_cycles = 0;
    int   disabled = 0;
    int   rule_failures = 0;
    int   follow_lengths[$];

    always @(posedge clk_ref) begin
        #0.05;
        if (rst_n) begin
            if (pre_follow !== pre_charge)                      rule_failures++;
            if (pre_follow && !pre)                             rule_failures++;
            if (pre && pump_en)                                 rule_failures++;
            if (fast !== pre)                                   rule_failures++;
            if (vpre_pa + vpre_mid + vpre_pb != 1)              rule_failures++;
            if (pre_follow && !follow_last && !pre_last)        rule_failures++;
            if (!pre_follow && follow_last && !pre)             rule_failures++;
            if (disabled >= 2 && (pump_en || pre || pre_follow)) rule_failures++;
            if (pre_follow) follow_cycles++;
            if (!pre_follow && follow_last) begin
                follow_lengths.push_back(follow_cycles);
                follow_cycles = 0;
            end
        end
        pre_last    = pre;
        follow_last = pre_follow;
        disabled    = enable ? 0 : disabled + 1;
    end

    bit trace = 1'b0;
    always @(posedge clk_ref) if (trace && dut.search_decide)
        $display("  step in band %0d: HI %0d LO %0d, VCTRL %.3f, found %0d", band,
                 dut.band_search_block.high_total, dut.band_search_block.low_total, vcompare, dut.search_found);

    // ---- bands at which the loop closes -------------------------------------
    logic  pump_last = 1'b0;
    int    closings = 0;
    string closed_in = "";

    always @(posedge clk_ref) begin
        #0.05;
        if (pump_en && !pump_last) begin
            if (closings == 0) closed_in = $sformatf("%0d", band);
            else               closed_in = {closed_in, " ", $sformatf("%0d", band)};
            closings++;
        end
        pump_last = pump_en;
    end

    task automatic forget_closings();
        closings  = 0;
        closed_in = "";
    endtask

    // ---- bus ----------------------------------------------------------------
    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_sel   = 1'b1;
        bus_write = 1'b1;
        bus_addr  = address;
        bus_wdata = data;
        @(negedge clk_ref);
        bus_sel   = 1'b0;
        bus_write = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        bus_addr = address;
        #0.1;
        data = bus_rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // Waits for the end of calibration and returns the cycles it took.
    task automatic wait_calibrated(input int limit, output int taken);
        taken = 0;
        while (!(cal_done || cal_fail) && taken < limit) begin
            @(posedge clk_ref);
            taken++;
        end
    endtask

    task automatic wait_locked(input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge clk_ref);
            taken++;
        end
    endtask

    task automatic power_on();
        rst_n = 1'b0;
        loop_open   = 1'b0;
        scale       = 1.0;
        ratio       = BAND_RATIO;
        pump_scale  = 1.0;
        gain        = GAIN_PER_V;
        high_offset = 0.0;
        low_offset  = 0.0;
        vc1         = 0.35;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
    endtask

    // ---- cold start ---------------------------------------------------------
    // The expected code comes from the model's own counts at the presets.
    task automatic cold_start(input int divide, input int lowest_band, input int highest_band);
        logic [15:0] data;
        int   taken;
        int   lock_taken;
        real  target;
        real  lock_v;
        real  delta;
        real  ideal;
        bit   upper;
        cases++;
        power_on();
        write(DIVIDER, 16'(divide));
        forget_closings();
        write(CTRL, ENABLE | START);
        wait_calibrated(20000, taken);
        wait_locked(20000, lock_taken);
        target = 2.0 * divide * REF_HZ;
        lock_v = 0.5 * VDD + (target / band_hz(band) - 1.0) / gain;
        upper  = lock_v > 0.5 * VDD;
        delta  = 128.0 * band_hz(band) * gain * 0.14 * VDD / REF_HZ;
        ideal  = 188.0 * 2.0 * divide / delta;
        read(GAIN, data);
        $display("cold start M = %0d: band %0d, code %0d (model %.2f), COUNT_DELTA %0d (model %.1f), half %0d, calibrated after %0d cycles, LOCKED %0d cycles later",
                 divide, band, code, ideal, data[11:0], delta, data[15], taken, lock_taken);
        $display("  loop closed in bands %s", closed_in);
        check(cal_done && !cal_fail, $sformatf("M = %0d: calibration did not finish", divide));
        check(closings <= 7, $sformatf("M = %0d: %0d search steps", divide, closings - 1));
        check(taken <= CALIBRATION_LIMIT, $sformatf("M = %0d: calibration took %0d cycles", divide, taken));
        check(locked, $sformatf("M = %0d: no lock", divide));
        check(band >= lowest_band && band <= highest_band, $sformatf("M = %0d: band %0d", divide, band));
        check(data[15] == upper, $sformatf("M = %0d: half %0d", divide, data[15]));
        check($abs(real'(code) - ideal) <= 1.0, $sformatf("M = %0d: code %0d against %.2f", divide, code, ideal));
        check($abs(real'(data[11:0]) - delta) <= 2.0, $sformatf("M = %0d: COUNT_DELTA %0d", divide, data[11:0]));
    endtask

    // ---- trim at a lower gain ---------------------------------------------
    // Calibration alone, with the oscillator started at START_PHASE of a cycle
    // so that the counts start at another phase of CLK_DIV2.
    task automatic trim_only(input int divide, input real gain_share, input real start_phase);
        int   taken;
        real  delta;
        real  ideal;
        cases++;
        power_on();
        gain  = GAIN_PER_V * gain_share;
        phase = start_phase;
        write(DIVIDER, 16'(divide));
        write(CTRL, ENABLE | START);
        wait_calibrated(20000, taken);
        delta = 128.0 * band_hz(band) * gain * 0.14 * VDD / REF_HZ;
        ideal = 188.0 * 2.0 * divide / delta;
        $display("KVCO x %.2f, M = %0d, start phase %.2f: band %0d, code %0d against %.2f, code error %+.1f %%",
                 gain_share, divide, start_phase, band, code, ideal, 100.0 * (real'(code) / ideal - 1.0));
        check(cal_done && !cal_fail, $sformatf("KVCO x %.2f, M = %0d: calibration did not finish", gain_share, divide));
        check($abs(real'(code) - ideal) <= 1.0, $sformatf("KVCO x %.2f, M = %0d: code %0d against %.2f",
              gain_share, divide, code, ideal));
    endtask

    // ---- restarts inside a pass ---------------------------------------------
    // Where the pass stood on the cycle that a restart took effect
    int   landed_state;
    int   landed_select;
    bit   landed_waiting;
    bit   landed_dividing;

    always @(negedge clk_ref) begin
        if (rst_n && dut.calibrate) begin
            landed_state    = dut.state;
            landed_select   = dut.sequencer.select;
            landed_waiting  = dut.gain_counter.waiting;
            landed_dividing = dut.gain_trim.divider.busy;
        end
    end

    typedef enum {IN_PA_WINDOW, IN_MID_WINDOW, IN_PB_WINDOW, IN_HANDSHAKE, IN_DIVISION} point_t;

    int   reference_band[9];
    int   reference_code[9];
    int   reference_delta[9];

    // Waits on a falling edge of CLK_REF until the pass reaches POINT. A write
    // issued there takes effect two cycles later: in the middle of a window,
    // on the cycle after the VPB window closes while its result is still on
    // the way back, or early in the 16-cycle division.
    task automatic reach(input point_t point, output bit reached);
        int waited = 0;
        reached = 1'b0;
        while (!reached && waited < 4000) begin
            @(negedge clk_ref);
            waited++;
            case (point)
                IN_PA_WINDOW:  reached = dut.state == STATE_COUNT && dut.sequencer.select == PRESET_PA
                                         && dut.sequencer.timer == 8'd64;
                IN_MID_WINDOW: reached = dut.state == STATE_COUNT && dut.sequencer.select == PRESET_MID
                                         && dut.sequencer.timer == 8'd64;
                IN_PB_WINDOW:  reached = dut.state == STATE_COUNT && dut.sequencer.select == PRESET_PB
                                         && dut.sequencer.timer == 8'd64;
                IN_HANDSHAKE:  reached = dut.state == STATE_COUNT && dut.sequencer.select == PRESET_PB
                                         && dut.sequencer.timer == 8'd127;
                default:       reached = dut.gain_trim.divider.busy;
            endcase
        end
    endtask

    function automatic bit landed_at(input point_t point);
        case (point)
            IN_PA_WINDOW:  return landed_state == STATE_COUNT && landed_select == PRESET_PA;
            IN_MID_WINDOW: return landed_state == STATE_COUNT && landed_select == PRESET_MID;
            IN_PB_WINDOW:  return landed_state == STATE_COUNT && landed_select == PRESET_PB;
            IN_HANDSHAKE:  return landed_waiting && landed_state != STATE_COUNT;
            default:       return landed_dividing;
        endcase
    endfunction

    // A restart at POINT of a cold start at M = 8: START again, or DIVIDER
    // written with NEW_M. The pass that follows must end as an uninterrupted
    // one at its M does. The code may differ by one step, because the counts
    // start at another phase of the ring and each is exact to one count only.
    // LOW_TRIM starts the cut pass with K_TRIM at 40, so that its division
    // ends in a code under 8 and a failure, and writes 188 back before the
    // restart.
    task automatic interrupted(input point_t point, input int new_m, input bit low_trim = 1'b0);
        string       label;
        bit          reached;
        int          taken;
        int          lock_taken;
        int          divide;
        logic [15:0] status;
        logic [15:0] gain_read;
        int          delta;
        cases++;
        if (new_m == 0) begin
            divide = 8;
            label  = "START";
        end else begin
            divide = new_m;
            label  = $sformatf("DIVIDER = %0d", new_m);
        end
        label = {label, " at ", point.name()};
        if (low_trim) label = {label, " of a failing trim"};
        power_on();
        write(DIVIDER, 16'd8);
        if (low_trim) write(K_TRIM, 16'd40);
        write(CTRL, ENABLE | START);
        reach(point, reached);
        if (low_trim) write(K_TRIM, 16'd188);
        if (new_m == 0) write(CTRL, ENABLE | START);
        else            write(DIVIDER, 16'(new_m));
        check(reached && landed_at(point), $sformatf("%s: the restart landed in state %0d, preset %0d, handshake %0d, division %0d",
              label, landed_state, landed_select, landed_waiting, landed_dividing));
        wait_calibrated(20000, taken);
        wait_locked(20000, lock_taken);
        read(STATUS, status);
        read(GAIN, gain_read);
        $display("%s: band %0d, code %0d, COUNT_DELTA %0d against %0d, %0d and %0d uninterrupted, STATUS %h, calibrated %0d cycles after the restart, LOCKED %0d later",
                 label, band, code, gain_read[11:0], reference_band[divide], reference_code[divide],
                 reference_delta[divide], status, taken, lock_taken);
        check(cal_done && !cal_fail, $sformatf("%s: CAL_DONE %0d, CAL_FAIL %0d, cause %0d", label, cal_done, cal_fail,
              status[7:4]));
        check(locked && dut.state == STATE_CLOSED, $sformatf("%s: LOCKED %0d in state %0d", label, locked, dut.state));
        check(m == 4'(divide), $sformatf("%s: M = %0d", label, m));
        check(band == reference_band[divide], $sformatf("%s: band %0d", label, band));
        check(code >= reference_code[divide] - 1 && code <= reference_code[divide] + 1,
              $sformatf("%s: code %0d", label, code));
        delta = gain_read[11:0];
        check(delta >= reference_delta[divide] - 2 && delta <= reference_delta[divide] + 2,
              $sformatf("%s: COUNT_DELTA %0d", label, delta));
    endtask

    // The counts or the code held back for good: the pass must fail with the
    // cause of its own within 1024 cycles of the last window, and close the loop.
    task automatic result_lost(input bit count_lost);
        string       label;
        int          taken;
        logic [3:0]  cause;
        logic [15:0] status;
        cases++;
        label = count_lost ? "counts never back" : "code never back";
        cause = count_lost ? CAUSE_COUNT_TIMEOUT : CAUSE_TRIM_TIMEOUT;
        power_on();
        write(DIVIDER, 16'd8);
        if (count_lost) force dut.gain_counter.count_valid = 1'b0;
        else            force dut.gain_trim.divider.done = 1'b0;
        write(CTRL, ENABLE | START);
        wait_calibrated(20000, taken);
        cycles(60);
        read(STATUS, status);
        $display("%s: STATUS %h, CAL_FAIL after %0d cycles", label, status, taken);
        check(cal_fail && !cal_done && status[7:4] == cause, $sformatf("%s: CAL_FAIL %0d, cause %0d", label, cal_fail,
              status[7:4]));
        check(taken <= CALIBRATION_LIMIT + 1024, $sformatf("%s: failed after %0d cycles", label, taken));
        check(dut.state == STATE_CLOSED && pump_en, $sformatf("%s: loop not closed, state %0d", label, dut.state));
        if (count_lost) release dut.gain_counter.count_valid;
        else            release dut.gain_trim.divider.done;
    endtask

    // ---- cases --------------------------------------------------------------
    logic [15:0] data;
    int   taken;
    real  START_PHASES[3] = '{0.0, 0.37, 0.71};

    initial begin
        // ---- M = 8 and M = 4 ----------------------------------------------------
        cold_start(8, 11, 12);
        foreach (follow_lengths[i])
            check(follow_lengths[i] == 32 || follow_lengths[i] == 44,
                  $sformatf("preset of %0d cycles", follow_lengths[i]));
        read(GAIN, data);
        reference_band[8]  = band;
        reference_code[8]  = code;
        reference_delta[8] = data[11:0];
        cold_start(7, 10, 10);
        read(GAIN, data);
        reference_band[7]  = band;
        reference_code[7]  = code;
        reference_delta[7] = data[11:0];

        // ---- restarts inside the pass -------------------------------------------------
        for (int point = IN_PA_WINDOW; point <= IN_DIVISION; point++) begin
            interrupted(point_t'(point), 0);
            interrupted(point_t'(point), 7);
        end
        interrupted(IN_DIVISION, 0, 1'b1);
        result_lost(1'b1);
        result_lost(1'b0);

        cold_start(4, 4, 4);

        // ---- refused divider values ---------------------------------------------
        cases++;
        write(DIVIDER, 16'd3);
        cycles(2);
        read(DIVIDER, data);
        check(data == 16'h8004 && m == 4, $sformatf("M = 3 was taken: DIVIDER %h", data));
        check(locked && dut.state == STATE_CLOSED, "M = 3 disturbed the loop");
        write(DIVIDER, 16'd9);
        cycles(2);
        read(DIVIDER, data);
        check(data == 16'h8004 && m == 4, $sformatf("M = 9 was taken: DIVIDER %h", data));
        check(locked && dut.state == STATE_CLOSED, "M = 9 disturbed the loop");

        // ---- a valid divider write restarts calibration --------------------------
        cases++;
        write(DIVIDER, 16'd5);
        cycles(2);
        read(DIVIDER, data);
        check(data == 16'h0005, $sformatf("M = 5 refused: DIVIDER %h", data));
        check(!locked && dut.state != STATE_CLOSED, "M = 5 did not restart calibration");
        wait_calibrated(20000, taken);
        wait_locked(20000, taken);
        read(STATUS, data);
        $display("M = 5: band %0d, code %0d, STATUS %h, vc1 %.3f", band, code, data, vc1);
        check(cal_done && locked, "no lock at M = 5");

        // ---- comparator edge after lock -------------------------------------------
        cases++;
        write(CTRL, ENABLE | AUTO_RELOCK);
        high_offset = -0.3;
        cycles(600);
        check(vctrl_edge, "VCTRL_EDGE not set");
        check(locked && dut.state == STATE_CLOSED, "VCTRL outside the window cleared LOCKED");
        high_offset = 0.0;
        write(STATUS, 16'h0002);
        cycles(2);
        check(!vctrl_edge, "VCTRL_EDGE not cleared");

        // ---- slow slip: the loop opens 0.3 % slow -----------------------------------
        cases++;
        write(CTRL, ENABLE);
        loop_open = 1'b1;
        vc1 = 0.5 * VDD + ((2.0 * m * REF_HZ * 0.997) / band_hz(band) - 1.0) / GAIN_PER_V;
        taken = 0;
        while (locked && taken < 16 * 256) begin
            @(posedge clk_ref);
            taken++;
        end
        $display("slip of 0.3 %%: LOCKED cleared after %0d cycles", taken);
        check(!locked, "0.3 % slip did not clear LOCKED");
        check(dut.state == STATE_CLOSED, "loss of lock recalibrated without AUTO_RELOCK");

        // ---- loss of lock with AUTO_RELOCK ----------------------------------------
        cases++;
        loop_open = 1'b0;
        wait_locked(20000, taken);
        check(locked, "no lock again after the loop closed");
        write(CTRL, ENABLE | AUTO_RELOCK);
        scale = 0.8;
        taken = 0;
        while (dut.state == STATE_CLOSED && taken < 16 * 256) begin
            @(posedge clk_ref);
            taken++;
        end
        check(dut.state != STATE_CLOSED, "loss of lock did not start recalibration");
        wait_calibrated(20000, taken);
        wait_locked(20000, taken);
        $display("relock at 0.8 times the frequency: band %0d, code %0d", band, code);
        check(cal_done && locked, "no lock after recalibration");

        // ---- target above the top band ------------------------------------------------
        cases++;
        power_on();
        scale = 0.5;
        forget_closings();
        write(CTRL, ENABLE | START);
        wait_calibrated(20000, taken);
        cycles(4);
        read(STATUS, data);
        $display("target above the top band: band %0d, STATUS %h", band, data);
        check(cal_fail && !cal_done && data[7:4] == CAUSE_OFF_TOP, "no CAL_FAIL with cause 1");
        check(band == 15 && pump_en, "loop not left closed in band 15");
        check(closed_in == "8 12 14 15", $sformatf("search went through bands %s", closed_in));

        // ---- trim at 0.75 times the oscillator gain ------------------------------
        foreach (START_PHASES[i]) begin
            trim_only(8, 0.75, START_PHASES[i]);
            trim_only(4, 0.75, START_PHASES[i]);
        end

        // ---- two bands overlapping by 10 % with the target in the overlap ----
        // Bands 11 and 12 overlap by a tenth of their span and 5 GHz sits in the
        // middle of the overlap, 14 mV under VHI in band 11 and 12 mV over VLO
        // in band 12. The comparators are 10 mV off toward the window and the
        // pump runs at half its current, so the reads overshoot.
        cases++;
        power_on();
        ratio       = 1.1355;
        scale       = 4.704e9 / (BAND8_HZ * ratio ** 3);
        pump_scale  = 0.5;
        high_offset = -0.01;
        low_offset  = 0.01;
        forget_closings();
        write(CTRL, ENABLE | START);
        wait_calibrated(20000, taken);
        read(STATUS, data);
        $display("10 %% overlap: loop closed in bands %s, code %0d, STATUS %h", closed_in, code, data);
        check(cal_done && !cal_fail, "10 % overlap: calibration did not finish");
        check(band == 11 || band == 12, $sformatf("10 %% overlap: band %0d", band));

        // ---- START while calibrating, ENABLE low, overrides -----------------------
        cases++;
        power_on();
        write(CTRL, ENABLE | START);
        cycles(100);
        read(STATUS, data);
        check(data[11:8] == 4'd4 || data[11:8] == 4'd3, $sformatf("not searching: STATE %0d", data[11:8]));
        write(CTRL, ENABLE | START);
        cycles(1);
        read(STATUS, data);
        check(data[11:8] == 4'd2, $sformatf("START did not restart: STATE %0d", data[11:8]));
        cycles(24);
        check(pre_follow, "no preset 24 cycles after START");
        write(CTRL, 16'h0000);
        cycles(2);
        read(STATUS, data);
        check(data[11:8] == 4'd0 && !pump_en && !pre && vpre_mid && !enable, "ENABLE low left the loop running");
        write(BAND, 16'h00c0);
        write(CODE, 16'h1400);
        forget_closings();
        write(CTRL, ENABLE | START | BAND_OVERRIDE | CODE_OVERRIDE);
        wait_calibrated(20000, taken);
        wait_locked(20000, taken);
        read(GAIN, data);
        $display("overrides: loop closed in bands %s, band %0d, code %0d, trimmed on COUNT_DELTA %0d", closed_in, band, code, data[11:0]);
        check(closed_in == "12" && band == 12 && code == 20, "overrides not applied or the search not skipped");
        check(cal_done && locked, "no lock with the overrides");
        write(CTRL, ENABLE | BAND_OVERRIDE);
        cycles(2);
        check(code == dut.gain_trim.code && code != 20, "code override not released");

        // ---- preset rules ---------------------------------------------------------------
        cases++;
        check(rule_failures == 0, $sformatf("%0d cycles broke the preset rules", rule_failures));

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
