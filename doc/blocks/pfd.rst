Phase-frequency detector (pfd)
------------------------------

The pfd is a tri-state detector built from two identical channels, one clocked by REF_IN and one by FB. Each channel buffers its input with two inverters and clocks a TSPC flop with D tied high. A NOR of the two state nodes, padded by an l = 84 nm inverter, resets both flops, which keeps UP and DN both high for a short pulse in lock and removes the dead zone. UP is asserted when REF_IN is ahead of FB. QB leaves the flop through two inverters and Q through a transmission gate and an inverter, and the equal stage count lets UP and UPB (and DN and DNB) cross together. The pump drives its switches from UP and DN alone and loads UPB and DNB equally. A weak keeper holds each state node while its clock is low. CLK_REF has a two-inverter buffer of its own on REF_IN to keep its load off the REF flop. The first input inverter has twice the nMOS fins of its pMOS, so that REF_IN's slow edge costs little more delay than FB's sharp one. The block has 52 transistors.

The first-cut figures below are schematic results of the pfd bench at each corner. REF_IN and FB are driven through 200 Ohm with 30 ps edges and carry 5 fF and 1 fF of route. The outputs drive the cp at code 32 with 1 fF of wire each, VCP is held at VREF, and CLK_REF drives a BUFx2_ASAP7_75t_R, a stand-in for the comparator clock inverter and 1 fF. The offset is the delay of the FB source edge behind the REF source edge, and widths are taken at VDD / 2.

.. list-table::
   :header-rows: 1

   * - Figure (pfd bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Reset pulse, UP and DN both high, zero offset (ps)
     - 46.3
     - 63.7
     - 35.5
     - 30 to 80
   * - Reset pulse with wire = 2 (ps)
     - 53.8
     - 76.4
     - 39.9
     - 30 to 80
   * - UP width minus DN width, zero offset (ps)
     - -1.18
     - -1.45
     - -0.97
     -
   * - UP width minus DN width, offset +2 ps / -2 ps (ps)
     - 0.90 / -3.29
     - 0.64 / -3.54
     - 1.10 / -3.08
     -
   * - UP width minus DN width, offset +5 ps / -5 ps (ps)
     - 3.99 / -6.40
     - 3.75 / -6.71
     - 4.18 / -6.23
     -
   * - UP width minus DN width, offset +20 ps / -20 ps (ps)
     - 19.09 / -21.65
     - 18.91 / -22.05
     - 19.30 / -21.40
     -
   * - UP width minus DN width, offset +1 ns / -1 ns (ps)
     - 999.1 / -1001.8
     - 998.8 / -1002.2
     - 999.3 / -1001.5
     -
   * - Slope of the width difference over +-2 ps
     - 1.048
     - 1.044
     - 1.045
     - near 1
   * - Slope over +-5 ps
     - 1.039
     - 1.046
     - 1.041
     - near 1
   * - Slope over +-20 ps
     - 1.018
     - 1.024
     - 1.018
     - near 1
   * - Slope over +-1 ns
     - 1.0005
     - 1.0005
     - 1.0004
     - near 1
   * - UP and UPB crossing skew, worst edge (ps)
     - 2.04
     - 2.40
     - 1.98
     -
   * - DN and DNB crossing skew, worst edge (ps)
     - 2.02
     - 2.38
     - 1.98
     -
   * - REF_IN to CLK_REF delay, rising (ps)
     - 14.7
     - 19.6
     - 11.2
     -
   * - Power in lock, pump loads included (uW)
     - 3.26
     - 3.04
     - 3.86
     -
   * - Bench CPU time (s)
     - 104
     - 106
     - 96
     -

The two channels are identical, and the width difference at zero offset comes mostly from the extra 4 fF of route on REF_IN (0.8 ps through 200 Ohm). Each output pair now crosses within about 2 ps, QB after Q, where the first cut's heavy pump load on UP had slowed UP to within 0.8 ps of UPB and left DN 4.3 ps ahead of DNB. The pump no longer takes UPB or DNB, so the skew no longer reaches its charge. The wire = 2 row is the first cut's and was not rerun. The offset bench gives the detector's share of the static phase offset in lock timing (design note on the static phase offset). Run once at corners outside the sign-off set, the reset pulse is 51.0 ps at ss, -40 C and 0.665 V, 45.1 ps at ss, -40 C and 0.735 V, and 45.5 ps at ff, 125 C and 0.665 V. A state held low through a 2.5 ns pulse, longer than the low phase of its clock, moves by less than 2 mV at tt, ss and ff. The mismatch share of the static phase error (3 ps at 3 sigma for the two paths) has not been simulated.
