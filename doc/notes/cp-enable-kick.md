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
Three ways of removing it were built and none was adopted (park nodes, a steered
enable and a ramped join, below).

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

## Steered enable, not adopted

This version leaves the DAC biased while the pump is off, so that its gates see
no step. The enable pass switches are removed and the selected DAC gates sit on
IBIAS and VREF at all times. EN enters the first stage of each switch driver as
a NAND. While EN is low both switches are off and the DAC's current runs on the
steering paths, as it does between pulses in lock, and PUMP_EN then decides only
whether the drivers follow UP and DN. The NAND inputs are 3 fins over a 6-fin EN
device, and the UPB and DNB loads were raised to 3 fins to match them. It is kept
as commit be8c59e (75 transistors against 77).

VREF and VCTRL move by under 4 uV at both edges of PUMP_EN, because no node
that touches the bias lines changes state.

| cp_enable bench, steered enable | tt | ss | ff |
|---|---|---|---|
| VREF, largest move at the rise, code 32 / 63 (mV) | -0.0002 / -0.0004 | -0.0002 / -0.0003 | -0.0004 / -0.0005 |
| VCTRL, largest move at the rise, code 32 / 63 (mV) | -0.0002 / -0.0003 | -0.0002 / -0.0006 | -0.0003 / -0.0006 |
| IBIAS, largest dip, code 32 / 63 (mV) | -0.0030 / -0.0029 | -0.0027 / -0.0028 | -0.0042 / -0.0037 |
| VREF / VCTRL at the PUMP_EN fall, code 32 (mV) | 0.0002 / 0.0003 | 0.0001 / 0.0005 | 0.0003 / 0.0003 |
| Bench CPU time (s) | 44 | 42 | 47 |

It was not adopted for three reasons.

