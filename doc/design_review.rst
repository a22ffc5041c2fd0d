=====================================
ulualf design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is a fault they showed with a concrete case. The table
gives the case, its severity, the fix taken into the plan and the test or run
that covers it. Where that test or run is not built yet, the table says so,
and the item stands in the pending list of the sign-off configuration.

.. list-table:: Plan review findings
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner at 1.33 times nominal loop gain: a 150 MHz op-amp inside
       the filter (fed back by RP / (RP + R1)) adds lag at 14 MHz and the
       bandwidth reaches 15.1 MHz.
     - Blocks the specification
     - Op-amp GBW of at least 500 MHz (tt) and 400 MHz (ss). R1 = 4.9 kOhm
       and C1 = 40 pF re-centre the loop at 9 MHz. The model's filter is the
       transistor filter's transfer impedance.
     - alf block bench (GBW and extra phase lag at 10 MHz, run at tt, ss and
       ff) and the model fits' alf .ac run (GBW 832, 453 and 1531 MHz). The
       model bench prints bandwidth and peaking with the code at 0.75 and 1.33
       times the trimmed one at N = 8 and 16 at every corner.
   * - R2
     - The gain-trim allowance multiplied to 0.70 and 1.38, outside
       0.75 to 1.33. Free-running counts were off by two, and a switch in
       series with R1 added an untracked resistance.
     - Blocks, with R1
     - Both counts start from a cleared counter on one synchronized edge.
       No switch in the R1-C1 path. COUNT_LIMITS bound COUNT_DELTA / M.
     - The alf has no switch in the R1-C1 path (netlist test). Logic bench
       cases code_error_m4 and code_error_m8 (KVCO 0.75 times nominal, three
       count phases): code errors 1.10 and 1.04, inside 0.73 to 1.34.
   * - R3
     - Slow corner: a read 304 ns after a 4-code band step still has 5.5 %
       of the VBAND step to come, so a band whose lock point lies outside the
       window is accepted.
     - Blocks the specification
     - FAST bypasses the band_dac filter resistor during every preset
       (time constant under 15 ns).
     - band_dac block bench (steps 8 to 12 and 12 to 10 at ss, error at the
       end of the preset). The model's VBAND follows the fitted step response
       with and without FAST in every cold start. Logic bench cases edge_low
       and edge_high end in the neighbouring band with LOCKED set.
   * - R4
     - Fast corner, two bands at the 10 % minimum overlap: read overshoot
       and comparator offset make band b read HI and band b + 1 read LO, and
       the search fails.
     - Blocks the specification
     - HI in band b then LO in band b + 1 ends the search in band b + 1. The
       ring is designed for 30 % overlap.
     - Logic bench case overlap_10pct (signoff sim at commit a75c510,
       model): the search ends in band 9, the band next to the overlap, with
       CAL_DONE at 3.02 us and code 63. The trim's ratio is 64.0, and a clamp
       fails calibration only when it moves the code more than the 3 % that
       the trim allowance gives to code steps, so code 63 is kept (loop gain
       0.992 of nominal on the fitted pump). The gain trim testbench checks
       the clamp rule on both sides of each boundary.
   * - R5
     - A 1 kOhm preset path with 39.6 pF settles to 1 % in 182 to 219 ns,
       not 150 ns, and the follower must supply about 0.2 mA into C1.
     - Loses margin
     - At most 450 Ohm in the preset path at ss, switch included. Presets to
       0.1 % before a count. The op-amp output is sized for the charging
       current.
     - alf block bench (preset steps at ss and ff, error at release and peak
       output current) and bias block bench (preset source resistance).
   * - R6
     - The cold-start time at the slow corner summed to 4.2 to 4.9 us, and
       over 5 us with a 500 Ohm switch.
     - Loses margin
     - Six search steps budgeted with 0.10 us presets. The lock step starts
       from the preset nearest the interpolated lock voltage.
     - Logic bench case six_steps: the search rule ends every search within
       five steps (every read sequence is put through it in the tests), so
       the longest search is five steps of 0.262 us, with CAL_DONE at
       3.29 us. The case stays a listed miss. The model bench prints each
       step's time at every corner.
   * - R7
     - A start 3 mV off the transistor lock voltage leaves 16 ps in the last
       32 cycles of a 350 ns run at ss.
     - Blocks lock_phase_error and model_agreement
     - The start voltage is bracketed on transistors in the same netlist and
       step and interpolated to 0.5 mV. The run is 400 ns and is judged on
       phase error and cycle counts.
     - loop bench (prints its start error and the VCTRL that C1 holds
       against the lock voltage). It reads both from 7 to 10 ns of its own
       run, corrects C1's preset until the held VCTRL is within 0.5 mV of the
       lock voltage, and steps REF from a loop held in lock for twelve
       reference cycles (datasheet section 4.3). The ss runs at 0 and +3 mV are
       ``make start-offset``, which prints the move of the residual phase
       error beside the lean model's from the same two starts: at commit
       85bd0bd the transistor residual moved from 3.47 to 6.70 ps, against a
       predicted move of 10.5 ps, so the transistor loop absorbs the offset
       better than both the model and the plan's 16 ps estimate. The
       start-offset runs were not repeated with the present bench, whose
       model starts from its own lock point (finding P6).
   * - R8
     - In lock FB sampled by CLK_REF reads constant, so the lock detector
       counts no edges.
     - Blocks lock detection
     - FB clocks a Gray-coded counter of its own, read through a two-flop
       synchronizer.
     - Logic bench cases fb_align_0ps, fb_align_plus2ps and
       fb_align_minus2ps: LOCKED sets and holds. The flow times FB as a clock of
       its own, asynchronous to CLK_REF (flow bench).
   * - R9
     - About 10 ms of CPU per time point makes a 350 ns transistor run take
       28 to 42 minutes.
     - Loses margin
     - The cost per point is measured and the budget restated from it. The
       loop bench carries minutes = 45. Where the whole transistor loop runs
       past that, the settling run with the oscillator and divider fitted at
       the corner takes its place, beside the cycles bench on transistors.
     - loop bench (prints CPU seconds and CPU per point). Measured at tt in
       the sign-off run: 16.9 ms a point, 31 minutes for the bench; the
       datasheet restates the budget from it. At ff the whole loop took 37
       minutes on 8 cores and over 45 in CI, so the loop bench makes the
       settling run there (20 minutes under signoff sim, locked).
   * - R10
     - A 1 pF band_dac filter capacitor gives 3 ps of jitter from the
       band_dac alone at ss.
     - Loses margin
     - CF of at least 10 pF with the pole at most 2 MHz.
     - band_dac netlist (CF). Jitter bench at ss: the band_dac and its ladder
       give 0.62 ps (0.47 ps with wire = 2) against the plan's 1 ps (section 5
       of the datasheet).

