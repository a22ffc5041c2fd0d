// ==============================================================================
//  gain_trim_tb.sv
//  Trimmed code and clamp rule of the gain trim
// ==============================================================================

`timescale 1ns/1ps

module gain_trim_tb;

    localparam logic [3:0] NO_CAUSE         = 4'd0;
    localparam logic [3:0] CAUSE_DELTA_LOW  = 4'd3;
    localparam logic [3:0] CAUSE_CODE_LOW   = 4'd5;
    localparam logic [3:0] CAUSE_CODE_HIGH  = 4'd6;

    localparam logic [1:0] PRESET_MID = 2'd0;
    localparam logic [1:0] PRESET_PA  = 2'd1;
    localparam logic [1:0] PRESET_PB  = 2'd2;

    // ---- design -------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic        window = 1'b0;
    logic [1:0]  window_preset = PRESET_MID;
    logic [13:0] count = '0;
    logic [1:0]  count_tag = PRESET_MID;
    logic        count_valid = 1'b0;
    logic [3:0]  m = 4'd8;
    logic [9:0]  k_trim = 10'd188;
    logic [7:0]  limit_low = 8'd4;
    logic [7:0]  limit_high = 8'd48;
    logic [5:0]  code;
    logic [11:0] count_delta;
    logic        upper_half;
    logic [1:0]  preset;
    logic        counts_complete;
    logic        done;
    logic        fail;
    logic [3:0]  cause;

    ulualf_ctrl_gain_trim dut (.*);

    initial forever #1.6 clk_ref = ~clk_ref;

    bit finished = 1'b0;

    always @(posedge clk_ref) begin
        if (start) finished <= 1'b0;
        else if (done) finished <= 1'b1;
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

    task automatic open_window(input logic [1:0] which);
        window_preset = which;
        window        = 1'b1;
        repeat (4) @(negedge clk_ref);
        window = 1'b0;
        @(negedge clk_ref);
    endtask

    task automatic result(input logic [1:0] which, input int value);
        count       = 14'(value);
        count_tag   = which;
        count_valid = 1'b1;
        @(negedge clk_ref);
        count_valid = 1'b0;
        repeat (3) @(negedge clk_ref);
    endtask

    // One trim from the counts at VPA, VMID and VPB. Each window opens and its
    // result comes back before the next opens, unless SHUFFLED, where the
    // three windows open first and the results come back as VPB, VPA, VMID.
    // STALE sends a count tagged VPA before any window of the pass opens.
    task automatic trim(input string label, input int divide, input int constant,
                        input int count_pa, input int count_mid, input int count_pb,
                        input int want_code, input bit want_fail, input logic [3:0] want_cause,
                        input bit shuffled = 1'b0, input bit stale = 1'b0);
        int waited;
        cases++;
        @(negedge clk_ref);
        m      = 4'(divide);
        k_trim = 10'(constant);
        start  = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        if (stale) result(PRESET_PA, 5000);
        if (shuffled) begin
            open_window(PRESET_PA);
            open_window(PRESET_MID);
            open_window(PRESET_PB);
            result(PRESET_PB, count_pb);
            result(PRESET_PA, count_pa);
            check(!counts_complete, $sformatf("%s: counts complete with two of three", label));
            result(PRESET_MID, count_mid);
        end else begin
            open_window(PRESET_PA);
            result(PRESET_PA, count_pa);
            open_window(PRESET_MID);
            result(PRESET_MID, count_mid);
            open_window(PRESET_PB);
            result(PRESET_PB, count_pb);
        end
        waited = 0;
        while (!finished && waited < 40) begin
            @(negedge clk_ref);
            waited++;
        end
        $display("%s: code %0d, COUNT_DELTA %0d, CAL_FAIL %0d, cause %0d", label, code, count_delta, fail, cause);
        check(finished, $sformatf("%s: no result within 40 cycles", label));
        check(code == 6'(want_code), $sformatf("%s: code %0d against %0d", label, code, want_code));
        check(fail == want_fail && cause == want_cause,
              $sformatf("%s: CAL_FAIL %0d cause %0d against %0d and %0d", label, fail, cause, want_fail, want_cause));
    endtask

    // ---- cases --------------------------------------------------------------
    // The ratio is K_TRIM N / COUNT_DELTA with N = 2 M. The target count is
    // 256 M, and a VMID count at or above it selects the lower half.
    initial begin
        repeat (3) @(negedge clk_ref);
        reset_n = 1'b1;

        // ---- inside the codes ---------------------------------------------------
        trim("nominal, ratio 32", 8, 188, 1974, 2068, 2162, 32, 1'b0, NO_CAUSE);
        trim("upper half, ratio 40", 8, 235, 1860, 1954, 2048, 40, 1'b0, NO_CAUSE);

        // ---- clamp to 63 ------------------------------------------------------------
        trim("ratio 65.02, 3.1 % over 63", 8, 191, 2021, 2068, 2115, 63, 1'b1, CAUSE_CODE_HIGH);
        trim("ratio 64.00 (review R4)", 8, 188, 2021, 2068, 2115, 63, 1'b0, NO_CAUSE);
        trim("ratio 64.68, rounded to 65", 8, 190, 2021, 2068, 2115, 63, 1'b0, NO_CAUSE);
        trim("ratio 6300 / 97, exactly 3 % over 63", 6, 525, 1453, 1550, 1647, 63, 1'b0, NO_CAUSE);
        trim("ratio 65.07", 6, 526, 1453, 1550, 1647, 63, 1'b1, CAUSE_CODE_HIGH);
        trim("ratio 66.0", 8, 198, 2020, 2068, 2116, 63, 1'b1, CAUSE_CODE_HIGH);
        trim("upper half, ratio 64.00", 8, 188, 1953, 2000, 2047, 63, 1'b0, NO_CAUSE);

        // ---- clamp to 8 ---------------------------------------------------------------
        trim("ratio 7.50, rounded to 8", 4, 60, 976, 1040, 1104, 8, 1'b0, NO_CAUSE);
        trim("ratio 7.38", 4, 59, 976, 1040, 1104, 8, 1'b1, CAUSE_CODE_LOW);

        // ---- COUNT_DELTA under its limit ------------------------------------------------
        trim("COUNT_DELTA 20 at M = 8", 8, 188, 2048, 2068, 2088, 32, 1'b1, CAUSE_DELTA_LOW);

        // ---- counts kept under their presets ----------------------------------------------
        // Unequal steps between the counts, so that a count in the wrong slot
        // moves the code.
        trim("results back as VPB, VPA, VMID", 8, 188, 1900, 2000, 2200, 15, 1'b0, NO_CAUSE, 1'b1);
        trim("upper half, results shuffled", 8, 235, 1800, 1954, 2048, 40, 1'b0, NO_CAUSE, 1'b1);
        trim("count from a window of no pass", 8, 188, 1900, 2000, 2200, 15, 1'b0, NO_CAUSE, 1'b0, 1'b1);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
