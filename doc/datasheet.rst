======================================
ulualf 2.5 to 5.0 GHz PLL, datasheet
======================================

1. Description
==============

ulualf is an integer-N charge-pump PLL that multiplies a 312.5 MHz reference by
N = 2M (M = 4 to 8) to 2.5, 3.125, 3.75, 4.375 or 5.0 GHz. It is designed on
the ASAP7 predictive FinFET kit at 0.7 V +-5 % from -40 to 125 C, pre-layout,
with estimated wire loads.

The pump output is held by an active loop filter. A replica pump path with its
switches always on settles at VREF, the voltage where its up and down currents
balance, and the filter op-amp holds the pump output VCP at VREF. The up and
down currents of the main path then match whatever the control voltage, and
VCTRL can swing over most of the supply. The ring oscillator has four
pseudo-differential cells with nMOS feedback and is coarse-tuned by a 4-bit
resistor-ladder DAC. The control logic (sequencer, band search, gain trim, lock
detector and registers) is synthesisable SystemVerilog. It calibrates the loop
from cold around a behavioural model fitted at each corner to that corner's
block simulations.

Every figure names the bench that made it and is a schematic result (ngspice 45,
BSIM-CMG through OSDI, junction areas from the kit's geometry, ideal resistors
and capacitors scaled by the corner, estimated wire loads), unless it is marked
as a model result.

2. Operating conditions
=======================

The sign-off corners are listed in the following table. ASAP7 has no passive
corners, so resistors and capacitors, wire loads included, scale with rscale and
cscale.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - rscale
     - cscale
   * - tt
     - typical
     - 0.700
     - 25
     - 1.0
     - 1.0
   * - ss
     - slow
     - 0.665
     - 125
     - 1.2
     - 1.1
   * - ff
     - fast
     - 0.735
     - -40
     - 0.8
     - 0.9

A calibration holds lock only near the temperature at which it ran. In one
band the ring's frequency moves by more than its VCTRL range covers between
-40 and 125 C: band 15 at VHI gives 5.75 GHz at ss and 7.43 GHz at ss_cold,
which share devices, supply and passives (oscillator bench, schematic; ss from
the sign-off run of commit a403c1b, ss_cold from the crossings run at commit
0e76c10, section 6). A band chosen at 25 C therefore fails to hold 5.0 GHz at
-40 C and at 125 C with typical devices (schematic runs of the oscillator path
at 0.7 V, outside the sign-off), and the loop loses lock. Where the temperature
can move after calibration, set AUTO_RELOCK (section 8, registers), so that a
loss of lock starts a new calibration.

Junction areas
--------------

The kit's model cards leave the junction section empty, so a transistor without
junction geometry has no drain or source junction at all. Every transistor of
the blocks and of the benches' own stand-in circuits therefore carries ASEJ,
ADEJ, PSEJ and PDEJ, and BSIM-CMG applies its default junction parameters (CJS
0.5 fF/um2, CJSWS 0.5 fF/um, PBS 1 V, MJS 0.5, MJSWS 0.33, no temperature
coefficients). The figures in the following table are an estimate of the
kit's missing junction model, not a kit figure.

.. list-table:: Junction geometry
   :header-rows: 1

   * - Quantity
     - Value
   * - Fin pitch, fin width, gate pitch (nm)
     - 27, 6.5, 54
   * - Diffusion between two gates (nm)
     - 33, the gate pitch less the 21 nm minimum length, whatever the drawn length
   * - Width of one merged strip of n fins (nm)
     - (n - 1) x 27 + 6.5
   * - Strips of a device of nf fingers
     - nf + 1, the drain taking (nf + 1) / 2 rounded down and the source the rest
   * - Perimeter of a strip
     - all four sides, the gate side included, because BSIM-CMG's own gate-edge term is zero

The geometry of each device line is written by ``python3 -m ulualf.junction
--update`` from its nfin, nf and l, and the test suite fails when a line's
geometry is missing or does not match its sizes. Diffusion shared by series
devices is counted on both, which overstates those nodes slightly. The kit's
own cell netlists (the four BUFx4_ASAP7_75t_R clock-tree loads on CLK_OUT, and
the BUFx2_ASAP7_75t_R and INVx1_ASAP7_75t_R cells through which the benches
drive codes and clocks) are simulated as the kit gives them, without junction
geometry.

