* ==============================================================================
*  ulualf_cp.spice
*  Two-stacked charge pump with replica leg and 6-bit DAC
* ==============================================================================

.subckt ulualf_cp UP UPB DN DNB CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN IBIAS
+ VCP VREF VDD VSS

* ---- bias input ----------------------------------------------------------------
Nbias             IBIAS          IBIAS  VSS             VSS  nmos_lvt l=84n nfin=10 asej=8.234e-15 adej=8.234e-15 psej=5.65e-07 pdej=5.65e-07   $ 5 units, 1 uA/fin, VGS 0.31 V at tt

* ---- replica leg ---------------------------------------------------------------
* The replica pMOS is diode-connected through its always-on switch. VREF is then
* the pMOS bias of the DAC as well, and moves with mismatch by dI/gm only, where
* a replica with a fixed pMOS bias would move by dI/gds.
* The pMOS DAC copies the nMOS one through this leg, so the leg's own threshold
* mismatch sets UP against DN. It carries 64 units on four times the fins of the
* first cut, which halves its share of the static phase error (16 units gave
* 2.7 ps of the 4.05 ps sigma at ss, code 29).
Nreplica_sink     replica_sink   IBIAS  VSS             VSS  nmos_lvt l=84n nfin=64 nf=2 asej=1.127e-13 adej=5.635e-14 psej=6.962e-06 pdej=3.481e-06   $ 64 units, 128 uA
Nreplica_nswitch  VREF           VDD    replica_sink    VSS  nmos_lvt l=21n nfin=48 asej=4.209e-14 adej=4.209e-14 psej=2.617e-06 pdej=2.617e-06   $ twice Nup_switch
Nreplica_pswitch  VREF           VSS    replica_source  VDD  pmos_lvt l=21n nfin=64 asej=5.635e-14 adej=5.635e-14 psej=3.481e-06 pdej=3.481e-06   $ twice Ndn_switch
Nreplica_source   replica_source VREF   VDD             VDD  pmos_lvt l=84n nfin=64 nf=2 asej=1.127e-13 adej=5.635e-14 psej=6.962e-06 pdej=3.481e-06   $ 1 uA/fin, VSG 0.33 V at tt
Cref              VREF           VSS    {2p * cscale}

* ---- enable --------------------------------------------------------------------
* The pass switches carry the off-state leakage of the unused select switches
* into VREF and IBIAS, and are wide so that it drops 0.1 mV at 125 C.
Nenable_ninv      enable_b   EN        VSS    VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ static, minimum
Nenable_pinv      enable_b   EN        VDD    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nenable_npass     nbias_on   EN        IBIAS  VSS  nmos_lvt l=21n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07
Nenable_noff      nbias_on   enable_b  VSS    VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nenable_ppass     pbias_on   enable_b  VREF   VDD  pmos_lvt l=21n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07
Nenable_poff      pbias_on   EN        VDD    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- DAC gate select -----------------------------------------------------------
Xselect5  CODE5  nbias_on  pbias_on  gate_n5  gate_p5  VDD VSS  ulualf_cp_select
Xselect4  CODE4  nbias_on  pbias_on  gate_n4  gate_p4  VDD VSS  ulualf_cp_select
Xselect3  CODE3  nbias_on  pbias_on  gate_n3  gate_p3  VDD VSS  ulualf_cp_select
Xselect2  CODE2  nbias_on  pbias_on  gate_n2  gate_p2  VDD VSS  ulualf_cp_select
Xselect1  CODE1  nbias_on  pbias_on  gate_n1  gate_p1  VDD VSS  ulualf_cp_select
Xselect0  CODE0  nbias_on  pbias_on  gate_n0  gate_p0  VDD VSS  ulualf_cp_select

