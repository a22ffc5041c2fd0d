// ==============================================================================
//  ulualf_ctrl_gain_trim.sv
//  Pump code from the three counts and K_TRIM
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_gain_trim (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        start,
    input  logic        window,
    input  logic [1:0]  window_preset,
    input  logic [13:0] count,
    input  logic [1:0]  count_tag,
    input  logic        count_valid,
    input  logic [3:0]  m,
    input  logic [9:0]  k_trim,
    input  logic [7:0]  limit_low,
    input  logic [7:0]  limit_high,
    output logic [5:0]  code,
    output logic [11:0] count_delta,
    output logic        upper_half,
    output logic [1:0]  preset,
    output logic        counts_complete,
    output logic        done,
    output logic        fail,
    output logic [3:0]  cause
);

    localparam logic [5:0] CODE_RESET = 6'd32;
    localparam logic [5:0] CODE_MIN   = 6'd8;
    localparam logic [5:0] CODE_MAX   = 6'd63;

    localparam logic [1:0] PRESET_MID = 2'd0;
    localparam logic [1:0] PRESET_PA  = 2'd1;
    localparam logic [1:0] PRESET_PB  = 2'd2;

    localparam logic [3:0] CAUSE_DELTA_LOW  = 4'd3;
    localparam logic [3:0] CAUSE_DELTA_HIGH = 4'd4;
    localparam logic [3:0] CAUSE_CODE_LOW   = 4'd5;
    localparam logic [3:0] CAUSE_CODE_HIGH  = 4'd6;

    // ---- counts at VPA, VMID and VPB ----------------------------------------
    // A count is kept under the preset that its window opened at, and only
    // for a window that this pass opened. A restart clears the opened set, and
    // the first window of a pass opens at least 62 cycles later, well after
    // the result of a window that the restart cut short has come back (18
    // cycles at most), so that result is dropped.
    logic [13:0] count_pa;
    logic [13:0] count_mid;
    logic [13:0] count_pb;
    logic [2:0]  opened;
    logic [2:0]  stored;
    logic [2:0]  opening;
    logic [2:0]  arriving;
    logic        window_last;
    logic        accept;
    logic        check;

    function automatic logic [2:0] preset_bit(input logic [1:0] preset_code);
        case (preset_code)
            PRESET_MID: return 3'b001;
            PRESET_PA:  return 3'b010;
            PRESET_PB:  return 3'b100;
            default:    return 3'b000;
        endcase
    endfunction

    assign opening         = window && !window_last ? preset_bit(window_preset) : 3'b000;
    assign arriving        = preset_bit(count_tag);
    assign accept          = count_valid && |(arriving & opened & ~stored);
    assign counts_complete = &stored;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            count_pa    <= '0;
            count_mid   <= '0;
            count_pb    <= '0;
            opened      <= '0;
            stored      <= '0;
            window_last <= 1'b0;
            check       <= 1'b0;
        end else begin
            window_last <= window;
            check       <= 1'b0;
            if (start) begin
                opened <= '0;
                stored <= '0;
            end else begin
                opened <= opened | opening;
                stored <= stored | (accept ? arriving : 3'b000);
                check  <= accept && (stored | arriving) == 3'b111;
                if (accept) begin
                    case (count_tag)
                        PRESET_PA: count_pa  <= count;
                        PRESET_PB: count_pb  <= count;
                        default:   count_mid <= count;
                    endcase
                end
            end
        end
    end

    // ---- half, secant and limits --------------------------------------------
    logic [13:0]        target;
    logic               upper;
    logic signed [14:0] difference;
    logic [13:0]        delta;
    logic               delta_positive;
    logic [11:0]        bound_low;
    logic [11:0]        bound_high;
    logic               too_low;
    logic               too_high;

    // A count reads 128 N = 256 M at lock.
    assign target         = {2'b0, m, 8'b0};
    assign upper          = target > count_mid;
    assign difference     = upper ? $signed({1'b0, count_pb}) - $signed({1'b0, count_mid})
                                  : $signed({1'b0, count_mid}) - $signed({1'b0, count_pa});
    assign delta_positive = difference > 0;
    assign delta          = delta_positive ? difference[13:0] : 14'd0;
    assign bound_low      = 12'(limit_low) * 12'(m);
    assign bound_high     = 12'(limit_high) * 12'(m);
    assign too_low        = !delta_positive || delta < {2'b0, bound_low};
    assign too_high       = delta > {2'b0, bound_high};

    // ---- preset nearest the lock voltage ------------------------------------
    logic [13:0] distance_pa;
    logic [13:0] distance_mid;
    logic [13:0] distance_pb;
    logic [1:0]  nearest;

    assign distance_pa  = count_pa  > target ? count_pa  - target : target - count_pa;
    assign distance_mid = count_mid > target ? count_mid - target : target - count_mid;
    assign distance_pb  = count_pb  > target ? count_pb  - target : target - count_pb;

    always_comb begin
        nearest = PRESET_MID;
        if (distance_pa < distance_mid && distance_pa <= distance_pb)      nearest = PRESET_PA;
        else if (distance_pb < distance_mid && distance_pb < distance_pa)  nearest = PRESET_PB;
    end

    // ---- code = round(K_TRIM N / COUNT_DELTA) -------------------------------
    // The numerator is 2 K_TRIM N + COUNT_DELTA over 2 COUNT_DELTA, which
    // rounds half up. COUNT_DELTA passed the limits, so it fits in 12 bits.
    logic        divide_start;
    logic [13:0] product;
    logic [15:0] numerator;
    logic [12:0] denominator;
    logic [15:0] quotient;
    logic        divide_done;

    assign product     = 14'(k_trim) * 14'(m);
    assign numerator   = {product, 2'b00} + {2'b0, delta};
    assign denominator = {delta[11:0], 1'b0};

    ulualf_ctrl_divider #(.NUMERATOR_WIDTH(16), .DENOMINATOR_WIDTH(13)) divider (
        .clock       (clk_ref),
        .reset_n     (reset_n),
        .start       (divide_start),
        .abort       (start),
        .numerator   (numerator),
        .denominator (denominator),
        .quotient    (quotient),
        .done        (divide_done)
    );

    // ---- clamp at 63 against the code-step allowance ------------------------
    // A clamp to 63 fails calibration only when 63 lies more than 3 % under
    // K_TRIM N / COUNT_DELTA, which is 97 K_TRIM M > 3150 COUNT_DELTA. Every
    // clamp to 8 fails, because a quotient under 8 means a ratio under 7.5.
    // The test is taken with the numerator, so that a K_TRIM write during
    // the division cannot change it.
    logic [23:0] gain_scaled;
    logic [23:0] delta_scaled;
    logic        beyond_high;

    assign gain_scaled  = 24'(product) * 24'd97;
    assign delta_scaled = 24'(delta[11:0]) * 24'd3150;
    assign beyond_high  = gain_scaled > delta_scaled;

    // ---- results -------------------------------------------------------------
    // A restart abandons a division under way, and its quotient never comes.
    logic dividing;
    logic clamp_fails;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            code         <= CODE_RESET;
            count_delta  <= '0;
            upper_half   <= 1'b0;
            preset       <= PRESET_MID;
            divide_start <= 1'b0;
            dividing     <= 1'b0;
            clamp_fails  <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            cause        <= '0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;
            if (start) begin
                code     <= CODE_RESET;
                dividing <= 1'b0;
                fail     <= 1'b0;
                cause    <= '0;
            end else if (check) begin
                count_delta <= delta > 14'd4095 ? 12'd4095 : delta[11:0];
                upper_half  <= upper;
                preset      <= nearest;
                if (too_low || too_high) begin
                    fail  <= 1'b1;
                    cause <= too_low ? CAUSE_DELTA_LOW : CAUSE_DELTA_HIGH;
                    done  <= 1'b1;
                end else begin
                    divide_start <= 1'b1;
                    dividing     <= 1'b1;
                    clamp_fails  <= beyond_high;
                end
            end else if (divide_done && dividing) begin
                dividing <= 1'b0;
                done     <= 1'b1;
                if (quotient < {10'b0, CODE_MIN}) begin
                    code  <= CODE_MIN;
                    fail  <= 1'b1;
                    cause <= CAUSE_CODE_LOW;
                end else if (quotient > {10'b0, CODE_MAX}) begin
                    code <= CODE_MAX;
                    if (clamp_fails) begin
                        fail  <= 1'b1;
                        cause <= CAUSE_CODE_HIGH;
                    end
                end else begin
                    code <= quotient[5:0];
                end
            end
        end
    end

endmodule
