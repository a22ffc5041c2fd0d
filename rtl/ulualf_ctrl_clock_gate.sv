// ==============================================================================
//  ulualf_ctrl_clock_gate.sv
//  Latch-based clock gate for either clock edge
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_clock_gate #(
    parameter bit FALLING = 1'b0
) (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // The latch is open while the gated output is held at its idle level, so
    // the enable only changes ahead of an active edge and never cuts a pulse.
    if (FALLING) begin : gate_falling
        always_latch begin
            if (clock) enable_latched = enable;
        end
        assign gated = clock | ~enable_latched;
    end else begin : gate_rising
`ifdef ULUALF_ICG_CELL
        // The flow is given the kit's integrated gate, which the tree builder
        // treats as one clock sink. As a latch and an AND, the latch's clock
        // came 60 ps behind the AND's and failed the gating check. The kit has
        // no integrated gate that idles high.
        `ULUALF_ICG_CELL gate (.CLK(clock), .ENA(enable), .SE(1'b0), .GCLK(gated));
`else
        always_latch begin
            if (!clock) enable_latched = enable;
        end
        assign gated = clock & enable_latched;
`endif
    end

endmodule
