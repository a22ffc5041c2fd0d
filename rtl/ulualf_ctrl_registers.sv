// ==============================================================================
//  ulualf_ctrl_registers.sv
//  Register block on the CLK_REF bus
// ==============================================================================

`timescale 1ns/1ps

module ulualf_ctrl_registers (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        bus_sel,
    input  logic        bus_write,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    input  logic [3:0]  band_in_use,
    input  logic [5:0]  code_in_use,
    input  logic        locked,
    input  logic        vctrl_edge,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [3:0]  fail_cause,
    input  logic [3:0]  state,
    input  logic [11:0] count_delta,
    input  logic        upper_half,
    output logic        enable,
    output logic        auto_relock,
    output logic        band_override,
    output logic        code_override,
    output logic [3:0]  band_override_value,
    output logic [5:0]  code_override_value,
    output logic [3:0]  m,
    output logic [9:0]  k_trim,
    output logic [7:0]  limit_low,
    output logic [7:0]  limit_high,
    output logic        start,
    output logic        edge_clear
);

    // ---- addresses ----------------------------------------------------------
    localparam logic [3:0] CTRL         = 4'd0;
    localparam logic [3:0] DIVIDER      = 4'd1;
    localparam logic [3:0] BAND         = 4'd2;
    localparam logic [3:0] CODE         = 4'd3;
    localparam logic [3:0] STATUS       = 4'd4;
    localparam logic [3:0] GAIN         = 4'd5;
    localparam logic [3:0] K_TRIM       = 4'd6;
    localparam logic [3:0] COUNT_LIMITS = 4'd7;

    // ---- reset values -------------------------------------------------------
    localparam logic [3:0] M_RESET          = 4'd8;
    localparam logic [3:0] M_LOWEST         = 4'd4;
    localparam logic [3:0] M_HIGHEST        = 4'd8;
    localparam logic [3:0] BAND_RESET       = 4'd8;
    localparam logic [5:0] CODE_RESET       = 6'd32;
    localparam logic [9:0] K_TRIM_RESET     = 10'd188;
    localparam logic [7:0] LIMIT_LOW_RESET  = 8'd4;
    localparam logic [7:0] LIMIT_HIGH_RESET = 8'd48;

    logic       write;
    logic       m_valid;
    logic       divider_refused;

    assign write   = bus_sel && bus_write;
    assign m_valid = bus_wdata[3:0] >= M_LOWEST && bus_wdata[3:0] <= M_HIGHEST;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            enable              <= 1'b0;
            auto_relock         <= 1'b0;
            band_override       <= 1'b0;
            code_override       <= 1'b0;
            band_override_value <= BAND_RESET;
            code_override_value <= CODE_RESET;
            m                   <= M_RESET;
            divider_refused     <= 1'b0;
            k_trim              <= K_TRIM_RESET;
            limit_low           <= LIMIT_LOW_RESET;
            limit_high          <= LIMIT_HIGH_RESET;
            start               <= 1'b0;
            edge_clear          <= 1'b0;
        end else begin
            start      <= 1'b0;
            edge_clear <= 1'b0;
            if (write) begin
                case (bus_addr)
                    CTRL: begin
                        enable        <= bus_wdata[0];
                        start         <= bus_wdata[0] && bus_wdata[1];
                        auto_relock   <= bus_wdata[2];
                        band_override <= bus_wdata[3];
                        code_override <= bus_wdata[4];
                    end

                    // A refused M leaves everything else as it was.
                    DIVIDER:
                        if (m_valid) begin
                            m               <= bus_wdata[3:0];
                            divider_refused <= 1'b0;
                            start           <= enable;
                        end else begin
                            divider_refused <= 1'b1;
                        end

                    BAND:         band_override_value <= bus_wdata[7:4];
                    CODE:         code_override_value <= bus_wdata[13:8];
                    STATUS:       edge_clear          <= bus_wdata[1];
                    K_TRIM:       k_trim              <= bus_wdata[9:0];
                    COUNT_LIMITS: {limit_high, limit_low} <= bus_wdata;
                    default: ;
                endcase
            end
        end
    end

    // ---- read data ----------------------------------------------------------
    always_comb begin
        case (bus_addr)
            CTRL:         bus_rdata = {11'b0, code_override, band_override, auto_relock, 1'b0, enable};
            DIVIDER:      bus_rdata = {divider_refused, 11'b0, m};
            BAND:         bus_rdata = {8'b0, band_override_value, band_in_use};
            CODE:         bus_rdata = {2'b0, code_override_value, 2'b0, code_in_use};
            STATUS:       bus_rdata = {4'b0, state, fail_cause, cal_fail, cal_done, vctrl_edge, locked};
            GAIN:         bus_rdata = {upper_half, 3'b0, count_delta};
            K_TRIM:       bus_rdata = {6'b0, k_trim};
            COUNT_LIMITS: bus_rdata = {limit_high, limit_low};
            default:      bus_rdata = '0;
        endcase
    end

endmodule
