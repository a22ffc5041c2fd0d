# oscillator bench: time step, step error and CPU

At 50 points a cycle, band 0 at tt takes a step of about 11 ps. A run of band 0 stopped with a time step too small at 10 ps and at 7 ps, and the rerun at 2 ps that follows a stall cost 20 s of CPU for two rings (schematic). 5 ps ran through. The bench therefore caps the step at the loop's own maximum step at the corner (3.95 ps at tt and ss, 3.3 ps at ff), as the ring fit does.

The trapezoidal rule shortens the ring's period with the step. Band 8 at VDD / 2 at tt, one ring, read 4.6385, 4.6018, 4.5933 and 4.5913 GHz at 4, 2, 1 and 0.5 ps, so the error falls about four times for each halving, and the value extrapolated from 4 and 2 ps lies within 0.03 % of the one from 1 and 0.5 ps. In band 0 the ratio is nearer three, and the extrapolation from 4 and 2 ps lands within 0.06 %. At the bench's steps the error is 0.3 to 0.7 % in band 0 and under 0.2 % in band 15. Within band 0 at 4 ps it was 0.19 % at VLO and 0.36 % at VHI against the run at 2 ps (tt), so an overlap share, a difference of two band edges over a span of 10 to 30 % of the frequency, moves by about one point of its value. The bench runs the two range rings (band 0 at VLO, band 15 at VHI) again at half the step and gives range_low and range_high at a zero step. The overlap shares and gain departures come from the runs at their own step.

The real div at M = 8 holds 86 of the about 190 transistors of each ring's deck share and moved band 8's frequency by 0.001 % against the 2-fin inverter that stands in for it in the ring bands bench. Matrix loads take nine tenths of the CPU, about 11 ms a time point for each ring with its loads, so the bench keeps to one settled period a ring (1.6 cycles of the band's slowest ring, read from its second zero crossing, and longer only where a ring is slower than its guess), five rings a deck and KLU, which gave the same frequencies to six digits for an eighth less CPU. A straight line between two points scattered single periods by up to 0.04 % at 2 ps and the cubic through four points by under 0.01 %, so the crossings come from the cubic.
