* ==============================================================================
*  ulualf_bias.spice
*  Supply-proportional bias currents and reference ladders
* ==============================================================================

.subckt ulualf_bias EN PRE IBIAS_CP IBIAS_ALF VLO VMID VHI VPA VPB VDD VSS

* ---- threshold ladder --------------------------------------------------------
* Not gated by EN. With an enable switch in the ladder the restart at EN high
* was a hard convergence case, and the ladder costs only 7 uW while disabled.
Rlo          VSS           VLO           {21k * rscale}
Rlo_half     VLO           half          {14k * rscale}
Rhalf_hi     half          VHI           {14k * rscale}
Rhi          VHI           VDD           {21k * rscale}
Clo          VLO           VSS           {1p * cscale}                          $ against comparator kickback
Chi          VHI           VSS           {1p * cscale}
Chalf        half          VSS           {0.5p * cscale}

* ---- error amplifier ---------------------------------------------------------
Rtail        VDD           tail          {60k * rscale}                         $ 2.8 uA at tt
Nsense_in    mirror        sense   tail    VDD  pmos_lvt l=42n  nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07   $ gm/ID 35 at 44 nA a fin (pmos_lvt l=42n table), offset sigma 2.5 mV
Nhalf_in     gate          half    tail    VDD  pmos_lvt l=42n  nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07
Nload_diode  mirror        mirror  load_en VSS  nmos_lvt l=336n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07         $ 0.29 V, close to the mirror gate
Nload        gate          mirror  load_en VSS  nmos_lvt l=336n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nload_en     load_en       EN      VSS     VSS  nmos_lvt l=21n  nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07         $ 1.3 k on
Nload_off    load_en       EN      VDD     VDD  pmos_lvt l=21n  nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08         $ defines load_en while disabled
Cgate        gate          VDD           {0.2p * cscale}                        $ dominant pole

* ---- reference and output mirror ---------------------------------------------
Nreference   sense         gate    VDD     VDD  pmos_lvt l=672n nfin=24 asej=2.071e-14 adej=2.071e-14 psej=1.321e-06 pdej=1.321e-06        $ gm/ID 10, gm/gds 43 at 10 uA
RB           sense         VSS           {35k * rscale}                         $ I = 0.5 VDD / RB
Nout_cp      IBIAS_CP      gate    VDD     VDD  pmos_lvt l=672n nfin=24 asej=2.071e-14 adej=2.071e-14 psej=1.321e-06 pdej=1.321e-06
Nout_alf     IBIAS_ALF     gate    VDD     VDD  pmos_lvt l=672n nfin=24 asej=2.071e-14 adej=2.071e-14 psej=1.321e-06 pdej=1.321e-06
Ngate_off    gate          EN      VDD     VDD  pmos_lvt l=42n  nfin=2 asej=1.106e-15 adej=1.106e-15 psej=1.33e-07 pdej=1.33e-07

* ---- preset ladder -----------------------------------------------------------
* 900 Ohm from end to end at tt, the two switches included, for a VMID source
* resistance under 300 Ohm at ss. The taps sit at VSS while PRE is low.
Npre_bar_n   pre_bar       PRE     VSS     VSS  nmos_lvt l=21n  nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07         $ 30 fF of switch gate in about 70 ps (inverter table)
Npre_bar_p   pre_bar       PRE     VDD     VDD  pmos_lvt l=21n  nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Npre_buf_n   pre_buf       pre_bar VSS     VSS  nmos_lvt l=21n  nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Npre_buf_p   pre_buf       pre_bar VDD     VDD  pmos_lvt l=21n  nfin=4 asej=2.888e-15 adej=2.888e-15 psej=2.41e-07 pdej=2.41e-07
Npreset_top  preset_top    pre_bar VDD     VDD  pmos_lvt l=21n  nfin=16 nf=30 asej=2.173e-13 adej=2.037e-13 psej=1.422e-05 pdej=1.334e-05   $ 15 Ohm on at tt, 7.2 k a fin
Rpb          preset_top    VPB           {308 * rscale}
Rpb_mid      VPB           VMID          {126 * rscale}
Rmid_pa      VMID          VPA           {126 * rscale}
Rpa          VPA           preset_bottom {308 * rscale}
Npreset_bot  preset_bottom pre_buf VSS     VSS  nmos_lvt l=21n  nfin=12 nf=30 asej=1.602e-13 adej=1.502e-13 psej=1.077e-05 pdej=1.01e-05   $ 15 Ohm on at tt, 5.3 k a fin
Npreset_keep VMID          pre_bar VSS     VSS  nmos_lvt l=21n  nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08

* ---- wire loads --------------------------------------------------------------
Cw_half          half          VSS  {0.15f * wire * cscale}
Cw_mirror        mirror        VSS  {0.15f * wire * cscale}
Cw_gate          gate          VSS  {0.15f * wire * cscale}
Cw_sense         sense         VSS  {0.15f * wire * cscale}
Cw_tail          tail          VSS  {0.15f * wire * cscale}
Cw_load_en       load_en       VSS  {0.15f * wire * cscale}
Cw_pre_bar       pre_bar       VSS  {0.15f * wire * cscale}
Cw_pre_buf       pre_buf       VSS  {0.15f * wire * cscale}
Cw_preset_top    preset_top    VSS  {0.15f * wire * cscale}
Cw_preset_bottom preset_bottom VSS  {0.15f * wire * cscale}

.ends ulualf_bias
