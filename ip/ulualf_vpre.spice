* ==============================================================================
*  ulualf_vpre.spice
*  One-hot choice of the preset voltage onto VPRE
* ==============================================================================

.subckt ulualf_vpre VPA VMID VPB SEL_PA SEL_MID SEL_PB VPRE VDD VSS

* ---- control inverters -------------------------------------------------------
Npa_b_n      pa_b     SEL_PA   VSS     VSS  nmos_lvt  l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Npa_b_p      pa_b     SEL_PA   VDD     VDD  pmos_lvt  l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Npa_on_n     pa_on    pa_b     VSS     VSS  nmos_lvt  l=21n nfin=2 nf=2 asej=2.211e-15 adej=1.106e-15 psej=2.66e-07 pdej=1.33e-07   $ 9 fF of switch gate
Npa_on_p     pa_on    pa_b     VDD     VDD  pmos_lvt  l=21n nfin=2 nf=2 asej=2.211e-15 adej=1.106e-15 psej=2.66e-07 pdej=1.33e-07
Nmid_b_n     mid_b    SEL_MID  VSS     VSS  nmos_lvt  l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nmid_b_p     mid_b    SEL_MID  VDD     VDD  pmos_lvt  l=21n nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07
Nmid_on_n    mid_on   mid_b    VSS     VSS  nmos_lvt  l=21n nfin=2 nf=3 asej=2.211e-15 adej=2.211e-15 psej=2.66e-07 pdej=2.66e-07   $ 12 fF of switch gate
Nmid_on_p    mid_on   mid_b    VDD     VDD  pmos_lvt  l=21n nfin=2 nf=3 asej=2.211e-15 adej=2.211e-15 psej=2.66e-07 pdej=2.66e-07
Npb_b_n      pb_b     SEL_PB   VSS     VSS  nmos_lvt  l=21n nfin=2 nf=3 asej=2.211e-15 adej=2.211e-15 psej=2.66e-07 pdej=2.66e-07   $ 14 fF of switch gate
Npb_b_p      pb_b     SEL_PB   VDD     VDD  pmos_lvt  l=21n nfin=2 nf=3 asej=2.211e-15 adej=2.211e-15 psej=2.66e-07 pdej=2.66e-07

* ---- switches ----------------------------------------------------------------
* Every gate swings from rail to rail, so a switch's overdrive is set by its
* tap voltage alone. An nMOS conducts better a fin than a pMOS at VPA and at
* VMID, and a pMOS better than an nMOS at VPB, at every corner, and a
* transmission gate would give less conductance for its fins. Each tap
* therefore takes one device of the better type. Their channel charge lands on
* VPRE while the ladder drives it, well before the charge switch opens.
* slvt gives 20 to 30 % less resistance a fin than lvt, and its off leakage
* stays near 20 pA a fin at ss.
Npa          VPA      pa_on    VPRE    VSS  nmos_slvt l=21n nfin=8 nf=18 asej=6.452e-14 adej=5.806e-14 psej=4.57e-06 pdej=4.113e-06   $ 67 Ohm at ss, 9.7 k a fin
Nmid         VMID     mid_on   VPRE    VSS  nmos_slvt l=21n nfin=8 nf=24 asej=8.387e-14 adej=7.742e-14 psej=5.941e-06 pdej=5.484e-06   $ 69 Ohm at ss, 13 k a fin
Npb          VPB      pb_b     VPRE    VDD  pmos_slvt l=21n nfin=8 nf=28 asej=9.677e-14 adej=9.032e-14 psej=6.855e-06 pdej=6.398e-06   $ 71 Ohm at ss, 16 k a fin

* ---- wire loads --------------------------------------------------------------
Cw_pa_b      pa_b     VSS  {0.15f * wire * cscale}
Cw_pa_on     pa_on    VSS  {0.15f * wire * cscale}
Cw_mid_b     mid_b    VSS  {0.15f * wire * cscale}
Cw_mid_on    mid_on   VSS  {0.15f * wire * cscale}
Cw_pb_b      pb_b     VSS  {0.15f * wire * cscale}

.ends ulualf_vpre
