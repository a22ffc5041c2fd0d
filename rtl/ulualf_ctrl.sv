// ==============================================================================
//  ulualf_ctrl.sv
//  Control logic top of the PLL
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        clk_div2,
    input  logic        cmp_hi,
    input  logic        cmp_lo,
    input  logic        bus_sel,
    input  logic        bus_write,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        enable,
    output logic        pump_en,
    output logic        pre,
    output logic        pre_follow,
    output logic        pre_charge,
    output logic        vpre_pa,
    output logic        vpre_mid,
    output logic        vpre_pb,
    output logic        fast,
    output logic [3:0]  band,
    output logic [5:0]  code,
    output logic [3:0]  m,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        vctrl_edge
);

    // ---- resets of the three clock domains ----------------------------------
    logic reset_ref_n;
    logic reset_fb_n;
    logic reset_div2_n;

    ulualf_ctrl_reset_sync reset_ref (.clock(clk_ref),  .reset_in_n(rst_n), .reset_out_n(reset_ref_n));
    ulualf_ctrl_reset_sync reset_fb  (.clock(fb),       .reset_in_n(rst_n), .reset_out_n(reset_fb_n));
    ulualf_ctrl_reset_sync reset_div2(.clock(clk_div2), .reset_in_n(rst_n), .reset_out_n(reset_div2_n));

    // ---- comparator strobes -------------------------------------------------
    // CMP_HI and CMP_LO change just after the rising edge of CLK_REF, so they
    // are taken on the falling edge, half a cycle from either change.
    logic high_read;
    logic low_read;

    always_ff @(negedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            high_read <= 1'b0;
            low_read  <= 1'b0;
        end else begin
            high_read <= cmp_hi;
            low_read  <= cmp_lo;
        end
    end

    // ---- registers ----------------------------------------------------------
    logic        auto_relock;
    logic        band_override;
    logic        code_override;
    logic [3:0]  band_override_value;
    logic [5:0]  code_override_value;
    logic [9:0]  k_trim;
    logic [7:0]  limit_low;
    logic [7:0]  limit_high;
    logic        start;
    logic        status_edge_clear;
    logic [3:0]  state;
    logic [3:0]  fail_cause;
    logic [11:0] count_delta;
    logic        upper_half;

    ulualf_ctrl_registers registers (
        .clk_ref             (clk_ref),
        .reset_n             (reset_ref_n),
        .bus_sel             (bus_sel),
        .bus_write           (bus_write),
        .bus_addr            (bus_addr),
        .bus_wdata           (bus_wdata),
        .bus_rdata           (bus_rdata),
        .band_in_use         (band),
        .code_in_use         (code),
        .locked              (locked),
        .vctrl_edge          (vctrl_edge),
        .cal_done            (cal_done),
        .cal_fail            (cal_fail),
        .fail_cause          (fail_cause),
        .state               (state),
        .count_delta         (count_delta),
        .upper_half          (upper_half),
        .enable              (enable),
        .auto_relock         (auto_relock),
        .band_override       (band_override),
        .code_override       (code_override),
        .band_override_value (band_override_value),
        .code_override_value (code_override_value),
        .m                   (m),
        .k_trim              (k_trim),
        .limit_low           (limit_low),
        .limit_high          (limit_high),
        .start               (start),
        .edge_clear          (status_edge_clear)
    );

    // ---- sequencer ----------------------------------------------------------
    logic       calibrate;
    logic       search_read;
    logic       search_decide;
    logic       search_found;
    logic       search_off_top;
    logic       search_off_bottom;
    logic       count_clear;
    logic       count_window;
    logic [1:0] count_preset;
    logic       detect_enable;
    logic       trim_done;
    logic       trim_fail;
    logic [3:0] trim_cause;
    logic [1:0] trim_preset;
    logic       counts_complete;
    logic       lock_lost;

    ulualf_ctrl_sequencer sequencer (
        .clk_ref           (clk_ref),
        .reset_n           (reset_ref_n),
        .enable            (enable),
        .start             (start),
        .auto_relock       (auto_relock),
        .band_override     (band_override),
        .search_found      (search_found),
        .search_off_top    (search_off_top),
        .search_off_bottom (search_off_bottom),
        .trim_done         (trim_done),
        .trim_fail         (trim_fail),
        .trim_cause        (trim_cause),
        .trim_preset       (trim_preset),
        .counts_complete   (counts_complete),
        .locked            (locked),
        .lock_lost         (lock_lost),
        .calibrate         (calibrate),
        .search_read       (search_read),
        .search_decide     (search_decide),
        .count_clear       (count_clear),
        .count_window      (count_window),
        .count_preset      (count_preset),
        .detect_enable     (detect_enable),
        .pump_en           (pump_en),
        .pre               (pre),
        .pre_follow        (pre_follow),
        .pre_charge        (pre_charge),
        .vpre_pa           (vpre_pa),
        .vpre_mid          (vpre_mid),
        .vpre_pb           (vpre_pb),
        .fast              (fast),
        .state             (state),
        .cal_done          (cal_done),
        .cal_fail          (cal_fail),
        .fail_cause        (fail_cause)
    );

    // ---- band search --------------------------------------------------------
    logic [3:0] band_search;

    ulualf_ctrl_band_search band_search_block (
        .clk_ref    (clk_ref),
        .reset_n    (reset_ref_n),
        .start      (calibrate),
        .read       (search_read),
        .decide     (search_decide),
        .cmp_hi     (high_read),
        .cmp_lo     (low_read),
        .band       (band_search),
        .found      (search_found),
        .off_top    (search_off_top),
        .off_bottom (search_off_bottom)
    );

    // ---- gain count and trim ------------------------------------------------
    logic [13:0] count;
    logic [1:0]  count_tag;
    logic        count_valid;
    logic [5:0]  code_trim;

    ulualf_ctrl_gain_counter gain_counter (
        .clk_ref      (clk_ref),
        .reset_ref_n  (reset_ref_n),
        .clk_div2     (clk_div2),
        .reset_div2_n (reset_div2_n),
        .clear        (count_clear),
        .window       (count_window),
        .tag          (count_preset),
        .count        (count),
        .count_tag    (count_tag),
        .count_valid  (count_valid)
    );

    ulualf_ctrl_gain_trim gain_trim (
        .clk_ref         (clk_ref),
        .reset_n         (reset_ref_n),
        .start           (calibrate),
        .window          (count_window),
        .window_preset   (count_preset),
        .count           (count),
        .count_tag       (count_tag),
        .count_valid     (count_valid),
        .m               (m),
        .k_trim          (k_trim),
        .limit_low       (limit_low),
        .limit_high      (limit_high),
        .code            (code_trim),
        .count_delta     (count_delta),
        .upper_half      (upper_half),
        .preset          (trim_preset),
        .counts_complete (counts_complete),
        .done            (trim_done),
        .fail            (trim_fail),
        .cause           (trim_cause)
    );

    // ---- lock detector ------------------------------------------------------
    ulualf_ctrl_lock_detect lock_detect (
        .clk_ref     (clk_ref),
        .reset_ref_n (reset_ref_n),
        .fb          (fb),
        .reset_fb_n  (reset_fb_n),
        .enable      (detect_enable),
        .cmp_hi      (high_read),
        .cmp_lo      (low_read),
        .edge_clear  (status_edge_clear || calibrate || !enable),
        .locked      (locked),
        .vctrl_edge  (vctrl_edge),
        .lock_lost   (lock_lost)
    );

    // ---- band and code in use -----------------------------------------------
    assign band = band_override ? band_override_value : band_search;
    assign code = code_override ? code_override_value : code_trim;

endmodule
