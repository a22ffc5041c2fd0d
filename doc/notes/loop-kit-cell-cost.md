# loop: extracted kit cells cost more than the ring

With the kit's extracted cell netlists, the four BUFx4_ASAP7_75t_R loads on CLK_OUT and the PUMP_EN buffer made a behavioural loop run ten times slower, because of their many small parasitic resistors and the nodes they add. Their inputs are all the PLL sees of them.

The kit cells are now taken from the kit's CDL netlist (transistors only, ports in the order of its SPICE netlist), which cut that run from 10.8 to 4.1 s.