2. Second review
================

A second reading of the plan against the specification added three cases.
They were worked by reading only. Each is entered below with its state.

.. list-table:: Second review cases
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Rule taken
     - State
   * - S1
     - Slow corner, band 8 with VCTRL clipped and the ring 8 % slow: the
       detector slips every nine cycles, and a single comparator read just
       after a slip reads inside, so the search accepts a band where the loop
       can never lock.
     - A band is accepted only when the last eight strobes of the 48 cycles
       all read inside. Otherwise the search steps in the direction of the
       strobes that read outside. CAL_FAIL is set when lock does not follow.
     - Logic bench case slip_band: band 8 runs 8 % slow at the op-amp's
       clip and is not accepted.
   * - S2
     - Power-up can leave the four-stage ring latched with P = N in every
       cell, alternating around the ring (an even number of inversions), so
       FB never toggles and every band reads CMP_HI.
     - The nMOS feedback of each cell must break that state in every band
       and corner. The ring bench starts from the latched state.
     - Already handled by the ring as designed. The ring start bench solves
       the operating point in the latched state and releases it in bands 0,
       8 and 15 at the lowest, middle and highest VCTRL: the ring started
       in all nine cases at tt, ss and ff, within 265 ps (schematic). The
       oscillator bench repeats the case in every sign-off run, at every
       corner and with wire = 2, and prints the cases that started and the
       slowest start (9 of 9 within 287 ps, signoff sim of the oscillator
       bench).
   * - S3
     - Typical corner, a 1 % supply drop after lock moves VCTRL 21 mV up
       while VHI falls: VCTRL crosses VHI with the loop still in lock, two
       strobes clear LOCKED and AUTO_RELOCK recalibrates a good clock.
     - Loss of lock is judged on the FB count alone. VCTRL outside the
       window is reported in a status bit of its own, which never starts
       recalibration.
     - Logic bench case vctrl_drift: LOCKED holds and VCTRL_EDGE sets after
       VCTRL passes VHI.

