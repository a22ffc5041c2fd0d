# mismatch: the static phase error missed 15 ps at ss at the lowest trimmed code

The mismatch bench runs its 20 seeds at the lowest code that the trim leaves at the
corner, from its own ring runs at N = 8 and 16. At ss that code is 29 (N = 8, the
calibration's own lock in band 4), and the bench gave 15.72 ps against the specification's
15 ps (signoff sim at commit 05e830f, schematic). The same bench with its code held at 32
gave 14.15 ps, as the sign-off run of commit 53eddd3 did at code 32. The pump's replica leg
now carries 64 units, and the bench gives 12.05 ps at ss (section Fix).

The runs of the first-cut pump at ss are listed in the following table. The bench at
commit 6ef7d2c, whose netlists are those of commit 05e830f, gave the same figures.

| Run at ss (schematic, commit 05e830f) | Code | phase_error_ps | Nominal (ps) | Mean (ps) | Sigma (ps) |
|---|---|---|---|---|---|
| mismatch bench | 29 | 15.72 | -2.10 | -3.57 | 4.05 |
| the bench with its code held at 32, run outside sign-off | 32 | 14.15 | -1.64 | -2.45 | 3.90 |

## Cause

The figure had two parts, a spread that came mostly from the pump's replica leg and a
nominal offset that came from the pump's steering.

The share of each block and device group was found by scratch runs of the bench's own
code at commit 6ef7d2c, outside the repository, with the code held at 29. Each run drew
every device's threshold from the same seeds as the bench and then set to zero every draw
outside the group named, so that each group kept the draws that it has in the bench. The
runs are listed in the following table.

| Draws kept at ss, code 29 (scratch runs, commit 6ef7d2c, schematic) | Mean (ps) | Sigma (ps) |
|---|---|---|
| every device (the bench) | -3.57 | 4.05 |
| cp | -3.60 | 2.95 |
| cp replica leg (Nreplica_sink, _nswitch, _pswitch, _source) | -3.58 | 2.70 |
| cp DAC sinks | -2.30 | 1.50 |
| cp DAC sources | -2.31 | 1.08 |
| cp switches, steering devices and switch drivers | -2.23 | 0.72 |
| pfd | -2.23 | 1.30 |
| alf | -2.22 | 0.46 |
| bias | -2.37 | 0.43 |

The pMOS DAC takes its bias from the replica, whose sink mirrors IBIAS as the nMOS DAC
does. A threshold shift in either 32-fin replica device therefore moves the DN current
against the UP current, and the two pulses overlap for about 60 ps at ss, so a 1 %
difference costs about 0.6 ps. Nbias feeds both sides alike and drops out. The four replica
devices alone carried 2.70 ps of sigma and the whole shift of the mean from the nominal
(-1.48 of -1.47 ps), from the mean of these 20 seeds' replica draws. The
detector gave 1.30 ps, the alf and the bias under 0.5 ps each.

The nominal offset came from the idle level of the DAC drains. Between pulses each side's
current was steered to the opposite rail, through a steering device whose source set the
drain level: VDD less an nMOS VGS for the sinks and a pMOS VSG above ground for the
sources. When a side switched onto VCP, its drain moved to VCP less or plus the switch's
drop, and the charge of that move left the pulse. A scratch copy of the nominal deck at ss
and code 29, with ammeters in both switches, gave the levels in the following table. The
two currents agreed to 0.01 uA while both pulses were on.

| DAC drain at ss, code 29 (scratch nominal deck, schematic) | Idle (V) | Switched (V) |
|---|---|---|
| sink drain, first cut | 0.3280 | 0.3234 |
| source drain, first cut | 0.3847 | 0.3993 |
| sink drain, steering into VREF (attempt 3, commit 0cd7e9b) | 0.3266 | 0.3235 |
| source drain, steering into VREF (attempt 3, commit 0cd7e9b) | 0.4009 | 0.3996 |

With equal UP and DN widths at the detector (interpolated between the deck's cycles), the
first-cut pump delivered 0.165 fC toward a higher VCTRL, 3.6 ps at 46 uA. The idle levels follow the steering devices' VGS and VSG at
the pump's current, and the switched levels follow VCP, so the charge does not scale with
the code, and it grows faster than the inverse of the code. The nominal offset at ss was
-9.74, -2.10, -1.64 and -0.19 ps at codes 16, 29, 32 and 58 (scratch runs of the nominal
alone at codes 16 and 58, the bench at 29 and 32). The steering widths had been chosen to
close this gap at tt (note on the idle level of the DAC drains). The nominal offset changes
sign between the corners (-2.10, +1.16 and +2.51 ps at ss, tt and ff), as a gap that
follows VDD would, but the drain levels were probed at ss alone.

## Fix

The replica leg now carries 64 units, 128 uA on four times the fins of the first cut
(nfin=64 nf=2 at l = 84 nm for the sink and the source), with its always-on switches at
twice the pump's switches so that its drops stay those of the pump's path. Its threshold
mismatch then weighs half as much on UP against DN. VREF and the DAC's currents are
unchanged in the cp bench, and the pump draws 96 uA more from the supply at tt (77 uA at
ss), also while disabled (cycles bench below). The figures of the kept pump are listed in the following table, from
`python3 -m ulualf.benches mismatch --corner C` (schematic).

| Mismatch bench (schematic) | tt | ss | ff |
|---|---|---|---|
| Code | 20 | 29 | 19 |
| phase_error_ps, commit ee64515 | 9.48 | 12.05 | 9.76 |
| Nominal (ps) | 1.11 | -2.06 | 2.45 |
| Mean (ps) | 0.39 | -2.86 | 1.72 |
| Sigma (ps) | 3.03 | 3.07 | 2.68 |
| phase_error_ps, commit 3d51a50 | | 12.05 | |
| First cut, phase_error_ps (commit 05e830f) | 11.65 | 15.72 | 11.52 |

Commit 3d51a50 holds the netlist of commit ee64515 with longer comments. The pump and cp
benches at commit 3d51a50 are given under Pump and mismatch benches and under Charge pump
(cp).

The nominal offset is left as it was, -2.06 ps at code 29 at ss, and it still grows as the
code falls (-9.7 ps at code 16 in the first cut). The trim leaves no code under 29 at ss
and none under 19 at any corner (Pump and mismatch benches, section 6), so the row holds
at the codes that the trim can leave. Steering the idle current into VREF removes the
offset and most of the spread (attempts 2 and 3), but VREF then takes the idle side's
current whenever one side stays on, so VREF and the pMOS DAC follow the pulse history. In
the cp bench at ss with DN held on, the DN current at code 32 rose from 51.0 to 147.3 uA,
and the same happens, more slowly against Cref, for every long pulse of the band search and
of acquisition. A dump node driven to VCP by an amplifier of its own would keep both
benefits without that, and is not built.

The wider replica doubles the kick of enabling the pump. The IBIAS dip at the PUMP_EN rise
cuts four times the replica's sink current while its pMOS keeps charging Cref, and VCTRL
now rises by 60.7 to 134.0 mV for a few ns at codes 32 and 63, against 27.4 to 60.2 mV
before at tt and ss (cp_enable bench, note on enabling the pump). VCTRL is back within 0.19 mV 30 ns after the rise. The model's
cp enable fit comes from the cp, so the loop and model benches must run again on this pump.
The cycles bench (`python3 -m ulualf.benches cycles --corner C`, schematic) still reads a
correction of the right sign at every corner. Its runs are listed in the following table,
the run of commit 6ef7d2c made in an exported copy of that commit.

| Cycles bench (schematic) | tt, 16 units (6ef7d2c) | tt, 64 units (3d51a50) | ss, 64 units (3d51a50) | ff, 64 units (3d51a50) |
|---|---|---|---|---|
| correct | 1 | 1 | 1 | 1 |
| Phase error at the first five REF edges (ps) | -20.1, -39.8, -34.4, -27.0, -21.0 | -21.2, -51.3, -28.0, -20.0, -15.8 | -18.8, -48.1, -38.4, -21.7, -13.4 | -24.4, -34.8, -24.1, -18.8, -14.8 |
| Charge behind, ahead (fC) | -9.86, 4.45 | -10.12, 6.10 | -8.20, 7.37 | -10.47, 7.97 |
| power_mw | 0.936 | 1.003 | 0.715 | 1.539 |
| CPU (s) | 237 | 205 | 196 | 278 |

The kick takes FB 11.5 ps further ahead at the second REF edge at tt. The power at tt rises
by 67 uW, against the specification's 13 mW.

Not rerun on the kept pump: the wire = 2 runs of the pump and mismatch benches, the model,
jitter and loop benches, the alf and bias benches (which load the cp), the offset bench,
the crossing points and the sign-off run.

## Attempts

Each attempt was run with `python3 -m ulualf.benches mismatch --corner ss` at the commit
named (schematic). Attempt 3 was first run as a scratch run of the same code with the
netlist before it was committed, and gave the same figures.

| Attempt | Change | Commit | Nominal (ps) | Mean (ps) | Sigma (ps) | phase_error_ps at ss | tt, ff (ps) | Kept |
|---|---|---|---|---|---|---|---|---|
| first cut | | 6ef7d2c | -2.10 | -3.57 | 4.05 | 15.72 | 11.65, 11.52 (05e830f) | |
| 1 | Replica leg at 64 units on four times the fins (nfin=64 nf=2 at l = 84 nm, switches 48 and 64 fins) | ee64515 | -2.06 | -2.86 | 3.07 | 12.05 | 9.48, 9.76 | yes |
| 2 | As 1, with the idle current steered into VREF through steering devices of the switches' size, the first driver stages and the UPB and DNB loads widened to 4 fins | 9919688 | 0.85 | 0.72 | 2.16 | 7.20 | 7.52, 6.78 | no |
| 3 | As 2, with the replica leg back at 16 units | 0cd7e9b | 0.92 | 0.77 | 2.10 | 7.06 | 6.96, 6.35 | no |

Attempt 1 halved the replica's share of the spread, as the scaling of the draws predicts,
and left the nominal offset. Attempt 2 removed the nominal offset's dependence on the code
(0.52 ps at code 16 and 0.85 ps at code 29, scratch runs of the nominal alone) and cut the
spread to that of the detector and the DAC. Between pulses the two DAC currents meet at
VREF, so the pMOS DAC settles against the nMOS DAC there, and the replica's own mismatch
reaches UP against DN only in the ratio R / (R + S), where R is the replica's fin count and
S the DAC's at the code. Attempt 3 showed that the wider replica then no longer paid for its
current. The pump bench of attempt 3 gave spurs of -70.9, -74.4 and -68.3 dBc at tt, ss and
ff (-75.6, -80.6 and -70.8 dBc for the first cut) and zero-charge offsets of 0.92 and 0.80 ps
at codes 29 and 59 at ss. Its cp bench at ss failed the ICP error target of +-7 % (96 % at
code 32, DN 147.3 uA against UP 51.7 uA, each read with its own switch held on), for the
reason given under Fix, so neither attempt 2 nor 3 was kept.

At ss with wire = 2 (code 31) the first-cut bench gave no figure: the nominal search and
several seeds found charges that do not follow one line from one run to the next, and one
seed's re-centred run asked for FB more than 0.9 ns ahead of REF, which the deck refuses
(the same behaviour as pump_search_ss_wire2 at code 32). That case was not rerun on the
kept pump.
