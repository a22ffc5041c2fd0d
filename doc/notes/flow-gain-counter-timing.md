# flow: the CLK_DIV2 counters and their clock gates missed timing

The first pass of the control logic through the flow (slow library corner,
CLK_DIV2 at 312.5 ps, 5 % derate) failed setup by 376 ps. Synthesis had
built each 13-bit edge counter as one ripple of half adders, about 800 ps from
clock to the last bit. The counters are now kept in 3-bit chunks. A chunk steps
when every chunk below it is full, and whether a chunk is full, one short of
full, or due to step is held in registers set one edge ahead, so no carry passes
between chunks within a cycle. A testbench counts 8,306 edges on either clock
edge against a plain increment, through a clear and every chunk carry.

The same run failed the clock-gating check of the rising-edge gate by 1.8 ps.
The tree builder placed the gate's latch on the register tree of CLK_DIV2 and
its AND on the short branch, so the latch's clock came 60 ps after the AND's,
inside a half-cycle path. The rising-edge gate is now the kit's integrated gate
cell in the flow (the RTL keeps the latch and AND for simulation), which the tree
builder treats as one sink. The falling-edge gate stays a latch and an OR,
because the kit has no integrated gate that idles high. An integrated gate
behind an inverter was tried for it, but the tree builder then skipped the
inverter's one-sink net and built no tree below the gate, which left 154 ps of
clock slew at the counter and 145 ps of negative slack.

With the chunked counters the chunk steps still missed setup by 15 ps on
regular-VT cells. With low-VT cells offered to the repair beside them the slack
after the clock tree was +6.9 ps at the slow corner, and +13.2 ps after routing.
The logic is now mapped on low-VT cells alone (ASAP7_USE_VT = LVT), which halves
the Liberty that every stage reads, and the routed slack at the slow corner is
+39.8 ps.
