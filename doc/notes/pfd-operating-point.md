# pfd: bench operating point lands half set

With the pump included, the default operating point (Newton, then gmin stepping) left both state nodes near 0.3 V, a balance point of the reset loop, and the pump's feedthrough dummies (drain tied to source) gave singular-matrix warnings on the way, which fail the run. Newton alone failed even on a chain of four inverters, so every ASAP7 deck here reaches the homotopy.

The bench now finds its operating point by a transient from zero (`optran 0 0 0 10p 40n 0`). Both flops then start idle, with UP and DN low, at tt, ss and ff, at wire = 2, at ss and -40 C, and at ff, 125 C and 0.665 V. A 20 ps optran step stopped with a time step too small at ss and -40 C.
