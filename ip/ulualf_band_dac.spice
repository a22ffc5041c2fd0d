* ==============================================================================
*  ulualf_band_dac.spice
*  Band voltage from a resistor ladder, tree and filter
* ==============================================================================

.subckt ulualf_band_dac BAND3 BAND2 BAND1 BAND0 FAST VBAND VDD VSS

* ---- ladder ------------------------------------------------------------------
* The ladder stands on a diode of the ring's band-device type, so every tap
* moves with that device's threshold. Tap k sits at VBASE + x (VDD - VBASE),
* with x in the comments. A ladder of plain shares of VDD put its steps in the
* band devices' subthreshold region at ss and -40 C, where they opened gaps
* between bands, and put band 0 too high at ff and 125 C. The steps give
* every pair of bands about the same overlap at the corners and crossings,
* and put 5 GHz inside the window at tt, ss and ff. The total of 1.9 kOhm
* sets 220 uA through the ladder at tt and keeps the FAST settling under
* 15 ns at ss.
Nbase    base   base   VSS    VSS  nmos_lvt l=42n nfin=32 nf=8 asej=1.392e-13 adej=1.113e-13 psej=8.765e-06 pdej=7.012e-06   $ 0.9 uA/fin at tt, the band devices' type and length
Rbase    tap0   base   {38.0 * rscale}     $ tap0  0.0200
R01      tap1   tap0   {56.2 * rscale}     $ tap1  0.0496
R02      tap2   tap1   {60.2 * rscale}     $ tap2  0.0813
R03      tap3   tap2   {63.3 * rscale}     $ tap3  0.1146
R04      tap4   tap3   {71.8 * rscale}     $ tap4  0.1524
R05      tap5   tap4   {73.7 * rscale}     $ tap5  0.1912
R06      tap6   tap5   {76.6 * rscale}     $ tap6  0.2315
R07      tap7   tap6   {82.5 * rscale}     $ tap7  0.2749
R08      tap8   tap7   {92.2 * rscale}     $ tap8  0.3234
R09      tap9   tap8   {101.1 * rscale}    $ tap9  0.3766
R10      tap10  tap9   {111.1 * rscale}    $ tap10 0.4351
R11      tap11  tap10  {124.1 * rscale}    $ tap11 0.5004
R12      tap12  tap11  {147.1 * rscale}    $ tap12 0.5778
R13      tap13  tap12  {178.6 * rscale}    $ tap13 0.6718
R14      tap14  tap13  {234.3 * rscale}    $ tap14 0.7951
R15      VDD    tap14  {389.3 * rscale}

* ---- code complements --------------------------------------------------------
Nband0_p band0b BAND0 VDD VDD pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband0_n band0b BAND0 VSS VSS nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband1_p band1b BAND1 VDD VDD pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband1_n band1b BAND1 VSS VSS nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband2_p band2b BAND2 VDD VDD pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband2_n band2b BAND2 VSS VSS nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband3_p band3b BAND3 VDD VDD pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nband3_n band3b BAND3 VSS VSS nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nfast_p  fastb  FAST  VDD VDD pmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07
Nfast_n  fastb  FAST  VSS VSS nmos_lvt l=21n nfin=8 asej=6.452e-15 adej=6.452e-15 psej=4.57e-07 pdej=4.57e-07

* ---- selection tree ----------------------------------------------------------
* Each switch is a single device of the type that conducts best at its own
* voltages at every corner: nMOS up to tap5 (0.359 V at tt), pMOS above. Only
* the lower half at the last level spans both and takes a transmission gate.
* Sizes come from the worst on-resistance per fin at ss, 14 to 31 kOhm, and
* keep each switch near 70 Ohm.

* BAND0
Nt0      a0     band0b tap0   VSS  nmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Nt1      a0     BAND0  tap1   VSS  nmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Nt2      a1     band0b tap2   VSS  nmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nt3      a1     BAND0  tap3   VSS  nmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nt4      a2     band0b tap4   VSS  nmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nt5      a2     BAND0  tap5   VSS  nmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nt6      a3     BAND0  tap6   VDD  pmos_lvt l=21n nfin=400 asej=3.557e-13 adej=3.557e-13 psej=2.163e-05 pdej=2.163e-05
Nt7      a3     band0b tap7   VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nt8      a4     BAND0  tap8   VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nt9      a4     band0b tap9   VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nt10     a5     BAND0  tap10  VDD  pmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nt11     a5     band0b tap11  VDD  pmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nt12     a6     BAND0  tap12  VDD  pmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Nt13     a6     band0b tap13  VDD  pmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Nt14     a7     BAND0  tap14  VDD  pmos_lvt l=21n nfin=160 asej=1.419e-13 adej=1.419e-13 psej=8.665e-06 pdej=8.665e-06
Nt15     a7     band0b VDD    VDD  pmos_lvt l=21n nfin=160 asej=1.419e-13 adej=1.419e-13 psej=8.665e-06 pdej=8.665e-06

