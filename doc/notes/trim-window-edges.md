# model: bandwidth at N = 8 with lock at a window edge

The bandwidth and peaking rows are judged at the worst of the as-trimmed lock and a lock at
VLO and at VHI, each with the code that the trim computes there from the corner's counts
(ulualf/trim.py, the logic's own integer steps). The model bench prints all three. At N = 8
the lock at an edge misses 6 MHz at tt and ff, while every as-trimmed lock lies between
9.2 and 9.9 MHz.

## Cause

In the low bands that hold 2.5 GHz (band 2 at tt, band 0 at ff) the ring's gain falls toward
both window edges, to about half its gain at mid-window. Free-running transistor rings
(the pump bench's ring deck, 15 mV either side, schematic, commit 12fbd78) gave:

| Corner, band | KVCO at VLO | KVCO at the as-trimmed lock | KVCO at VHI |
|---|---|---|---|
| tt, band 2 | 1.03 GHz/V | 1.94 GHz/V | 1.45 GHz/V |
| ff, band 0 | 1.21 GHz/V | 2.21 GHz/V | 0.85 GHz/V |

The trim counts at VPA, VMID and VPB (0.36, 0.5 and 0.64 VDD), so a lock at VLO or VHI lies
outside the counted span, and the half secant sees the gain near mid-window.

## The model's surface at the edges

The first runs of the rows' new wording used the ring surface of a cubic through 0.3, 0.4,
0.6 and 0.7 VDD. Its slope at the ends missed the transistors by up to half (band 0 at ff:
0.44 against 0.85 GHz/V at VHI) and gave 2.87 MHz and 2.48 dB at ff. A sweep of band 0 at ff
and band 2 at tt in 22 steps of 0.02 VDD (schematic) showed that a quintic through six
points (0.3, 0.34, 0.4, 0.6, 0.66 and 0.7 VDD) holds the slope within about 10 % at both
ends, so the surface is now that quintic. The model bench then gives at ff a worst of 5.48 MHz
and 1.37 dB at N = 8 (lock at VHI, signoff sim at commit 2642c9b, model), 5.65 MHz at tt (lock at
VLO) and 6.78 MHz at ss, and at N = 16 a worst of 5.68 MHz at ss (lock at VHI in band 13; `python3 -m
ulualf.benches model` at commit 1fd19b7, model).

## Attempts

| Attempt | Run | Worst at N = 8 |
|---|---|---|
| 1. Half secant, the logic's rule (cubic surface) | signoff sim model at commit 12fbd78 | 4.97 MHz at tt (VLO), 2.87 MHz and 2.48 dB at ff (VHI) |
| 2. Slope of the parabola through the three counts at the interpolated lock, screened with `python3 -m ulualf.edge_trim` on the same runs | the runs of attempt 1 | 5.37 MHz at tt (VLO), 2.97 MHz at ff (VHI) |
| 3. Half secant on the quintic surface | signoff sim model at commit 2642c9b (ff), benches model at commit 1fd19b7 (tt, ss) | 5.65 MHz at tt (VLO), 5.48 MHz at ff (VHI); N = 16: 5.68 MHz at ss (VHI) |

The parabola cannot follow a gain that falls toward both edges, as the architecture of the
plan (section 4) foresaw, and at ff with N = 8 even an exact local slope would need code 38 or
more where the trim gives 21. Bringing the ring's gain within 20 % of its secant (three
attempts in the note on the ring's gain linearity) is the remaining way.

## Sign-off run

The sign-off run of commit a403c1b (model bench, model) gave the same figures as attempt 3:
5.65 MHz at tt (VLO, code 22) and 5.48 MHz at ff (VHI, code 21) at N = 8, 5.68 MHz at ss
(VHI, code 57) at N = 16, and with every wire load doubled 5.19 MHz at ff (VLO) at N = 8.
Every as-trimmed lock gave 9.0 to 9.9 MHz, and the peaking stays under 1.5 dB at every lock
(1.44 dB at the most, ff with wire = 2). Both rows stand in the pending list with these
figures.
