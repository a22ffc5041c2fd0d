Logic bench (logic)
-------------------

The logic bench closes the loops of ``ulualf_ctrl`` around the lean behavioural model and decides every case from the logic's own outputs, its register bus and the oscillator's phase. It is the ``logic`` command bench of the sign-off configuration (``python3 -m ulualf.benches logic``), and its code is ``ulualf/logic_bench.py``. The logic is digital, so the bench has no corners. It fits the model once at the typical corner from the block simulations of its own run, compiles ``rtl/`` with the d_cosim wrapper into its run folder, and reuses both for every case. The Icarus reset test of the control logic runs first in the same bench.

1. Operation
~~~~~~~~~~~~

Each run is one transient of the model (REF, fitted oscillator, divider, detector, pump, filter, presets, band lag and comparators) with ``ulualf_ctrl`` in Icarus through d_cosim, and a code-error case takes three. The comparators read VCTRL through an RC of 10 ns, the input filter of the cmp block at tt, so that a strobe sees VCTRL averaged over the pump's pulses. Register writes come from a vector file on chosen REF edges, and the bus shows STATUS, or the address that a run asks for, between writes. The run records every change of the logic's outputs and reads the phase error from the oscillator's own phase, never from a bridged edge.

The bench's runs take a maximum time step of 200 ps (the REF period over 16), where the model bench keeps the model's own 50 ps. The oscillator bounds its step to end just past each half cycle and every bridge acts on its own event, so the bound serves only the filter, the presets and the comparator input, whose fastest time constant is the 2 ns of the prefilter. Section 5 shows that the verdicts and phase errors hold at both steps.

A run can decide several cases. The clean cold start at N = 16 is the first part of a run that goes on from lock through the cases that need a locked loop first, each judged on its own span of the run. The six-step and five-step cases read one run. The three restart cases wait for the clean cold start, which gives them the REF edges of its VMID count window and of its division, and the band, code and COUNT_DELTA they are compared with. Two runs go at a time, each ngspice with one thread, the longest first.

A case passes when every one of its checks holds. A case that cannot be set up on the fitted model, or whose run fails or stops short, fails with its reason, and the bench then exits non-zero after printing its figures. The bench prints the figures in the following table on stdout, and one line per case on stderr with its result, the figures it checked and the CPU time of its run, together with the other cases of a shared run.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``failures``
     - Cases that failed, could not be set up or could not run, other than the listed misses
     - at most 0 (row logic_bench)
   * - ``listed_misses``
     - Listed misses that failed (a listed case that could not run counts under ``failures``)
     -
   * - ``cases``
     - Cases run
     - at least 8 (row logic_cases)
   * - ``reset_unknowns``
     - Output bits unknown after reset in the Icarus reset test
     - at most 0 (row logic_reset)
   * - ``fits_cpu_s``, ``reset_cpu_s``, ``cases_cpu_s``, ``cpu_s``
     - CPU time of the fits, of the reset test, of all runs (each shared run once), and of the whole bench
     - budget of 13 minutes (780 s) for ``cpu_s`` (architecture of the plan, section 8)

2. Checks
~~~~~~~~~

Phase error settles when it stays under 20 ps from some REF edge to the end of the span judged, over 32 edges or more. Where M changes within a run, each span is read at its own ratio and aligned on its own FB edges. A case in lock prints ``lock_error_ps``, the largest phase error over the last 32 REF edges of its span.

The ideal code of a case is the code whose fitted pump current gives the nominal loop gain, ICP KVCO / N = 64 uA x 146 MHz/V, with KVCO taken from the case's oscillator at its settled lock voltage. The code error is the trimmed code over the ideal one. It must lie within 0.78 to 1.25 for every count phase, the product of the trim's own terms in the plan's allowance (count quantization, secant, code step and preset residue). The bias and mirror term is left out because the model has no bias spread and the ideal code already takes the local KVCO. The loop gain of the overlap case, which rests on a law of its own, is judged against the whole allowance of 0.73 to 1.34.

The search path of a case is the list of bands in which the loop was closed for a search step, read from the short (34-cycle) VMID presets, and the path that the search rule gives is worked out from each band's settled lock point against VLO and VHI. A final STATUS is read from the bus at the end of the run, with FAIL_CAUSE at bits 7 to 4 and STATE at bits 11 to 8.

