// ==============================================================================
//  ulualf_ctrl_gain_counter.sv
//  CLK_DIV2 edge counters with window and result handshake
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_gain_counter #(
    parameter int WIDTH = 13
) (
    input  logic           clk_ref,
    input  logic           reset_ref_n,
    input  logic           clk_div2,
    input  logic           reset_div2_n,
    input  logic           clear,
    input  logic           window,
    input  logic [1:0]     tag,
    output logic [WIDTH:0] count,
    output logic [1:0]     count_tag,
    output logic           count_valid
);

    localparam int WAIT_LIMIT = 15;

    // ---- clk_div2 domain ----------------------------------------------------
    logic             window_rise;
    logic             window_fall;
    logic             gated_rise;
    logic             gated_fall;
    logic             clear_async;
    logic [WIDTH-1:0] count_rise;
    logic [WIDTH-1:0] count_fall;

    // Each counter takes the window through a synchronizer on its own edge.
    // The two windows then start half a CLK_DIV2 cycle apart at most, and the
    // sum resolves one edge; a window shared by both would give an even sum.
    ulualf_ctrl_sync #(.FALLING(1'b0)) window_sync_rise (
        .clock    (clk_div2),
        .reset_n  (reset_div2_n),
        .data_in  (window),
        .data_out (window_rise)
    );

    ulualf_ctrl_sync #(.FALLING(1'b1)) window_sync_fall (
        .clock    (clk_div2),
        .reset_n  (reset_div2_n),
        .data_in  (window),
        .data_out (window_fall)
    );

    ulualf_ctrl_clock_gate #(.FALLING(1'b0)) gate_rise (
        .clock  (clk_div2),
        .enable (window_rise),
        .gated  (gated_rise)
    );

    ulualf_ctrl_clock_gate #(.FALLING(1'b1)) gate_fall (
        .clock  (clk_div2),
        .enable (window_fall),
        .gated  (gated_fall)
    );

    // The clear is released while both gated clocks are stopped, so it is a
    // static path and carries no recovery or removal requirement.
    assign clear_async = clear | ~reset_ref_n;

    ulualf_ctrl_edge_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) counter_rise (
        .clock (gated_rise),
        .clear (clear_async),
        .count (count_rise)
    );

    ulualf_ctrl_edge_counter #(.WIDTH(WIDTH), .FALLING(1'b1)) counter_fall (
        .clock (gated_fall),
        .clear (clear_async),
        .count (count_fall)
    );

    // ---- acknowledge back to clk_ref ----------------------------------------
    logic acknowledge;
    logic window_last;
    logic waiting;
    logic [3:0] wait_timer;

    // The falling-edge window closes at most one CLK_DIV2 cycle after the
    // rising-edge one, far inside the two CLK_REF cycles of this synchronizer.
    ulualf_ctrl_sync acknowledge_sync (
        .clock    (clk_ref),
        .reset_n  (reset_ref_n),
        .data_in  (window_rise),
        .data_out (acknowledge)
    );

    // ---- result capture -----------------------------------------------------
    // The sum is read only once the acknowledge has fallen, when both counters
    // have stopped. A clock that never ran leaves the acknowledge low and the
    // cleared counters are read at once; one that stops inside the window is
    // read after the wait limit. Every result carries the tag that its window
    // opened with, also for a window that a restart cut short.
    logic [1:0] window_tag;

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            window_last <= 1'b0;
            window_tag  <= '0;
            waiting     <= 1'b0;
            wait_timer  <= '0;
            count       <= '0;
            count_tag   <= '0;
            count_valid <= 1'b0;
        end else begin
            window_last <= window;
            count_valid <= 1'b0;

            if (window && !window_last) window_tag <= tag;

            if (window_last && !window) begin
                waiting    <= 1'b1;
                wait_timer <= '0;
            end else if (waiting) begin
                wait_timer <= wait_timer + 1'b1;
                if (!acknowledge || wait_timer == 4'(WAIT_LIMIT)) begin
                    waiting     <= 1'b0;
                    count       <= {1'b0, count_rise} + {1'b0, count_fall};
                    count_tag   <= window_tag;
                    count_valid <= 1'b1;
                end
            end
        end
    end

endmodule