1. At ss the DN current rises by 0.127 % at code 8 and 0.125 % at code 32 (UP by
   0.048 %), above the 0.1 % allowed. In the first cut the DAC's pMOS gates sat
   77 uV above VREF at ss (an operating point of the cp bench's circuit), from
   the leakage of the pull-off and of the unused select switches through the
   enable pass, and now they sit on VREF itself. The mismatch at VCP = VREF
   falls from 0.210 to 0.133 %, but the error of the mean current from
   code x IBIAS / 5 grows from 0.78 to 0.87 % at code 32.
2. The pump draws its idle current while it is off, 161.2 uA at tt and code 32
   against 32.2 uA, about 90 uW more during every preset. This is the current
   that it draws in lock, so the highest power does not change.
3. The mismatch sign-off bench gives 16.26 ps of static phase error at tt with
   wire = 2, over the 15 ps limit, against 13.62 ps for the first cut (table
   below). The bench draws every device's offset in netlist order, and this
   version removes six devices ahead of the DAC and adds four in the drivers, so
   the two columns are different samples of 20 seeds. The rise of the spread
   (sigma 4.58 against 3.74 ps at tt) was not separated from that sampling. The
   NAND's EN device adds its own offset to the timing of each switch driver.

The EN-low pin currents fall to those of a pump between pulses (0.015 nA at ss
against 53.26 and 139.7 nA), because both switches are off with their gates at
the rails. The output stays high-impedance while EN is low, whatever UP and DN
do.

| Figure (schematic, tt) | first cut | steered enable |
|---|---|---|
| pump: spur (dBc), zero-charge offset (ps), CPU (s) | -75.53, 2.513, 17 | -75.16, 2.227, 15 |
| pump wire = 2: spur (dBc), zero-charge offset (ps), CPU (s) | -73.69, 1.612, 25 | -73.30, 1.655, 19 |
| mismatch: static phase error (ps), sigma (ps), CPU (s) | 12.96, 3.74, 79 | 14.74, 4.58, 73 |
| mismatch wire = 2: static phase error (ps), sigma (ps), CPU (s) | 13.62, 4.39, 87 | 16.26, 5.24, 83 |

These first-cut sign-off figures differ from those of the park section, which
were taken before the junction areas of commit 1dc1476.

## Ramped join, not adopted

This version keeps the first cut's pass switches and pull-offs, but a rising EN
ramps the pass gates at about 2 mV/ns (tt) instead of switching them. The ramps
come from 100 fF charged by l=420n devices on VREF and IBIAS, so they follow the
bias current across the corners. Each pass follows its gate, the DAC gates take
their charge from the bias lines over about 200 ns, and the replica carries that
charge as a current rather than as a step. A falling EN opens the passes at
once. The pull-offs close only after the passes are off, through a NOR and a
NAND whose stack nodes have keepers. It is kept as commit be46b76 (93
transistors and 200 fF), whose cp_enable bench reads the moves over 396 ns
after the rise and prints how far the bit 5 gates lie from IBIAS and VREF.

| cp_enable bench, ramped join | tt | ss | ff |
|---|---|---|---|
| VREF, largest rise, code 32 / 63 (mV) | 0.36 / 0.73 | 0.32 / 0.64 | 0.32 / 0.66 |
| VCTRL, largest rise, code 32 / 63 (mV) | 0.37 / 0.75 | 0.33 / 0.66 | 0.33 / 0.68 |
| VCTRL, largest fall below its start, code 32 / 63 (mV) | -0.12 / -0.12 | -0.14 / -0.29 | -0.16 / -0.16 |
| IBIAS, largest dip, code 32 / 63 (mV) | -0.21 / -0.42 | -0.18 / -0.38 | -0.20 / -0.41 |
| VREF / VCTRL at the PUMP_EN fall, code 32 (mV) | 0.32 / 0.93 | 0.30 / 0.81 | 0.40 / 1.27 |
| Bit 5 gates from IBIAS / VREF 128 ns after the rise, code 63 (mV) | -132 / +157 | -124 / +124 | -57 / +113 |
| Bit 5 gates within 1 mV of IBIAS / VREF after the rise, code 63 (ns) | 206 / 220 | 251 / 279 | 155 / 174 |
| Bench CPU time (s) | 296 | 297 | 286 |

The moves meet the 1 and 3 mV aimed for at every corner, but the pump comes on
too late. Its DAC gates reach their bias 48 to 92 reference cycles after PUMP_EN
rises (155 ns at ff, 293 ns at ss and code 32). SEARCH_CLOSE lasts 48 cycles and
reads from its 40th (128 ns), where the gates still lie 57 to 157 mV off their
bias and the DAC carries only a small part of its current. The same holds for
the first cycles of every closed phase, the cycles bench's ten included.

The move is set by the slope of the ramp. A join finished by the 40th cycle
needs about 1.6 times the slope at tt and 2.2 times at ss, which would lift VREF
by about 1.2 and 1.4 mV at code 63. The ramp built here starts at VSS and spends
about 60 ns (tt) below the passes' threshold. One that started at the threshold
would save that time, but at ss it would still need most of SEARCH_CLOSE to stay
within 1 mV, and the pump would run below its current for most of it. These
figures are estimated from the table and were not run.

The cp bench's mismatch at VCP = VREF at ss also rises from 0.2101 to 0.2131 %,
and its charge with both pulses from 0.1174 to 0.1176 fC. Its pump currents
stay within 0.004 % of the first cut and its EN-low pin currents within
0.001 nA.

## cp bench figures

The cp bench was run on the first cut and both versions. The supply current
with EN low is read at the end of the bench's EN sweep (UP high, code 32).

| cp bench | tt | ss | ff |
|---|---|---|---|
| Pump current UP / DN at code 32, first cut (uA) | 64.454 / 64.451 | 51.116 / 51.009 | 84.803 / 84.803 |
| Largest change of a pump current, codes 8, 32, 63, steered / ramped (%) | +0.003 / 0.000 | +0.127 / -0.004 | 0.000 / 0.000 |
| Mismatch at VCP = VREF, first cut / steered / ramped (%) | 0.0053 / 0.0041 / 0.0053 | 0.2101 / 0.1332 / 0.2131 | 0.0000 / 0.0000 / 0.0000 |
| Charge per UP / DN pulse, first cut (fC) | 3.425 / 3.535 | 2.929 / 2.819 | 4.309 / 4.535 |
| Charge per UP / DN pulse, steered (fC) | 3.487 / 3.595 | 2.999 / 2.892 | 4.370 / 4.593 |
| Charge per UP / DN pulse, ramped (fC) | 3.425 / 3.535 | 2.930 / 2.819 | 4.310 / 4.535 |
| Charge with both pulses, first cut / steered / ramped (fC) | -0.102 / -0.101 / -0.102 | 0.117 / 0.114 / 0.118 | -0.218 / -0.217 / -0.217 |
| Pin current with EN low, UP / DN, first cut (nA) | 2.53 / 2.80 | 53.26 / 139.7 | 0.213 / 0.015 |
| Pin current with EN low, UP / DN, steered (nA) | 0.013 / -0.013 | -0.015 / 0.015 | 0.020 / -0.020 |
| Pin current with EN low, UP / DN, ramped (nA) | 2.53 / 2.80 | 53.26 / 139.7 | 0.212 / 0.015 |
| Supply current with EN low, first cut / steered / ramped (uA) | 32.2 / 161.2 / 32.2 | 25.8 / 128.0 / 25.8 | 42.4 / 212.3 / 42.4 |
| Supply current enabled and idle, first cut / steered / ramped (uA) | 161.2 / 161.2 / 161.2 | 127.9 / 128.0 / 128.0 | 212.3 / 212.3 / 212.3 |
| Bench CPU time, first cut / steered / ramped (s) | 52 / 41 / 58 | 33 / 25 / 40 | 57 / 39 / 64 |

The steered version's larger charges per pulse come from its faster first
driver stage, and its charge with both pulses stays within the first cut's at
every corner.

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

The steered enable and the ramped join went through the steps below, on copies
of the netlist that were not committed. The ramp steps ran the cp_enable bench
with 396 ns after the rise at a 20 ps step.

| Step | Figure | Why it was changed |
|---|---|---|
| Steered, NAND inputs 2 fins over a 6-fin EN device | cp bench, both pulses at ss 0.136 fC (first cut 0.117) | The stacked pull-down slowed the start of the DN pulses more than that of the UP pulses |
| Steered, 2 fins over 12 | both pulses at ss 0.127 fC | Still above the first cut |
| Steered, 3 fins over 8, loads 3 fins | both pulses at ss 0.108, tt -0.107 fC (first cut -0.102) | No operating point at ff in the cp bench, and tt worse |
| Steered, 3 fins over 6, loads 3 fins | both pulses 0.114 / -0.101 / -0.217 fC at ss / tt / ff | The version of commit be8c59e |
| Ramped, pull-offs on EN as in the first cut | VREF / VCTRL at the PUMP_EN fall, tt, code 32, +12.76 / +36.14 mV | The pull-offs closed while the slowed passes were still on |
| Ramped, NOR and NAND pull-offs without keepers | tt code 63 rise 0.73 / 0.75 mV, fall 0.28 / 0.80 mV | Both devices of each stack are off while the pump is on, and no operating point was found at ff and code 32 |
| Ramped, with keepers | as in the table above | The version of commit be46b76 |

Charge cancelling at the join was not tried, because a complementary charge
that matches the DAC gates' nonlinear charge to 5 % at every code and corner
needs a copy of the DAC's gates for each bit.

## Replica of 64 units

The replica leg now carries 64 units on four times the fins, for the static phase
error (note on the static phase error at the lowest code). The IBIAS dip at the
PUMP_EN rise now cuts four times the replica's sink current while its pMOS keeps
charging Cref, so the kick grew. The figures at ss and tt before and after are
listed in the following table, from `python3 -m ulualf.blockbench cp_enable
--corner C` on commit 6ef7d2c (16 units) and commit 3d51a50 (64 units), schematic.

| cp_enable bench | tt, 16 units | tt, 64 units | ss, 16 units | ss, 64 units | ff, 64 units |
|---|---|---|---|---|---|
| VREF, largest rise, code 32 / 63 (mV) | 11.14 / 20.58 | 26.14 / 43.65 | 10.25 / 19.12 | 25.22 / 43.02 | 26.08 / 42.97 |
| VCTRL, largest rise, code 32 / 63 (mV) | 32.82 / 60.22 | 70.45 / 125.4 | 27.38 / 51.60 | 60.70 / 111.0 | 77.90 / 134.0 |
| VCTRL, largest fall below its start, code 32 / 63 (mV) | -2.41 / -4.48 | -18.51 / -36.36 | -1.55 / -2.72 | -16.03 / -31.04 | -20.54 / -40.77 |
| IBIAS, largest dip, code 32 / 63 (mV) | -208 / -253 | -172 / -231 | -194 / -237 | -163 / -218 | -168 / -232 |
| VREF / VCTRL at the PUMP_EN fall, code 32 (mV) | 0.38 / 1.00 | 1.01 / 2.17 | 0.32 / 0.74 | 0.83 / 1.57 | 1.24 / 2.98 |
| Bench CPU time (s) | 67 | 77 | 71 | 65 | 72 |

With 64 units VREF and VCTRL are back within 0.19 mV of their levels 30 ns
after the rise in every run (0.47 mV at ss and code 63 with 16 units). The run at ff with 16 units was not made on the present tree. The
cycles bench, whose first half depends on the kick, is given in the note on the
static phase error at the lowest code.

## Runs

The first-cut figures come from `python3 -m ulualf.blockbench cp_enable --corner
tt|ss|ff` on main's cp, with the bench's first version, which set the codes by
`alter` within one run. The present bench, which resets the circuit for each
code, gives the same figures to four digits at tt and ss (99 and 74 s of CPU). The park figures come from the same command on commit
c9fbf65, whose bench also prints the join timing. The sign-off figures come from
`signoff sim signoff/ulualf.toml cycles|pump|mismatch --corner ...` in a copy of
main and on commit c9fbf65, and the cp bench figures from `python3 -m
ulualf.blockbench cp --corner tt|ss|ff` on both, all schematic.

The steered enable's figures come from `python3 -m ulualf.blockbench cp_enable
--corner tt|ss|ff` and `python3 -m ulualf.blockbench cp --corner tt|ss|ff` on
commit be8c59e, and the ramped join's from the same commands on commit be46b76.
The first cut's cp bench figures come from commit ac91f9e, whose cp bench adds
the supply current with EN low to main's. The sign-off figures of both columns
come from `signoff sim signoff/ulualf.toml pump --corner tt` and `signoff sim
signoff/ulualf.toml mismatch --corner tt`, with the cp of commit be8c59e and
with main's cp in the tree of commit d167c9b. All are schematic. The join times
of the ramped join are read from the waves_code63.txt files that its cp_enable
bench writes. Commit 4e5f437 restores the first-cut cp and main's cp_enable
bench.