A START written on REF edge W takes effect on edge W + 1, the restart edge. A count window opens as its preset ends and lasts 128 REF cycles, and a restart lands inside it when the window is open at the restart edge and STATE reads COUNT on the edge before the write. The division lies between the edge on which the GAIN register shows the new COUNT_DELTA and the edge on which CODE leaves its reset value of 32. A restart lands inside it when GAIN shows a non-zero COUNT_DELTA before the write and CODE still reads 32 at the restart edge. The VMID and division restarts are placed on the middle edge of the spans that the clean cold start showed. A restarted pass must end in the band of the clean cold start, with its code within one step and its COUNT_DELTA within two counts, because each count is exact to one count and starts at its own phase of the ring.

Laws that a case changes are changed in one of three ways: the whole surface moved along VCTRL (so that a chosen band's settled lock point sits at a chosen voltage), the coefficients of some bands scaled, or a factor of time on the frequency. The band that a case overrides, or for which it sets a law, is the one in which the search rule ends on the fitted ring.

3. Cases
~~~~~~~~

The cases are listed in the following table. N is 16 unless given. The results are those of the run of commit 385ddb4 under ``signoff sim signoff/ulualf.toml logic --corner tt`` (model, fitted at tt), with the CPU time of each run.

.. list-table:: Cases
   :header-rows: 1
   :widths: 14 30 30 26

   * - Case
     - Set-up
     - Checks
     - Result
   * - cold_start_n16
     - Cold start with no override. The run goes on with the five cases below it, and it is the clean cold start of the restart cases.
     - CAL_DONE without CAL_FAIL, search path as the rule gives it, phase error settled within 5 us of START, LOCKED after CAL_DONE and held until REF edge 2500
     - Pass. Path 8, 12, 10, 9, band 9, code 29, COUNT_DELTA 103, CAL_DONE 3.02 us, settled 3.48 us after START, LOCKED 7.12 us, lock error 0.25 ps (run of 24.6 us, 86.0 s for the six cases)
   * - fb_align_0ps (review R8)
     - CLK_REF at the logic on REF at the detector, in the window after the cold start's LOCKED
     - LOCKED set and held for a window. FB minus CLK_REF over that window is printed.
     - Pass. Held 0.88 us, FB minus CLK_REF -0.0 ps (-0.0 to -0.0)
   * - divider_refused
     - DIVIDER written with 3 on REF edge 2300 and with 9 on edge 2320, after the cold start's LOCKED
     - DIVIDER reads M = 8 with bit 15 set after each write, no other output of the logic changes until REF edge 2500, STATE unchanged
     - Pass. DIVIDER reads 0x8008 after both writes, STATE 9 throughout
   * - relock
     - AUTO_RELOCK written on REF edge 2484, ring 15 % slow for 400 ns from edge 2500
     - LOCKED before the dip, LOCKED clears, recalibration starts, CAL_DONE and LOCKED again, held until the rewrite
     - Pass. LOCKED clears at 8.76 us, recalibration 54 ns later with the search 8, 12, 10, 9, LOCKED again at 15.85 us
   * - divider_rewrite (L8)
     - AUTO_RELOCK cleared, then DIVIDER = 7 on REF edge 5100, after the relock
     - LOCKED at N = 16 before the write, a preset within 24 REF cycles of it, M = 7, LOCKED at N = 14 and held until the shortfall, phase error settled
     - Pass. Preset 54 ns after the write, band 8, code 27, LOCKED at N = 14 at 22.63 us, settled 2.60 us after the write
   * - shortfall_0p3pct (L8)
     - N = 14. From REF edge 7180 the ring is scaled so that band 8, in which N = 14 locks, gives 0.997 of the target at the upper clip (VDD - 0.08 V).
     - The band in use is the one the law is set for, LOCKED before the shortfall, LOCKED clears after it
     - Pass. VCTRL clipped at 0.62 V, LOCKED clears 0.47 us after the shortfall
   * - start_while_calibrating (review P1, P2)
     - START written again on REF edge 500, inside the VPA count window, run to LOCKED
     - START inside the window, STATE reads RESET, the next preset is a search step in band 8, no CAL_DONE before the new pass's lock preset, LOCKED set and held, final STATUS with LOCKED, CAL_DONE, no CAL_FAIL and STATE CLOSED, band, code and COUNT_DELTA of the clean cold start
     - Pass. 103 of 128 cycles counted at the restart, band 9, code 29, COUNT_DELTA 103, LOCKED 8.70 us, lock error 0.01 ps (27.1 s)
   * - restart_vmid_count (P1)
     - START written again on REF edge 635, so that the restart lands on edge 636, the middle of the clean cold start's VMID count window, run to LOCKED
     - As start_while_calibrating, inside the VMID count window
     - Pass. 64 of 128 cycles counted, band 9, code 29, COUNT_DELTA 103, LOCKED 9.13 us, lock error 0.01 ps (27.5 s)
   * - restart_division (P1)
     - START written again on REF edge 887, so that the restart lands on edge 888, the middle of the clean cold start's division (edges 879 to 897), run to LOCKED
     - As start_while_calibrating, inside the division, and CODE keeps its reset value from the restart until the new pass's VPB count
     - Pass. COUNT_DELTA 103 shown and CODE 32 at the restart, CODE unchanged until the new counts, band 9, code 29, LOCKED 9.93 us, lock error 0.01 ps (31.9 s)
   * - cold_start_n8
     - Cold start with no override at N = 8
     - As cold_start_n16, to the end of the run
     - Pass. Path 8, 4, 2, 3, band 3, code 19, settled 3.16 us, LOCKED 7.12 us, lock error 0.41 ps (19.9 s)
   * - edge_low (R3)
     - N = 12, surface moved so that band 6 has its settled lock point 15 mV below VLO. Band 6 is reached by a step up from band 4, which leaves VBAND low and VCTRL high at the read.
     - Path 8, 4, 6, 5, search ends in band 5, LOCKED set and held, VCTRL inside the window at the end
     - Pass. Path 8, 4, 6, 5, LOCKED 7.12 us, VCTRL 0.391 V (18.4 s)
   * - edge_high (R3)
     - N = 8, band 2 with its settled lock point 15 mV above VHI, reached by a step down from band 4
     - Path 8, 4, 2, 3, search ends in band 3, LOCKED set and held, VCTRL inside the window
     - Pass. Path 8, 4, 2, 3, LOCKED 7.12 us, VCTRL 0.323 V (19.4 s)
   * - overlap_10pct (R4, P4)
     - Sixteen straight bands with KVCO at 0.5 x 146 MHz/V x N, each overlapping the next by exactly 10 % of its span. The target lies mid-overlap of bands 8 and 9, and the comparators trip 10 mV inside the window (VHI - 10 mV, VLO + 10 mV). Run to LOCKED.
     - Final STATUS with LOCKED, CAL_DONE and no CAL_FAIL, trimmed code from 8 to 63, loop gain at that code within 0.73 to 1.34
     - Pass. Path 8, 12, 10, 9, code 63, LOCKED 7.12 us, loop gain 0.992 of nominal against an ideal code of 63.51 (28.4 s)
   * - code_error_m4, code_error_m8 (R2, L6, P5)
     - KVCO 0.75 times the fitted ring about VMID, band override, oscillator started at 0, 1/3 and 2/3 of a cycle (three count phases), run to the lock preset
     - No CAL_FAIL, code error within 0.78 to 1.25 at every phase
     - Pass. M = 4: codes 25, 25, 25 against an ideal 22.74, error 1.100. M = 8: codes 39, 40, 39 against 38.52, worst error 1.038 (13.7 s and 17.0 s).
   * - five_steps_band0 (P3)
     - N = 8, KVCO twice the fitted ring, surface moved so that band 1 locks 30 mV below VLO and band 0 alone holds the target, run to LOCKED
     - Search through bands 8, 4, 2, 1 and 0, search ends in band 0, LOCKED after CAL_DONE and held, final STATUS with LOCKED, CAL_DONE, no CAL_FAIL and STATE CLOSED
     - Pass. Band 0, code 25, LOCKED 7.38 us, lock error 0.33 ps (run of 7.66 us, 24.5 s with six_steps)
   * - six_steps (R6)
     - The run of five_steps_band0
     - Six search steps, CAL_DONE, time of each step printed
     - Miss. Five steps (bands 8, 4, 2, 1, 0), each 0.262 us, starting 0.054, 0.317, 0.579, 0.842 and 1.104 us after START. CAL_DONE 3.29 us.
   * - below_bottom_band (P3)
     - N = 8, every band scaled so that band 0 at the op-amp's lower clip (0.08 V) gives 1.1 of the target
     - CAL_FAIL, path 8, 4, 2, 1, 0, no CAL_DONE, loop left closed in band 0, final STATUS with CAL_FAIL, no CAL_DONE, FAIL_CAUSE 2 and STATE CLOSED
     - Pass. CAL_FAIL at 1.39 us with FAIL_CAUSE 2 (4.1 s)
   * - above_top_band
     - Every band scaled so that band 15 at the upper clip gives 0.9 of the target
     - CAL_FAIL with FAIL_CAUSE 1 (off the top), path 8, 12, 14, 15, no CAL_DONE
     - Pass. CAL_FAIL at 1.13 us with FAIL_CAUSE 1 (3.0 s)
   * - fb_align_plus2ps, fb_align_minus2ps (R8)
     - Band override, CLK_REF at the logic +2 and -2 ps from REF at the detector (a 2 ps buffer on the later one)
     - LOCKED sets and holds for a window to the end. FB minus CLK_REF over the last window is printed.
     - Pass at both. LOCKED 6.07 us and held to the end. FB minus CLK_REF -2.0 and +2.0 ps (22.0 and 20.7 s).
   * - vctrl_drift (S3)
     - Band override, AUTO_RELOCK, surface moved so that lock sits 25 mV under VHI, ring slowing by 1.2 % a microsecond from 6.3 us
     - LOCKED before the drift and held, VCTRL passes VHI, VCTRL_EDGE sets after it, no preset after the drift begins
     - Pass. VCTRL over VHI at 7.27 us, VCTRL_EDGE at 7.35 us, VCTRL 0.498 V at the end (24.7 s)
   * - slip_band (S1)
     - Band 8 scaled so that it runs 8 % slow with VCTRL at the op-amp's upper clip (VDD - 0.08 V)
     - Band 8 read first, search ends, band 8 not accepted
     - Pass. Path 8, 12, 10, 9, band 9 accepted (3.4 s)

4. Model options
~~~~~~~~~~~~~~~~

The cases use six options of the model's case description, each neutral by default. They are listed in the following table. A DIVIDER write that the logic accepts also sets the ratio at which the model reads the phase error at the end of a run.

.. list-table:: Case options of the model
   :header-rows: 1

   * - Option
     - Default
     - Effect
   * - ``law``
     - none
     - Factor on the oscillator's frequency, an expression of time in the deck
   * - ``skew``
     - 0
     - CLK_REF at the logic later than REF at the detector (negative: earlier), by a d_buffer on the later path
   * - ``reads``
     - none
     - (REF edge, address) pairs that set the address the bus shows between writes
   * - ``cosim``
     - ``build/rtl/ulualf_ctrl.vvp``
     - Compiled logic that the run loads
   * - ``sense_tau``
     - 0 (no filter)
     - RC from VCTRL to both comparators, 250 fF with its resistor
   * - ``max_step``
     - 50 ps
     - Maximum time step of the transient, 200 ps in the logic bench

5. Results
~~~~~~~~~~

The run of commit 385ddb4 under ``signoff sim signoff/ulualf.toml logic --corner tt`` (model fitted at tt, RTL with the restart rule of the plan's section 5) gave the figures in the following table. The run of commit fcaea2e, with the same code, gave the same verdicts and figures apart from CPU (420.9 s in all). The bench of commit 8a42f36, with 19 shorter cases at the 50 ps step, took 555 s of CPU on the same machine under the same command. In the sign-off run of commit dca1756, where every bench shared the 8 cores, the bench of that time took 15.1 minutes. The sign-off run of commit be978f3 (``.ci/run`` on a clean clone, the same cases and code) gave the second column, with every verdict as in the first.

.. list-table:: Logic bench figures (model)
   :header-rows: 1

   * - Figure
     - Commit 385ddb4
     - Sign-off run of commit be978f3
     - Limit
   * - ``failures``
     - 0
     - 0
     - at most 0
   * - ``listed_misses``
     - 1 (six_steps)
     - 1 (six_steps)
     -
   * - ``cases``
     - 23
     - 23
     - at least 8
   * - ``reset_unknowns``
     - 0
     - 0
     - at most 0
   * - ``fits_cpu_s``
     - 49.8
     - 47.3
     -
   * - ``reset_cpu_s``
     - 0.2
     - 0.2
     -
   * - ``cases_cpu_s``
     - 391.7
     - 364.3
     -
   * - ``cpu_s``
     - 441.7
     - 411.8
     - 780 (budget)

The CPU of each run of that bench is listed in the following table. A run costs about 3 s of CPU a microsecond of the model. A case that needs LOCKED after a band search runs 7.4 us from its last START, because CAL_DONE comes 3.0 us after START and the lock detector needs five windows of 256 REF cycles after that.

.. list-table:: CPU of each run (commit 385ddb4, model)
   :header-rows: 1

   * - Run
     - Cases
     - Model time
     - CPU
   * - cold_chain_n16
     - cold_start_n16, fb_align_0ps, divider_refused, relock, divider_rewrite, shortfall_0p3pct
     - 24.6 us
     - 86.0 s
   * - restart_division, restart_vmid_count, start_while_calibrating
     - one each
     - 10.2, 9.4 and 9.0 us
     - 31.9, 27.5 and 27.1 s
   * - bottom_band
     - five_steps_band0, six_steps
     - 7.7 us
     - 24.5 s
   * - overlap_10pct, vctrl_drift
     - one each
     - 7.4 and 7.6 us
     - 28.4 and 24.7 s
   * - cold_start_n8, edge_low, edge_high
     - one each
     - 7.4 us each
     - 19.9, 18.4 and 19.4 s
   * - fb_align_plus2ps, fb_align_minus2ps
     - one each
     - 7.0 us each
     - 22.0 and 20.7 s
   * - code_error_m4, code_error_m8
     - one each, three runs of 1.95 us
     - 5.9 us each
     - 13.7 and 17.0 s
   * - below_bottom_band, above_top_band, slip_band
     - one each
     - 1.55, 1.25 and 1.25 us
     - 4.1, 3.0 and 3.4 s
   * - Total
     - 23
     - 128 us
     - 391.7 s

The same cases were run once more at the model's own 50 ps step, with the code and RTL of commit fcaea2e and fits made in the same way from the same blocks. Every case kept its verdict, and every band, code, COUNT_DELTA, search path and LOCKED time came out the same. The settling times after START were 3.482 us at both steps at N = 16, and 3.162 and 3.158 us at N = 8 (one REF edge apart). The phase error in lock (``lock_error_ps``) was 0.06 ps at 50 ps in every case but cold_start_n16 (0.59 ps) and fb_align_minus2ps, and 0.01 to 0.41 ps at 200 ps, so the two steps differ by at most 0.35 ps against the 20 ps of the lock criterion. fb_align_minus2ps gave 1.99 ps at both, the 2 ps by which the detector's REF trails the logic's. The cases took 570 s of CPU at 50 ps and 376 s at 200 ps (run of commit fcaea2e).

The three restart cases were first run on the RTL of the release (the bench of commit a7abf04, before the restart rule reached the logic). Each write landed where it claims. start_while_calibrating and restart_vmid_count never set LOCKED, and each run ended with STATE 7 (TRIM), no CAL_DONE and no CAL_FAIL. That is the stranding that finding P1 of the design review describes: the count of the cut window was stored as the new pass's VPA count, the trim finished during the VPB preset, and the sequencer waited for a result that never came. restart_division reached LOCKED with the band and code of the clean cold start, but the quotient of the abandoned division set CODE to 29 during the new pass's band search, which the check on CODE caught. With the RTL of the restart rule all three pass.

One case, six_steps, is a listed miss. It runs and prints like every other case, stands in ``signoff/pending`` with its reason, and is left out of ``failures`` (``LISTED_MISSES`` in ``ulualf/logic_bench.py``). A listed case that passes is reported, so that the list is kept up to date. The search never takes a sixth step: after its three strides a single step always reaches a band next to one that read the other way, so the HI-LO rule ends it, and only the path to band 0 needs a fifth step. Every one of the 3^8 sequences of step reads, put through the search rule as the bench models it, ends within five steps, and a test of the bench holds that. The six-step case therefore cannot pass with the rule as it stands, and its longest search is printed instead. five_steps_band0 judges where that search ends.

With the band search fault (BAND lowered on CMP_HI as well) patched into a copy of the project, the sign-off run of the fault at commit 85bd0bd gave 7 failures besides the two listed misses of that run, so the row logic_bench fails with it. That fault is now aimed at the shortest test that shows it, the unit testbench in Icarus (``python3 -m ulualf.logic unit``, under a minute), which reports 7 failures in 31 cases with it in the sign-off run of commit be978f3 and exits non-zero, where the whole logic bench with the fault cost 15.7 minutes of CPU. The search wraps from band 0 to 15 and walks down to the right band, so the cold starts and both edge cases miss their path and their LOCKED, above_top_band and slip_band run down to band 0 instead of up and reach no verdict within their runs, and start_while_calibrating finds no count under way at its write.
