# ring: range with junction loads, two fingers and a new band ladder

Junction areas on every transistor moved both ends of the ring's range toward
the middle. The phase nodes, each with the drains of 112 fins, slowed the top
band, while the junctions on the starved tail nodes (ta, tb, u) let the inverters
draw more charge at each edge and sped the low bands up. On the oscillator bench
at ss, range_high fell from 6.271 to 5.122 GHz, and to 4.985 GHz with wire = 2,
below the specification's 5.0 GHz, while range_low rose from 1.392 to 1.553 GHz.

## Two fingers on the phase nodes

Every device with its drain on a phase node (Npa, Nna, Nxa and their twins) is
now drawn in two fingers of half the fins, so that its drain is one inner strip.
This halves the junction on the phase nodes and leaves the currents as they
were. Every band ran about 12 % faster, which restored the top at ss but took
band 0 at VLO to 2.499 GHz at ff and to 2.567 GHz at fast devices, 125 C and
0.665 V, against range_low's 2.5 GHz.

## Band ladder

The ladder's bottom tap was lowered and the taps above it respaced, so that band
0 comes down and the top band (tap 15 is VDD) stays. The taps were chosen from
sweeps of VBAND at VLO and VHI at tt, ss, ff and the fast, hot, low-supply
crossing, with a plain voltage on VBAND and the ring loaded by the outbuf, the
divider and the tree buffers.

A first ladder with tap 0 at 0.380 VDD and equal overlaps took band 0 at the
crossing to 2.221 GHz, but put 5 GHz at a window edge at all three corners: the
band search ended in band 10 at tt with the lock 34 mV above VLO, in band 14 at
ss 6 mV above VLO, and in band 6 at ff 6 mV below VHI. The ladder adopted has
tap 0 at 0.3893 VDD, the five lowest steps set for an overlap of about 16 % at
every corner and the upper taps for an equal overlap. The search then ends
with the lock at 59 % of the window at tt (band 9), 67 % at ss (band 13) and
50 % at ff (band 6).

At 125 C the odd codes' VBAND sits up to 2.8 mV above the ladder's share
(band 7 at ss), because the off switches of the selection tree leak into the
selected tap through the ladder's source resistance. This takes up to about 6
points off the overlap of bands 6 and 7 at ss and at the hot crossing.

## Figures

All from `python3 -m ulualf.benches oscillator --corner C` (schematic). The
first two rows are the release and commit 1dc1476, the next two the trees of
commit 6a202f9 before and after its ladder, and the last commit b50ae43.

| Ring | range_low at ff / hot crossing (GHz) | range_high at ss (GHz) | least overlap (%) |
|---|---|---|---|
| Release, no junctions | 1.945 / 2.27 | 6.271 | 26.0 |
| Junctions | | 5.122 (4.985 with wire = 2) | 24.9 at ss |
| Junctions, two fingers | 2.499 / 2.567 | 5.746 | 23.1 at ss |
| Two fingers, ladder from 0.380 VDD | 1.901 / 2.221 | 5.746 | 13.5 at ss |
| Two fingers, ladder from 0.3893 VDD | 2.039 / 2.307 | 5.747 | 15.8 at tt |

The lock point's gain fell with the junctions, to 1.85 GHz/V at tt in band 9
against 2.6 GHz/V in the release, so the trim chooses a higher code (42 at
N = 16 and 22 at N = 8 at tt, model bench).
