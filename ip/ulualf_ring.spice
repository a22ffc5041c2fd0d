* ==============================================================================
*  ulualf_ring.spice
*  Four-stage pseudo-differential ring with nMOS feedback
* ==============================================================================

* ---- delay cell --------------------------------------------------------------
* Each half is an inverter whose pull-down runs through a tail of its own (ta,
* tb). The tails must stay apart: a shared tail reaches VSS through the other
* half's on inverter and its cross-coupled device, and bypasses the starving.
.subckt ulualf_ring_cell INA INB OUTA OUTB VCTRL VBAND VDD VSS

* inverters
* Every device on a phase node has two fingers, so that its drain is the one
* inner strip and the node carries half the junction of a single finger.
Npa    OUTA  INA    VDD  VDD  pmos_lvt  l=42n nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07   $ 21 uA/fin at VSG 0.7 V, pmos_lvt l=42n table
Nna    OUTA  INA    ta   VSS  nmos_lvt  l=42n nfin=24 nf=2 asej=4.141e-14 adej=2.071e-14 psej=2.642e-06 pdej=1.321e-06   $ 1.5 times the pull-up, so the tail sets the fall
Npb    OUTB  INB    VDD  VDD  pmos_lvt  l=42n nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07
Nnb    OUTB  INB    tb   VSS  nmos_lvt  l=42n nfin=24 nf=2 asej=4.141e-14 adej=2.071e-14 psej=2.642e-06 pdej=1.321e-06

* cross-coupled feedback
* Unstarved and as strong as the pull-up, so that two high outputs are pulled
* toward mid-rail, where the pair resolves them. This breaks the common-mode
* latch at power-up.
Nxa    OUTA  OUTB   VSS  VSS  nmos_lvt  l=42n nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07   $ 30 uA/fin at VGS 0.7 V, nmos_lvt l=42n table
Nxb    OUTB  OUTA   VSS  VSS  nmos_lvt  l=42n nfin=16 nf=2 asej=2.716e-14 adej=1.358e-14 psej=1.778e-06 pdej=8.89e-07

* band starving
Nba    ta    VBAND  u    VSS  nmos_lvt  l=42n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07   $ 1.5 to 14 uA/fin at VGS 0.3 to 0.49 V, moderate inversion
Nbb    tb    VBAND  u    VSS  nmos_lvt  l=42n nfin=16 asej=1.358e-14 adej=1.358e-14 psej=8.89e-07 pdej=8.89e-07

* fine tuning
* Ns and Npc set the degeneration of the band devices at u, so that their part
* of the gain follows the band. Nt adds current at the tails and lifts the gain
* at the top of the window, where the degeneration alone compresses. Nt2
* limits that current in the low bands, where it would dominate. Ns is slvt
* because an lvt device is in weak inversion at the bottom of the window.
Ns     u     VCTRL  VSS  VSS  nmos_slvt l=42n nfin=20 asej=1.714e-14 adej=1.714e-14 psej=1.105e-06 pdej=1.105e-06   $ 0.9 to 21 uA/fin at VGS 0.21 to 0.49 V
Nf     u     VDD    VSS  VSS  nmos_lvt  l=42n nfin=15 asej=1.269e-14 adej=1.269e-14 psej=8.35e-07 pdej=8.35e-07   $ fixed part of the degeneration, sets the span
Npc    u     VCTRL  VDD  VDD  pmos_lvt  l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08    $ a few uA into u, lifts the gain at low VCTRL
Nta    ta    VCTRL  wa   VSS  nmos_lvt  l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Ntb    tb    VCTRL  wb   VSS  nmos_lvt  l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.9e-08 pdej=7.9e-08
Nt2a   wa    VBAND  VSS  VSS  nmos_lvt  l=42n nfin=6 asej=4.67e-15 adej=4.67e-15 psej=3.49e-07 pdej=3.49e-07
Nt2b   wb    VBAND  VSS  VSS  nmos_lvt  l=42n nfin=6 asej=4.67e-15 adej=4.67e-15 psej=3.49e-07 pdej=3.49e-07

* wire loads
Cw_ta  ta    VSS  {0.15f * wire * cscale}
Cw_tb  tb    VSS  {0.15f * wire * cscale}
Cw_u   u     VSS  {0.15f * wire * cscale}
Cw_wa  wa    VSS  {0.15f * wire * cscale}
Cw_wb  wb    VSS  {0.15f * wire * cscale}
.ends ulualf_ring_cell

* ---- ring --------------------------------------------------------------------
* The last stage is crossed back into the first, so the differential loop has
* five inversions and oscillates. The common mode sees four and can latch,
* which the cross-coupled devices prevent.
.subckt ulualf_ring VCTRL VBAND P3 P2 P1 P0 N3 N2 N1 N0 VDD VSS
Xstage0  N3 P3 P0 N0 VCTRL VBAND VDD VSS ulualf_ring_cell
Xstage1  P0 N0 P1 N1 VCTRL VBAND VDD VSS ulualf_ring_cell
Xstage2  P1 N1 P2 N2 VCTRL VBAND VDD VSS ulualf_ring_cell
Xstage3  P2 N2 P3 N3 VCTRL VBAND VDD VSS ulualf_ring_cell
.ends ulualf_ring
