# div: bench transient stops at large time steps

The first div bench set the maximum step to 1/50 of the input period. At 2.5 GHz (8 ps) and at 1 GHz (20 ps) the run stopped with a time step too small within the first 40 ps at tt and ff (schematic), with the trouble reported at P0 or N0, and the ratio read from the short record was wrong.

The bench now holds the step at 4 ps, or 1/50 of the period above 5 GHz, and every run passes at tt, ss and ff. This is the loop's step, and larger steps are not safe for a deck that contains the divider.

With junction areas on every transistor, the 1 GHz run at ss stopped again, with a
time step too small at 33 ns (trouble at the divider's supply meter). At a 2 ps step
it passes (div_ok_1ghz = 1, 135 s of CPU for the whole bench at ss, schematic,
`python3 -m ulualf.blockbench div --corner ss` from commit 1dc1476 on), and the
1 GHz run now uses 2 ps at every corner.
