# oscillator: band overlap under 10 % at ss_cold

At the crossing point ss_cold (ss devices, -40 C, 0.665 V, rscale 1.2, cscale 1.1) the oscillator bench gives a least overlap of 9.14 % (bands 3 and 4) against the specification's 10 %. The pairs from bands 2 and 3 to bands 4 and 5 overlap by 9.1 to 10.0 %, and every pair up to bands 7 and 8 by under 11.3 %, where the same bench gives 24.9 to 43.7 % at ss and at least 27.4 % at the other three crossing points (schematic, `make crossings` with the oscillator bench, commit 8ad5b2f).

The low bands run slowest there, 0.67 to 0.91 GHz in band 0, and their tuning steepens in both directions. The table gives each band's span from VLO to VHI and the step from its VLO frequency to that of the next band, both in % of the band's frequency at VLO.

| Band | Span at ss_cold | Step at ss_cold | Span at ss | Step at ss |
|---|---|---|---|---|
| 0 | 37 | 33 | 18 | 10 |
| 2 | 32 | 28 | 16 | 10 |
| 3 | 27 | 25 | 14 | 9 |
| 4 | 22 | 20 | 13 | 9 |
| 6 | 16 | 14 | 12 | 9 |

At ss the step is 0.55 to 0.75 of the span, and at ss_cold 0.87 to 0.93. The band step grows more than the span, as it does when the band devices run nearer weak inversion (VBAND 0.277 V in band 0 at -40 C and 0.665 V). The ladder's taps are fixed shares of VDD, 12 to 16 mV apart in codes 0 to 5 at 0.665 V, and each of them raises the frequency by up to 33 % there.

The ring's junction areas take part of the overlap. With them taken out of a scratch copy of the ring cell alone (as in the note on the highest frequency at ss), bands 3 and 4 overlap by 12.8 % at ss_cold, against 8.9 % with them in the same decks at a 2.2 ps step. The overlap at -40 C stays far under the 30 % that the bands are designed for either way.

The ring with its phase-node devices in two fingers and the ladder lowered at the bottom (commit b50ae43) do not mend it. Run with this bench in a scratch copy of commit 488e346 that takes ip/, ulualf/benches.py and ulualf/junction.py from commit b50ae43 (`python3 -m ulualf.crossings --benches "" --command oscillator`), ss_cold gives gaps of 0.6 to 8.9 % between bands 0 to 5 and overlaps of 1.5 to 10.9 % from the pair of bands 5 and 6 up, where tt, ss and ff give at least 15.8 %.

## Fix

The band ladder now stands on a diode-connected device of the band devices' own
type and length, so that its taps rise with their threshold at -40 C and the
steps no longer fall deep in weak inversion (note on the ring's range with
junction loads). With it, the oscillator bench gives a least overlap of 20.56 %
at ss_cold (bands 3 and 4), with band 0 from 1.40 GHz, and 18.05 % at ss,
23.4 % at tt and 25.67 % at ff (`python3 -m ulualf.benches oscillator --corner
ss_cold` and `signoff sim signoff/ulualf.toml oscillator --corner tt|ss|ff`,
schematic, commit d54f7fe).
