* ==============================================================================
*  ulualf_cmp.spice
*  Clocked window comparators on the control voltage
* ==============================================================================

.subckt ulualf_cmp VCTRL VLO VHI CLK CMP_HI CMP_LO VDD VSS

* ---- input filters -----------------------------------------------------------
* Both inputs of each pair sit behind equal RC filters. Kickback then stays
* common mode at the pair, and it reaches VCTRL only through 40 kOhm.
Rhi_in        VCTRL       hi_in       {40k * rscale}     $ tau 10 ns, kickback at f_ref cut 20x
Chi_in        hi_in       VSS         {250f * cscale}
Rhi_ref       VHI         hi_ref      {40k * rscale}
Chi_ref       hi_ref      VSS         {250f * cscale}
Rlo_in        VCTRL       lo_in       {40k * rscale}
Clo_in        lo_in       VSS         {250f * cscale}
Rlo_ref       VLO         lo_ref      {40k * rscale}
Clo_ref       lo_ref      VSS         {250f * cscale}

* ---- strobe phases -----------------------------------------------------------
Nclk_bn       clk_b       CLK         VSS         VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07         $ 16 gate fins on clk_b, about 6 ps (inverter delay table, tt)
Nclk_bp       clk_b       CLK         VDD         VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nclk_dn       clk_d       clk_b       VSS         VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07         $ 10 gate fins on clk_d, about 5 ps (inverter delay table, tt)
Nclk_dp       clk_d       clk_b       VDD         VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07

* ---- upper comparator, nMOS StrongARM ----------------------------------------
Nhi_tail      hi_tail     clk_d       VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ weak tail, pair integrates near VGS 0.25 V, gm/ID 28 (nmos_lvt l=21n table)
Nhi_input_a   hi_drain_a  hi_in       hi_tail     VSS     nmos_lvt l=21n nfin=4 nf=12 asej=2.021e-14 adej=1.733e-14 psej=1.687e-06 pdej=1.446e-06   $ 48 fins, 1.4 mV sigma each
Nhi_input_b   hi_drain_b  hi_ref      hi_tail     VSS     nmos_lvt l=21n nfin=4 nf=12 asej=2.021e-14 adej=1.733e-14 psej=1.687e-06 pdej=1.446e-06
Nhi_cross_na  hi_out_a    hi_out_b    hi_drain_a  VSS     nmos_lvt l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07    $ 2.5 mV sigma, 0.29 of it at the input (ss)
Nhi_cross_nb  hi_out_b    hi_out_a    hi_drain_b  VSS     nmos_lvt l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07
Nhi_cross_pa  hi_out_a    hi_out_b    VDD         VDD     pmos_lvt l=21n nfin=4 nf=2 asej=5.775e-15 adej=2.888e-15 psej=4.82e-07 pdej=2.41e-07    $ 3.5 mV sigma, 0.10 of it at the input (ss)
Nhi_cross_pb  hi_out_b    hi_out_a    VDD         VDD     pmos_lvt l=21n nfin=4 nf=2 asej=5.775e-15 adej=2.888e-15 psej=4.82e-07 pdej=2.41e-07
Nhi_pre_oa    hi_out_a    clk_d       VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ 1.6 ns to precharge
Nhi_pre_ob    hi_out_b    clk_d       VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_pre_da    hi_drain_a  clk_d       VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_pre_db    hi_drain_b  clk_d       VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- upper output latch, NOR -------------------------------------------------
* The StrongARM outputs drive only two equal inverters, which are in the same
* state at every strobe. Driving the SR latch directly loaded them by its own
* state and moved the trip points by more than 3 mV.
Nhi_buf_an    hi_set      hi_out_a    VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_buf_ap    hi_set      hi_out_a    VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_buf_bn    hi_reset    hi_out_b    VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_buf_bp    hi_reset    hi_out_b    VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_q_n1      CMP_HI      hi_reset    VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ one BUFx2 input and 1 fF, about 9 ps (inverter delay table, tt)
Nhi_q_n2      CMP_HI      hi_hold     VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_q_p1      hi_stack_q  hi_reset    VDD         VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07         $ series pair, 1.5x
Nhi_q_p2      CMP_HI      hi_hold     hi_stack_q  VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nhi_hold_n1   hi_hold     hi_set      VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_hold_n2   hi_hold     CMP_HI      VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nhi_hold_p1   hi_stack_b  hi_set      VDD         VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nhi_hold_p2   hi_hold     CMP_HI      hi_stack_b  VDD     pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07

