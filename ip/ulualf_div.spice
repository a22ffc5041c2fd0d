* ==============================================================================
*  ulualf_div.spice
*  Feedback divider, E-TSPC divide by 2 and TSPC counter
* ==============================================================================

.subckt ulualf_div IN M3 M2 M1 M0 FB CLK_DIV2 VDD VSS

* ---- divide by 2 ----------------------------------------------------------------
* e1 and e2 are ratioed stages. Their nMOS must win over the pMOS at every
* corner, so it has twice the fins.
Ne1p      e1      e3    VDD     VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ 30 uA against 75 uA, l21n tables
Ne1n      e1      IN    VSS     VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ne2p      e2      IN    VDD     VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ same ratio, e2 low level near 0.13 V
Ne2n      e2      e1    VSS     VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ne3p      e3      e2    VDD     VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ matches the two-high pull-down
Ne3n      e3      IN    e3_mid  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ne4n      e3_mid  e2    VSS     VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- clocks --------------------------------------------------------------------
Nclkp     clk       e2   VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ 20 gate fins, about 1.4 fF
Nclkn     clk       e2   VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndiv2p    CLK_DIV2  clk  VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ BUFx2 input and 1 fF, 8-12 ps
Ndiv2n    CLK_DIV2  clk  VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- feedback flop: pull-down --------------------------------------------------
* The counter is a four-flop shift register whose first flop computes the
* feedback from the state and M. Each legal M gives one cycle of length M with
* a single run of ones, and every M code, legal or not, reaches its cycle from
* any state within five clocks.
Npd1      pre1  state2    pd_a  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ one fin each, still counts at a 12 GHz clock at ss
Npd2      pre1  state1_n  pd_b  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd3      pre1  M0        pd_b  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd4      pd_b  M1        pd_c  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd5      pd_b  M3        pd_c  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd6      pd_c  state4    pd_a  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd7      pd_a  state4    pd_d  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd8      pd_a  M2        pd_d  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd9      pd_d  state3_n  VSS   VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd10     pd_d  state1_n  VSS   VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd11     pd_d  m0_n      pd_e  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npd12     pd_e  M2        VSS   VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- feedback flop: pull-up ----------------------------------------------------
Npu1      pu_a    state2    VDD     VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu2      pu_a    state1_n  pu_b    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu3      pu_b    M0        pu_out  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu4      pu_a    M1        pu_c    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu5      pu_c    M3        pu_out  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu6      pu_a    state4    pu_out  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu7      pu_d    state4    VDD     VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu8      pu_out  M2        pu_d    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu9      pu_e    state3_n  VDD     VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu10     pu_f    state1_n  pu_e    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu11     pu_out  m0_n      pu_f    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu12     pu_out  M2        pu_f    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npu13     pre1    clk       pu_out  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ next to pre1 to keep the stack off it while clk is high

* ---- feedback flop: evaluate and output ----------------------------------------
Nev1p     eval1     clk    VDD        VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nev1n     eval1     pre1   eval1_mid  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nev2n     eval1_mid clk    VSS        VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nst1p     state1    eval1  VDD        VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nst1n     state1    clk    state1_mid VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nst2n     state1_mid eval1 VSS        VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- shift flops ---------------------------------------------------------------
* Each flop inverts, so the register alternates polarity. FB comes from the
* last plain flop, and the feedback logic stays out of its clock-to-output path.
Xflop2    state1_n  state2  clk  VDD  VSS  ulualf_div_flop
Xflop3    state2    state3  clk  VDD  VSS  ulualf_div_flop
Xflop4    state3    state4  clk  VDD  VSS  ulualf_div_flop

* ---- inverters -----------------------------------------------------------------
Ninv1p    state1_n  state1  VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninv1n    state1_n  state1  VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninv3p    state3_n  state3  VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninv3n    state3_n  state3  VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninvmp    m0_n      M0      VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninvmn    m0_n      M0      VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nfbp      FB        state4  VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ pfd input of 4 fins and 1 fF, 9 ps at tt
Nfbn      FB        state4  VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- leakers -------------------------------------------------------------------
* Every internal node has 100 MOhm to VSS. The OSDI FinFET model adds no gmin,
* and the operating point fails with nodes that float while the clock stands.
* A 1 GOhm leaker was not enough at ss.
Rl_e1          e1          VSS  {100meg * rscale}
Rl_e2          e2          VSS  {100meg * rscale}
Rl_e3          e3          VSS  {100meg * rscale}
Rl_e3_mid      e3_mid      VSS  {100meg * rscale}
Rl_clk         clk         VSS  {100meg * rscale}
Rl_pre1        pre1        VSS  {100meg * rscale}
Rl_pd_a        pd_a        VSS  {100meg * rscale}
Rl_pd_b        pd_b        VSS  {100meg * rscale}
Rl_pd_c        pd_c        VSS  {100meg * rscale}
Rl_pd_d        pd_d        VSS  {100meg * rscale}
Rl_pd_e        pd_e        VSS  {100meg * rscale}
Rl_pu_a        pu_a        VSS  {100meg * rscale}
Rl_pu_b        pu_b        VSS  {100meg * rscale}
Rl_pu_c        pu_c        VSS  {100meg * rscale}
Rl_pu_d        pu_d        VSS  {100meg * rscale}
Rl_pu_e        pu_e        VSS  {100meg * rscale}
Rl_pu_f        pu_f        VSS  {100meg * rscale}
Rl_pu_out      pu_out      VSS  {100meg * rscale}
Rl_eval1       eval1       VSS  {100meg * rscale}
Rl_eval1_mid   eval1_mid   VSS  {100meg * rscale}
Rl_state1      state1      VSS  {100meg * rscale}
Rl_state1_mid  state1_mid  VSS  {100meg * rscale}
Rl_state1_n    state1_n    VSS  {100meg * rscale}
Rl_state2      state2      VSS  {100meg * rscale}
Rl_state3      state3      VSS  {100meg * rscale}
Rl_state3_n    state3_n    VSS  {100meg * rscale}
Rl_state4      state4      VSS  {100meg * rscale}
Rl_m0_n        m0_n        VSS  {100meg * rscale}

