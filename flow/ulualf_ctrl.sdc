# ==============================================================================
#  ulualf_ctrl.sdc
#  Timing constraints of the control logic (ps, fF)
# ==============================================================================

current_design ulualf_ctrl

# ---- clocks -------------------------------------------------------------------
create_clock -name clk_ref  -period 3200  [get_ports clk_ref]
create_clock -name fb       -period 700   [get_ports fb]
create_clock -name clk_div2 -period 312.5 [get_ports clk_div2]

# Every crossing goes through a two-flop synchronizer or a handshake.
set_clock_groups -asynchronous -group clk_ref -group fb -group clk_div2

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]
set_clock_transition 20 [all_clocks]

# ---- derates ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs -------------------------------------------------------------------
set bus_inputs [get_ports {bus_sel bus_write bus_addr* bus_wdata*}]
set_input_delay -clock clk_ref -max 1000 $bus_inputs
set_input_delay -clock clk_ref -min 100  $bus_inputs

# The comparators change just after the rising edge of CLK_REF and are taken on
# its falling edge.
set cmp_inputs [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk_ref -max 400 $cmp_inputs
set_input_delay -clock clk_ref -min 50  $cmp_inputs

# The reset is synchronized in each clock domain before it is released.
set_false_path -from [get_ports rst_n]

# The kit's buffers are named after their threshold, which the flow settings choose.
set_driving_cell -lib_cell BUFx4_ASAP7_75t_$::env(PRIMARY_VT_TAG) -pin Y [all_inputs]

# ---- outputs ------------------------------------------------------------------
set_output_delay -clock clk_ref -max 1000 [all_outputs]
set_output_delay -clock clk_ref -min 0    [all_outputs]
set_load 5 [all_outputs]
