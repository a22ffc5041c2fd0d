// ==============================================================================
//  ulualf_ctrl_divider.sv
//  Restoring divider, one quotient bit a cycle
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_divider #(
    parameter int NUMERATOR_WIDTH   = 16,
    parameter int DENOMINATOR_WIDTH = 13
) (
    input  logic                         clock,
    input  logic                         reset_n,
    input  logic                         start,
    input  logic                         abort,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic [NUMERATOR_WIDTH-1:0]   quotient,
    output logic                         done
);

    localparam int COUNT_WIDTH = $clog2(NUMERATOR_WIDTH + 1);

    logic [DENOMINATOR_WIDTH-1:0] remainder;
    logic [DENOMINATOR_WIDTH:0]   shifted;
    logic [DENOMINATOR_WIDTH-1:0] reduced;
    logic [NUMERATOR_WIDTH-1:0]   dividend;
    logic [DENOMINATOR_WIDTH-1:0] divisor;
    logic [COUNT_WIDTH-1:0]       remaining;
    logic                         busy;

    assign shifted = {remainder, dividend[NUMERATOR_WIDTH-1]};
    assign reduced = shifted[DENOMINATOR_WIDTH-1:0] - divisor;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            dividend  <= '0;
            divisor   <= '0;
            quotient  <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                remainder <= '0;
                dividend  <= numerator;
                divisor   <= denominator;
                quotient  <= '0;
                remaining <= COUNT_WIDTH'(NUMERATOR_WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                dividend  <= dividend << 1;
                remaining <= remaining - 1'b1;
                if (shifted >= {1'b0, divisor}) begin
                    remainder <= reduced;
                    quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted[DENOMINATOR_WIDTH-1:0];
                    quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b0};
                end
                if (remaining == COUNT_WIDTH'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
