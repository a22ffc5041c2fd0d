# mismatch: the static phase error misses 15 ps at ss at the lowest trimmed code

The mismatch bench now runs its 20 seeds at the lowest code that the trim leaves at the
corner, from its own ring runs at N = 8 and 16. At ss that code is 29 (N = 8, the
calibration's own lock in band 4), and the bench gives 15.72 ps against the specification's
15 ps (signoff sim at commit 05e830f, schematic). The same bench with its code held at 32
gives 14.15 ps, as the sign-off run of commit 53eddd3 did at code 32.

| Run at ss (schematic, commit 05e830f) | Code | phase_error_ps | Nominal (ps) | Mean (ps) | Sigma (ps) |
|---|---|---|---|---|---|
| mismatch bench | 29 | 15.72 | -2.10 | -3.57 | 4.05 |
| the bench with its code held at 32, run outside sign-off | 32 | 14.15 | -1.64 | -2.45 | 3.90 |

## Cause

Part of the path's offset does not scale with the pump's current, so a lower code turns it
into a larger time offset. The nominal zero moves from -1.64 to -2.10 ps from code 32 to 29,
more than a fixed charge per cycle alone would move it (to -1.81 ps), and the mean of the
seeds moves by 1.1 ps. Which part of the path grows as the code falls is not yet found. Sigma
grows by 4 %, about the square root of 32 / 29, since the DAC's mismatch rests on fewer
units. At ss the code-32 run had 0.85 ps to spare, so the lower code is enough to miss.

## Fix

None is made yet. The mean at ss must come about 0.75 ps closer to zero at code 29, or the
trim must leave no code as low as 29 at ss. Either changes the pump or the trim, and the
model and jitter benches must then run again.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| none yet | | |

At ss with wire = 2 (code 31) the bench gave no figure: the nominal search and several
seeds found charges that do not follow one line from one run to the next, and one seed's
re-centred run asked for FB more than 0.9 ns ahead of REF, which the deck refuses (the same
behaviour as pump_search_ss_wire2 at code 32).
