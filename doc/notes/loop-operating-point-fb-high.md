# loop: no operating point at tt with FB high

With junction areas on every transistor and the shorter pfd reset loop, the
whole loop's operating point failed at tt in band 9, in the loop and cycles
benches, at wire = 1 and 2. Gmin stepping, source stepping and the transient
operating point all failed, with NaN on every node. The same decks converged at
ss and ff, and at tt with the ring left free.

The start state forces the ring's first stage apart (P0 high, N0 low), so that
the ring leaves its metastable point at once. The divider then settles with FB
high, and with FB high and REF low the FB flop of the detector is transparent:
its state node, the NOR and the two reset inverters form a loop of odd
inversion, which has no settled state but its balance point (state_fb at
0.34 V, rst_a at 0.33 V). With the first cut's l = 84 nm pad inverter Newton
still found that point; with two minimum inverters its gain is higher and it
did not. A free ring left the divider with FB low, and that point converged.

The start state now holds FB low as well, as REF is, so the detector is idle at
the operating point. The operating point of the failing decks then converged
at once (tt, wire = 1 and 2, with the ring forced apart), and the loop starts
as before.

Two fallbacks were tried on the way and taken out again: solving the point with
the ring free and then forcing it from there (it converged at tt with one free
point and failed with another, whose CLK_OUT sat at the other rail), and
pulling the first stage apart from the free point in four steps (it failed at
the first step, a quarter of the way).
