# pfd: operating point fails on the floating state node

The first detector had no keeper. Its operating point returned NaN on every node, and no transient could start. In each flop the state node has no DC path while the clock is low and the precharge node is high, which left the matrix singular there.

A weak keeper (l = 84 nm, one fin each side) now closes a loop from the first output inverter back onto the state node. The operating point converges, and a state held across the low clock phase for 2.5 ns moved by under 2 mV at ss, tt and ff.