The capacitance of one strip per fin, from ``python3 -m ulualf.junction
--per-fin``, is listed in the following table. It depends on the reverse bias
only, so the supply of each corner is given.

.. list-table:: Junction capacitance per fin of one strip (aF)
   :header-rows: 1

   * - Fins in the strip
     - 0 V
     - 0.665 V (ss)
     - 0.700 V (tt)
     - 0.735 V (ff)
   * - 1
     - 39.61
     - 33.47
     - 33.24
     - 33.01
   * - 4
     - 30.49
     - 25.74
     - 25.56
     - 25.39
   * - 16
     - 28.21
     - 23.81
     - 23.64
     - 23.48
   * - 64
     - 27.64
     - 23.33
     - 23.16
     - 23.01

A drain of many fins therefore adds about 23 to 28 aF a fin. The devices on
the ring's phase nodes are drawn in two fingers, so that each drain is one
inner strip and carries half the junction of a single finger.

Supply
------

The analog blocks of the PLL share one VDD, and no row of the specification is
set on its ripple. The ring's supply pushing and the ripple on VDD that the
jitter row allows from 10 kHz to 100 MHz are given with the oscillator bench in
section 5.

3. Top-level ports
==================

The top level (``ip/ulualf.spice``) instantiates the ten analog blocks and the wire
loads between them. Its ports are listed in the following table. Logic inputs
are full swing. In the loop benches, codes that hold still come through 1 kOhm
from the bench, and PUMP_EN, which rises during a run, comes through a
BUFx2_ASAP7_75t_R.

.. list-table:: Top-level ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF_IN
     - in
     - 312.5 MHz reference (5 fF route on the pin)
   * - CLK_OUT
     - out
     - PLL output, loaded by 5 fF and four BUFx4_ASAP7_75t_R
   * - CLK_DIV2
     - out
     - CLK_OUT divided by 2, for the gain counter
   * - CLK_REF
     - out
     - buffered reference, for the logic and the comparator strobe
   * - FB
     - out
     - divider output, CLK_OUT / N
   * - CMP_HI, CMP_LO
     - out
     - VCTRL above VHI, VCTRL below VLO, strobed on CLK_REF
   * - BAND[3:0]
     - in
     - oscillator band, higher is faster
   * - CODE[5:0]
     - in
     - pump current, 2 uA a code (64 uA at code 32)
   * - M[3:0]
     - in
     - divide ratio M, 4 to 8 (N = 2M)
   * - ENABLE
     - in
     - bias enable
   * - PRE
     - in
     - preset ladder enable
   * - PRE_FOLLOW, PRE_CHARGE
     - in
     - filter presets, asserted and released together
   * - PUMP_EN
     - in
     - pump enable (low: no pump current)
   * - FAST
     - in
     - band DAC filter bypass during presets
   * - VPRE_PA, VPRE_MID, VPRE_PB
     - in
     - one-hot choice of VPA, VMID or VPB onto the filter's VPRE (VMID in the
       loop benches)
   * - VDD, VSS
     - supply
     - analog supply and ground
   * - VDD_LOAD
     - supply
     - supply of the four clock-tree buffers on CLK_OUT, kept apart so their
       power is not counted as the PLL's

The vpre block passes VPA, VMID or VPB of the bias block to the filter's VPRE,
chosen by VPRE_PA, VPRE_MID and VPRE_PB from the control logic.

4. Results
==========

The figures of this section come from one run of ``.ci/run`` on a clean clone
of commit a403c1b (the sign-off run), with junction areas on every transistor,
whose ``signoff run signoff/ulualf.toml`` ran every bench at every corner and
left its table in ``build/signoff/ulualf/spec/table.md``. Of the 23 binding
rows of the integer mode it met 21 at every corner. The bandwidth rows at N = 8
and 16 are missed where a band search leaves the lock at a window edge (model
bench, section 7), and stand in ``signoff/pending`` with three recorded
attempts. The four rows of the fractional mode had no figure, because that
mode is not built yet (section 9). Of the stretch rows, bandwidth_n8_wire2 is
missed for the same reason, and static_phase_error_wire2 had no figure at ss,
where one seed of the mismatch bench found no zero-charge offset (section 9).
Its fault phase failed on the bias fault alone, whose row (bandwidth_n16)
fails without the fault as well, so the fault stands in the pending list
until that row is met. The CPU and wall time of section 4.6 come from a second
clean-clone run of commit 01ea016 on an otherwise idle machine, whose design
is that of commit a403c1b (only documents and the pending list differ).
Transistor figures are schematic results. Figures of the model (the model and
logic benches, the settling run at ff and the model side of the agreement)
are marked as model results, and the flow's figures come from the routed
layout of the logic.

