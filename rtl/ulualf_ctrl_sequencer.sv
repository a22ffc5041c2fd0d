// ==============================================================================
//  ulualf_ctrl_sequencer.sv
//  Calibration sequence, presets and calibration status
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_sequencer (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       start,
    input  logic       auto_relock,
    input  logic       band_override,
    input  logic       search_found,
    input  logic       search_off_top,
    input  logic       search_off_bottom,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [3:0] trim_cause,
    input  logic [1:0] trim_preset,
    input  logic       counts_complete,
    input  logic       locked,
    input  logic       lock_lost,
    output logic       calibrate,
    output logic       search_read,
    output logic       search_decide,
    output logic       count_clear,
    output logic       count_window,
    output logic [1:0] count_preset,
    output logic       detect_enable,
    output logic       pump_en,
    output logic       pre,
    output logic       pre_follow,
    output logic       pre_charge,
    output logic       vpre_pa,
    output logic       vpre_mid,
    output logic       vpre_pb,
    output logic       fast,
    output logic [3:0] state,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] fail_cause
);

    // ---- states, as read in STATUS.STATE ------------------------------------
    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] READY         = 4'd1;
    localparam logic [3:0] RESET         = 4'd2;
    localparam logic [3:0] SEARCH_PRESET = 4'd3;
    localparam logic [3:0] SEARCH_CLOSE  = 4'd4;
    localparam logic [3:0] COUNT_PRESET  = 4'd5;
    localparam logic [3:0] COUNT         = 4'd6;
    localparam logic [3:0] TRIM          = 4'd7;
    localparam logic [3:0] LOCK_PRESET   = 4'd8;
    localparam logic [3:0] CLOSED        = 4'd9;

    // ---- durations in reference cycles --------------------------------------
    // A preset holds PRE_FOLLOW and PRE_CHARGE for its charge time, with one
    // cycle of PRE alone before and after, so that the ladder is on first and
    // off last.
    localparam logic [7:0] RESET_CYCLES   = 8'd16;
    localparam logic [7:0] SEARCH_CHARGE  = 8'd32;
    localparam logic [7:0] COUNT_CHARGE   = 8'd44;
    localparam logic [7:0] CLOSE_CYCLES   = 8'd48;
    localparam logic [7:0] READ_CYCLES    = 8'd8;
    localparam logic [7:0] WINDOW_CYCLES  = 8'd128;
    localparam logic [12:0] LOCK_TIMEOUT  = 13'd4096;
    localparam logic [9:0]  RESULT_LIMIT  = 10'd1023;

    localparam logic [1:0] PRESET_MID = 2'd0;
    localparam logic [1:0] PRESET_PA  = 2'd1;
    localparam logic [1:0] PRESET_PB  = 2'd2;

    localparam logic [3:0] CAUSE_OFF_TOP       = 4'd1;
    localparam logic [3:0] CAUSE_OFF_BOTTOM    = 4'd2;
    localparam logic [3:0] CAUSE_LOCK_TIMEOUT  = 4'd7;
    localparam logic [3:0] CAUSE_COUNT_TIMEOUT = 4'd8;
    localparam logic [3:0] CAUSE_TRIM_TIMEOUT  = 4'd9;

    logic [7:0] timer;
    logic [1:0] select;
    logic [9:0] trim_wait;

    // ---- next state ---------------------------------------------------------
    logic [3:0] state_next;
    logic [7:0] timer_next;
    logic [1:0] select_next;
    logic       restart;
    logic       search_end;
    logic       preset_next;
    logic [7:0] preset_length;
    logic       charge_next;
    logic       trail;
    logic       trim_result;
    logic       trim_timeout;

    assign restart       = start || (auto_relock && lock_lost);
    assign search_read   = state == SEARCH_CLOSE && timer >= CLOSE_CYCLES - READ_CYCLES;
    assign search_decide = state == SEARCH_CLOSE && timer == CLOSE_CYCLES - 1'b1;
    assign search_end    = (search_decide && search_found)
                           || (state == RESET && timer == RESET_CYCLES - 1'b1 && band_override);

    // The counts and the code have a bound of their own, so that a result
    // that never comes ends the pass with a cause rather than a wait.
    assign trim_result   = state == TRIM && trim_done;
    assign trim_timeout  = state == TRIM && !trim_done && trim_wait == RESULT_LIMIT;

    always_comb begin
        state_next  = state;
        timer_next  = timer + 1'b1;
        select_next = select;
        calibrate   = 1'b0;

        if (!enable) begin
            state_next  = IDLE;
            timer_next  = '0;
            select_next = PRESET_MID;
        end else if (restart) begin
            state_next  = RESET;
            timer_next  = '0;
            select_next = PRESET_MID;
            calibrate   = 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    state_next = READY;
                    timer_next = '0;
                end

                READY: timer_next = '0;

                RESET:
                    if (timer == RESET_CYCLES - 1'b1) begin
                        timer_next = '0;
                        if (band_override) begin
                            state_next  = COUNT_PRESET;
                            select_next = PRESET_PA;
                        end else begin
                            state_next  = SEARCH_PRESET;
                            select_next = PRESET_MID;
                        end
                    end

                SEARCH_PRESET:
                    if (timer == SEARCH_CHARGE + 1'b1) begin
                        state_next = SEARCH_CLOSE;
                        timer_next = '0;
                    end

                SEARCH_CLOSE:
                    if (search_decide) begin
                        timer_next = '0;
                        if (search_off_top || search_off_bottom) begin
                            state_next = CLOSED;
                        end else if (search_found) begin
                            state_next  = COUNT_PRESET;
                            select_next = PRESET_PA;
                        end else begin
                            state_next = SEARCH_PRESET;
                        end
                    end

                COUNT_PRESET:
                    if (timer == COUNT_CHARGE + 1'b1) begin
                        state_next = COUNT;
                        timer_next = '0;
                    end

                COUNT:
                    if (timer == WINDOW_CYCLES - 1'b1) begin
                        timer_next = '0;
                        case (select)
                            PRESET_PA: begin
                                state_next  = COUNT_PRESET;
                                select_next = PRESET_MID;
                            end
                            PRESET_MID: begin
                                state_next  = COUNT_PRESET;
                                select_next = PRESET_PB;
                            end
                            default: begin
                                state_next  = TRIM;
                                select_next = PRESET_MID;
                            end
                        endcase
                    end

                TRIM: begin
                    timer_next = '0;
                    if (trim_result) begin
                        state_next  = LOCK_PRESET;
                        select_next = trim_preset;
                    end else if (trim_timeout) begin
                        state_next  = LOCK_PRESET;
                        select_next = PRESET_MID;
                    end
                end

                LOCK_PRESET:
                    if (timer == COUNT_CHARGE + 1'b1) begin
                        state_next  = CLOSED;
                        timer_next  = '0;
                        select_next = PRESET_MID;
                    end

                CLOSED: timer_next = '0;

                default: begin
                    state_next = IDLE;
                    timer_next = '0;
                end
            endcase
        end
    end

    // ---- outputs, registered from the next state ----------------------------
    assign preset_next   = state_next == SEARCH_PRESET || state_next == COUNT_PRESET
                           || state_next == LOCK_PRESET;
    assign preset_length = state_next == SEARCH_PRESET ? SEARCH_CHARGE + 8'd2 : COUNT_CHARGE + 8'd2;
    assign charge_next   = preset_next && timer_next != 8'd0 && timer_next != preset_length - 1'b1;

    // A restart or ENABLE low can cut a preset while it charges. PRE and the
    // selection are then held for one more cycle, so that the ladder still
    // goes off after PRE_FOLLOW and PRE_CHARGE.
    assign trail         = pre_follow && !preset_next;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            select        <= PRESET_MID;
            pump_en       <= 1'b0;
            pre           <= 1'b0;
            pre_follow    <= 1'b0;
            pre_charge    <= 1'b0;
            fast          <= 1'b0;
            vpre_pa       <= 1'b0;
            vpre_mid      <= 1'b1;
            vpre_pb       <= 1'b0;
            count_clear   <= 1'b0;
            count_window  <= 1'b0;
            count_preset  <= PRESET_MID;
            trim_wait     <= '0;
            detect_enable <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            select        <= select_next;
            pump_en       <= state_next == SEARCH_CLOSE || state_next == CLOSED;
            pre           <= preset_next || trail;
            fast          <= preset_next || trail;
            pre_follow    <= charge_next;
            pre_charge    <= charge_next;
            if (!trail) begin
                vpre_pa  <= preset_next && select_next == PRESET_PA;
                vpre_pb  <= preset_next && select_next == PRESET_PB;
                vpre_mid <= !(preset_next && (select_next == PRESET_PA || select_next == PRESET_PB));
            end
            count_clear   <= state_next == COUNT_PRESET && timer_next == preset_length - 1'b1;
            count_window  <= state_next == COUNT;
            count_preset  <= select_next;
            trim_wait     <= state == TRIM && state_next == TRIM ? trim_wait + 1'b1 : '0;
            detect_enable <= state_next == CLOSED;
        end
    end

    // ---- calibration status -------------------------------------------------
    logic        timeout_armed;
    logic [12:0] timeout_timer;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            fail_cause    <= '0;
            timeout_armed <= 1'b0;
            timeout_timer <= '0;
        end else if (!enable) begin
            timeout_armed <= 1'b0;
        end else if (calibrate) begin
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            fail_cause    <= '0;
            timeout_armed <= 1'b0;
        end else begin
            if (search_end) begin
                timeout_armed <= 1'b1;
                timeout_timer <= '0;
            end else if (timeout_armed) begin
                timeout_timer <= timeout_timer + 1'b1;
                if (locked) begin
                    timeout_armed <= 1'b0;
                end else if (timeout_timer == LOCK_TIMEOUT - 1'b1) begin
                    timeout_armed <= 1'b0;
                    cal_done      <= 1'b0;
                    cal_fail      <= 1'b1;
                    fail_cause    <= CAUSE_LOCK_TIMEOUT;
                end
            end

            if (search_decide && search_off_top) begin
                cal_fail   <= 1'b1;
                fail_cause <= CAUSE_OFF_TOP;
            end else if (search_decide && search_off_bottom) begin
                cal_fail   <= 1'b1;
                fail_cause <= CAUSE_OFF_BOTTOM;
            end

            // A trim failure is reported at once and the lock timeout is then
            // dropped, so the cause always names the first fault.
            if (trim_result && trim_fail) begin
                cal_fail      <= 1'b1;
                fail_cause    <= trim_cause;
                timeout_armed <= 1'b0;
            end else if (trim_timeout) begin
                cal_fail      <= 1'b1;
                fail_cause    <= counts_complete ? CAUSE_TRIM_TIMEOUT : CAUSE_COUNT_TIMEOUT;
                timeout_armed <= 1'b0;
            end

            if (state == LOCK_PRESET && state_next == CLOSED && !cal_fail) cal_done <= 1'b1;
        end
    end

endmodule
