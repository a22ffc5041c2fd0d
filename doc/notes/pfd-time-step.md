# pfd: transient stops at reference edges

With a maximum step of 10 ps, and of 4 or 5 ps at some corners, the bench stopped with "time step too small" at node REF_IN during a reference edge. A two-inverter chain driven through 200 Ohm and 5 fF failed the same way at 2 and 4 ps, with a trap or gear method, with tighter tolerances, and when REF_IN was driven by a BUFx2 instead of the resistor. The steps grow by a factor of two up to the maximum through the edges, and the step before the failure moved the first inverter output by 0.3 V.

The bench runs with a 1 ps maximum step, which passed at tt, ss and ff for both chains and for the full bench. The loop's 4 ps step is at risk from the same cause.
