# div: bench transient stops at large time steps

The first div bench set the maximum step to 1/50 of the input period. At 2.5 GHz (8 ps) and at 1 GHz (20 ps) the run stopped with a time step too small within the first 40 ps at tt and ff (schematic), with the trouble reported at P0 or N0, and the ratio read from the short record was wrong.

The bench now holds the step at 4 ps, or 1/50 of the period above 5 GHz, and every run passes at tt, ss and ff. This is the loop's step, and larger steps are not safe for a deck that contains the divider.

With junction areas on every transistor, the 1 GHz run at ss stopped again, with a
time step too small at 33 ns (trouble at the divider's supply meter). At a 2 ps step
it passes (div_ok_1ghz = 1, 135 s of CPU for the whole bench at ss, schematic,
`python3 -m ulualf.blockbench div --corner ss` from commit 1dc1476 on), and the
1 GHz run now uses 2 ps at every corner.

At the crossing point ff_slow_passives (ff devices, -40 C, 0.735 V, slow
passives), with junction areas, the 1 GHz run gave div_ok_1ghz = 0 at a 2 ps
step and at a 1 ps step alike, and the operating point of the CLK_DIV2 and
power run failed (transient operating point, trouble at the outbuf's input).
With 10 GOhm shunts on every node (rshunt) the whole bench passes there,
div_ok_1ghz = 1 and the ratio at M = 4 to 8, the speed range to 24 GHz and
the power as at ff (`python3 -m ulualf.blockbench div --corner
ff_slow_passives` on a copy of commit 0e76c10 with the shunts, 177 s of CPU).
A shunt of 10 GOhm holds a dynamic node of 1 fF for 10 us, against the 0.5 ns
that the 1 GHz run holds it, so the miscount was a numerical one. The bench
keeps the shunts at every corner.