3. Review of the first loop
===========================

The first loop (every block as first-cut transistors, locked at tt, ss and ff)
was read against the specification and the plan, and the changed plan was read
again by a reviewer who had no part in it. The findings are listed in the
following table with the test or run that covers each.

.. list-table:: Findings on the first loop
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring's gain departs from its full-window secant by 21 to 40 %
       (bands 0 and 15). Band 0 at ss locked at VLO leaves the trimmed loop
       gain at about 0.61 of nominal and the bandwidth near 5.5 MHz.
     - Blocks bandwidth_n8 and bandwidth_n16
     - The trim counts at VPA, VMID and VPB and uses the secant of the half
       that holds the lock voltage. The ring is to be made linear to within
       20 % of its secant in bands 1 to 13.
     - The three-count trim is in the logic, and the model bench prints
       bandwidth and peaking with lock forced to each window edge at every
       corner. The ring is not yet linear enough: the ring bands bench gives
       up to 36.5 % in bands 1 to 13 (band 13 at ff). Three attempts are
       recorded in the note on the ring's gain linearity, and the item stands
       in the pending list.
   * - L2
     - The sign-off would cost about 330 core-minutes with every bench, which
       is over CI's two hours on a 2-core machine.
     - Blocks CI on a smaller machine
     - A budget of 245 core-minutes with a line for each bench. The cycles
       bench takes one run of ten reference cycles.
     - Every bench prints its CPU time. In the sign-off run of commit
       dca1756 the cycles bench took 197 to 268 s a corner, the oscillator,
       pump, mismatch and jitter benches 130 to 154, 25 to 60, 136 to 186 and
       293 to 309 s a run, the flow 1274 s, and the whole sign-off about
       240 core-minutes with the faults, on a machine shared by every bench of
       the run. The pump and logic faults run the offset bench and the unit
       testbench, which show them in about a minute. The datasheet's CPU
       table lists every run.
   * - L3
     - The pump's off-state leakage (53 and 140 nA at ss and 125 C) and an
       offset of 5 to 6 ps in the transistor loop eat the static phase error
       budget.
     - Loses margin
     - The 53 and 140 nA flow only with EN low. Between pulses the pump
       carries under 0.05 nA. Each pump side now drives its steering device
       and switch from one detector output, and the pfd's input inverter
       trips lower, which takes the nominal offset from 6.5, 6.3 and 6.2 ps
       to 0.7, -1.2 and 1.5 ps at tt, ss and ff (note on the static phase
       offset).
     - Offset bench at tt, ss and ff (static offset, detector and pump
       shares, current between pulses) and the cp bench's idle current.
       The mismatch bench (``python3 -m ulualf.benches mismatch``) gives
       the magnitude of the mean plus 3 sigma over 20 seeds, with the pump
       leaking at the corner: 8.45, 11.03 and 7.77 ps at tt, ss and ff, and
       12.99 ps at ss with wire = 2 (sign-off run of commit 85bd0bd).
   * - L4
     - The first behavioural loop costs 0.86 ms a point, 18 minutes for a
       5 us cold start.
     - Blocks cold_start and logic_bench in CI
     - A lean model: Verilog-A oscillator whose time step ends just past each
       crossing, XSPICE divider and detector, pump sources, fitted filter,
       the logic through d_cosim.
     - Model bench: 26 to 48 s of CPU for a 5.2 us cold start with the logic.
   * - L5
     - A test applied each fault patch to a copy and checked that it changed
       it, which is the sign-off's own faults check.
     - Rule
     - That test is dropped. The check that each patch opens by saying that
       it is a deliberate test bug stays.
     - tests/test_faults.py
   * - L6
     - The trim allowance multiplied to 0.74, not 0.76, and a difference of
       two counts is exact to two counts (4.3 % at 46 counts).
     - Loses margin
     - The allowance is restated as 0.73 to 1.34, giving 6.5 to 12.7 MHz.
     - Model bench with the code at 0.75 and 1.33 times the trimmed one at
       N = 8 and 16 at every corner (6.86 to 13.56 MHz). Logic bench cases at
       M = 4 and 8 with KVCO at 0.75 times nominal over three count phases.
   * - L7
     - Counting both edges, a count reads 128 N at lock, but the lock voltage
       was interpolated against 64 N, so the trim picked the wrong half.
     - Blocks the bandwidth rows
     - The interpolation uses 128 N.
     - The logic's gain trim. The cold starts of the model bench at N = 8 and
       16 and the logic bench's window-edge cases.
   * - L8
     - A loop that runs 0.3 % slow keeps every window within one count, and a
       DIVIDER write while locked left the old trim in place.
     - Blocks lock detection
     - Loss of lock is the running sum of (count - 256) leaving +-2. A
       DIVIDER write while enabled restarts calibration.
     - Logic bench cases shortfall_0p3pct and divider_rewrite.
   * - L9
     - 0.1 % through 450 Ohm into 44 pF needs 137 ns, not 120 ns.
     - Loses margin
     - The cold-start table is restated at 4.15 us.
     - vpre bench at ss: 0.14 us presets into 44 pF leave at most 0.034 mV
       (0.021 % of the step) with a path of at most 354 Ohm. The model
       bench prints each step's time at every corner.

