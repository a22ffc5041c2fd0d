# pfd: reset pulse too long with doubled wire loads

With a single-fin l = 105 nm inverter as the reset delay, the reset pulse was 35 ps at ff and 63 ps at ss, but 83 ps at ss with wire = 2, over the 80 ps limit of the block. Holding only the four reset-path wire loads at their single value brought it back to 67 ps, so the weak reset path carried most of the wire sensitivity.

The delay inverter is now l = 84 nm with three fins, and the NOR has three pMOS and two nMOS fins, so the wire is a small part of every reset-path load. The outputs were widened to four fins at the same time for the pump's 24 to 32 fin switches. With the pump as load the pulse is 34 ps at ff and 76 ps at ss with wire = 2.
