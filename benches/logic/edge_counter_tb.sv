// ==============================================================================
//  edge_counter_tb.sv
//  Edge counter against a plain increment
// ==============================================================================

`timescale 1ns/1ps

module edge_counter_tb;

    localparam int WIDTH = 13;
    localparam int EDGES = (1 << WIDTH) + 37;

    logic             clock = 1'b0;
    logic             clear = 1'b0;
    logic [WIDTH-1:0] rising;
    logic [WIDTH-1:0] falling;
    logic [WIDTH-1:0] expected_rising;
    logic [WIDTH-1:0] expected_falling;
    int               failures = 0;
    int               checks = 0;

    ulualf_ctrl_edge_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) counter_rising  (.clock(clock), .clear(clear), .count(rising));
    ulualf_ctrl_edge_counter #(.WIDTH(WIDTH), .FALLING(1'b1)) counter_falling (.clock(clock), .clear(clear), .count(falling));

    task automatic run(input int cycles);
        for (int k = 0; k < cycles; k++) begin
            #1 clock = 1'b1;
            expected_rising = expected_rising + 1'b1;
            #1 clock = 1'b0;
            expected_falling = expected_falling + 1'b1;
            #0.1;
            checks++;
            if (rising !== expected_rising || falling !== expected_falling) begin
                failures++;
                if (failures < 5)
                    $display("edge %0d: rising %0d (expected %0d), falling %0d (expected %0d)",
                             k, rising, expected_rising, falling, expected_falling);
            end
        end
    endtask

    initial begin
        expected_rising  = '0;
        expected_falling = '0;
        #1 clear = 1'b1;
        #1 clear = 1'b0;
        run(EDGES);

        // clear mid-count, then count through a chunk boundary again
        #1 clear = 1'b1;
        expected_rising  = '0;
        expected_falling = '0;
        #1 clear = 1'b0;
        run(77);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
