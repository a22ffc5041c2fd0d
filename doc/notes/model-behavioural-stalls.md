# model: behavioural loop stalls and has no DC solution

Two faults stopped the first behavioural loop. The summing node and VCP had no DC path (ideal pump, open C1), so the operating point was singular. The output buffer, a tanh comparator with a gain of 40 driving the four kit loads directly, cut the time step to nothing at the first ring edge.

The behavioural filter now has its preset switches and the pump a 1 GOhm output resistance to VREF, and the buffer has a gain of 8 behind 100 Ohm. The behavioural loop then runs at about 1 ms of CPU a time point.
