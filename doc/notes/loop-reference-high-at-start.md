# loop: no operating point with REF high at time zero

At ff the check run of the loop bench, the first run with REF timed from the bracketing runs, found no operating point: gmin stepping, source stepping and the transient operating point all failed, with the default solver and with KLU alike (schematic). Its REF train was placed so that REF was high at time zero, while in the bracketing runs, which passed, it rose 1 ns in. With REF high the detector's REF flop sits between its clocked and precharged states, and the saved operating point of the low state no longer served as Newton's first guess.

The REF train now starts at its first pulse after a quarter period (and 50 ps), and the source switches the train on smoothly in the middle of the low half before that pulse, so REF is low from time zero until its first rise. A pytest case checks this for anchors all around the period.
