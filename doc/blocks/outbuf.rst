Output buffer (outbuf)
----------------------

The outbuf takes the ring phases P0 on IN and N0 on INB, each into a 1-fin inverter, so both phases see the same two-fin load. A cross-coupled pair of 1-fin inverters between the two inverter outputs makes them switch together, at a point set by both phases. A 2-fin inverter follows on each side. The INB side drives CLK_OUT through 8 nMOS and 10 pMOS fins, the current ratio of the l = 21 nm tables, and the IN side drives DIV_OUT through a 2-fin inverter. CLK_OUT is in phase with IN. The block has 16 transistors.

The first-cut figures below are schematic results of the outbuf bench at each corner. The phases come from a differential clock through 200 Ohm with 18 ps edges and 1 fF of route each. CLK_OUT carries 5 fF of route and four BUFx4_ASAP7_75t_R inputs, and DIV_OUT carries 1 fF and the divider at M = 8. A second copy of the buffer with the same loads is driven by the ring itself, with VCTRL held at VDD / 2. Duty cycle and delay are read at VDD / 2, and power is drawn from the buffer's own supply, charging of both loads included.

.. list-table::
   :header-rows: 1

   * - Figure (outbuf bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - CLK_OUT duty cycle at 2.5 GHz (%)
     - 50.27
     - 50.36
     - 50.19
     - 45 to 55
   * - CLK_OUT duty cycle at 5 GHz (%)
     - 50.55
     - 50.71
     - 50.37
     - 45 to 55
   * - CLK_OUT duty cycle at 8 GHz (%)
     - 50.94
     - 51.18
     - 50.64
     - 45 to 55
   * - CLK_OUT duty cycle at 5 GHz, N0 5 ps late (%)
     - 50.97
     - 51.45
     - 50.65
     - 45 to 55
   * - Ring in band 0: frequency (GHz), CLK_OUT duty cycle (%)
     - 1.776, 50.09
     - 1.687, 50.14
     - 2.535, 50.13
     - 45 to 55
   * - Ring in band 15: frequency (GHz), CLK_OUT duty cycle (%)
     - 8.04, 50.74
     - 6.03, 50.77
     - 10.21, 50.81
     - 45 to 55
   * - DIV_OUT duty cycle at 5 GHz (%)
     - 49.60
     - 48.99
     - 49.81
     -
   * - Delay from P0 to CLK_OUT at 5 GHz (ps)
     - 30.2
     - 39.9
     - 23.8
     -
   * - Power at 5 GHz with its loads (uW)
     - 27.6
     - 25.7
     - 30.5
     - at most 500
   * - CLK_OUT duty cycle at 5 / 8 GHz with wire = 2 (%)
     - 50.75 / 51.15
     - 50.65 / 50.36
     - 50.59 / 51.05
     - 45 to 55
   * - CLK_OUT duty cycle from the ring in band 15 with wire = 2 (%)
     - 51.06
     - 50.76
     - 51.17
     - 45 to 55
   * - Power at 5 GHz with wire = 2 (uW)
     - 44.3
     - 41.9
     - 47.1
     - at most 500
   * - Bench CPU time (s)
     - 88
     - 97
     - 113
     -

The bench was also run once at points outside the sign-off corners: ss at -40 C with 0.665 V and with 0.735 V, ff at 125 C and 0.665 V, ss transistors with ff passives (rscale 0.8, cscale 0.9) at 125 C and 0.665 V, and ff transistors with ss passives (rscale 1.2, cscale 1.1) at -40 C and 0.735 V. Every CLK_OUT duty cycle there, from the clock and from the ring, lies between 50.03 % and 51.41 %, and the power at 5 GHz between 22.7 and 34.3 uW.

Every kit-cell output in the bench carries 1 fF, as the tree outputs do in the top level. Left unloaded, they stop the transient at ff with a time step too small.
