Logic bench (logic)
-------------------

The logic bench closes the loops of ``ulualf_ctrl`` around the lean behavioural model and decides every case from the logic's own outputs and the oscillator's phase. It is the ``logic`` command bench of the sign-off configuration (``python3 -m ulualf.benches logic``), and its code is ``ulualf/logic_bench.py``. The logic is digital, so the bench has no corners. It fits the model once at the typical corner from the block simulations of its own run, compiles ``rtl/`` with the d_cosim wrapper into its run folder, and reuses both for every case. The Icarus reset test of the control logic runs first in the same bench.

1. Operation
~~~~~~~~~~~~

Each case is one run of the model (REF, fitted oscillator, divider, detector, pump, filter, presets, band lag and comparators) with ``ulualf_ctrl`` in Icarus through d_cosim, at the model's own time step (at most 50 ps, with a point just past every oscillator crossing). The comparators read VCTRL through an RC of 10 ns, the input filter of the cmp block at tt, so that a strobe sees VCTRL averaged over the pump's pulses. Register writes come from a vector file on chosen REF edges, and the bus shows STATUS, or the address that a case asks for, between writes. The run records every change of the logic's outputs and reads the phase error from the oscillator's own phase, never from a bridged edge. Two cases run at a time, each ngspice with one thread.

A case passes when every one of its checks holds. A case that cannot be set up on the fitted model, or whose run fails or stops short, fails with its reason, and the bench then exits non-zero after printing its figures. The bench prints the figures in the following table on stdout, and one line per case on stderr with its result, the figures it checked and its CPU time.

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
   * - ``fits_cpu_s``, ``cases_cpu_s``, ``cpu_s``
     - CPU time of the fits, of all cases, and of the whole bench
     -

2. Checks
~~~~~~~~~

Phase error settles when it stays under 20 ps from some REF edge to the end of the run, over 32 edges or more. The ideal code of a case is the code whose fitted pump current gives the nominal loop gain, ICP KVCO / N = 64 uA x 146 MHz/V, with KVCO taken from the case's oscillator at its settled lock voltage. The code error is the trimmed code over the ideal one, and it must lie within the trim allowance of 0.73 to 1.34 for every count phase. The search path of a case is the list of bands in which the loop was closed for a search step, read from the short (34-cycle) VMID presets, and the path that the search rule gives is worked out from each band's settled lock point against VLO and VHI.

