# pfd: reset pulse past 80 ps at ss with junction loads

With junction areas on every transistor, the pfd bench at ss gave a reset pulse
of 81.15 ps against the block's 30 to 80 ps (63.7 ps before), because every flop
node and the reset loop's own drains now carry their junctions. The first cut
padded the loop with an inverter of l = 84 nm and three fins.

| Variant (pfd bench, schematic) | ss | ss, wire = 2 | ff |
|---|---|---|---|
| First cut: pad inverter l = 84 nm, 3 fins | 81.15 | | 43.30 |
| Pad inverter l = 42 nm, 3 fins | 72.04 | | |
| Pad inverter l = 21 nm, 2 fins | 67.36 | 81.14 | |
| Pad inverter l = 21 nm, 2 fins, NOR pMOS pair 4 fins | | 77.78 | 33.50 |

The last row is adopted. The pulse now spans 33.5 ps at ff to 77.8 ps at ss with
wire = 2, so both ends of the window are within about 3 ps. A shorter loop at ss
would take ff below 30 ps, because every stage scales alike over the corners.

The figures come from `python3 -m ulualf.blockbench pfd --corner ss|ff [--wire 2]`
on copies of the tree with each variant, from commit 1dc1476 on.
