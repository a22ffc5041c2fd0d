# loop: time step stalls at ff from nets with no capacitor of their own

With the smooth REF source, the first bracketing run at ff stopped 0.19 ns in with "time step too small" at REF_IN. Tightening the truncation-error control from trtol = 7 to trtol = 1 passed that 14 ns run, but later runs stalled again at other times (0.03 to 8 ns), always naming REF_IN. Gear, BE, a larger itl4, a smaller xmu, a smaller or larger gmin, no rshunt, a larger capacitor on REF_IN, an RC on the source and a kit buffer driving REF_IN all stalled at the same or another point; a shorter maximum step or a larger rshunt passed 9 ns by moving the trajectory. Once a run stalls, every node voltage and device current is NaN, so the named node is only the first one of the matrix.

The same stall came back in the ring start-up bench at ff, in 3 s, at a stand-in inverter whose output had no capacitor (schematic, band 0, VCTRL at its lowest). A 0.135 fF load on that net passed the run. In the whole loop the only such nets were the internal nets of the kit buffer cells, which the kit's CDL netlist gives without wiring: the PUMP_EN buffer and the four clock-tree buffers on CLK_OUT, which switch at every ring edge.

Every internal net of a kit cell now carries the same 0.15 fF wire load as the blocks' internal nets (ulualf/kitcells.py), and bench stand-ins carry one on their outputs. The bracketing run that had stalled at 7.86 ns passed 14 ns at ff. The loop decks keep trap with trtol = 1 and a 4 ps maximum step, which every point already takes.

The wire loads did not end it. The next check run at ff, with REF timed from the bracketing runs, stalled at 7.70 ns, on a falling REF edge, as the first stall had on a falling FB edge: both at the detector channel's falling clock, where its precharge node rises. Gear of order 2 stalled at 4.43 ns of the same run, while a 3 ps maximum step ran all 12 ns (schematic). The cause inside the device evaluation was not found: once a run stalls, every node and device figure reads NaN.

The loop decks take a shorter maximum step at ff than at tt and ss. A 2.95 ps step ran the whole loop bench at ff without a stall (locked, residual 5.48 ps), but its 135600 points at 18.4 ms took 44.9 minutes of CPU, against the bench's 45. The step at ff is now 3.3 ps (121200 points), kept off a whole fraction of the 200 ps period (see the note on the time grid). The loop bench prints the step it used.

The sign-off run at ff with the 3.3 ps step ran through without a stall: locked, residual 5.86 ps, 37 minutes for the bench.
