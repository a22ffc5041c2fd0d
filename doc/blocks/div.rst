Feedback divider (div)
----------------------

The div divides IN by N = 2M. It follows the divider of "A 0.4-V, 90 ~ 350-MHz PLL With an Active Loop-Filter Charge Pump" (section II): an extended-TSPC divide-by-2 runs at IN, and TSPC flops run at half that rate. The divide-by-2 has seven transistors, and its first two stages are ratioed, with two nMOS fins against one pMOS fin. Its output is buffered into CLK_DIV2 and into the clock of a four-flop counter. The first flop computes the next state from the other three and M3..M0 in one complex gate, and the other three shift. For every legal M the counter runs through one cycle of M states, and each flop output has a single run of ones in it. FB is the last shift flop through an inverter, so its rising edge is one clock-to-output delay after the clock edge and carries no logic delay. The block has 77 transistors.

The counter needs no reset. From any flop state it reaches its cycle within four clocks for a legal M and within five for any other code, and every code has a single cycle. The cycle length of every M3..M0 code is given in the following table.

.. list-table::
   :header-rows: 1

   * - M3..M0 code
     - Counter cycle (clocks)
     - N
   * - 4 to 8
     - M
     - 2M
   * - 0, 1, 12, 14
     - 6
     - 12
   * - 13, 15
     - 7
     - 14
   * - 2, 3, 9, 10, 11
     - 8
     - 16

The first-cut figures below are schematic results of the div bench at each corner. IN comes from the outbuf, which is driven by a differential clock through 200 Ohm with 18 ps edges and loaded as in the top level. M3..M0 come through 1 kOhm. FB drives a stand-in for the pfd's FB input (two 2-fin inverters) and 1 fF, and CLK_DIV2 drives a BUFx2_ASAP7_75t_R and 1 fF. Each M runs at its lock frequency (625 MHz times M) from the flop state that takes longest to reach the cycle. The ratio counts as correct when every FB period after the third is 2M input periods to within a quarter period.

.. list-table::
   :header-rows: 1

   * - Figure (div bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Ratio correct at M = 4, 5, 6, 7, 8
     - all
     - all
     - all
     - all
   * - FB periods before the ratio holds, M = 4 / 5 / 6 / 7 / 8
     - 0 / 1 / 2 / 2 / 2
     - 0 / 1 / 2 / 2 / 2
     - 0 / 1 / 2 / 2 / 2
     - a few
   * - CLK_DIV2 at 5 GHz in (GHz)
     - 2.500
     - 2.500
     - 2.500
     - 2.5
   * - Highest input frequency with the ratio correct, M = 5 (GHz)
     - 24 or more
     - 24 or more
     - 24 or more
     - 1.1 times the fastest ring
   * - Same with wire = 2 (GHz)
     -
     - 14
     -
     - 1.1 times the fastest ring
   * - Ratio correct at 1 GHz, M = 4
     - yes
     - yes
     - yes
     - yes
   * - Power at 5 GHz, M = 8 (uW)
     - 19.4
     - 13.9
     - 28.3
     - at most 500
   * - Bench CPU time (s)
     - 276
     - 296
     - 319
     -

The speed sweep steps through 9, 14, 19 and 24 GHz, so 24 is the top of the sweep, not a limit that was found. In the outbuf bench the ring gives 10.2 GHz at ff in band 15 with VCTRL at VDD / 2. With wire = 2 the divider still divides at 14 GHz at ss, where the ring gives 6.0 GHz in the same setting.

The bench was also run once at ss, -40 C and 0.665 V and at ff, 125 C and 0.665 V, outside the sign-off corners. Both gave the same ratios and start-up periods as the table, a top frequency of 24 GHz or more, a correct ratio at 1 GHz, and 15.0 and 19.5 uW at 5 GHz.

Every internal node has a 100 MOhm leaker to VSS, since the OSDI FinFET model adds no gmin and the operating point fails while the clock stands. A leaker draws 7 nA from a high node and moves a node held for 1 ns (half a period of CLK_DIV2 at 1 GHz) by about 15 mV, an estimate for 0.5 fF. Decks that contain the divider need a maximum step of 4 ps or less, because the bench's runs stopped with a time step too small at 8 and 20 ps.
