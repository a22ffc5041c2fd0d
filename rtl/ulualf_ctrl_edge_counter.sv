// ==============================================================================
//  ulualf_ctrl_edge_counter.sv
//  Binary edge counter with pre-decoded chunk carries
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_edge_counter #(
    parameter int WIDTH   = 13,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             clear,
    output logic [WIDTH-1:0] count
);

    // A 13-bit ripple increment takes about 800 ps at the slow corner, against
    // the 312.5 ps of CLK_DIV2. The count is kept in 3-bit chunks instead, and a
    // chunk steps when every chunk below it is full. Whether a chunk is full,
    // or one short of full, is held in registers set one edge ahead, and so is
    // each chunk's step, so no carry passes between chunks within a cycle.
    localparam int CHUNK  = 3;
    localparam int CHUNKS = (WIDTH + CHUNK - 1) / CHUNK;

    logic [CHUNKS*CHUNK-1:0] value;
    logic [CHUNKS*CHUNK-1:0] value_next;
    logic [CHUNKS-1:0]       step;
    logic [CHUNKS-1:0]       step_next;
    logic [CHUNKS-2:0]       full;
    logic [CHUNKS-2:0]       full_next;
    logic [CHUNKS-2:0]       almost;
    logic [CHUNKS-2:0]       almost_next;

    for (genvar i = 0; i < CHUNKS; i++) begin : chunks
        localparam int TOP = (i == CHUNKS - 1) ? WIDTH - i * CHUNK : CHUNK;

        logic [CHUNK-1:0] part;

        assign part = value[i*CHUNK +: CHUNK];
        assign value_next[i*CHUNK +: CHUNK] = (part + CHUNK'(step[i])) & CHUNK'((1 << TOP) - 1);

        if (i < CHUNKS - 1) begin : below_top
            assign full_next[i]   = step[i] ? almost[i] : full[i];
            assign almost_next[i] = step[i] ? (part == CHUNK'((1 << CHUNK) - 3)) : almost[i];
        end

        if (i == 0) begin : lowest
            assign step_next[i] = 1'b1;
        end else begin : upper
            assign step_next[i] = &full_next[i-1:0];
        end
    end

    if (FALLING) begin : count_falling
        always_ff @(negedge clock or posedge clear) begin
            if (clear) begin
                value  <= '0;
                step   <= CHUNKS'(1);
                full   <= '0;
                almost <= '0;
            end else begin
                value  <= value_next;
                step   <= step_next;
                full   <= full_next;
                almost <= almost_next;
            end
        end
    end else begin : count_rising
        always_ff @(posedge clock or posedge clear) begin
            if (clear) begin
                value  <= '0;
                step   <= CHUNKS'(1);
                full   <= '0;
                almost <= '0;
            end else begin
                value  <= value_next;
                step   <= step_next;
                full   <= full_next;
                almost <= almost_next;
            end
        end
    end

    assign count = value[WIDTH-1:0];

endmodule
