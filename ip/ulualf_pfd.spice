* ==============================================================================
*  ulualf_pfd.spice
*  Tri-state phase-frequency detector of TSPC flops
* ==============================================================================

.subckt ulualf_pfd REF_IN FB UP UPB DN DNB CLK_REF VDD VSS

* ---- flops -------------------------------------------------------------------
* Both inputs see the same channel, so the REF and FB paths match by
* construction. CLK_REF has a buffer of its own to keep its load off the REF flop.
Xref      REF_IN  UP  UPB  state_ref  rst  VDD  VSS  ulualf_pfd_channel
Xfb       FB      DN  DNB  state_fb   rst  VDD  VSS  ulualf_pfd_channel

* ---- reference buffer --------------------------------------------------------
Nclk1n    clk_b    REF_IN  VSS   VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ REF_IN sees 0.4 fF with the channel
Nclk1p    clk_b    REF_IN  VDD   VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nclk2n    CLK_REF  clk_b   VSS   VSS  nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07   $ 4 fF load, 11-20 ps from REF_IN
Nclk2p    CLK_REF  clk_b   VDD   VDD  pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07

* ---- reset -------------------------------------------------------------------
* The reset pulse is the delay around the loop from the state nodes back to
* themselves, 33 ps at ff to 78 ps at ss with wire = 2. The junction loads of
* the flops took the l=84n pad inverter of the first cut past 80 ps at ss, so
* both inverters are now minimum and the NOR's series pMOS pair is wider.
Nnor1p    nor_mid  state_ref  VDD      VDD  pmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07   $ series pair, 14 ps
Nnor2p    rst_a    state_fb   nor_mid  VDD  pmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Nnor1n    rst_a    state_ref  VSS      VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ ends the reset once either state clears
Nnor2n    rst_a    state_fb   VSS      VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndelayn   rst_b    rst_a      VSS      VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   
Ndelayp   rst_b    rst_a      VDD      VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nrstn     rst      rst_b      VSS      VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ four flop gates, 6 ps
Nrstp     rst      rst_b      VDD      VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- wire loads --------------------------------------------------------------
Cw_clk_b      clk_b      VSS  {0.15f * wire * cscale}
Cw_state_ref  state_ref  VSS  {0.15f * wire * cscale}
Cw_state_fb   state_fb   VSS  {0.15f * wire * cscale}
Cw_nor_mid    nor_mid    VSS  {0.15f * wire * cscale}
Cw_rst_a      rst_a      VSS  {0.15f * wire * cscale}
Cw_rst_b      rst_b      VSS  {0.15f * wire * cscale}
Cw_rst        rst        VSS  {0.15f * wire * cscale}

.ends ulualf_pfd

* ---- one input: buffer, flop with D high, complementary outputs --------------
.subckt ulualf_pfd_channel IN Q QB STATE RST VDD VSS

* input buffer
Nin1n     in_b   IN     VSS    VSS  nmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07   $ low trip point, so REF's 30 ps edge lags a sharp FB edge by 0.7 ps, not 1.5 ps (tt)
Nin1p     in_b   IN     VDD    VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nin2n     clk    in_b   VSS    VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ five flop gate fins, 10 ps from IN
Nin2p     clk    in_b   VDD    VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* precharge stage
Npre1p    pre_mid  RST  VDD      VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ recharges pre within the low phase
Npre2p    pre      clk  pre_mid  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Npren     pre      RST  VSS      VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ pre falls 4 ps after RST

* state stage
Nstatep   STATE      pre  VDD        VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ clears STATE 14 ps after pre
Nstate1n  STATE      clk  state_mid  VSS  nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07   $ sets STATE 9 ps after clk
Nstate2n  state_mid  pre  VSS        VSS  nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07

* keeper
* STATE has no DC path while the clock is low. The weak keeper holds it there,
* through pulses longer than half a period, and keeps the matrix nonsingular.
Nkeepp    STATE  q_early  VDD  VDD  pmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ weakest device, loses to the set stack
Nkeepn    STATE  q_early  VSS  VSS  nmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* outputs
* QB passes two inverters and Q a transmission gate and an inverter, so both
* outputs are two stages from STATE and cross together. The pump takes only Q
* (UP and DN) and drives its switches from it.
Nearlyn   q_early  STATE    VSS      VSS  nmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07   $ four QB fins and the keeper
Nearlyp   q_early  STATE    VDD      VDD  pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07
Nqbn      QB       q_early  VSS      VSS  nmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07   $ sized as Q, so the two stay matched
Nqbp      QB       q_early  VDD      VDD  pmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Npassn    STATE    VDD      q_pass   VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ stands in for one inverter delay
Npassp    STATE    VSS      q_pass   VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nqn       Q        q_pass   VSS      VSS  nmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07   $ pump input inverter and 1 fF of wire
Nqp       Q        q_pass   VDD      VDD  pmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07

* wire loads
Cw_in_b       in_b       VSS  {0.15f * wire * cscale}
Cw_clk        clk        VSS  {0.15f * wire * cscale}
Cw_pre_mid    pre_mid    VSS  {0.15f * wire * cscale}
Cw_pre        pre        VSS  {0.15f * wire * cscale}
Cw_state_mid  state_mid  VSS  {0.15f * wire * cscale}
Cw_q_early    q_early    VSS  {0.15f * wire * cscale}
Cw_q_pass     q_pass     VSS  {0.15f * wire * cscale}

.ends ulualf_pfd_channel