* ---- DAC sinks, 2 uA per fin pair ------------------------------------------------
Nsink5    sink_drain    gate_n5  VSS  VSS  nmos_lvt l=84n nfin=64 asej=5.635e-14 adej=5.635e-14 psej=3.481e-06 pdej=3.481e-06   $ 1 uA/fin, gm/ID 21 at tt, l=84n for rout
Nsink4    sink_drain    gate_n4  VSS  VSS  nmos_lvt l=84n nfin=32 asej=2.784e-14 adej=2.784e-14 psej=1.753e-06 pdej=1.753e-06
Nsink3    sink_drain    gate_n3  VSS  VSS  nmos_lvt l=84n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07
Nsink2    sink_drain    gate_n2  VSS  VSS  nmos_lvt l=84n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nsink1    sink_drain    gate_n1  VSS  VSS  nmos_lvt l=84n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Nsink0    sink_drain    gate_n0  VSS  VSS  nmos_lvt l=84n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- DAC sources ---------------------------------------------------------------
Nsource5  source_drain  gate_p5  VDD  VDD  pmos_lvt l=84n nfin=64 asej=5.635e-14 adej=5.635e-14 psej=3.481e-06 pdej=3.481e-06   $ 1 uA/fin, gm/ID 20 at tt
Nsource4  source_drain  gate_p4  VDD  VDD  pmos_lvt l=84n nfin=32 asej=2.784e-14 adej=2.784e-14 psej=1.753e-06 pdej=1.753e-06
Nsource3  source_drain  gate_p3  VDD  VDD  pmos_lvt l=84n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07
Nsource2  source_drain  gate_p2  VDD  VDD  pmos_lvt l=84n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nsource1  source_drain  gate_p1  VDD  VDD  pmos_lvt l=84n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Nsource0  source_drain  gate_p0  VDD  VDD  pmos_lvt l=84n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- DAC gate decoupling -------------------------------------------------------
* 0.25 fF per fin of the DAC device. Without them the switching edges kick the
* gates by 20 mV, behind the resistance of the select switches.
Cgate_n5  gate_n5  VSS  {16f * cscale}
Cgate_n4  gate_n4  VSS  {8f * cscale}
Cgate_n3  gate_n3  VSS  {4f * cscale}
Cgate_n2  gate_n2  VSS  {2f * cscale}
Cgate_n1  gate_n1  VSS  {1f * cscale}
Cgate_n0  gate_n0  VSS  {0.5f * cscale}
Cgate_p5  gate_p5  VDD  {16f * cscale}
Cgate_p4  gate_p4  VDD  {8f * cscale}
Cgate_p3  gate_p3  VDD  {4f * cscale}
Cgate_p2  gate_p2  VDD  {2f * cscale}
Cgate_p1  gate_p1  VDD  {1f * cscale}
Cgate_p0  gate_p0  VDD  {0.5f * cscale}

* ---- switch drivers ------------------------------------------------------------
* Each side regenerates its switch and steering gates from one detector output,
* UP or DN, so that the steering device always changes state one stage before its
* switch, on both sides and at both edges. Driven straight from UP, UPB, DN and
* DNB, the pMOS side saw DN run 4 ps ahead of DNB at each edge, its pulse started
* early and ended late, and the loop settled 6.6 ps off at tt. UPB and DNB only
* load inverters like those on UP and DN, so the detector's outputs stay matched.
Nup_inv1n   up_steer_gate   UP              VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ steering gate and the second stage
Nup_inv1p   up_steer_gate   UP              VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nup_inv2n   up_switch_gate  up_steer_gate   VSS  VSS  nmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07   $ turns the switch off, 24 fins
Nup_inv2p   up_switch_gate  up_steer_gate   VDD  VDD  pmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Ndn_inv1n   dn_inverted     DN              VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ the extra stage keeps the polarities
Ndn_inv1p   dn_inverted     DN              VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndn_inv2n   dn_steer_gate   dn_inverted     VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndn_inv2p   dn_steer_gate   dn_inverted     VDD  VDD  pmos_lvt l=21n nfin=3 asej=1.997e-15 adej=1.997e-15 psej=1.87e-07 pdej=1.87e-07   $ steering off as fast as the nMOS side's
Ndn_inv3n   dn_switch_gate  dn_steer_gate   VSS  VSS  nmos_lvt l=21n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Ndn_inv3p   dn_switch_gate  dn_steer_gate   VDD  VDD  pmos_lvt l=21n nfin=7 asej=5.561e-15 adej=5.561e-15 psej=4.03e-07 pdej=4.03e-07   $ turns 32 pMOS fins off as fast as Nup_inv2n turns 24 off
Nupb_loadn  upb_load        UPB             VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ same load as on UP
Nupb_loadp  upb_load        UPB             VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Ndnb_loadn  dnb_load        DNB             VSS  VSS  nmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07   $ same load as on DN
Ndnb_loadp  dnb_load        DNB             VDD  VDD  pmos_lvt l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- switches and steering -----------------------------------------------------
* The idle current is steered to the opposite rail, so that the DAC drains stay
* near VREF and the pulses start at full current. Steering it into VREF instead
* kept the drains at their switched level, but VREF then took the idle side's
* current whenever one side stayed on, and the DN current at code 32 rose from 51
* to 147 uA with DN held on (cp bench, ss).
Nup_switch  VCP  up_switch_gate  sink_drain    VSS  nmos_lvt l=21n nfin=24 asej=2.071e-14 adej=2.071e-14 psej=1.321e-06 pdej=1.321e-06   $ 35 mV drop at 64 uA, tt
Nup_steer   VDD  up_steer_gate   sink_drain    VSS  nmos_lvt l=21n nfin=10 asej=8.234e-15 adej=8.234e-15 psej=5.65e-07 pdej=5.65e-07   $ idle drain level near the switched one
Ndn_switch  VCP  dn_switch_gate  source_drain  VDD  pmos_lvt l=21n nfin=32 asej=2.784e-14 adej=2.784e-14 psej=1.753e-06 pdej=1.753e-06   $ 35 mV drop at 64 uA, tt
Ndn_steer   VSS  dn_steer_gate   source_drain  VDD  pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07   $ idle drain level near the switched one

