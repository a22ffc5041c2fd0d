# loop: time step stalls at REF source corners

The whole transistor loop at tt stopped 31.7 or 41.3 ns into the run with "time step too small", always at the corner where a REF ramp starts (a PWL breakpoint), with the solver's step cut to 5e-24 s. KLU, the sparse solver, gear, itl4 = 100, trtol = 1, minbreak and a smaller gmin all failed at one of those two edges. A 2 ps maximum step passed but doubles the CPU, and reltol = 1e-4 passed at 40 % more CPU.

REF is now a tanh of a sine, a source with no corner and so no breakpoint, with 10-90 % edges of 24 ps (as steep as a 30 ps ramp) behind the same 200 Ohm. PUMP_EN is made the same way. The same deck then ran past both edges at a 4 ps step.