* ---- lower comparator, pMOS StrongARM ----------------------------------------
Nlo_tail      lo_tail     clk_b       VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ weak tail, pair integrates near VSG 0.28 V, gm/ID 20 (pmos_lvt l=21n table)
Nlo_input_a   lo_drain_a  lo_in       lo_tail     VDD     pmos_lvt l=21n nfin=4 nf=12 asej=2.021e-14 adej=1.733e-14 psej=1.687e-06 pdej=1.446e-06   $ 48 fins, 1.4 mV sigma each
Nlo_input_b   lo_drain_b  lo_ref      lo_tail     VDD     pmos_lvt l=21n nfin=4 nf=12 asej=2.021e-14 adej=1.733e-14 psej=1.687e-06 pdej=1.446e-06
Nlo_cross_pa  lo_out_a    lo_out_b    lo_drain_a  VDD     pmos_lvt l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07    $ 2.5 mV sigma, 0.35 of it at the input (ss)
Nlo_cross_pb  lo_out_b    lo_out_a    lo_drain_b  VDD     pmos_lvt l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07
Nlo_cross_na  lo_out_a    lo_out_b    VSS         VSS     nmos_lvt l=21n nfin=4 nf=2 asej=5.775e-15 adej=2.888e-15 psej=4.82e-07 pdej=2.41e-07    $ 3.5 mV sigma, 0.22 of it at the input (ss)
Nlo_cross_nb  lo_out_b    lo_out_a    VSS         VSS     nmos_lvt l=21n nfin=4 nf=2 asej=5.775e-15 adej=2.888e-15 psej=4.82e-07 pdej=2.41e-07
Nlo_dis_oa    lo_out_a    clk_b       VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ 1.6 ns to discharge
Nlo_dis_ob    lo_out_b    clk_b       VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_dis_da    lo_drain_a  clk_b       VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_dis_db    lo_drain_b  clk_b       VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- lower output latch, NAND ------------------------------------------------
Nlo_buf_an    lo_set_b    lo_out_a    VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_buf_ap    lo_set_b    lo_out_a    VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_buf_bn    lo_reset_b  lo_out_b    VSS         VSS     nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_buf_bp    lo_reset_b  lo_out_b    VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_q_p1      CMP_LO      lo_set_b    VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07         $ one BUFx2 input and 1 fF, about 9 ps (inverter delay table, tt)
Nlo_q_p2      CMP_LO      lo_hold     VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_q_n1      CMP_LO      lo_set_b    lo_stack_q  VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07         $ series pair, 1.5x
Nlo_q_n2      lo_stack_q  lo_hold     VSS         VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nlo_hold_p1   lo_hold     lo_reset_b  VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_hold_p2   lo_hold     CMP_LO      VDD         VDD     pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nlo_hold_n1   lo_hold     lo_reset_b  lo_stack_b  VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nlo_hold_n2   lo_stack_b  CMP_LO      VSS         VSS     nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07

* ---- wire loads --------------------------------------------------------------
Cw_hi_in      hi_in       VSS         {0.15f * wire * cscale}
Cw_hi_ref     hi_ref      VSS         {0.15f * wire * cscale}
Cw_lo_in      lo_in       VSS         {0.15f * wire * cscale}
Cw_lo_ref     lo_ref      VSS         {0.15f * wire * cscale}
Cw_clk_b      clk_b       VSS         {0.15f * wire * cscale}
Cw_clk_d      clk_d       VSS         {0.15f * wire * cscale}
Cw_hi_tail    hi_tail     VSS         {0.15f * wire * cscale}
Cw_hi_drain_a hi_drain_a  VSS         {0.15f * wire * cscale}
Cw_hi_drain_b hi_drain_b  VSS         {0.15f * wire * cscale}
Cw_hi_out_a   hi_out_a    VSS         {0.15f * wire * cscale}
Cw_hi_out_b   hi_out_b    VSS         {0.15f * wire * cscale}
Cw_hi_set     hi_set      VSS         {0.15f * wire * cscale}
Cw_hi_reset   hi_reset    VSS         {0.15f * wire * cscale}
Cw_hi_hold    hi_hold     VSS         {0.15f * wire * cscale}
Cw_hi_stack_q hi_stack_q  VSS         {0.15f * wire * cscale}
Cw_hi_stack_b hi_stack_b  VSS         {0.15f * wire * cscale}
Cw_lo_tail    lo_tail     VSS         {0.15f * wire * cscale}
Cw_lo_drain_a lo_drain_a  VSS         {0.15f * wire * cscale}
Cw_lo_drain_b lo_drain_b  VSS         {0.15f * wire * cscale}
Cw_lo_out_a   lo_out_a    VSS         {0.15f * wire * cscale}
Cw_lo_out_b   lo_out_b    VSS         {0.15f * wire * cscale}
Cw_lo_set_b   lo_set_b    VSS         {0.15f * wire * cscale}
Cw_lo_reset_b lo_reset_b  VSS         {0.15f * wire * cscale}
Cw_lo_hold    lo_hold     VSS         {0.15f * wire * cscale}
Cw_lo_stack_q lo_stack_q  VSS         {0.15f * wire * cscale}
Cw_lo_stack_b lo_stack_b  VSS         {0.15f * wire * cscale}

.ends ulualf_cmp
