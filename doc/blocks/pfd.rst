Phase-frequency detector (pfd)
------------------------------

The pfd is a tri-state detector built from two identical channels, one clocked by REF_IN and one by FB. Each channel buffers its input with two inverters and clocks a TSPC flop with D tied high. A NOR of the two state nodes, followed by two minimum inverters, resets both flops, which keeps UP and DN both high for a short pulse in lock and removes the dead zone. UP is asserted when REF_IN is ahead of FB. QB leaves the flop through two inverters and Q through a transmission gate and an inverter, and the equal stage count lets UP and UPB (and DN and DNB) cross together. The pump drives its switches from UP and DN alone and loads UPB and DNB equally. A weak keeper holds each state node while its clock is low. CLK_REF has a two-inverter buffer of its own on REF_IN to keep its load off the REF flop. The first input inverter has twice the nMOS fins of its pMOS, so that REF_IN's slow edge costs little more delay than FB's sharp one. The block has 52 transistors.

The figures below are schematic results of the pfd bench at each corner, with junction areas on every transistor (``python3 -m ulualf.blockbench pfd --corner C [--wire 2]`` on commit bc9196a's pfd, the wire = 1 runs through ``python3 -m ulualf.crossings --points tt,ss,ff``). The junction loads took the first cut's reset pulse past 80 ps at ss, so the pad inverter of the reset loop is now a minimum inverter and the NOR's series pMOS pair has four fins (note on the pfd reset pulse with junction loads). REF_IN and FB are driven through 200 Ohm with 30 ps edges and carry 5 fF and 1 fF of route. The outputs drive the cp at code 32 with 1 fF of wire each, VCP is held at VREF, and CLK_REF drives a BUFx2_ASAP7_75t_R, a stand-in for the comparator clock inverter and 1 fF. The offset is the delay of the FB source edge behind the REF source edge, and widths are taken at VDD / 2.

.. list-table::
   :header-rows: 1

   * - Figure (pfd bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Reset pulse, UP and DN both high, zero offset (ps)
     - 45.8
     - 64.8
     - 33.5
     - 30 to 80
   * - Reset pulse with wire = 2 (ps)
     - 53.7
     - 77.8
     - 38.3
     - 30 to 80
   * - UP width minus DN width, zero offset (ps)
     - -1.41
     - -1.70
     - -1.22
     - -
   * - UP width minus DN width, offset +2 ps / -2 ps (ps)
     - 0.93 / -3.75
     - 0.64 / -4.04
     - 1.15 / -3.62
     - -
   * - UP width minus DN width, offset +5 ps / -5 ps (ps)
     - 4.36 / -7.25
     - 4.08 / -7.51
     - 4.59 / -7.11
     - -
   * - UP width minus DN width, offset +20 ps / -20 ps (ps)
     - 20.21 / -22.94
     - 20.28 / -23.71
     - 20.26 / -22.63
     - -
   * - UP width minus DN width, offset +1 ns / -1 ns (ps)
     - 1000.4 / -1003.0
     - 1000.5 / -1003.7
     - 1000.3 / -1002.7
     - -
   * - Slope of the width difference over +-2 ps
     - 1.170
     - 1.169
     - 1.192
     - -
   * - Slope over +-5 ps
     - 1.161
     - 1.159
     - 1.170
     - -
   * - Slope over +-20 ps
     - 1.079
     - 1.100
     - 1.072
     - -
   * - Slope over +-1 ns
     - 1.0017
     - 1.0021
     - 1.0015
     - -
   * - UP and UPB crossing skew, worst edge (ps)
     - 2.63
     - 3.26
     - 2.39
     - -
   * - DN and DNB crossing skew, worst edge (ps)
     - 2.64
     - 3.27
     - 2.41
     - -
   * - REF_IN to CLK_REF delay, rising (ps)
     - 16.6
     - 22.0
     - 12.6
     - -
   * - Power in lock, pump loads included (uW)
     - 3.86
     - 3.63
     - 4.47
     - -
   * - Bench CPU time (s)
     - 52
     - 50
     - 60
     - -

The two channels are identical, and the width difference at zero offset comes mostly from the extra 4 fF of route on REF_IN (0.8 ps through 200 Ohm). Each output pair crosses within about 2.6 ps, QB after Q, where the first cut's heavy pump load on UP had slowed UP to within 0.8 ps of UPB and left DN 4.3 ps ahead of DNB. The pump no longer takes UPB or DNB, so the skew no longer reaches its charge. The offset bench gives the detector's share of the static phase offset in lock timing (design note on the static phase offset). The reset pulse at the crossing points is in the crossings table. A state held low through a 2.5 ns pulse, longer than the low phase of its clock, moves by less than 2 mV at tt, ss and ff. The mismatch share of the static phase error (3 ps at 3 sigma for the two paths) has not been simulated.