4.1 Specification rows
----------------------

Every row of the specification that is not a stretch row is listed in the
following table with its worst figure at each corner, as the sign-off run left
it in ``build/signoff/ulualf/spec/values.csv`` (table generated by
``python3 -m ulualf.margins``). A dash marks a corner at which the
specification does not state the row. The lock rows at ff come from the
settling run (model), and the rows of the model, logic and jitter benches are
model results. A row that is missed or not measured at some corner stands in
``signoff/pending`` with its reason (section 9).

.. include:: tables/rows.rst

4.2 Wire loads doubled
----------------------

On ASAP7 nothing analog is drawn, so the wire loads stand in for the layout.
Every binding row is also run with every wire load doubled (the stretch rows at
wire = 2), and the following table gives each binding row at each corner with
its figure and its margin to the limit at wire = 1 and at wire = 2, from the
same sign-off run (table generated by ``python3 -m ulualf.margins``). A margin
is the distance to the nearer limit, in the row's unit, and is negative where
the row is missed.

.. include:: tables/margins.rst

With the wire loads doubled, every binding row that is met at wire = 1 and has
a figure at wire = 2 holds at every corner, and the bandwidth at N = 8 is
missed as at wire = 1, at a window edge (5.19 MHz at ff). At ss with wire = 2
the band search ends in band 14, one above band 13 at wire = 1. There the
mismatch bench found no zero-charge offset for one seed, so
static_phase_error_wire2 has no figure at ss (section 9), while the spur has
one (-64.2 dBc). The largest move with a figure is in the highest frequency at
ss, whose margin falls from 0.75 to 0.57 GHz, and the jitter estimate falls
from 2.68 to 2.61 ps.


4.3 Whole loop on transistors
-----------------------------

The whole loop on transistors is run by two command benches, ``loop`` and
``cycles`` (``python3 -m ulualf.benches``), at N = 16 (M = 8) in the band that
holds 5 GHz at the corner, with the pump at code 32. Both runs start free with
the pump disabled, and ngspice reads the ring's frequency from 7 to 10 ns,
after VCTRL has recovered from the ring's start. The loop bench first brackets
the start VCTRL with two free runs of the whole loop 20 mV apart, and the
cycles bench starts from the voltage recorded in an earlier sign-off run.

The cycles bench goes on when its start error (the frequency error over the
bracketed KVCO) is within 0.5 mV. The loop bench goes on when the VCTRL that C1
holds lies within 0.5 mV of the lock voltage. The lock voltage is the mean
VCTRL over the window less the start error, and the held VCTRL is the summing
node's mean there plus the voltage across C1 at the end of the window. The two
differ because the ring's start pulls VCTRL down through its gates while the
filter recovers. Otherwise either run is repeated from a corrected start, at
most three times, and the loop bench moves C1's preset by the held error.

The loop bench then places REF on the FB edges, enables the pump and holds the
loop in lock for twelve reference cycles, so that the pump's enable kick settles
(the note on the pump enable), and steps REF 100 ps ahead for the remaining
64 reference cycles (204.8 ns). It counts the loop locked when the phase
error, FB minus REF at interpolated mid-rail crossings, stays under 20 ps over
the last 32 reference cycles and each of them holds exactly 16 ring cycles.

The model of the model bench at the corner (block fits, ring surface, VREF
fixed at its fit) is then run with the run's band, code, divider, REF timing
and PUMP_EN time. It starts settled at its own lock point, the VCTRL where the
surface meets 5 GHz at the run's band, and takes nothing that the run
measured. step_agreement_pct is the largest gap between the two phase errors
from the step on, as a share of the 100 ps step. The bench prints the model's
lock VCTRL and the surface's KVCO there beside the transistor run's lock
voltage and bracketed KVCO, and its CPU beside the loop's line of the CPU
budget (section 4.6). At ff the loop bench makes the settling run of section
4.4 in place of the whole transistor loop. The attempts at the agreement are
recorded in the note on the model's agreement.

