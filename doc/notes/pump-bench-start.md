# pump: start state and time step of the pump path deck

The first pump path deck took its operating point with C1's nodes set by `.ic` and the op-amp left to find its balance. The summing node was set 16 mV off, so the op-amp sat at a rail at time zero and VCTRL jumped from 0.31 to 0.64 V when the `.ic` was released. The op-amp's slow pole-zero pair then kept the net charge of a cycle moving by 0.4 fC (6 ps) from cycle to cycle for more than 20 ns (tt, schematic). With `optran` the `.ic` only seeds the transient operating point, and VREF was still 0.18 V short of its level after 2 ns.

The start state now comes from a deck of its own, in which a 0 V source from VCTRL to VCP closes the integrator at DC. The measured deck sets C1's nodes and VCTRL to that balance by `.ic` and takes every other node's voltage as Newton's first guess. In the first mismatch run, seed 4's balance fell into a state with a DN flop set, the pump's 64 uA moved the balance, and VCTRL ran down by 70 mV a cycle in the run. The balance deck now holds the pump's switch inputs at their idle levels.

Newton leaves the detector's flops half set in every deck. They leave that state within about 0.1 ns, but a step of 10 ps or more there, or across a REF or FB edge, stopped the run with a time step too small (tt and ff, the same failure as the pfd bench). The PWL sources carry extra points, every 4 ps over the first 0.3 ns and every 10 ps (5 ps at ff) along each edge and for 160 ps after a rising edge and 80 ps after a falling one. These set breakpoints without changing the waves, and the run between edges takes steps of up to 40 ps. A search run of six cycles took 13 s of CPU at tt, against 31 s at a 5 ps maximum step. The start from idle logic, the shared 5 ps grid and the start without a grid that replaced these are in the note on the mismatch bench's start and cost.