* BAND1
Na0      b0     band1b a0     VSS  nmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Na1      b0     BAND1  a1     VSS  nmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Na2      b1     band1b a2     VSS  nmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Na3      b1     band1b a3     VDD  pmos_lvt l=21n nfin=400 asej=3.557e-13 adej=3.557e-13 psej=2.163e-05 pdej=2.163e-05
Na4      b2     BAND1  a4     VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Na5      b2     band1b a5     VDD  pmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Na6      b3     BAND1  a6     VDD  pmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05
Na7      b3     band1b a7     VDD  pmos_lvt l=21n nfin=160 asej=1.419e-13 adej=1.419e-13 psej=8.665e-06 pdej=8.665e-06

* BAND2
Nb0      c0     band2b b0     VSS  nmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nb1      c0     band2b b1     VDD  pmos_lvt l=21n nfin=400 asej=3.557e-13 adej=3.557e-13 psej=2.163e-05 pdej=2.163e-05
Nb2      c1     BAND2  b2     VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nb3      c1     band2b b3     VDD  pmos_lvt l=21n nfin=200 asej=1.775e-13 adej=1.775e-13 psej=1.083e-05 pdej=1.083e-05

* BAND3
Nc0_n    vsel   band3b c0     VSS  nmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nc0_p    vsel   BAND3  c0     VDD  pmos_lvt l=21n nfin=240 asej=2.132e-13 adej=2.132e-13 psej=1.299e-05 pdej=1.299e-05
Nc1      vsel   band3b c1     VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05

* ---- output filter -----------------------------------------------------------
* RF and CF put the pole near 0.5 MHz (under 2 MHz at ff). FAST shorts RF for
* every preset so that VBAND follows a new code within about 13 ns.
Rf       vsel   VBAND  {30k * rscale}
Cf       VBAND  VSS    {10p * cscale}
Nfast_bn vsel   FAST   VBAND  VSS  nmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05
Nfast_bp vsel   fastb  VBAND  VDD  pmos_lvt l=21n nfin=320 asej=2.844e-13 adej=2.844e-13 psej=1.731e-05 pdej=1.731e-05

* ---- wire loads --------------------------------------------------------------
Cw_base   base   VSS {0.15f * wire * cscale}
Cw_tap0   tap0   VSS {0.15f * wire * cscale}
Cw_tap1   tap1   VSS {0.15f * wire * cscale}
Cw_tap2   tap2   VSS {0.15f * wire * cscale}
Cw_tap3   tap3   VSS {0.15f * wire * cscale}
Cw_tap4   tap4   VSS {0.15f * wire * cscale}
Cw_tap5   tap5   VSS {0.15f * wire * cscale}
Cw_tap6   tap6   VSS {0.15f * wire * cscale}
Cw_tap7   tap7   VSS {0.15f * wire * cscale}
Cw_tap8   tap8   VSS {0.15f * wire * cscale}
Cw_tap9   tap9   VSS {0.15f * wire * cscale}
Cw_tap10  tap10  VSS {0.15f * wire * cscale}
Cw_tap11  tap11  VSS {0.15f * wire * cscale}
Cw_tap12  tap12  VSS {0.15f * wire * cscale}
Cw_tap13  tap13  VSS {0.15f * wire * cscale}
Cw_tap14  tap14  VSS {0.15f * wire * cscale}
Cw_a0     a0     VSS {0.15f * wire * cscale}
Cw_a1     a1     VSS {0.15f * wire * cscale}
Cw_a2     a2     VSS {0.15f * wire * cscale}
Cw_a3     a3     VSS {0.15f * wire * cscale}
Cw_a4     a4     VSS {0.15f * wire * cscale}
Cw_a5     a5     VSS {0.15f * wire * cscale}
Cw_a6     a6     VSS {0.15f * wire * cscale}
Cw_a7     a7     VSS {0.15f * wire * cscale}
Cw_b0     b0     VSS {0.15f * wire * cscale}
Cw_b1     b1     VSS {0.15f * wire * cscale}
Cw_b2     b2     VSS {0.15f * wire * cscale}
Cw_b3     b3     VSS {0.15f * wire * cscale}
Cw_c0     c0     VSS {0.15f * wire * cscale}
Cw_c1     c1     VSS {0.15f * wire * cscale}
Cw_vsel   vsel   VSS {0.15f * wire * cscale}
Cw_band0b band0b VSS {0.15f * wire * cscale}
Cw_band1b band1b VSS {0.15f * wire * cscale}
Cw_band2b band2b VSS {0.15f * wire * cscale}
Cw_band3b band3b VSS {0.15f * wire * cscale}
Cw_fastb  fastb  VSS {0.15f * wire * cscale}
.ends ulualf_band_dac