4. Review of the release
========================

The release, with every binding row met, was read as a designer reads it at a
design review: the netlists of every block, the control logic and its
constraints, the model, its fits and every figure that the Python code
computes, and one clean-clone CI run. Its findings are listed in the
following table with the fix and the run that covers each.

.. list-table:: Findings on the release
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - START, or an accepted DIVIDER write while enabled, lands inside a count
       window. The cut count comes back and is stored as the first count of
       the new pass, the trim runs during the VPB preset where the sequencer
       ignores it, and the sequencer waits in TRIM with the pump off until
       the lock time-out. A restart during the division leaves the abandoned
       pass's code and failure flag in the new pass.
     - Blocks lock after START or a DIVIDER write
     - Each count is stored under the preset its window opened at, and only
       for a window the pass itself opened. A restart aborts the division
       and the trim ignores a quotient it did not ask for. Failure flags are
       cleared when a pass starts. The counts and the code fail with causes
       8 and 9 after 1024 cycles.
     - Unit testbench: START and DIVIDER = 7 inside each count window, in the
       VPB handshake and in the division, a division that would fail, and
       both results held back (13 cases, each run to LOCKED or to its final
       STATUS). Run on the release's RTL, 11 of them fail (design note on the
       restart during the gain count). Logic bench: restart_vmid_count and
       restart_division, run to LOCKED. The fault counts_in_arrival_order,
       aimed at the unit testbench.
   * - P2
     - start_while_calibrating stopped 200 cycles after its write, so its
       check held even if START were ignored.
     - A check that cannot fail
     - The case runs to LOCKED and compares CAL_DONE, the final state, the
       band and the code with a clean cold start.
     - Logic bench case start_while_calibrating.
   * - P3
     - No case reached band 0 or the off-the-bottom failure, except the
       six-step case, which is a listed miss.
     - A check that cannot fail
     - A five-step search that ends in band 0 with CAL_DONE and LOCKED, and a
       target below band 0 that must end in CAL_FAIL with cause 2. The
       six-step case stays a listed miss.
     - Logic bench cases five_steps_band0 and below_bottom_band.
   * - P4
     - overlap_10pct was judged at CAL_DONE, before LOCKED could rise.
     - A check that stops early
     - The case runs to LOCKED and is judged on the final STATUS.
     - Logic bench case overlap_10pct.
   * - P5
     - The code error was judged against the whole loop-gain allowance, 0.73
       to 1.34, which passes a trim error of 1.30.
     - A check too loose to fail
     - The code error is judged against the trim's own terms, 0.78 to 1.25.
     - Logic bench cases code_error_m4 and code_error_m8.
   * - P6
     - The loop bench's model replaced the fitted ring surface with a straight
       line of the bracketed KVCO, centred on an offset read from the
       transistor run's own waves, and carried the pump's enable kick only
       there.
     - A row that cannot fail honestly
     - The step runs on the model of the model bench from its own lock point
       at the run's band and code, with the run's REF timing and nothing that
       the run measured. The transistor run corrects C1's preset until the
       VCTRL it holds meets the lock voltage, and holds the loop in lock for
       twelve reference cycles. The gap is a share of the 100 ps step.
     - Loop bench at tt, ss and ff (datasheet section 4.3), which prints the
       model's lock VCTRL and the surface's KVCO there beside the transistor
       run's lock voltage and bracketed KVCO. In the sign-off run of commit
       a403c1b the largest gap is 3.66, 3.79 and 7.33 % of the step (ff
       against the settling run), and the surface's KVCO lies within 3 % of
       the bracketed one.
   * - P7
     - The jitter was stated at the cold start's own loop, while the trim can
       leave the loop gain anywhere from 0.73 to 1.34 times nominal, and a
       slower loop lets more of the ring's noise through.
     - Loses margin unseen
     - The jitter bench budgets every source at the trimmed loop and at 0.73
       and 1.34 times its loop gain, each with the factor on KVCO and on
       ICP, and the worst is the row's figure. The phase-noise table and the
       figures by source belong to that worst loop.
     - Jitter bench at ss and at ss with wire = 2 (sign-off run of commit
       a403c1b, model and schematic): worst 2.68 and 2.61 ps, both at 0.73
       times the loop gain on ICP, against 2.33 and 2.29 ps at the trimmed
       loop.
   * - P8
     - Figures of the model section named no run, and some contradicted the
       sign-off run (a bandwidth of 6.74 MHz, a cold start of 3.16 us and
       lock in band 12 at ss with wire = 2, from a run before the model's
       comparators read VCTRL through the cmp block's filter).
     - Misstates the design
     - Every figure of the datasheet names its run and whether it is a
       model, schematic or layout result. The rows, the loop and cycles
       benches, the model bench, the pump and mismatch benches, the jitter
       and the CPU are restated from one sign-off run, and figures of
       superseded runs are removed.
     - Reading the datasheet against the sign-off run of commit a403c1b.
   * - P9
     - The spur and the static phase error were measured at code 32 alone,
       while the trimmed loops run at codes from 15 to 42. A fixed charge a
       cycle becomes a larger time offset at a low code, and the DAC's
       mismatch rests on fewer units.
     - Loses margin unseen
     - The pump and mismatch benches find the codes that the trim leaves at
       the corner from ring runs of their own and the trim's integer
       arithmetic (``ulualf/trim.py``), at N = 8 and 16 with the lock at the
       calibration's own point and at each window edge. The pump bench runs
       at the lowest and the highest of them and the mismatch bench at the
       lowest. The lowest code that occurs is 19 (ff), so the code-step term
       of the trim's allowance holds as stated.
     - Pump and mismatch benches at tt, ss and ff with wire = 1 and 2
       (sign-off run of commit a403c1b). The spur is met everywhere
       (-69.8 dBc at ff at the worst). The static phase error, which missed
       at ss with 15.72 ps at code 29 (signoff sim at commit 05e830f), is
       12.05 ps there with the pump's replica leg four times larger (note on
       the static phase error at the lowest code). At ss with wire = 2 the
       mismatch bench has no figure (pending list: pump_search_ss_wire2).
   * - P10
     - No transistor carried junction areas, and the kit's cards add none,
       so every drain carried its overlap capacitance alone. With them, the
       ring's top band at ss fell from 6.27 to 5.12 GHz (4.99 GHz with wire
       = 2), its low bands ran faster, and the pfd's reset pulse at ss grew
       past 80 ps.
     - A requirement of the specification not met
     - Every device line of the blocks and of the benches' stand-ins carries
       ASEJ, ADEJ, PSEJ and PDEJ from the kit's pitches and fin width
       (section 2 of the datasheet), written and checked from its sizes. The
       ring's phase-node devices are drawn in two fingers, the band ladder
       stands on a diode of the band devices' type, the pfd's reset loop has
       two minimum inverters, the loop's start state holds FB low, and the
       div bench runs 1 GHz at a 2 ps step (design notes on the ring's range
       with junction loads, the pfd reset pulse, the loop's operating point
       and the div bench's time step).
     - The test suite's junction check on every device line. Every block
       bench at tt, ss and ff (block targets table) and the sign-off run
       (commit 53eddd3).
   * - P11
     - The range rows had never run at the crossing points, and the
       oscillator bench stopped at ss and -40 C for want of a whole period
       in band 0. Run there, band_overlap was 9.14 %.
     - A row not judged where the specification's ranges reach
     - The bench's runs follow the rings they measure, and ``make
       crossings`` runs it at the four crossing points. The ladder on a
       diode keeps the bands' overlap at low temperature (20.56 % at ss and -40 C, commit 0e76c10).
     - The crossings table (``make crossings``).
   * - P12
     - The bias bench loads IBIAS_ALF with an 8-fin diode of l = 63 nm where
       the alf's input has 8 fins by 8 fingers at l = 42 nm, and the alf
       bench holds VREF at 0.35 V at every corner and loads VCTRL with a
       112-fin stand-in for the ring.
     - Misstates the alf's gain, GBW and phase margin
     - The bias bench loads its outputs with the whole cp and alf, and the
       alf bench takes VREF from the cp's replica and drives the ring, the
       outbuf and the comparators (the divider in its transient only).
     - The bias and alf benches at tt, ss, ff and the four crossing points
       with the netlists of commit 74f47c0 (block targets and crossings
       tables). The alf's unity-gain frequency is 413 MHz at ss against the
       400 MHz of the plan, and its phase margin in the filter 53.8 to
       60.8 deg.
   * - P13
     - The clean-clone CI of the release took 63 minutes of wall time on 8
       cores, led by the loop at tt and by the layout fault, which reran the
       whole flow in the fault phase.
     - Loses margin
     - The layout fault runs synthesis and static timing of the unrouted
       netlist at the slow and fast corners (``make sta``, under a minute).
       The logic bench keeps inside its 13 minutes of CPU with shared runs
       and a step of its own. The loop run ends 64 reference cycles after
       the step.
     - A clean-clone ``.ci/run`` of commit 01ea016 on an idle machine with 8
       cores: 35.8 minutes of wall time and 180.9 minutes of CPU, inside 40
       minutes and 190 core-minutes. The datasheet's CPU table (section 4.6)
       gives every bench's CPU from that run. The loop bench at every corner,
       the cycles bench at ff and the mismatch bench at ss with wire = 2
       exceed their own lines (pending list: bench_cpu_lines).
   * - P14
     - The bandwidth and peaking rows were judged at the cold start's own
       lock alone, while a band search can leave the lock anywhere in the
       window, where the ring's gain differs from the half secant that the
       trim measures between VPA and VPB.
     - Blocks bandwidth and peaking
     - The model bench computes the code that the trim would choose for a
       lock at VLO and at VHI from the corner's own counts, and judges the
       rows at the worst of the three loops. The ring surface is a quintic
       through six points a band, so that its slope at the edges follows the
       transistors within about 10 %. A parabola through the three counts
       does not follow a gain that falls toward both edges (note on the
       bandwidth with lock at a window edge).
     - Model bench at every corner and at wire = 2. At N = 8 the worst is
       5.65 MHz at tt and 5.48 MHz at ff, at N = 16 5.68 MHz at ss, each at
       a window edge, model (pending list, three attempts in the note on the
       bandwidth with lock at a window edge).
   * - P15
     - A 25 C calibration cannot hold 5.0 GHz at -40 or 125 C (typical
       devices); AUTO_RELOCK resets to 0.
     - Loses lock
     - Datasheet section 2 and the AUTO_RELOCK row say when to set it.
     - No bench moves temperature after calibration.
