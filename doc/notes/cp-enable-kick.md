# cp: enabling the pump lifts VREF and VCTRL

In the first single-run cycles bench at tt (schematic), the half with REF 20 ps
ahead of FB gained only +0.75 fC, from phase errors of +17.6, -5.0, +1.1, +8.5 and
+13.9 ps. When PUMP_EN rises, the enable pass switch joins the gates of the DAC's
pMOS sources, held at VDD while the pump is off, to VREF. Their charge lifts VREF,
and the summing node with it, by about 9 mV against the 2 pF of Cref. VCTRL rises
by up to 28 mV for about 4 ns, FB comes 22 ps early within one reference cycle,
and VCTRL then falls about 3 mV below its start for 10 ns while VREF recovers. The
pump corrected the errors that it met, but in that half they no longer had the
sign of the offset.

The cycles bench now sets REF behind FB in its first half, where the kick adds to
the offset, and ahead of it in the second, where the ring runs slow. The pump is
unchanged. The same kick follows every rise of PUMP_EN in the logic's sequences.

## Measurement

The cp_enable bench (`make bench-cp_enable CORNER=...`, schematic) runs the bias
block, the cp and the alf with its VCTRL load, with PUMP_EN through a kit buffer
and the pfd outputs idle. PUMP_EN falls at 2 ns and rises at 40 ns, and the bench
prints the largest moves of VREF and VCTRL within 36 ns of each edge against
their levels just before it, at codes 32 and 63. The nMOS side adds to the kick
as well: the sink gates, held at VSS, take their charge from IBIAS, which dips by
over 200 mV and cuts the replica's sink current for about a nanosecond.

The first-cut enable gives the following moves at the PUMP_EN rise.

| cp_enable bench, first-cut cp | tt | ss | ff |
|---|---|---|---|
| VREF, largest rise, code 32 / 63 (mV) | 10.54 / 19.83 | 9.71 / 18.41 | 11.04 / 20.68 |
| VCTRL, largest rise, code 32 / 63 (mV) | 28.94 / 54.30 | 24.51 / 46.99 | 32.47 / 59.34 |
| VCTRL, largest fall below its start, code 32 / 63 (mV) | -2.07 / -3.95 | -1.24 / -2.23 | -2.87 / -5.69 |
| IBIAS, largest dip, code 32 / 63 (mV) | -218 / -259 | -203 / -242 | -218 / -263 |
| VREF / VCTRL at the PUMP_EN fall, code 32 (mV) | 0.41 / 1.01 | 0.36 / 0.78 | 0.50 / 1.33 |
| Bench CPU time (s) | 96 | 93 | 106 |

## Park nodes, not adopted

The enable was rebuilt so that the DAC gates still rest on the rails while EN is
low, but a rising EN joins them first to two park nodes and to VREF and IBIAS
only after a join delay (an RC fed from EN, with two sharpening stages). park_p
is a copy of the replica leg at a quarter of its size and park_n an nMOS diode
fed from a mirror of park_p. Each leg carries 8 uA at the bias density and runs
only until the join, so it takes up the gate charge. The park nodes stay joined
to the bias lines with their legs off while EN is high, and the pull-offs close
from an RC of their own about 0.9 ns after EN falls. This version is kept in the
branch history with the bench (commit c9fbf65, 102 transistors against 77), and
gave the following figures.

| cp_enable bench, park nodes | tt | ss | ff |
|---|---|---|---|
| VREF, largest move at the rise, code 32 / 63 (mV) | -0.80 / -0.77 | -1.21 / -1.24 | -0.93 / -0.87 |
| VCTRL, largest move at the rise, code 32 / 63 (mV) | -2.16 / -2.11 | -2.48 / -2.62 | -2.73 / -2.60 |
| IBIAS, largest dip, code 32 / 63 (mV) | -3.4 / -3.5 | -2.4 / -2.5 | -3.2 / -3.2 |
| VREF / VCTRL at the PUMP_EN fall, code 32 (mV) | 0.64 / 1.59 | 0.54 / 1.16 | 0.82 / 2.21 |
| Join delay after the rise (ns) | 6.8 | 9.3 | 4.8 |
| Bench CPU time (s) | 130 | 126 | 130 |

It falls short in three ways. The VREF move at ss stays above the 1 mV aimed
for. At the PUMP_EN fall, VREF and VCTRL now move by up to 0.82 and 2.21 mV, up
from 0.50 and 1.33 mV. The park network leaks into the bias lines at 125 C, and
the cp bench's mismatch at VCP = VREF at ss rises from 0.21 % to 0.23 %. The
pump currents of the cp bench stay within 0.05 % of the first cut at every
corner and its charges per pulse within 0.01 fC, and the EN-low currents fall
slightly (53.24 and 139.5 nA at ss, against 53.26 and 139.7 nA).