* ---- wire loads ----------------------------------------------------------------
Cw_e1          e1          VSS  {0.15f * wire * cscale}
Cw_e2          e2          VSS  {0.15f * wire * cscale}
Cw_e3          e3          VSS  {0.15f * wire * cscale}
Cw_e3_mid      e3_mid      VSS  {0.15f * wire * cscale}
Cw_clk         clk         VSS  {0.15f * wire * cscale}
Cw_pre1        pre1        VSS  {0.15f * wire * cscale}
Cw_pd_a        pd_a        VSS  {0.15f * wire * cscale}
Cw_pd_b        pd_b        VSS  {0.15f * wire * cscale}
Cw_pd_c        pd_c        VSS  {0.15f * wire * cscale}
Cw_pd_d        pd_d        VSS  {0.15f * wire * cscale}
Cw_pd_e        pd_e        VSS  {0.15f * wire * cscale}
Cw_pu_a        pu_a        VSS  {0.15f * wire * cscale}
Cw_pu_b        pu_b        VSS  {0.15f * wire * cscale}
Cw_pu_c        pu_c        VSS  {0.15f * wire * cscale}
Cw_pu_d        pu_d        VSS  {0.15f * wire * cscale}
Cw_pu_e        pu_e        VSS  {0.15f * wire * cscale}
Cw_pu_f        pu_f        VSS  {0.15f * wire * cscale}
Cw_pu_out      pu_out      VSS  {0.15f * wire * cscale}
Cw_eval1       eval1       VSS  {0.15f * wire * cscale}
Cw_eval1_mid   eval1_mid   VSS  {0.15f * wire * cscale}
Cw_state1      state1      VSS  {0.15f * wire * cscale}
Cw_state1_mid  state1_mid  VSS  {0.15f * wire * cscale}
Cw_state1_n    state1_n    VSS  {0.15f * wire * cscale}
Cw_state2      state2      VSS  {0.15f * wire * cscale}
Cw_state3      state3      VSS  {0.15f * wire * cscale}
Cw_state3_n    state3_n    VSS  {0.15f * wire * cscale}
Cw_state4      state4      VSS  {0.15f * wire * cscale}
Cw_m0_n        m0_n        VSS  {0.15f * wire * cscale}

.ends ulualf_div

* ---- positive-edge TSPC flop, inverting ---------------------------------------
.subckt ulualf_div_flop D QB CLK VDD VSS
Npre1p    up_mid    D     VDD       VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npre2p    pre       CLK   up_mid    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npren     pre       D     VSS       VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nevalp    eval      CLK   VDD       VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Neval1n   eval      pre   eval_mid  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Neval2n   eval_mid  CLK   VSS       VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Noutp     QB        eval  VDD       VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ 7-10 ps into 0.5 fF, inverter tables
Nout1n    QB        CLK   out_mid   VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nout2n    out_mid   eval  VSS       VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* leakers
Rl_up_mid    up_mid    VSS  {100meg * rscale}
Rl_pre       pre       VSS  {100meg * rscale}
Rl_eval      eval      VSS  {100meg * rscale}
Rl_eval_mid  eval_mid  VSS  {100meg * rscale}
Rl_out_mid   out_mid   VSS  {100meg * rscale}

* wire loads
Cw_up_mid    up_mid    VSS  {0.15f * wire * cscale}
Cw_pre       pre       VSS  {0.15f * wire * cscale}
Cw_eval      eval      VSS  {0.15f * wire * cscale}
Cw_eval_mid  eval_mid  VSS  {0.15f * wire * cscale}
Cw_out_mid   out_mid   VSS  {0.15f * wire * cscale}
.ends ulualf_div_flop
