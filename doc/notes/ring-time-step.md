# ring: time step too small above 2 ps

With a 5 ps maximum step, the ring bench stopped with a time step too small in band 1 at tt, once at 2.07 ns with the divider attached and at the first time point without it (schematic). A 2 ps step ran through, and so did every run of the sweeps since.

The ring decks hold the step at 2 ps, which is also about 1/50 of the period at the fastest frequency in the benches (about 10 GHz in band 15 at ff).
