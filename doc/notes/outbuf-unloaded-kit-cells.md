# outbuf: unloaded kit-cell outputs stop the transient

In the first outbuf bench the four BUFx4_ASAP7_75t_R cells on CLK_OUT drove nothing. At ff with a 1 GHz input the run stopped with a time step too small at 0.55 ns (schematic). Changing the input edge, the source resistance or the tolerances moved or cleared the failure without a pattern.

Each kit-cell output in the outbuf and div benches now carries 1 fF, as the tree outputs do in the top level. The runs then pass at every corner and frequency tried.
