# oscillator: highest frequency at ss after the junction areas

With junction areas on every transistor (commit 1dc1476) band 15 at VHI at ss fell from 6.27 GHz (commit ed47c6f) to 5.123 GHz at wire = 1 and 4.985 GHz at wire = 2 (schematic, `signoff sim signoff/ulualf.toml oscillator --corner ss`, commit 8ad5b2f). The row range_high keeps 0.12 GHz at ss, and its stretch twin range_high_wire2 is missed. At ss with wire = 2 no band holds 5 GHz, so the band search would run off the top of the bands there and the supply pushing is not measured.

The ring's own junctions cause it. With the junction areas taken out of a scratch copy of the ring cell alone, the oscillator bench's decks give 6.27 GHz for band 15 at VHI and 1.40 GHz for band 0 at VLO at ss, against 5.12 and 1.56 GHz with them. Each output of a cell carries the drains of a 32-fin pMOS, a 48-fin nMOS and a 32-fin cross-coupled nMOS, about 3.1 fF of junction at zero bias with the fins of each device taken as one merged region.

The fix is a ring whose wide devices are folded into fingers so that their drains share diffusion. The ring with its phase-node devices in two fingers and the ladder of commit b50ae43 mends it: run with this bench in a scratch copy of commit 488e346 that takes ip/, ulualf/benches.py and ulualf/junction.py from commit b50ae43 (`signoff sim signoff/ulualf.toml oscillator --corner ss`), band 15 reaches 5.747 GHz at ss and 5.573 GHz with wire = 2.

With the band ladder on a diode (commit d54f7fe), band 15 at VHI gives 5.747 GHz at ss and 5.573 GHz with wire = 2, and the band search ends in band 14 at ss with wire = 2 (schematic, `signoff sim signoff/ulualf.toml oscillator --corner ss`).