The sign-off benches were run on this version at the corners below. The cycles
bench keeps correct = 1, and its charges move because the kick no longer adds
to the first half. The ss run with wire = 2 found no free-running start on
either netlist (start error -75.6 mV).

| Figure (schematic) | first cut | park nodes |
|---|---|---|
| cycles tt: charge behind / ahead (fC) | -9.16 / 4.77 | -3.71 / 8.61 |
| cycles tt: power (mW), CPU (s) | 0.9463, 230 | 0.9490, 227 |
| cycles tt wire = 2: charge behind / ahead (fC) | -9.21 / 4.97 | -3.77 / 8.73 |
| cycles tt wire = 2: power (mW), CPU (s) | 0.9662, 209 | 0.9688, 244 |
| cycles ss: charge behind / ahead (fC) | -5.01 / 2.81 | -3.12 / 10.84 |
| cycles ss: power (mW), CPU (s) | 0.6553, 199 | 0.6584, 212 |
| cycles ff: charge behind / ahead (fC) | -10.40 / 7.55 | -5.62 / 9.78 |
| cycles ff: power (mW), CPU (s) | 1.464, 227 | 1.467, 309 |
| cycles ff wire = 2: charge behind / ahead (fC) | -10.15 / 9.07 | -5.48 / 11.45 |
| cycles ff wire = 2: power (mW), CPU (s) | 1.483, 276 | 1.486, 353 |
| pump tt: spur (dBc), zero-charge offset (ps), CPU (s) | -74.28, 1.068, 35 | -74.29, 1.029, 42 |
| pump tt wire = 2: spur (dBc), zero-charge offset (ps), CPU (s) | -73.26, 0.518, 47 | -73.48, 0.315, 52 |
| mismatch tt: static phase error (ps), CPU (s) | 8.45, 152 | 9.69, 169 |
| mismatch tt wire = 2: static phase error (ps), CPU (s) | 9.43, 169 | 11.50, 194 |

The mismatch bench draws every device's offset from one generator in netlist
order, so the added devices give every later device another draw and the two
columns are different samples of 20 seeds. Its change was not separated from
that sampling.

## Attempts on the way

Each step below was run with the cp_enable bench at tt, code 32, unless noted.

| Step | VREF / VCTRL at the rise (mV) | Why it was changed |
|---|---|---|
| Park legs of 16 uA, park passes opened at the join | -0.25 / -0.68 | Pull-offs made of a two-device stack left a floating node while the pump was on, and no operating point was found at ff |
| Park nodes left joined, single pull-offs timed by an RC | -0.65 / -1.79 | The two switches of each leg opened one slow edge apart, and the leg half left on drove IBIAS up by 7 mV |
| Two sharpening stages after the delay RC | +0.18 / +0.25 (with dummies) | The cp bench's EN sweep found no operating point at ff until the RC was fed from EN itself |
| Dummy switches beside the pass switches | +0.18 / +0.25 | Drain and source on one node made the matrix singular at ff; with 100 Ohm between them the operating point failed at tt |
| No dummies, 16-fin passes, n leg fed from VREF | -0.39 / -1.06 (ss -0.69 / -1.61) | The n leg closed a loop from VREF back to IBIAS, and the operating point at ff and code 63 failed. The cp bench's mismatch at VCP = VREF at ss rose to 0.30 % and its EN-low currents by 0.3 % |
| 24-fin passes, 2-fin pull-offs, l=42n park passes, l=84n leg switches, legs of 8 uA | -0.80 / -2.16 (ss -1.24 / -2.62) | The version described above |

The wider pass switches lower the leakage offsets but take more channel charge at
the join, which is most of the remaining move. A fix that holds both the kick
and the static figures needs the pass switches' charge cancelled without a
device whose drain and source share a node, or leg switches whose leakage does
not reach the bias lines.

## Runs

The first-cut figures come from `python3 -m ulualf.blockbench cp_enable --corner
tt|ss|ff` on main's cp, with the bench's first version, which set the codes by
`alter` within one run. The present bench, which resets the circuit for each
code, gives the same figures to four digits at tt and ss (99 and 74 s of CPU). The park figures come from the same command on commit
c9fbf65, whose bench also prints the join timing. The sign-off figures come from
`signoff sim signoff/ulualf.toml cycles|pump|mismatch --corner ...` in a copy of
main and on commit c9fbf65, and the cp bench figures from `python3 -m
ulualf.blockbench cp --corner tt|ss|ff` on both, all schematic.
