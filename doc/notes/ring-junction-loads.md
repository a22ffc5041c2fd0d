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

The ladder's taps were first kept as fixed shares of VDD and respaced, with the
bottom tap lowered so that band 0 comes down while the top band (tap 15 is VDD)
stays. The taps were chosen from sweeps of VBAND at VLO and VHI at every corner
and crossing point, with a plain voltage on VBAND and the ring loaded by the
outbuf, the divider and the tree buffers.

A first ladder with tap 0 at 0.380 VDD and equal overlaps took band 0 at the
fast, hot, low-supply crossing to 2.221 GHz, but put 5 GHz at a window edge at
all three corners: the band search ended in band 10 at tt with the lock 34 mV
above VLO, in band 14 at ss 6 mV above VLO, and in band 6 at ff 6 mV below VHI.
A second ladder with tap 0 at 0.3893 VDD put the locks at 59 % (tt), 67 % (ss)
and 50 % (ff) of the window, but at ss, -40 C and 0.665 V its low bands opened
gaps of up to 8.9 % and the pairs above overlapped by only 1.5 to 10.9 %. There
the band devices run in weak inversion, so a step of a fixed share of VDD moves
the frequency by up to a third, while at ff and 125 C the same tap put band 0
near 2.5 GHz. A ladder of fixed shares cannot serve both.

The ladder adopted stands on a diode-connected nmos_lvt of l = 42 nm (the band
devices' type and length) with 256 fins, and 1.9 kOhm of resistors above it.
Tap k sits at VBASE + x_k (VDD - VBASE), so the taps rise with the band
devices' threshold: the base is 0.276 V at tt, 0.252 V at ss, 0.290 V at ff,
0.239 V at the fast, hot crossing and 0.298 V at ss and -40 C. The shares x_k
were set for an equal overlap of about 22 % at all seven points on the sweeps,
with x_0 = 0.020 so that 5 GHz falls inside the window at tt, ss and ff.

At 125 C the odd codes' VBAND sits up to 2.8 mV above the ladder's value
(band 7 at ss), because the off switches of the selection tree leak into the
selected tap through the ladder's source resistance. This takes up to about 6
points off the overlap of bands 6 and 7 at ss and at the hot crossings.

## Figures

All from the oscillator bench (schematic), by `python3 -m ulualf.benches
oscillator --corner C` or `signoff sim signoff/ulualf.toml oscillator --corner
C`. The first row is the release, the second commit 1dc1476, the next three the
trees of commits 6a202f9 and b50ae43, and the last commit d54f7fe onwards.

| Ring and ladder | range_low at ff / fast hot crossing (GHz) | range_high at ss (GHz) | least overlap at tt, ss, ff / ss and -40 C (%) |
|---|---|---|---|
| Release, no junctions | 1.945 / 2.27 | 6.271 | 26.0 / |
| Junctions | | 5.122 (4.985 with wire = 2) | 24.9 at ss / 9.14 |
| Junctions, two fingers | 2.499 / 2.567 | 5.746 | 23.1 at ss / |
| Two fingers, shares from 0.380 VDD | 1.901 / 2.221 | 5.746 | 13.5 at ss / |
| Two fingers, shares from 0.3893 VDD | 2.039 / 2.307 | 5.747 | 15.8 at tt / gaps up to 8.9 |
| Two fingers, ladder on a diode | 2.337 / 2.150 | 5.747 (5.573 with wire = 2) | 18.05 at ss / 20.56 |

With the diode ladder the band search ends at 48 % of the window at tt (band
9), 70 % at ss (band 13) and 34 % at ff (band 6). The ladder also lowers the
supply pushing, because the base follows VDD less than a share of it: 7.3
MHz/mV at tt in band 9, against 10.6 with the ladder of shares.

The lock point's gain fell with the junctions, to 2.0 GHz/V at tt in band 9
against 2.6 GHz/V in the release, so the trim chooses a higher code.
