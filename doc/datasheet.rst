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
BSIM-CMG through OSDI, ideal resistors and capacitors scaled by the corner,
estimated wire loads), unless it is marked as a model result.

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
of the project (the sign-off run), whose ``signoff run signoff/ulualf.toml``
ran every bench at every corner and left its table in
``build/signoff/ulualf/spec/table.md``. Transistor figures are schematic
results. Figures of the model (the model and logic benches, the settling run
at ff and the model side of the agreement) are marked as model results.

4.1 Specification rows
----------------------

Every row of the specification is listed in the following table with its
figure at each corner. Rows whose bench is not built yet stand in
``signoff/pending``, as does a row that is missed at a corner.

.. list-table:: Specification rows (sign-off run)
   :header-rows: 1
   :widths: 22 12 12 12 14 28

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Run and state
   * - range_low (GHz)
     - -
     - -
     - -
     - at most 2.5
     - oscillator bench not built, pending
   * - range_high (GHz)
     - -
     - -
     - -
     - at least 5
     - oscillator bench not built, pending
   * - band_overlap (%)
     - -
     - -
     - -
     - at least 10
     - oscillator bench not built, pending
   * - bandwidth_n8 (MHz)
     - 10.1
     - 9.45
     - 9.37
     - 6 to 14
     - model bench (model), met
   * - bandwidth_n16 (MHz)
     - 8.99
     - 9.56
     - 8.94
     - 6 to 14
     - model bench (model), met
   * - peaking_n8 (dB)
     - 0.628
     - 0.54
     - 0.866
     - at most 1.5
     - model bench (model), met
   * - peaking_n16 (dB)
     - 0.689
     - 0.536
     - 0.901
     - at most 1.5
     - model bench (model), met
   * - cold_start (us)
     - 3.48
     - 3.14
     - 3.46
     - at most 5
     - model bench (model), met
   * - jitter (ps)
     -
     - -
     -
     - at most 5
     - jitter bench not built, pending
   * - spur (dBc)
     - -
     - -
     - -
     - at most -35
     - pump bench not built, pending
   * - static_phase_error (ps)
     - -
     - -
     - -
     - at most 15
     - mismatch bench not built, pending
   * - power (mW)
     - 0.946
     -
     -
     - at most 13
     - cycles bench (schematic), met
   * - lock_typical
     - 1
     -
     -
     - at least 1
     - loop bench (schematic; at ff the settling run, model), met
   * - lock_corners
     - 1
     - 1
     - 1
     - at least 1
     - loop bench (schematic; at ff the settling run, model), met
   * - lock_phase_error (ps)
     - 5.81
     - 11.2
     - 7.89
     - at most 20
     - loop bench (schematic; at ff the settling run, model), met
   * - lock_cycles
     - 1
     - 1
     - 1
     - at least 1
     - cycles bench (schematic), met
   * - model_agreement (%)
     - 13.7
     - 29.2
     - 18.4
     - at most 20
     - loop bench (model against schematic; at ff against the settling run), missed at ss, pending
   * - logic_bench
     - 0
     -
     -
     - at most 0
     - logic bench (model, no corners), met with two listed misses (section 7)
   * - logic_cases
     - 19
     -
     -
     - at least 8
     - logic bench (model, no corners), met
   * - logic_reset
     - 0
     -
     -
     - at most 0
     - logic bench (model, no corners), met
   * - flow_setup (ps)
     - -
     -
     -
     - at least 0
     - flow bench not built, pending
   * - flow_hold (ps)
     - -
     -
     -
     - at least 0
     - flow bench not built, pending
   * - flow_violations
     - -
     -
     -
     - at most 0
     - flow bench not built, pending

The doubled wire loads of the stretch rows move the model rows as listed in the
following table (model bench with wire = 2, sign-off run).

.. list-table:: Model rows with wire = 2 (model, sign-off run)
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - bandwidth_n8_wire2
     - 9.89
     - 9.42
     - 9.67
     - 6 to 14
   * - bandwidth_n16_wire2
     - 8.96
     - 9.74
     - 9.16
     - 6 to 14
   * - peaking_n8_wire2
     - 0.639
     - 0.542
     - 0.844
     - at most 1.5
   * - peaking_n16_wire2
     - 0.691
     - 0.529
     - 0.882
     - at most 1.5
   * - cold_start_wire2
     - 3.42
     - 3.73
     - 3.48
     - at most 5
   * - power_wire2
     - 0.965
     -
     -
     - at most 13

4.2 Whole loop on transistors
-----------------------------