The cycles bench places REF 20 ps behind FB for five reference cycles and
20 ps ahead of it for five more. It is correct when every cycle holds 16 ring
cycles and the charge on C1 over each half has the sign that corrects the
offset. It reads the power of all analog blocks from VDD (the four clock-tree
buffers on CLK_OUT have a supply of their own).

The loop bench's figures in the sign-off run are listed in the following table
(schematic at tt and ss, the settling run of section 4.4 at ff, and the model
for the model's rows).

.. list-table:: Loop bench (sign-off run of commit a403c1b)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff (settling run)
     - Requirement
   * - Band, pump code
     - 9, 32
     - 13, 32
     - 6, 32
     - -
   * - Maximum time step (ps)
     - 3.95
     - 3.95
     - 3.3
     - -
   * - Bracketed KVCO on transistors (GHz/V)
     - 1.944
     - 1.334
     - 2.258
     - -
   * - C1's preset (V), start runs
     - 0.33950, 2
     - 0.38412, 2
     - 0.32293, 1
     - -
   * - Lock voltage of the run, VCTRL held by C1 (V)
     - 0.33910, 0.33905
     - 0.38343, 0.38349
     - 0.32285, 0.32270
     - within 0.5 mV
   * - Model's lock VCTRL (V), surface's KVCO there (GHz/V)
     - 0.34441, 1.948
     - 0.38490, 1.372
     - 0.32274, 2.234
     - -
   * - Largest phase error in the twelve cycles in lock (ps)
     - 31.9
     - 29.1
     - 13.9
     - -
   * - First phase error after the step, transistors and model (ps)
     - 101.1, 100.1
     - 101.1, 99.7
     - 104.5, 100.1
     - about 100 (the step)
   * - Residual phase error, last 32 reference cycles (ps)
     - 5.24
     - 7.41
     - 4.34
     - at most 20
   * - Locked (under 20 ps and 16 ring cycles in each of the last 32)
     - 1
     - 1
     - 1
     - 1
   * - Model against the run from the step: largest gap (% of the step), at (ns)
     - 3.66, 182.1
     - 3.79, 89.3
     - 7.33, 134.3 (against the settling run)
     - at most 20
   * - Residual phase error of the model (ps)
     - 8.68
     - 9.66
     - 9.28
     - -
   * - Time points of the loop run, CPU a time point (ms)
     - 64750, 18.2
     - 64758, 17.8
     - 90092, 8.06 (settling run)
     - -
   * - CPU of the loop bench: loop runs, model's part, all (s)
     - 1177, 123, 1406
     - 1150, 142, 1397
     - 726, 155, 1212
     - 1080, 1020, 720 (the loop's line)

The surface's KVCO at the model's own lock point lies within 0.3 % of the
bracketed KVCO at tt, 2.9 % at ss and 1.1 % at ff, and the model's lock VCTRL
lies 5.3, 1.5 and -0.1 mV from the transistor run's lock voltage. The residual
phase errors are larger than the 0.77 and 3.3 ps at tt and ss of the sign-off
run of commit 53eddd3, whose run went on for 390 ns after the step. The run now
ends 64 reference cycles after it, while the loop is still returning from its
undershoot. The largest error in the cycles in lock (31.9 ps at tt) is the
pump's enable kick, which the replica of 64 units made about twice as large
(note on the pump enable). The phase error is 0.7 ps at tt and ss at the
last edge before the step (4.1 ps at ff), and the model, which does not carry
the kick, meets the agreement row at every corner.
The bench exceeds its CPU line at every corner in this run (pending list), in
which a time point cost 18.2 ms at tt against 9.5 ms in the sign-off run of
commit 53eddd3 with every core of the machine busy.

The cycles bench's figures are listed in the following table.

.. list-table:: Cycles bench (sign-off run of commit a403c1b)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Requirement
   * - Correct (count and sign)
     - 1
     - 1
     - 1
     - 1
   * - Charge on C1 with REF behind / ahead of FB (fC)
     - -10.12 / +6.10
     - -8.20 / +7.37
     - -10.47 / +7.97
     - negative / positive
   * - Start error (mV), start runs
     - 0.021, 2
     - -0.033, 2
     - 0.010, 2
     - at most 0.5
   * - Power of all analog blocks in lock at 5 GHz (mW)
     - 1.003
     - 0.715
     - 1.539
     - at most 13 (tt)
   * - Power with wire = 2 (mW)
     - 1.024
     -
     -
     - at most 13 (tt, stretch)
   * - CPU of the cycles bench (s)
     - 240 (220 with wire = 2)
     - 226
     - 282
     - 240 (the plan's 4 minutes)

The power rose from 0.936 mW at tt (sign-off run of commit 53eddd3) with the
pump's replica leg of 64 units, which draws about 96 uA more at tt.

.. image:: lock_transient.png

The lock transient above is the phase error of the loop bench at tt in the
sign-off run of commit a403c1b, from the pump's enable through the twelve cycles
in lock and the step, plotted by ``python3 -m ulualf.plots --run
build/signoff/ulualf/spec/loop/tt``.
The phase-step response below is the same run against the model from its own
lock point, plotted by ``python3 -m ulualf.plots --step`` with the same run
folder.

.. image:: step_response.png

4.4 Settling run at ff
----------------------

Where the whole transistor loop would take over 30 minutes at a corner, the
specification lets two runs serve: a settling run with the oscillator and
divider behavioural and fitted at the corner, around the transistor pfd, cp,
alf and bias, and ten reference cycles on transistors alone, started in lock.
At ff the whole transistor loop took 37 minutes in an earlier sign-off run on
8 cores and did not finish within the loop bench's 45 minutes in CI, so the
loop bench makes the settling run there, and the cycles bench (section 4.3,
on transistors at every corner) is the other run. At tt and ss the loop bench
keeps the whole transistor loop.

The settling run takes the ring, band DAC, output buffer, divider and
comparators from the first-cut stand-ins (section 7), and the pfd, cp, alf,
bias and vpre as transistors. The loop bench fits the oscillator at the corner
before it: its frequency against VCTRL is a quadratic through four free runs
of the whole transistor loop with the pump disabled (the two that bracket
5 GHz and two more 40 mV either side of the start), the ring's gate load on
VCTRL comes from an .ac run of the transistor ring at the start voltage, and
VBAND from the transistor operating point. In the sign-off run of commit
a403c1b the fit gave 2.264 GHz/V and 0.205 GHz/V^2 about 0.32291 V, a worst
misfit of 0.065 MHz, 10.6 fF of gate load and VBAND 0.3932 V. The run then follows the loop bench's
own steps on that loop, with the free-running start and the closed loop as two
runs (the note on the behavioural resume). Its figures are in the ff column
of the table above, marked as the settling run (model).

4.5 Start offset at ss
----------------------

Review R7 asks for the loop at ss started at its lock voltage and 3 mV above
it, with the move of the residual phase error against the predicted move.
``make start-offset`` runs the loop bench at ss twice, each started in its own
free-running start (the second aimed 3 mV above the lock voltage), and the
model from its own lock point and 3 mV above it. The model's move is the
prediction. The runs at commit 85bd0bd, whose model was the straight line of
attempt 2 of the note on the model's agreement, gave the figures in the
following table (schematic, and model for the prediction).

.. list-table:: Start offset at ss (make start-offset, commit 85bd0bd)
   :header-rows: 1

   * - Start
     - Start error (mV)
     - Residual, transistors (ps)
     - Residual, model (ps)
   * - At the lock voltage
     - -0.03
     - 3.47
     - 4.46
   * - 3 mV above it
     - 3.03
     - 6.70
     - 14.98
   * - Move
     - 3.06
     - 3.23
     - 10.52

The transistor loop absorbs the 3 mV start far better than the model predicts:
its residual moves by 3.2 ps against the model's 10.5 ps, a gap of 69 % of the
prediction, and the plan's estimate of 16 ps for a 3 mV start is not reached
either. Both runs stay locked and under 20 ps. Part of the model's larger move
came from the transistor run's start. C1 then held VCTRL about 2 mV below the
lock voltage at ss, because VCTRL is still recovering from the ring's start
while the free-running frequency is read. The loop bench now corrects C1's
preset until the held VCTRL meets the lock voltage (section 4.3), and the
offset option aims the held VCTRL 3 mV above it. The start-offset runs were not
repeated with the present bench and model.

4.6 CPU budget
--------------

The CPU time of every bench run is listed in the following table, in minutes of
one core, against the budget of the plan (architecture of the plan, section 8).
It comes from a second clean-clone ``.ci/run`` of commit 01ea016, whose design
is that of commit a403c1b and whose figures equal those of section 4 in every
digit, on an otherwise idle machine with 8 cores. Each bench prints its own CPU
time. The sign-off runs up to 8 benches at once, and some benches run more
than one ngspice, so a time point of the loop cost 18.2 ms at tt, against
9.5 ms in the sign-off run of commit 53eddd3.

.. list-table:: CPU of the sign-off run (minutes of one core, clean-clone run of commit 01ea016)
   :header-rows: 1

   * - Bench
     - Runs
     - Measured
     - Budget
   * - loop
     - tt, ss (whole transistor loop), ff (settling run)
     - 19.6, 19.3, 16.9 (55.8)
     - 18, 17, 12 (47)
   * - cycles
     - tt, ss, ff, tt with wire = 2
     - 3.6, 3.5, 4.2, 3.0 (14.2)
     - 4 each (16), and 3 a corner for the fractional run
   * - oscillator
     - tt, ss, ff, and each with wire = 2
     - 2.0, 2.0, 1.9, 1.5, 1.7, 1.6 (10.7)
     - 2.5 each (15)
   * - pump
     - tt, ss, ff, and each with wire = 2
     - 1.5, 1.7, 1.6, 1.6, 1.9, 1.4 (9.7)
     - 2 each (12)
   * - mismatch
     - tt, ss, ff, and each with wire = 2 (ss with wire = 2 failed on one seed)
     - 2.6, 2.8, 2.8, 3.0, 3.5, 2.7 (17.5)
     - 3.3 each (20)
   * - model
     - tt, ss, ff, and each with wire = 2
     - 3.2, 3.3, 3.4, 2.8, 3.0, 2.8 (18.5)
     - 5.3 each (32), and the fractional runs and the bias fault
   * - jitter
     - ss, ss with wire = 2
     - 4.2, 4.1 (8.3)
     - 6 each (12)
   * - logic
     - one run, no corners
     - 11.5
     - 13
   * - flow
     - one run, no corners
     - 18.4
     - 21
   * - Fault phase
     - the four faults that were judged and their clean copies, the bias fault's check
     - 7.6 minutes of wall time
     - 2 (logic), 2 (pump), 3 (static timing), 16 (bias fault on the model bench)
   * - Total of the benches
     -
     - 164.7
     - 220, or 190 without the fractional mode

The whole ``.ci/run`` (build, lint, tests, the sign-off with its fault phase
and the pending list) took 35.8 minutes of wall time and 180.9 minutes of CPU
(user and system), inside the 40 minutes and the 190 core-minutes that the
integer mode may take. The loop bench exceeds its line at every corner, most at
ff, where the settling run spends about 350 s before its loop run and the
model's part fits the whole ring surface at every corner (121 to 153 s). The
cycles bench at ff (250 s against 240) and the mismatch bench at ss with
wire = 2 (212 s against 198) exceed their lines as well, and every other bench
stays inside its line. These stand in the pending list (bench_cpu_lines).

4.7 Faults
----------

Five faults are planted in copies of the project by the sign-off, each a slip
that a designer could make, and each must turn a passing check or test into a
failing one. In the sign-off run of commit a403c1b four of them were caught by
the test they are aimed at, and each clean copy passed it. The bias fault is
aimed at the model bench's bandwidth_n16, which that run found missed without
the fault as well (5.68 MHz at ss, lock at a window edge), so the sign-off
could not judge it, and it stands in the pending list until the row is met.
The faults are listed in the following table with what caught them in that
run, and the bias fault with what caught it in the fault phase run on its own
(``signoff run signoff/ulualf.toml --only faults``) at commit 7cd6436.

.. list-table:: Faults
   :header-rows: 1

   * - Fault (patch in ``tests/faults/``)
     - Slip
     - Caught by
   * - up_on_source
     - the pump's source switch driven by UP and the sink by DN, so the pump corrects with the wrong sign
     - ``python3 -m ulualf.pump_sign`` (offset bench at tt): charge slope -0.074 fC/ps and pump current -63.8 uA, against +0.074 and +63.8 on a clean copy
   * - bias_reference_halved
     - the bias reference resistor entered at half its value
     - row bandwidth_n16 of the model bench: 18.0 to 18.58 MHz at the three corners, against at most 14 (fault phase at commit 7cd6436); not judged in the sign-off run of commit a403c1b, where the row fails without the fault
   * - band_search_wrong_way
     - the band search steps down on CMP_HI as on CMP_LO
     - the logic's unit testbench in Icarus: 7 failures in 31 cases, against 0 on a clean copy
   * - counts_in_arrival_order
     - the gain trim stores the counts in their order of arrival, from whatever window they came
     - the logic's unit testbench in Icarus: 16 failures in 31 cases, every restart inside a count window or its handshake
   * - clock_period_in_ns
     - the period of CLK_DIV2 entered in ns in the ps constraint file
     - ``python3 -m ulualf.sta`` (static timing of the synthesised logic): worst setup slack -238.1 ps at the slow corner and -133.9 ps at the fast one, against +25.8 and +96.1 ps on a clean copy

5. Range, spur, static phase error and jitter
=============================================

The rows range_low, range_high and band_overlap come from the oscillator bench,
spur from the pump bench, static_phase_error from the mismatch bench and jitter
from the jitter bench. Each is a command bench of the sign-off configuration and
runs at every corner where its row applies, and again with the wire loads
doubled. Their figures in the sign-off run are those of section 4. The sections
below give each bench's method and its figures, each table with its run: the
pump, mismatch and jitter benches from the sign-off run of commit a403c1b, and
the oscillator bench from the sign-off run of commit 53eddd3, whose ring, band
DAC, output buffer and divider are those of commit a403c1b (the oscillator
bench gave the same range and overlap to the digits shown in both runs).

.. include:: blocks/oscillator.rst

.. include:: blocks/pump_bench.rst

.. include:: blocks/jitter.rst

6. Blocks
=========

The blocks were sized from the device tables below and checked one by
one with their own benches, each loaded by its next stage. Each bench is a plain
ngspice deck in ``benches/`` run by ``python3 -m ulualf.blockbench NAME --corner
CORNER`` (``make bench-NAME CORNER=...``).

Every block bench was run again at tt, ss and ff with junction areas on every
transistor, by ``python3 -m ulualf.crossings --points tt,ss,ff --table
doc/tables/blocks.csv``, which judges each block's targets (the targets of the
crossings table) and keeps every figure in ``doc/tables/blocks.csv``. Every target holds at tt, ss and ff (runs of commit 0e76c10, of commit 860a875 for the div and vpre benches with their node shunts, with the netlists of commit 74f47c0 for the alf and bias benches with their real next stage, and of commit 3d51a50 for the cp bench with the replica of 64 units), and at the four crossing points (section 6, crossings), where the cp was run with the replica of 16 units and not again. The alf and bias benches, whose next stage includes the cp, ran with the replica of 16 units.
The tables of the pfd, band_dac, alf and bias below come from those runs, and
the table of the cp from its runs of commit 3d51a50. The tables of the ring,
outbuf, div, cmp and vpre come from their runs before junction areas were
added, and are kept for the figures that the targets do not cover.

.. include:: blocks/tables.rst

.. include:: blocks/pfd.rst

.. include:: blocks/cp.rst

.. include:: blocks/alf.rst

.. include:: blocks/ring.rst

.. include:: blocks/band_dac.rst

.. include:: blocks/outbuf.rst

.. include:: blocks/div.rst

.. include:: blocks/cmp.rst

.. include:: blocks/bias.rst

.. include:: blocks/vpre.rst

.. include:: blocks/crossings.rst

7. Behavioural model
====================

.. include:: blocks/model.rst

The cold start at tt with N = 16 of the sign-off run of commit a403c1b is
plotted below by ``python3 -m ulualf.plots --cold-start --run
build/signoff/ulualf/spec/model/tt`` (model).

.. image:: cold_start.png

.. include:: blocks/model_fits.rst

First-cut stand-ins
-------------------

``model/ulualf_behavioural.spice`` keeps a stand-in for each analog block with
the ports of its transistor block, so the top level takes either by name
(``ulualf_NAME`` or ``ulualf_beh_NAME``) and the loop bench swaps any set of
blocks with ``--behavioural``. The settling run at ff (section 4) uses them for
the ring, band DAC, output buffer, divider and comparators, with the
oscillator fitted to the whole transistor loop at the corner in the lock band.
The lean model above serves everything else.

8. Control logic
================

.. include:: blocks/ctrl.rst

.. include:: blocks/logic_bench.rst

.. include:: blocks/flow.rst

9. Open items
=============

The integer mode is built. In the sign-off run of commit a403c1b it met 21 of
its 23 binding rows at every corner, with junction areas on every transistor,
and every row is judged where the gain trim can leave the loop at its worst.
The two bandwidth rows are missed where a band search leaves the lock at a
window edge, and stand in ``signoff/pending`` with their best figures after
three recorded attempts (note on the bandwidth with lock at a window edge).
The bias fault, which is aimed at one of them, stands there as well until that
row is met. The fractional-N mode (architecture of the plan, section 10) is
not built yet, so its four binding rows (frac_cycles, frac_cold_start,
frac_spur and frac_jitter) had no figure, and they stand in the pending list
with that reason, as do its four stretch rows and its modulator fault. The
other items of the project's own are listed in the following table.

.. list-table:: Items in signoff/pending
   :header-rows: 1

   * - Item
     - Best figure
     - Attempts and reason
   * - bandwidth_n8, bandwidth_n16
     - 5.65 MHz at tt and 5.48 MHz at ff at N = 8, 5.68 MHz at ss at N = 16, each with the lock at a window edge (model bench, sign-off run of commit a403c1b, model), against 6 MHz
     - Three attempts in the note on the bandwidth with lock at a window
       edge: the half secant of the logic, the slope of the parabola through
       the three counts, and the half secant on the quintic ring surface. In
       the bands that hold 2.5 GHz the ring's gain falls toward both window
       edges to about half its gain at mid-window, which neither rule
       follows. The remaining way is the ring's linearity (next item).
   * - ring_kvco_linearity
     - 31.3 % from the secant in a band that holds an output frequency (band 0 at ff, oscillator bench), 37.2 % at ss and -40 C (crossings), against the plan's 20 %
     - Three attempts in the note on the ring's gain linearity. A fix needs a
       control path whose current scales with the band current. The two
       fingers and the ladder on a diode left the topology as it was.
   * - logic_miss_six_steps
     - five steps, the longest search (model, logic bench)
     - A listed miss of the logic bench (review R6). The search rule ends
       every search within five steps, which a test of every sequence of reads
       holds, so the six-step case cannot pass with the rule as it stands. The
       cold start stays inside its row with the longest search.
   * - cp_enable_kick
     - VREF +25.2 to +43.6 mV, VCTRL +60.7 to +134.0 mV for a few ns (cp_enable bench, replica of 64 units, commit 3d51a50)
     - The replica of 64 units about doubled the kick of the first cut. Three
       approaches are recorded in the note on the pump enable, none adopted:
       park nodes for the DAC gates (commit c9fbf65), which moved other
       figures; a DAC left biased with EN steering its current to the dump
       path (commit be8c59e), which moved the DN current at ss by 0.127 %
       against the 0.1 % allowed and draws 129 uA more while the pump is off;
       and a ramped join (commit be46b76), which brings the pump to its
       current 155 to 293 ns after PUMP_EN, after the band search has started
       reading. The model does not carry the kick, and the loop bench holds
       the loop in lock for twelve reference cycles so that it settles before
       the step.
   * - bench_cpu_lines
     - loop 1178, 1159 and 1011 s against 1080, 1020 and 720 s at tt, ss and ff; cycles at ff 250 s against 240; mismatch at ss with wire = 2 212 s against 198 (section 4.6)
     - The whole run stays inside 40 minutes and 190 core-minutes, but these
       lines are exceeded. The model's part of the loop bench fits the whole
       ring surface (121 to 153 s), which a fit of the run's band alone would
       shorten, and the settling run at ff spends about 350 s before its loop
       run.
   * - pump_search_ss_wire2
     - no figure for static_phase_error_wire2 at ss (mismatch bench, sign-off run of commit a403c1b)
     - Seed 14 found no zero-charge offset with the sign of a correcting
       pump at code 31, where the lock lies in band 14 with VCTRL near
       0.28 V, so the bench failed. The other 19 seeds gave a mean of +2.82 ps
       and a sigma of 4.32 ps (15.77 ps, over the stretch row's 15 ps). The
       pump bench's spur has its figure there (-64.17 dBc). The cause of the
       search's behaviour there is not found yet.
