# pfd and cp: static phase offset in lock timing

The first-cut pfd and cp, with no mismatch, settled with FB 6.2 to 6.5 ps behind REF at every
corner. The offset bench (`make bench-offset CORNER=...`, schematic) runs the pfd, the cp at
code 32 and the alf in lock timing. REF_IN is driven through 200 Ohm with 30 ps edges and 5 fF
of route, and FB comes from a copy of the divider's 2-fin output inverter. It takes three
cycles with FB behind REF by about -5, 0 and +5 ps at the pins and integrates the pump's pin
current over each whole period. The static offset is the FB lag at which a cycle's net charge
is zero. The detector's share is the lag at which UP and DN are equally wide at mid-supply, and
the pump's share is the rest. The current between pulses is read over the quiet part of each
cycle.

## Parts of the offset

The parts before (first-cut netlists in the same bench) and after the change are listed
below, FB lag positive.

| Part (offset bench, schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Static offset (ps) | 6.51 | 0.73 | 6.26 | -1.17 | 6.16 | 1.50 |
| Detector, UP and DN widths (ps) | 1.54 | 0.77 | 0.99 | 0.33 | 1.47 | 0.74 |
| Pump at equal widths (ps) | 4.97 | -0.04 | 5.27 | -1.50 | 4.69 | 0.76 |
| Current between pulses (nA) | -0.09 | 0.01 | -0.02 | 0.05 | -0.13 | 0.15 |
| Its share of the offset (ps) | 0.00 | 0.00 | -0.02S | 0.00 | -0.13S | -0.01 |
| ICP from the charge slope (uA) | 64.0 | 65.3 | 51.9 | 52.1 | 84.0 | 83.5 |

The bench's CPU time is about 60 s a corner. Scratch decks with seven offsets over -1 to +15 ps
gave the same first-cut parts to within 0.1 ps.

## Leakage

The 53 nA and 140 nA of the cp bench at ss are read with EN low and one switch held on, so
they are the leakage of a disabled DAC and its steering devices through that switch. They do
not flow in lock. With EN high and both switches off, the off switches see a gate-source
voltage of about -0.35 V, and the pump's pin carries 0.013, -0.014 and 0.020 nA at tt, ss and
ff (cp bench, new figure `icp_idle_na`). Over a reference period that is under 0.01 ps, so no
change was made for leakage.

## Cause in the pump

Each side of the pump starts delivering charge when its steering device turns off and stops
when its switch turns off. The DAC drain discharges or charges between the two events and is
made up from VCP. The first cut drove the nMOS side from UP and UPB, which cross within 1 ps,
but the pMOS side from DN (steering) and DNB (switch). DNB carried the 32 pMOS fins of the
switch and DN only the 8 fins of the steering device, so DN led DNB by 3.6 ps at the set edge
and 4.3 ps at the reset edge. The pMOS side then started early and stopped late, and the cycle
lost 0.33 fC at equal widths, which the loop made up with FB 5 ps late. Wider or stronger
detector outputs and switch sizes moved this by under 1 ps.

## Fix

The cp now drives each side from one detector output, UP or DN, through an inverter chain of
its own. The steering gate is one stage ahead of the switch gate on both sides, so both sides
break before make at the set edge and make before break at the reset edge, and both start and
end on the same kind of event. The pMOS side needs one more stage for its polarity, which
delays both of its edges alike and leaves its pulse width alone. The last pMOS-side stage has
7 pMOS fins against 4, so that it turns the 32-fin switch off as fast as the nMOS side's
4-fin stage turns the 24-fin switch off. UPB and DNB load 2-fin inverters, the same as UP and
DN, so the detector's output pairs keep equal loads.

The detector's share came mostly from REF's 30 ps edge against FB's sharp one. The first
inverter of each pfd input now has 4 nMOS fins against 2 pMOS fins. Its lower trip point
halves the extra delay of the slow edge (1.54 to 0.77 ps at tt).

## Block bench figures

The pump's currents, matching, EN-low readings and VREF are unchanged at every corner (cp
bench). The pfd's reset pulse is 46.3, 63.7 and 35.5 ps at tt, ss and ff (44.8, 61.7 and 34.4
before), and its power falls by about 0.15 uW. The DN and DNB crossing skew falls from 4.35,
5.87 and 3.79 ps to 2.02, 2.39 and 1.98 ps, but the UP and UPB skew rises from 0.80, 0.95 and
0.87 ps to 2.04, 2.40 and 1.98 ps, because UP no longer carries the switch. The pump no longer
takes UPB or DNB, so the skew no longer reaches its charge. With identical drive from kit
buffers, the cp bench's net charge with both pulses together is 0.000, 0.089 and -0.082 fC at
tt, ss and ff, against -0.018, 0.003 and -0.042 fC before, because the two sides' drivers differ
by one stage. That is 1.7 ps at ss and 1.0 ps at ff, with signs opposite to the pump's share in
lock timing. The pfd bench's width difference at zero source offset is -1.18, -1.45 and -0.97 ps
(-1.20, -1.85 and -0.81 before). The wire = 2 rows of the two block benches were not rerun.

## Runs

The figures come from `python3 -m ulualf.blockbench offset|cp|pfd --corner tt|ss|ff` on the
present netlists, and from the offset bench on the first-cut netlists for the before columns,
all schematic. The alf's follower and charge switches leak into its summing node when VCTRL
lies away from VREF at 125 C. The bench leaves VCTRL near VREF, so that share is not in the
table, and the mismatch bench at the lock points covers it.
