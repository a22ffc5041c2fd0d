# cmp: bench transient stops on clock edges

With a 64 ps maximum step the cmp bench stopped with "time step too small" in the first reference edge at tt. A 4 ps maximum step passed at tt and ss, but stopped at 9.03 ns at ff, at node REF_IN of the pfd. Two 3-fin inverters driven through 200 Ohm, with 0.15 fF on the first output, stopped the same way with trap at maximum steps of 64, 32 and 20 ps, also with tighter tolerances. They passed with 1 fF on that output, or with a 10 ps step. A copy of the model card with the gate-tunnelling current turned off (igcmod = 0) cleared the two-inverter case, but the bench still stopped at 0.14 ns at ff with a 10 ps step.

The bench runs with a 2 ps maximum step, which passed at tt, ss and ff. It costs about 280 s of CPU a corner. The loop's 4 ps step is at risk from the same cause at ff.