The whole loop on transistors is run by two command benches, ``loop`` and
``cycles`` (``python3 -m ulualf.benches``), at N = 16 (M = 8) in the band that
holds 5 GHz at the corner, with the pump at code 32. Both runs start free with
the pump disabled. ngspice reads the ring's frequency from 7 to 10 ns, after
VCTRL has recovered from the ring's start, and goes on only when the start
error (the frequency error over the bracketed KVCO) is within 0.5 mV.
Otherwise the run is repeated from the corrected start, at most three times.
The loop bench first brackets the start VCTRL with two free runs of the whole
loop 20 mV apart, and the cycles bench starts from the voltage recorded in an
earlier sign-off run.

The loop bench then places REF on the FB edges, enables the pump and holds the
loop in lock for six reference cycles, so that the pump's enable kick settles
(the note on the pump enable), and steps REF 100 ps ahead for the remaining
390 ns. It counts the loop locked when the phase error, FB minus REF at
interpolated mid-rail crossings, stays under 20 ps over the last 32 reference
cycles and each of them holds exactly 16 ring cycles. The lean model then
runs from the same start with the same timing, and step_agreement_pct is the
largest gap between the two phase errors from the step on, as a share of the
transistors' first error after the step. At ff the loop bench makes the
settling run of section 4.3 in place of the whole transistor loop.

The cycles bench places REF 20 ps behind FB for five reference cycles and
20 ps ahead of it for five more. It is correct when every cycle holds 16 ring
cycles and the charge on C1 over each half has the sign that corrects the
offset. It reads the power of all analog blocks from VDD (the four clock-tree
buffers on CLK_OUT have a supply of their own).