* ---- wire loads ----------------------------------------------------------------
Cw_replica_sink    replica_sink    VSS  {0.15f * wire * cscale}
Cw_replica_source  replica_source  VSS  {0.15f * wire * cscale}
Cw_enable_b        enable_b        VSS  {0.15f * wire * cscale}
Cw_nbias_on        nbias_on        VSS  {0.15f * wire * cscale}
Cw_pbias_on        pbias_on        VSS  {0.15f * wire * cscale}
Cw_gate_n5         gate_n5         VSS  {0.15f * wire * cscale}
Cw_gate_n4         gate_n4         VSS  {0.15f * wire * cscale}
Cw_gate_n3         gate_n3         VSS  {0.15f * wire * cscale}
Cw_gate_n2         gate_n2         VSS  {0.15f * wire * cscale}
Cw_gate_n1         gate_n1         VSS  {0.15f * wire * cscale}
Cw_gate_n0         gate_n0         VSS  {0.15f * wire * cscale}
Cw_gate_p5         gate_p5         VSS  {0.15f * wire * cscale}
Cw_gate_p4         gate_p4         VSS  {0.15f * wire * cscale}
Cw_gate_p3         gate_p3         VSS  {0.15f * wire * cscale}
Cw_gate_p2         gate_p2         VSS  {0.15f * wire * cscale}
Cw_gate_p1         gate_p1         VSS  {0.15f * wire * cscale}
Cw_gate_p0         gate_p0         VSS  {0.15f * wire * cscale}
Cw_sink_drain      sink_drain      VSS  {0.15f * wire * cscale}
Cw_source_drain    source_drain    VSS  {0.15f * wire * cscale}
Cw_up_steer_gate   up_steer_gate   VSS  {0.15f * wire * cscale}
Cw_up_switch_gate  up_switch_gate  VSS  {0.15f * wire * cscale}
Cw_dn_inverted     dn_inverted     VSS  {0.15f * wire * cscale}
Cw_dn_steer_gate   dn_steer_gate   VSS  {0.15f * wire * cscale}
Cw_dn_switch_gate  dn_switch_gate  VSS  {0.15f * wire * cscale}
Cw_upb_load        upb_load        VSS  {0.15f * wire * cscale}
Cw_dnb_load        dnb_load        VSS  {0.15f * wire * cscale}

.ends ulualf_cp

* ---- gate select of one DAC bit -----------------------------------------------
* l=42n on the pass switches cuts their leakage into the bias lines when the bit
* is off, which at 125 C and l=21n upset the matching at VREF by 0.76 %.
.subckt ulualf_cp_select CODE NBIAS PBIAS GATE_N GATE_P VDD VSS
Ninv_n     code_b  CODE    VSS    VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08   $ static, minimum
Ninv_p     code_b  CODE    VDD    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npass_n    GATE_N  CODE    NBIAS  VSS  nmos_lvt l=42n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Noff_n     GATE_N  code_b  VSS    VSS  nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Npass_p    GATE_P  code_b  PBIAS  VDD  pmos_lvt l=42n nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Noff_p     GATE_P  CODE    VDD    VDD  pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Cw_code_b  code_b  VSS     {0.15f * wire * cscale}
.ends ulualf_cp_select
