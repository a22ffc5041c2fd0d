# loop: the ring locked to the time grid at a 4 ps step

With a 4 ps maximum step, which every point of the whole-loop runs takes, the phase error of the loop bench at tt fell in stairs: flat to within 0.01 ps for 8 to 16 reference cycles, then down by about 4 ps in one cycle, from 40 ps at 40 ns to 11.5 ps at 400 ns (schematic, residual 15.2 ps). At 5 GHz the ring's period is exactly 50 steps, so each edge sat at the same place on the time grid, and the integration error, which depends on that place, held the ring at 50 steps a period against the loop until it slipped by one step. The behavioural ring, whose edges come from a smooth phase integrator, decayed without stairs.

The maximum step is now 3.95 ps at tt and ss (50.6 steps a period) and 3.3 ps at ff (60.6). The next run at tt decayed smoothly, from 93.7 ps to a residual of 9.35 ps (loop bench under signoff sim), and the cycles bench's charge with REF 20 ps early and late went from +3.2 and -8.5 fC to +7.3 and -5.8 fC.
