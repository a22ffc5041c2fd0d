# mismatch: operating points failed at ff and the bench took 450 to 495 s of CPU

At ff the balance deck of seeds 4 and 5 found no operating point. Gmin stepping, source stepping and the transient operating point all failed, every node ended at NaN, and the run of seed 4 took 112 s of CPU before it gave up. The same deck with seed 4's draws in the cp, alf and bias and the nominal pfd converged in 1.3 s, so the failure follows the seed's pfd. Newton leaves the detector's flops half set, at a balance point of the reset loop (state nodes at 0.30 V and UP at 0.65 V at tt), and the draws of those two seeds left no path from there to a solution. The cmp's output latches also sit half set at the balance (CMP_HI at 0.33 V at ss).

Most of the CPU went to gmin stepping and to breakpoints. Every balance and every transient operating point took gmin stepping (two operating points of the nominal balance took 9.6 s at tt). ngspice cuts its step to a tenth of the breakpoint spacing after every breakpoint, and the 10 ps breakpoint grids of REF and FB were offset from each other by the shift, with a 4 ps grid over the first 0.3 ns. A run of six cycles took 2362 time points, 453 of them before the first REF edge (15.5 s, tt, seed 1).

The balance deck now leaves the detector out and holds UP, DN and CLK_REF idle. A deck of the pfd and cmp alone, run as a transient from zero with the cmp's inputs held at the balance, gives both flops clear and both latches decided. Each seed's balance takes the nominal balance as Newton's first guess and converges in about 0.05 s without gmin stepping (seeds 1, 4 and 7 at tt, 1, 4 and 5 at ff), and the transient's operating point starts from the seed's balance and the idle logic. Without the start grid a half-set cmp latch resolved at 0.4 to 1 ns and stopped the run with a time step too small (ss, nominal and 16 of 20 seeds at wire = 2), which the decided latch removed.

Both sources now share one 5 ps grid of multiples of 5 ps, kept 1.5 ps clear of every edge's corner. A 10 ps shared grid cost 581 time points for three cycles but moved seed 1's zero by 0.72 ps against a run at a 5 ps maximum step and a 2.5 ps grid, and the 5 ps grid moved it by 0.05 ps (808 points, 6.2 s, tt). Breakpoints for 50 ps after a falling edge, instead of 80 ps, stopped 14 of 20 seeds with a time step too small about 60 ps after REF fell (tt). Each seed runs a settling cycle and one cycle at each of its two offsets. The first cycle after an 18 ps change of offset agreed with the next cycle at that offset to 0.001 fC.
