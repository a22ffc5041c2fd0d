# ring start bench: too short a run for band 0 with slow devices at -40 C

At the crossing point ss_cold (ss devices, -40 C, 0.665 V, rscale 1.2, cscale 1.1) the ring start bench failed in all three band 0 cases. The ring left the latched state within 182 ps, but its fifth rising crossing of P0 - N0 did not come before the 6 ns stop. The outbuf bench at the same point runs the ring at 0.55 GHz in band 0 with VCTRL at VDD / 2, so five cycles take about 9 ns. The run was too short for the frequency, and the ring was working.

Band 0 now runs to 20 ns, and bands 8 and 15 keep 6 ns. The maximum step stays at 2 ps, and the start times at ss_cold and ff_hot_low came out as in the first runs to every printed digit. The bench's CPU time rose from 146 to 237 s at ff_hot_low.
