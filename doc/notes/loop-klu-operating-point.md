# loop: operating point diverges under KLU

With `.options klu`, which had cut the CPU of a partial loop by 18 %, the operating point of a whole-loop bracketing run at tt diverged (node voltages past 1e30 V) after gmin and source stepping failed. The same deck found its operating point with the default sparse solver, and under KLU with rshunt = 1e12.

The loop decks run with rshunt = 1e12 (1 pA a volt on every node, far below the leakage of any dynamic node) to give floating nodes a DC path, and with KLU, which cut a 14 ns whole-loop run at tt from 107 to 94 s of CPU (3510 time points, schematic).

At ff the operating point under KLU failed again, this time for the first run of the loop bench with the filter held at 0.34 V, while the default solver found it and KLU found it with 0.32 V (schematic). Each loop deck is now run under KLU, and run again with the default solver where KLU finds no operating point, before any time point. The benches print how many runs took that fallback (solver_fallbacks).