.. list-table:: Loop and cycles benches (sign-off run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Requirement
   * - Band, pump code
     - 9, 32
     - 12, 32
     - 6, 32
     -
   * - Maximum time step (ps)
     - 3.95
     - 3.95
     - 3.3
     -
   * - Start VCTRL (V), KVCO there (GHz/V), start runs
     - 0.31030, 2.594, 1
     - 0.36410, 1.849, 1
     - 0.33559, 2.759, 2 (settling run)
     -
   * - Start error (mV)
     - -0.050
     - -0.068
     - -0.111 (settling run)
     - at most 0.5
   * - Largest phase error in the six cycles in lock (ps)
     - 26.4
     - 18.8
     - 14.7 (settling run)
     -
   * - First phase error after the step, FB minus REF (ps)
     - 101.3
     - 103.2
     - 110.2 (settling run)
     - about 100 (the step)
   * - Residual phase error, last 32 reference cycles (ps)
     - 5.81
     - 11.22
     - 7.89 (settling run)
     - at most 20
   * - Locked (under 20 ps and 16 ring cycles in each of the last 32)
     - 1
     - 1
     - 1 (settling run)
     - 1
   * - Model against the run from the step: largest gap (% of the first error)
     - 13.7
     - 29.2
     - 18.4 (against the settling run)
     - at most 20
   * - Time points of the loop run, CPU a time point (ms)
     - 106774, 16.62
     - 106783, 16.04
     - 148476, 7.23 (settling run)
     -
   * - CPU of the loop bench: loop run, model part, all (s)
     - 1775, 17, 1914
     - 1713, 17, 1847
     - 1074, 15, 1419
     - 45 minutes (2700 s)
   * - Cycles bench: correct (count and sign)
     - 1
     - 1
     - 1
     - 1
   * - Cycles bench: charge on C1 with REF behind / ahead of FB (fC)
     - -10.25 / +4.19
     - -6.26 / +1.86
     - -11.92 / +7.18
     - negative / positive
   * - Cycles bench: start error (mV)
     - 0.19
     - 0.008
     - -0.001
     - at most 0.5
   * - Power of all analog blocks in lock at 5 GHz (mW)
     - 0.946
     - 0.655
     - 1.464
     - at most 13 (tt)
   * - Power with wire = 2 (mW)
     - 0.965
     -
     -
     - at most 13 (tt, stretch)
   * - CPU of the cycles bench (s)
     - 183 (200 with wire = 2)
     - 180
     - 256
     - 5 minutes (300 s, plan)

The transistor loop settles to a static error of about 5 ps at tt after the
step, which the model does not have (review L3). At ss the model misses the
agreement row: the transistor loop corrects 2.6 ps in the first cycle after the
step against the model's 6.7 ps and keeps a tail of about 200 ns, while the
model settles within about 60 ns (the note on the model's agreement). The row
stands in the pending list.

.. image:: lock_transient.png

The lock transient above is the phase error of the loop bench at tt in an
earlier sign-off run (step at the pump's enable), plotted by ``python3 -m
ulualf.plots --run build/signoff/ulualf/spec/loop/tt``. The phase-step
response below is that of the loop bench's run at tt with the step from lock
(``build/benches/loop/tt``), transistors (schematic) against the model,
plotted by ``python3 -m ulualf.plots --step``.

.. image:: step_response.png

4.3 Settling run at ff
----------------------

Where the whole transistor loop would take over 30 minutes at a corner, the
specification lets two runs serve: a settling run with the oscillator and
divider behavioural and fitted at the corner, around the transistor pfd, cp,
alf and bias, and ten reference cycles on transistors alone, started in lock.
At ff the whole transistor loop took 37 minutes in an earlier sign-off run on
8 cores and did not finish within the loop bench's 45 minutes in CI, so the
loop bench makes the settling run there, and the cycles bench (section 4.2,
on transistors at every corner) is the other run. At tt and ss the loop bench
keeps the whole transistor loop.

The settling run takes the ring, band DAC, output buffer, divider and
comparators from the first-cut stand-ins (section 6), and the pfd, cp, alf,
bias and vpre as transistors. The loop bench fits the oscillator at the corner
before it: its frequency against VCTRL is a quadratic through four free runs
of the whole transistor loop with the pump disabled (the two that bracket
5 GHz and two more 40 mV either side of the start), the ring's gate load on
VCTRL comes from an .ac run of the transistor ring at the start voltage, and
VBAND from the transistor operating point. In the sign-off run the fit gave
2.787 GHz/V and -1.205 GHz/V^2 about 0.33669 V, a worst misfit of 0.25 MHz,
10.9 fF of gate load and VBAND 0.4009 V. The run then follows the loop bench's
own steps on that loop, with the free-running start and the closed loop as two
runs (the note on the behavioural resume). Its figures are in the ff column
of the table above, marked as the settling run (model).

4.4 CPU budget
--------------

The CPU time of every bench run in the sign-off run is listed in the following
table, in minutes of one core, against the plan's budget (architecture of the
plan, section 8). Each bench prints its own CPU time.

.. list-table:: CPU of the sign-off run (minutes of one core)
   :header-rows: 1

   * - Bench
     - Runs
     - Measured
     - Budget
   * - loop
     - tt, ss (whole transistor loop), ff (settling run)
     - 31.9, 30.8, 23.7 (86.4)
     - 31, 29, 20 (80)
   * - cycles
     - tt, ss, ff, tt with wire = 2
     - 3.0, 3.0, 4.3, 3.3 (13.6)
     - 5 each
   * - cycles, pump fault
     - tt, ss, ff
     - 4.3, 3.9, 3.9 (12.0)
     - 5 each
   * - model
     - tt, ss, ff, and each with wire = 2
     - 2.9, 2.7, 2.9, 2.3, 2.4, 2.5 (15.8)
     - 5 each
   * - model, bias fault
     - tt, ss, ff
     - 3.1, 3.1, and ff stopped in its fits (see below)
     - 5 each
   * - logic
     - one run, no corners
     - 15.5
     - 8
   * - logic, search fault
     - one run
     - 16.4
     - 8
   * - Total
     -
     - about 166, and about 3 more with the bias fault's run at ff
     - 245

The whole sign-off took 45 minutes of wall time on 8 cores, with the build,
the lint and the tests (313 pytest cases passed). Its verdict was SIGNOFF FAIL
on the faults check alone: with the bias fault, the model bench at ff stopped in
its filter fit, because the op-amp, biased twice as hard, still had gain above
unity at the 2 GHz end of the alf's .ac run, so bandwidth_n16 gave no value
there. The .ac run now ends at 20 GHz. A second run of ``.ci/run`` on a clean
clone after that change gave the same figure for every row and passed the
faults check (3 of 3), with the verdict SIGNOFF OPEN. The logic bench is over its own line of the
budget, because every case that needs LOCKED runs at least 6 us of the model
at about 6 s of CPU a microsecond with the logic (section 7), and the loop
bench is over its per-run lines by a few minutes at tt and ss. The cycles and
model benches are under theirs, and the sum stays inside the 245 minutes.



5. Blocks
=========

The blocks were sized from the device tables below and checked one by
one with their own benches, each loaded by its next stage. Each bench is a plain
ngspice deck in ``benches/`` run by ``python3 -m ulualf.blockbench NAME --corner
CORNER`` (``make bench-NAME CORNER=...``).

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

6. Behavioural model
====================

.. include:: blocks/model.rst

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

7. Control logic
================

.. include:: blocks/ctrl.rst

.. include:: blocks/logic_bench.rst

8. Open items
=============

Every row, bench, cell and fault of the specification that is not met or not
built yet stands in ``signoff/pending`` with its reason, and CI prints that list.
The two listed misses of the logic bench stand there too, as do the ring's gain
linearity, which three recorded attempts did not bring within the plan's 20 %,
and the pump's enable kick.
