* ==============================================================================
*  ulualf_alf.spice
*  Active loop filter with preset switches
* ==============================================================================

.subckt ulualf_alf VCP VREF VPRE PRE_FOLLOW PRE_CHARGE IBIAS VCTRL VDD VSS

* ---- prefilter and integrator ------------------------------------------------
RP            VCP         sum         {2k * rscale}
CP            VCP         VSS         {1p * cscale}
R1            VCTRL       rc1         {4.9k * rscale}
C1            rc1         sum         {40p * cscale}

* ---- bias mirror -------------------------------------------------------------
Nbias         IBIAS       IBIAS       VSS         VSS  nmos_lvt  l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06    $ 0.16 uA/fin, gm/ID 34, gm/gds 124 (tt)
Ntail         tail        IBIAS       VSS         VSS  nmos_lvt  l=42n nfin=8 nf=16 asej=5.806e-14 adej=5.161e-14 psej=4.113e-06 pdej=3.656e-06   $ 20 uA, twice the bias

* ---- first stage -------------------------------------------------------------
* slvt input pair, so that the tail keeps about 0.1 V with VREF down to 0.25 V.
* The cascode gates sit on the mirror node. This leaves the pair 0.1 to 0.15 V
* of drain voltage at VREF = 0.35 V and needs no bias of its own.
Nin_minus     drain_m     sum         tail        VSS  nmos_slvt l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06    $ 0.16 uA/fin, gm/ID 34 tt, 26 ss (sim)
Nin_plus      drain_p     VREF        tail        VSS  nmos_slvt l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06
Ncas_minus    mirror      mirror      drain_m     VSS  nmos_slvt l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06
Ncas_plus     stage1      mirror      drain_p     VSS  nmos_slvt l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06
Nload_diode   mirror      mirror      VDD         VDD  pmos_lvt  l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06    $ 0.16 uA/fin, gm/gds 99 (tt)
Nload         stage1      mirror      VDD         VDD  pmos_lvt  l=42n nfin=8 nf=8 asej=3.226e-14 adej=2.581e-14 psej=2.285e-06 pdej=1.828e-06

* ---- second stage ------------------------------------------------------------
* rvt output device, so that stage1 sits below the mirror node and the load
* keeps 0.2 V of drain voltage at ss. With an lvt device the first stage gain
* at ss falls from 44 to 24.
Nout_p        out         stage1      VDD         VDD  pmos_rvt  l=42n nfin=8 nf=50 asej=1.677e-13 adej=1.613e-13 psej=1.188e-05 pdej=1.142e-05   $ 0.1 uA/fin at 40 uA
Nout_n        out         sink_gate   VSS         VSS  nmos_lvt  l=42n nfin=8 nf=32 asej=1.097e-13 adej=1.032e-13 psej=7.769e-06 pdej=7.312e-06   $ 40 uA, four times the bias
Cc            stage1      out         {35f * cscale}                                  $ GBW = gm1 / (2 pi Cc)

* ---- class AB sink -----------------------------------------------------------
* The sink gate follows the bias line in normal operation and floats during a
* preset, when Csink lets stage1 drive the sink to the C1 charging current.
* The gate charge comes back with stage1, so the quiescent point and offset are
* those of normal operation when the preset ends. A transient must not start
* with PRE_FOLLOW high, because the floating gate has no DC operating point.
Csink         stage1      sink_gate   {60f * cscale}                                  $ nine times the sink gate
Nsink_hold    sink_gate   follow_b    IBIAS       VSS  nmos_lvt  l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- control inverters -------------------------------------------------------
Nfollow_n     follow_b    PRE_FOLLOW  VSS         VSS  nmos_lvt  l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07         $ 8 fF of switch gates
Nfollow_p     follow_b    PRE_FOLLOW  VDD         VDD  pmos_lvt  l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Ncharge_b_n   charge_b    PRE_CHARGE  VSS         VSS  nmos_lvt  l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07
Ncharge_b_p   charge_b    PRE_CHARGE  VDD         VDD  pmos_lvt  l=21n nfin=4 nf=4 asej=8.663e-15 adej=5.775e-15 psej=7.23e-07 pdej=4.82e-07
Ncharge_on_n  charge_on   charge_b    VSS         VSS  nmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06   $ 140 fF of tee gates, 21 ps (tt)
Ncharge_on_p  charge_on   charge_b    VDD         VDD  pmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06
Ncharge_off_n charge_off  charge_on   VSS         VSS  nmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06
Ncharge_off_p charge_off  charge_on   VDD         VDD  pmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06