Laws that a case changes are changed in one of three ways: the whole surface moved along VCTRL (so that a chosen band's settled lock point sits at a chosen voltage), the coefficients of some bands scaled, or a factor of time on the frequency. The band that a case overrides is the one in which the search rule ends on the fitted ring.

3. Cases
~~~~~~~~

The cases are listed in the following table. N is 16 unless given. The results are those of the sign-off run at the typical corner (model, fitted at tt), with the CPU time of each case.

.. list-table:: Cases
   :header-rows: 1
   :widths: 14 30 30 26

   * - Case
     - Set-up
     - Checks
     - Result
   * - cold_start_n16, cold_start_n8
     - Cold start with no override at N = 16 and N = 8
     - CAL_DONE without CAL_FAIL, search path as the rule gives it, phase error settled within 5 us of START, LOCKED after CAL_DONE and held
     - Pass at both. N = 16: path 8, 12, 10, 9, code 29, CAL_DONE 3.02 us, settled 3.48 us after START, LOCKED 7.12 us (56.5 s). N = 8: path 8, 4, 2, 3, code 19, settled 3.16 us, LOCKED 7.12 us (41.5 s).
   * - edge_low (review R3)
     - N = 12, surface moved so that band 6 has its settled lock point 15 mV below VLO. Band 6 is reached by a step up from band 4, which leaves VBAND low and VCTRL high at the read.
     - Path 8, 4, 6, 5, search ends in band 5, LOCKED set and held, VCTRL inside the window at the end
     - Pass. Path 8, 4, 6, 5, LOCKED 7.12 us, VCTRL 0.391 V (48.1 s)
   * - edge_high (R3)
     - N = 8, band 2 with its settled lock point 15 mV above VHI, reached by a step down from band 4
     - Path 8, 4, 2, 3, search ends in band 3, LOCKED set and held, VCTRL inside the window
     - Pass. Path 8, 4, 2, 3, LOCKED 7.12 us, VCTRL 0.323 V (39.2 s)
   * - overlap_10pct (R4)
     - Sixteen straight bands with KVCO at 0.5 x 146 MHz/V x N, each overlapping the next by exactly 10 % of its span. The target lies mid-overlap of bands 8 and 9, and the comparators trip 10 mV inside the window (VHI - 10 mV, VLO + 10 mV).
     - CAL_DONE without CAL_FAIL, trimmed code from 8 to 63, loop gain at that code within 0.73 to 1.34
     - Pass (run of commit a75c510). Path 8, 12, 10, 9, CAL_DONE 3.02 us, code 63. The trim's ratio K_TRIM N / COUNT_DELTA is 64.0, 1.6 % over 63 and inside the 3 % that the clamp rule allows. Loop gain 0.992 of nominal against an ideal code of 63.51 from the fitted pump (22.5 s).
   * - code_error_m4, code_error_m8 (R2, L6)
     - KVCO 0.75 times the fitted ring about VMID, band override, oscillator started at 0, 1/3 and 2/3 of a cycle (three count phases), run to the lock preset
     - No CAL_FAIL, code error within 0.73 to 1.34 at every phase
     - Pass. M = 4: codes 25, 25, 25 against an ideal 22.7, error 1.10. M = 8: codes 39, 40, 39 against 38.5, worst error 1.04 (36.3 s and 43.6 s).
   * - six_steps (R6)
     - N = 8, KVCO twice the fitted ring, surface moved so that band 1 locks 30 mV below VLO and band 0 alone holds the target
     - Six search steps, CAL_DONE, time of each step printed
     - Miss. Five steps (bands 8, 4, 2, 1, 0), each 0.262 us, starting 0.054, 0.317, 0.579, 0.842 and 1.104 us after START. CAL_DONE 3.29 us (21.9 s).
   * - fb_align_0ps, fb_align_plus2ps, fb_align_minus2ps (R8)
     - Band override, CLK_REF at the logic 0, +2 and -2 ps from REF at the detector (a 2 ps buffer on the later one)
     - LOCKED sets and holds for a window to the end. FB minus CLK_REF over the last window is printed.
     - Pass at all three. LOCKED 6.07 us and held to the end. FB minus CLK_REF -0.0 (-0.4 to 0.1), -2.0 and +2.0 ps (45.7, 45.7 and 47.4 s).
   * - slip_band (S1)
     - Band 8 scaled so that it runs 8 % slow with VCTRL at the op-amp's upper clip (VDD - 0.08 V)
     - Band 8 read first, search ends, band 8 not accepted
     - Pass. Path 8, 12, 10, 9, band 9 accepted (10.7 s)
   * - vctrl_drift (S3)
     - Band override, AUTO_RELOCK, surface moved so that lock sits 25 mV under VHI, ring slowing by 1.2 % a microsecond from 6.3 us
     - LOCKED before the drift and held, VCTRL passes VHI, VCTRL_EDGE sets after it, no preset after the drift begins
     - Pass. VCTRL over VHI at 7.27 us, VCTRL_EDGE at 7.35 us, VCTRL 0.498 V at the end (47.9 s)
   * - above_top_band
     - Every band scaled so that band 15 at the upper clip gives 0.9 of the target
     - CAL_FAIL with FAIL_CAUSE 1 (off the top), path 8, 12, 14, 15, no CAL_DONE
     - Pass. CAL_FAIL at 1.13 us with FAIL_CAUSE 1 (8.1 s)
   * - relock
     - Band override, AUTO_RELOCK, ring 15 % slow for 400 ns from 6.3 us
     - LOCKED before the dip, LOCKED clears, recalibration starts, CAL_DONE and LOCKED again, LOCKED at the end
     - Pass. LOCKED clears at 6.89 us, recalibration 54 ns later, LOCKED again at 12.94 us (93.2 s)
   * - shortfall_0p3pct (L8)
     - Band override, ring scaled from 6.3 us so that it gives 0.997 of the target at the upper clip
     - LOCKED before the shortfall, LOCKED clears after it
     - Pass. VCTRL clipped at 0.62 V, LOCKED clears 1.41 us after the shortfall (68.8 s)
   * - divider_refused
     - Band and code override, DIVIDER written with 3 on REF edge 640 and with 9 on edge 660, after CAL_DONE
     - DIVIDER reads M = 8 with bit 15 set after each write, no other output of the logic changes, STATE unchanged
     - Pass. DIVIDER reads 0x8008 after both writes, STATE 9 throughout (16.4 s)
   * - divider_rewrite (L8)
     - Band override, locked at N = 16, then BAND written for N = 14 and DIVIDER = 7 on REF edge 1981
     - LOCKED at N = 16 before the write, a preset within 24 REF cycles of it, M = 7, LOCKED at N = 14 and held, phase error settled
     - Pass. Preset 54 ns after the write, LOCKED at N = 14 at 12.39 us, settled 2.37 us after the write (104.7 s)
   * - start_while_calibrating
     - START written again on REF edge 500, during the gain count
     - Count under way at the write, STATE reads RESET, the next preset is a search step in band 8, no CAL_DONE from the abandoned pass
     - Pass. STATE reads 2 (RESET), the search starts over in band 8 (17.3 s)

4. Model options
~~~~~~~~~~~~~~~~

The cases use five options of the model's case description, each neutral by default. They are listed in the following table.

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

5. Results
~~~~~~~~~~

The bench in the sign-off run (model fitted at tt, run folder ``build/signoff/ulualf/spec/logic/tt``) gave the figures in the first value column of the following table. The results of the cases in section 3 are those of earlier runs of the same cases under ``signoff sim``, and the sign-off run gave the same verdict in every case. After the clamp rule of the gain trim changed, the bench was run again with ``signoff sim signoff/ulualf.toml logic`` at commit a75c510 (model fitted at tt), which gave the second column. Every case other than overlap_10pct kept its verdict.

.. list-table:: Logic bench figures (model)
   :header-rows: 1

   * - Figure
     - Sign-off run
     - Commit a75c510
     - Limit
   * - ``failures``
     - 0
     - 0
     - at most 0
   * - ``listed_misses``
     - 2 (six_steps, overlap_10pct)
     - 1 (six_steps)
     -
   * - ``cases``
     - 19
     - 19
     - at least 8
   * - ``reset_unknowns``
     - 0
     - 0
     - at most 0
   * - ``fits_cpu_s``
     - 76
     - 120
     -
   * - ``cases_cpu_s``
     - 853
     - 864
     - 480 (8 minutes)
   * - ``cpu_s``
     - 929
     - 985
     -

The cases take 853 s of CPU against the 8 minutes that the plan gives them, because the model costs about 6 s of CPU a microsecond with the logic, and every case that needs LOCKED runs at least 6 us (the gain count and lock preset take 1.9 us, and the lock detector needs five windows of 256 REF cycles after that). Two cases run at a time, so the bench takes about 10 minutes of wall time.

One case, six_steps, is a listed miss. It runs and prints like every other case, stands in ``signoff/pending`` with its reason, and is left out of ``failures`` (``LISTED_MISSES`` in ``ulualf/logic_bench.py``). A listed case that passes is reported, so that the list is kept up to date. The search never takes a sixth step: after its three strides a single step always reaches a band next to one that read the other way, so the HI-LO rule ends it, and only the path to band 0 needs a fifth step. Every one of the 3^8 sequences of step reads, put through the search rule as the bench models it, ends within five steps, and a test of the bench holds that. The six-step case therefore cannot pass with the rule as it stands, and its longest search is printed instead.

With the band search fault (BAND lowered on CMP_HI as well) patched into a copy of the project, the sign-off run of the fault at commit 85bd0bd gave 7 failures besides the two listed misses of that run, so the row logic_bench fails with it. That fault is now aimed at the shortest test that shows it, the unit testbench in Icarus (``python3 -m ulualf.logic unit``, under a minute), which reports 3 failures in 17 cases with it and exits non-zero, where the whole logic bench with the fault cost 15.7 minutes of CPU. The search wraps from band 0 to 15 and walks down to the right band, so the cold starts and both edge cases miss their path and their LOCKED, above_top_band and slip_band run down to band 0 instead of up and reach no verdict within their runs, and start_while_calibrating finds no count under way at its write.
