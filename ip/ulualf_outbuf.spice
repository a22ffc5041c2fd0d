* ==============================================================================
*  ulualf_outbuf.spice
*  Ring output buffer to CLK_OUT and the divider
* ==============================================================================

.subckt ulualf_outbuf IN INB OUT DIV_OUT VDD VSS

* ---- input inverters -----------------------------------------------------------
Nina_n    in_a    IN      VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ two fins on each ring phase
Nina_p    in_a    IN      VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninb_n    in_b    INB     VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ninb_p    in_b    INB     VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- cross-coupled pair ---------------------------------------------------------
* The pair makes in_a and in_b switch together, at a point set by both ring
* phases rather than by the threshold of one inverter.
Nxa_n     in_a    in_b    VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ as strong as the input inverter
Nxa_p     in_a    in_b    VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nxb_n     in_b    in_a    VSS  VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nxb_p     in_b    in_a    VDD  VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- second stage --------------------------------------------------------------
* A second cross-coupled pair here made the transient stop with a time step too
* small at ff once the divider was attached, so this stage has none.
Nmida_n   mid_a   in_a    VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nmida_p   mid_a   in_a    VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nmidb_n   mid_b   in_b    VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ 1.3 fF of driver gates, 9 ps
Nmidb_p   mid_b   in_b    VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- drivers -------------------------------------------------------------------
Nout_n    OUT     mid_b   VSS  VSS  nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07   $ 6.3 fF of route and BUFx4 gates, 10 ps
Nout_p    OUT     mid_b   VDD  VDD  pmos_lvt l=21n nfin=10 asej=8.234e-15 adej=8.234e-15 psej=5.65e-07 pdej=5.65e-07   $ n-to-p current ratio 1.26, l21n tables
Ndiv_n    DIV_OUT mid_a   VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ div input 5 fins and 1 fF, 9 ps
Ndiv_p    DIV_OUT mid_a   VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- wire loads ----------------------------------------------------------------
Cw_in_a   in_a    VSS  {0.15f * wire * cscale}
Cw_in_b   in_b    VSS  {0.15f * wire * cscale}
Cw_mid_a  mid_a   VSS  {0.15f * wire * cscale}
Cw_mid_b  mid_b   VSS  {0.15f * wire * cscale}

.ends ulualf_outbuf