* ---- output and follower switches --------------------------------------------
* During a preset the output leaves VCTRL and drives sum. VCTRL then rests on
* rc1 through R1, so no R1 current flows through the preset source and C1 is
* charged to VPRE - VREF without a divider error.
Nsout_n       out         follow_b    VCTRL       VSS  nmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06   $ 234 Ohm worst at ss
Nsout_p       out         PRE_FOLLOW  VCTRL       VDD  pmos_lvt  l=21n nfin=4 nf=16 asej=2.599e-14 adej=2.31e-14 psej=2.169e-06 pdej=1.928e-06
Nsfollow_n    out         PRE_FOLLOW  sum         VSS  nmos_lvt  l=21n nfin=4 nf=24 asej=3.754e-14 adej=3.465e-14 psej=3.133e-06 pdej=2.892e-06   $ 156 Ohm worst at ss
Nsfollow_p    out         follow_b    sum         VDD  pmos_lvt  l=21n nfin=4 nf=24 asej=3.754e-14 adej=3.465e-14 psej=3.133e-06 pdej=2.892e-06

* ---- charge switch -----------------------------------------------------------
* Tee of two slvt switches with the middle clamped to VCTRL between presets, so
* the half at rc1 sees only the R1 ripple and its leakage stays off C1.
Ntee_vpre_n   VPRE        charge_on   charge_mid  VSS  nmos_slvt l=21n nfin=8 nf=150 asej=4.903e-13 adej=4.839e-13 psej=3.473e-05 pdej=3.427e-05   $ 9 Ohm per half at ss
Ntee_vpre_p   VPRE        charge_off  charge_mid  VDD  pmos_slvt l=21n nfin=8 nf=150 asej=4.903e-13 adej=4.839e-13 psej=3.473e-05 pdej=3.427e-05
Ntee_rc1_n    charge_mid  charge_on   rc1         VSS  nmos_slvt l=21n nfin=8 nf=150 asej=4.903e-13 adej=4.839e-13 psej=3.473e-05 pdej=3.427e-05
Ntee_rc1_p    charge_mid  charge_off  rc1         VDD  pmos_slvt l=21n nfin=8 nf=150 asej=4.903e-13 adej=4.839e-13 psej=3.473e-05 pdej=3.427e-05
Nclamp_n      charge_mid  charge_off  VCTRL       VSS  nmos_lvt  l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nclamp_p      charge_mid  charge_on   VCTRL       VDD  pmos_lvt  l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07

* ---- wire loads --------------------------------------------------------------
Cw_sum        sum         VSS  {0.15f * wire * cscale}
Cw_rc1        rc1         VSS  {0.15f * wire * cscale}
Cw_tail       tail        VSS  {0.15f * wire * cscale}
Cw_drain_m    drain_m     VSS  {0.15f * wire * cscale}
Cw_drain_p    drain_p     VSS  {0.15f * wire * cscale}
Cw_mirror     mirror      VSS  {0.15f * wire * cscale}
Cw_stage1     stage1      VSS  {0.15f * wire * cscale}
Cw_out        out         VSS  {0.15f * wire * cscale}
Cw_sink_gate  sink_gate   VSS  {0.15f * wire * cscale}
Cw_follow_b   follow_b    VSS  {0.15f * wire * cscale}
Cw_charge_b   charge_b    VSS  {0.15f * wire * cscale}
Cw_charge_on  charge_on   VSS  {0.15f * wire * cscale}
Cw_charge_off charge_off  VSS  {0.15f * wire * cscale}
Cw_charge_mid charge_mid  VSS  {0.15f * wire * cscale}

.ends ulualf_alf
