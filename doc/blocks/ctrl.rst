Control logic (ulualf_ctrl)
---------------------------

The control logic is one synthesisable SystemVerilog top, ``ulualf_ctrl`` (``rtl/``), with a sequencer, a band search, a gain counter and trim, a lock detector and a register block, one module a file. It runs on CLK_REF (312.5 MHz) and has two more clock domains of its own: FB clocks the lock detector's Gray counter, and CLK_DIV2 clocks the two gain counters, one on each edge. The reset input is asynchronous and active low, and each domain releases it through its own two-flop reset synchronizer. CMP_HI and CMP_LO are strobed by the comparators on the rising edge of CLK_REF, so the logic takes them on the falling edge, half a cycle from either change.

The ports are listed in the following table.

.. list-table:: Ports of ulualf_ctrl
   :header-rows: 1
   :widths: 15 8 8 69

   * - Port
     - Dir
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - CLK_REF from the pfd, the main clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low, released synchronously in each domain
   * - fb
     - in
     - 1
     - FB from the div, clocks the lock detector's 9-bit Gray counter
   * - clk_div2
     - in
     - 1
     - CLK_DIV2 from the div, both edges clock the gain counters
   * - cmp_hi, cmp_lo
     - in
     - 1 each
     - Comparator outputs, sampled on the falling edge of clk_ref
   * - bus_sel, bus_write
     - in
     - 1 each
     - Register select and write strobe, sampled on the rising edge of clk_ref
   * - bus_addr
     - in
     - 4
     - Register address
   * - bus_wdata
     - in
     - 16
     - Write data
   * - bus_rdata
     - out
     - 16
     - Read data of bus_addr, combinational from the registers
   * - enable
     - out
     - 1
     - Bias EN (CTRL.ENABLE)
   * - pump_en
     - out
     - 1
     - Charge pump EN, high only while the loop is closed
   * - pre
     - out
     - 1
     - Bias preset ladder on
   * - pre_follow, pre_charge
     - out
     - 1 each
     - alf PRE_FOLLOW and PRE_CHARGE, always equal
   * - vpre_pa, vpre_mid, vpre_pb
     - out
     - 1 each
     - One-hot choice of VPA, VMID or VPB onto VPRE (vpre_mid outside presets)
   * - fast
     - out
     - 1
     - band_dac FAST, equal to pre
   * - band
     - out
     - 4
     - BAND[3:0] in use
   * - code
     - out
     - 6
     - CODE[5:0] in use
   * - m
     - out
     - 4
     - M[3:0] to the div
   * - locked, cal_done, cal_fail, vctrl_edge
     - out
     - 1 each
     - STATUS bits of the same names

Every output is a flip-flop output except bus_rdata, band and code (multiplexers of flip-flop outputs). After reset the outputs are: pump_en, pre, pre_follow, pre_charge, vpre_pa, vpre_pb, fast, enable and the status bits low, vpre_mid high, band 8, code 32 and m 8.

Registers
~~~~~~~~~

The registers are written when bus_sel and bus_write are high on a rising edge of CLK_REF. Addresses 8 to 15 read zero and ignore writes. The registers and their reset values are listed in the following table.

.. list-table:: Registers
   :header-rows: 1
   :widths: 6 14 14 8 58

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 ENABLE
     - 0
     - Bias and logic on. Low stops everything within two cycles: pump off, presets off, vpre_mid high, LOCKED and VCTRL_EDGE cleared.
   * -
     -
     - 1 START
     - 0
     - Written 1 together with ENABLE = 1, starts calibration, or restarts it if one is running. Reads 0. Ignored when the same write clears ENABLE.
   * -
     -
     - 2 AUTO_RELOCK
     - 0
     - Loss of lock starts calibration again. Set it where the temperature can move after calibration (section 2, operating conditions).
   * -
     -
     - 3 BAND_OVERRIDE
     - 0
     - The BAND override value drives band, and calibration skips the band search.
   * -
     -
     - 4 CODE_OVERRIDE
     - 0
     - The CODE override value drives code. Calibration still counts and trims.
   * - 1
     - DIVIDER
     - 3:0 M
     - 8
     - Accepted for 4 to 8. An accepted write while ENABLE is set restarts calibration, as START does.
   * -
     -
     - 15 REFUSED
     - 0
     - Read only. Set by a write of M outside 4 to 8, which changes nothing else. Cleared by the next accepted write.
   * - 2
     - BAND
     - 3:0
     - 8
     - Band in use (read only).
   * -
     -
     - 7:4
     - 8
     - Band override value.
   * - 3
     - CODE
     - 5:0
     - 32
     - Pump code in use (read only).
   * -
     -
     - 13:8
     - 32
     - Code override value.
   * - 4
     - STATUS
     - 0 LOCKED
     - 0
     - Read only. Lock detector output.
   * -
     -
     - 1 VCTRL_EDGE
     - 0
     - A comparator read outside the window while LOCKED was set. Cleared by writing 1 to this bit, by calibration start and by ENABLE low.
   * -
     -
     - 2 CAL_DONE
     - 0
     - Read only. Calibration closed the loop with a trimmed code and no failure.
   * -
     -
     - 3 CAL_FAIL
     - 0
     - Read only. Calibration failed. Never set together with CAL_DONE.
   * -
     -
     - 7:4 FAIL_CAUSE
     - 0
     - Read only. First failure of the last calibration (table below).
   * -
     -
     - 11:8 STATE
     - 0
     - Read only. Sequencer state (table below).
   * - 5
     - GAIN
     - 11:0 COUNT_DELTA
     - 0
     - Read only. Last count difference, 0 when not positive, 4095 at most.
   * -
     -
     - 15 HALF
     - 0
     - Read only. 0 for the lower half (VPA to VMID), 1 for the upper half (VMID to VPB).
   * - 6
     - K_TRIM
     - 9:0
     - 188
     - Trim constant. 188 gives code 32 at N = 16 with COUNT_DELTA = 94.
   * - 7
     - COUNT_LIMITS
     - 7:0
     - 4
     - Lowest accepted COUNT_DELTA / M.
   * -
     -
     - 15:8
     - 48
     - Highest accepted COUNT_DELTA / M.

The reset limits accept a third to four times the nominal COUNT_DELTA / M of 11.75. They catch a count that went wrong, such as a stopped CLK_DIV2, while the code clamp catches a gain outside the trim's reach.

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

Calibration starts from START, from an accepted DIVIDER write while ENABLE is set, or from loss of lock with AUTO_RELOCK set. It clears CAL_DONE, CAL_FAIL, FAIL_CAUSE, LOCKED and VCTRL_EDGE and restarts from the reset step whatever state it was in. With ENABLE set and no calibration started yet, the sequencer waits in READY with the pump off.

A restart can come at any point of a pass, and it abandons whatever the pass has in flight. A count window that is open, or whose result has not yet come back, is dropped, and so is a division under way. Each count is stored under the preset that its window opened at, never by its order of arrival. No state waits without a bound: when the counts or the code have not come 1024 cycles after the last count window closed, the pass fails with a cause of its own (8 or 9), presets VMID and closes the loop. The refused-write flag of DIVIDER belongs to the bus, not to a pass, and is cleared only by an accepted DIVIDER write.

Every preset has the same shape. In its first cycle pre, fast and the selected vpre output rise with the pump off. pre_follow and pre_charge are then high for the charge time (32 cycles, 0.102 us, in the band search and 44 cycles, 0.141 us, elsewhere), and pre, fast and the selection stay for one more cycle after they fall. A preset therefore lasts 34 or 46 cycles, and vpre_mid returns as soon as it ends. A restart or ENABLE low that cuts a preset while it charges ends pre_follow and pre_charge at once and holds pre, fast and the selection for one more cycle, so the order is kept. The steps and their lengths in reference cycles are listed in the following table.

.. list-table:: Calibration steps
   :header-rows: 1
   :widths: 18 12 70

   * - Step
     - Cycles
     - Action
   * - Reset
     - 16
     - Pump off, presets off, BAND = 8, CODE = 32.
   * - Search step
     - 34 + 48
     - Preset VMID, then the loop is closed (pump_en high) for 48 cycles and CMP_HI and CMP_LO are read on the last eight strobes. One to five steps.
   * - Gain counts
     - 3 x (46 + 128)
     - Preset VPA and count over 128 cycles with the pump off, then the same at VMID and at VPB.
   * - Trim
     - about 24
     - Result handshake of the last count (its length follows the CLK_DIV2 phase), half and limits, 16-cycle division.
   * - Lock step
     - 46
     - Preset the voltage whose count lies nearest 128 N, then close the loop. CAL_DONE rises as pump_en rises.
   * - Lock detection
     - 5 x 256 at least
     - One baseline window and four windows in lock. LOCKED rises at the end of the fifth window at the earliest.

A cold start with s search steps therefore closes the loop for good 608 + 82 s cycles after START (1.95 us + 0.26 us a step), or 772 cycles (2.47 us) with two steps. The search of the unit testbench took two steps at M = 8 and M = 4, and CAL_DONE rose 774 cycles after the bus write of START, which adds two cycles. The analog settling of the lock step and the phase error belong to the model bench. With BAND_OVERRIDE set the search is skipped (s = 0).

The sequencer states as read in STATUS.STATE are listed in the following table.

.. list-table:: Sequencer states
   :header-rows: 1

   * - STATE
     - Name
     - pump_en
   * - 0
     - IDLE (ENABLE low)
     - 0
   * - 1
     - READY (enabled, not started)
     - 0
   * - 2
     - RESET
     - 0
   * - 3
     - SEARCH_PRESET
     - 0
   * - 4
     - SEARCH_CLOSE
     - 1
   * - 5
     - COUNT_PRESET
     - 0
   * - 6
     - COUNT
     - 0
   * - 7
     - TRIM
     - 0
   * - 8
     - LOCK_PRESET
     - 0
   * - 9
     - CLOSED
     - 1

Band search
~~~~~~~~~~~

The search starts at band 8 and makes a successive approximation over four bits with strides of 4, 2 and 1, then single steps. CMP_HI means the band is too slow and the search steps up, and CMP_LO steps down. Each step judges the eight reads of its last eight strobes. When all eight read inside, the search ends in that band. Otherwise it steps toward the outside reads, and when both kinds occur the larger number wins. A tie follows the later outside read.

The search keeps the highest band that read HI and the lowest band that read LO. When these are adjacent (HI in band b, LO in band b + 1), the search ends in band b + 1, whichever of the two was read first. With this rule the approximation always ends after its fourth step, except when band 1 reads LO and no band has read HI, where band 0 is tried as one single step. A cold start thus needs at most five steps of the six budgeted. HI in band 15 or LO in band 0 fails calibration, and the loop stays closed at that band with code 32.

Gain count and trim
~~~~~~~~~~~~~~~~~~~

Each count is made by two counters of 13 bits, one clocked by each edge of CLK_DIV2 through a latch-based clock gate, so that they are clocked only while they count. Each counter is held in 3-bit chunks, and a chunk steps when every chunk below it is full. Whether each chunk is full, one short of full or due to step is kept in registers set one edge ahead, so no carry crosses a chunk within the 312.5 ps of CLK_DIV2 (``rtl/ulualf_ctrl_edge_counter.sv``). Both are cleared in the last cycle of the preset, while their clocks are stopped. The count window (128 cycles of CLK_REF) starts on one CLK_REF edge and passes into the CLK_DIV2 domain through a two-flop synchronizer for each counter, one on the rising and one on the falling edge. The two gated windows are then half a CLK_DIV2 cycle apart, so the sum resolves one edge and each count is exact to one count. A single synchronizer for both counters would make every sum even. The rising-edge window returns to CLK_REF through a third two-flop synchronizer as the acknowledge. Once the window has ended and the acknowledge has fallen, both counters have stopped (the falling-edge window closes at most one CLK_DIV2 cycle later), and their sum is taken into CLK_REF. If the acknowledge stays high (CLK_DIV2 stopped inside the window), the sum is taken 15 cycles after the window. At lock a count reads 128 N.

The gain counter returns each sum with the preset that its window opened at. The trim keeps a sum only under that preset, and only for a window that the pass itself opened. A restart clears the set of opened windows. The first window of a pass opens at least 62 cycles after a restart (the reset step and one count preset, with BAND_OVERRIDE set), and the sum of a window that the restart cut short comes back at most 18 cycles after the window closes, so that sum is always dropped. The trim starts its division when the third count of the pass is stored. A restart aborts the divider, and the trim ignores a quotient that the current pass did not ask for.

With C_PA, C_MID and C_PB the counts at the three presets, the trim takes the lower half (COUNT_DELTA = C_MID - C_PA) when 128 N is at most C_MID, and the upper half (COUNT_DELTA = C_PB - C_MID) otherwise. COUNT_DELTA is compared with the limits times M, without a division. The code is

   CODE = round(K_TRIM x N / COUNT_DELTA) = floor((2 K_TRIM N + COUNT_DELTA) / (2 COUNT_DELTA)),

found by a restoring divider over 16 cycles and clamped to 8 to 63. A limit fails calibration. A clamp fails it only when the clamped code lies more than 3 % from the ratio R = K_TRIM N / COUNT_DELTA, the share of the trim allowance that covers code steps, because only then does the clamp take the loop gain outside that allowance. At the top the logic tests this exactly, without a division, as

   97 K_TRIM M > 3150 COUNT_DELTA   (63 < 0.97 R, with N = 2 M),

so a quotient of 64 always passes with code 63, one of 66 or more always fails, and 65 passes up to R = 6300 / 97 = 64.95. At the bottom every clamp fails, because a quotient under 8 means R under 7.5, more than 3 % below 8. At half the nominal KVCO (review R4) R is 64.0, and code 63 lowers the loop gain by 1.6 %. The clamp test is taken when the division starts, so that a K_TRIM write during the division cannot change it. After a limit failure the code stays at 32, and after a clamp the clamped code is used. After any failure the lock step is still made, so the loop is left closed from the best preset, and CAL_FAIL is set in place of CAL_DONE. The lock step presets whichever of VPA, VMID and VPB has the count nearest 128 N (VMID on a tie, then VPA).

Lock detector
~~~~~~~~~~~~~

FB clocks a 9-bit counter held in Gray code, which CLK_REF reads through a two-flop synchronizer. The detector runs only in CLOSED. Every 256 cycles of CLK_REF it takes the difference of two reads, modulo 512, as the window's count. The first window after the loop closes is a baseline only. LOCKED is set after four windows in a row that each count 255 to 257 with no comparator read outside the window. From then on the detector adds (count - 256) of every window, and LOCKED is cleared when the sum leaves -2 to +2. The comparators play no part in loss of lock. A comparator read outside the window while LOCKED is set sets VCTRL_EDGE, which neither clears LOCKED nor starts calibration. A window count is exact only while FB stays below twice the reference frequency (the count wraps at 512).

LOCKED must follow within 16 windows (4096 cycles) of the end of the band search, or calibration fails with CAL_DONE cleared. The detector keeps running after any failure, so LOCKED still reports a loop that locks later, and a loss of that lock restarts calibration when AUTO_RELOCK is set.

Failure causes
~~~~~~~~~~~~~~

FAIL_CAUSE holds the first failure of a calibration, coded as in the following table. The loop is always left closed at the last band and code.

.. list-table:: Calibration failures
   :header-rows: 1
   :widths: 10 90

   * - FAIL_CAUSE
     - Failure
   * - 1
     - Band search ran off the top (CMP_HI in band 15)
   * - 2
     - Band search ran off the bottom (CMP_LO in band 0)
   * - 3
     - COUNT_DELTA not positive, or below the lowest limit times M
   * - 4
     - COUNT_DELTA above the highest limit times M
   * - 5
     - Trimmed code clamped to 8
   * - 6
     - Trimmed code clamped to 63 from a ratio more than 3 % above it
   * - 7
     - No lock within 16 windows of the end of the band search
   * - 8
     - A count of the pass had not come back 1024 cycles after the last count window closed
   * - 9
     - The counts had come back, but the code had not 1024 cycles after the last count window closed

Clock domains
~~~~~~~~~~~~~

The flow needs the three clocks below and these exceptions. The Gray count, the count window (once for each CLK_DIV2 edge) and its acknowledge each pass through a two-flop synchronizer. The sum of the gain counters is read only after the handshake, while both counters are stopped, so the paths from the counters into CLK_REF carry no timing requirement. The counter clear comes from CLK_REF and is released while both gated clocks are stopped, at least one CLK_DIV2 cycle before the first counted edge. The rising-edge clock gate is the kit's integrated clock gate cell in the flow and a latch and an AND in simulation. The falling-edge gate, which idles high, is a latch and an OR in both, because the kit has no integrated gate that idles high.

.. list-table:: Clocks of the logic
   :header-rows: 1

   * - Clock
     - Period
     - Edges used
   * - clk_ref
     - 3.2 ns
     - both (comparators on the falling edge)
   * - fb
     - 0.7 ns
     - rising
   * - clk_div2
     - 0.3125 ns
     - both

d_cosim wrapper
~~~~~~~~~~~~~~~

``model/ulualf_ctrl_cosim.sv`` wraps the logic for ngspice's d_cosim with simulation="ivlng". Its bit assignment is given in the following table.

.. list-table:: Wrapper bits
   :header-rows: 1

   * - Vector bits
     - Signal
   * - din[0], din[1], din[2], din[3]
     - clk_ref, rst_n, fb, clk_div2
   * - din[4], din[5], din[6], din[7]
     - cmp_hi, cmp_lo, bus_sel, bus_write
   * - din[11:8], din[27:12]
     - bus_addr, bus_wdata
   * - dout[0] to dout[8]
     - enable, pump_en, pre, pre_follow, pre_charge, vpre_pa, vpre_mid, vpre_pb, fast
   * - dout[12:9], dout[18:13], dout[22:19]
     - band, code, m
   * - dout[23] to dout[26]
     - locked, cal_done, cal_fail, vctrl_edge
   * - dout[42:27]
     - bus_rdata

d_cosim takes the ports in the order declared and gives the first node of each port its highest bit, so the instance lists din[27] first and din[0] last, then dout[42] first and dout[0] last. The Icarus shim of ngspice 45 holds one 32-bit word a port, and a 43-bit port hangs the simulation, so the output is declared as dout_high[42:32] followed by dout_low[31:0], which keeps the node order of one dout[42:0]. The wrapper is compiled by ``make cosim`` into ``build/rtl/ulualf_ctrl.vvp`` and is named in the model card as ``.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/ulualf_ctrl.vvp"] delay=10p``. The output delay must be set, because d_cosim delays every output by 1 ns by default. The adc_bridge of the inputs must have in_low equal to in_high, because an input held between the two is unknown, and the logic takes the change to and from unknown as two edges. The deck ``tests/cases/ulualf_ctrl_cosim.cir`` releases reset, writes M = 5 over the bus and reads DIVIDER back. Its test checks ten outputs before and after the write, and that m[0] changes between 20.75 ns and 20.9 ns for the CLK_REF edge at 20.81 ns.

A second deck, ``tests/cases/ulualf_ctrl_cosim_trim.cir``, runs a whole calibration with BAND_OVERRIDE at M = 8. VCTRL is a 44 pF capacitor that follows VPRE through 450 Ohm while pre_charge is high, a d_osc gives CLK_DIV2 at 2.5 GHz at VMID with a gain of 1.25 GHz/V, and FB is CLK_REF. Its counts are 1947.6, 2048 and 2148.4 at VPA, VMID and VPB, so COUNT_DELTA is 100.4 on the lower half and the code is round(188 x 16 / 100.4) = 30. The run read COUNT_DELTA 100, the lower half, code 30 and CAL_DONE at 2.5 us, and LOCKED at 6.4 us. It took 24 s (15 s of user CPU) for 6.5 us.

Verification
~~~~~~~~~~~~

The unit testbench ``benches/logic/ctrl_tb.sv`` closes the loop around the logic in SystemVerilog: a real-valued oscillator per band (3.6 GHz at band 8 and VMID, bands 1.1 times apart, 50 % per volt), a tri-state detector, a pump of CODE x 2 uA into R1 = 4.9 kOhm and C1 = 40 pF, presets with a 20 ns time constant, and comparators on VCTRL through 10 ns at 0.3 and 0.7 VDD. It runs in about 30 s of CPU under Icarus 13 and prints ``failures`` and ``cases``. Its cases and results are listed in the following table.

.. list-table:: Unit testbench cases (Icarus, behavioural loop)
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - Cold start at M = 8
     - Bands 8 then 12, code 28 against 28.4 from the model's own gain, COUNT_DELTA 106 against 105.8, CAL_DONE after 774 cycles, LOCKED 1280 cycles later
   * - Cold start at M = 4
     - Bands 8 then 4, code 31 against 30.5, COUNT_DELTA 49 against 49.4, upper half, LOCKED
   * - M written as 3 and as 9 while locked
     - Refused, DIVIDER reads 0x8004, loop undisturbed
   * - M written as 5 while locked
     - Calibration restarted, locked in band 6
   * - VCTRL outside the window after lock
     - VCTRL_EDGE set, LOCKED kept, no recalibration, cleared by writing 1
   * - Loop opened 0.3 % slow after lock
     - LOCKED cleared after 674 cycles, no recalibration without AUTO_RELOCK
   * - Oscillator at 0.8 times its frequency, AUTO_RELOCK set
     - Loss of lock, recalibration, locked in band 9
   * - Oscillator gain at 0.75 times nominal, M = 8 and M = 4, each from three oscillator start phases
     - Code 42 against 41.7 (band 11) and 41 against 40.6 (band 4) at every phase, code errors of +0.7 % and +0.9 %
   * - Target above the top band
     - Bands 8, 12, 14, 15, CAL_FAIL with cause 1, loop closed in band 15
   * - Bands 11 and 12 overlapping by 10 %, target in the overlap, comparators 10 mV toward the window, half pump current
     - Bands 8, 12, 10, 11, then ended in 12 by the HI-then-LO rule, CAL_DONE
   * - START during the search, ENABLE low during a preset, then BAND and CODE overrides (12 and 20)
     - Restart to the reset step, everything off within two cycles, search skipped, code 20 in use (trim found COUNT_DELTA 106), LOCKED, trimmed code back when CODE_OVERRIDE is cleared
   * - Preset rules on every cycle
     - pre_follow equals pre_charge, pre leads and trails them, fast equals pre, pump off in presets, one-hot vpre, charge times of 32 and 44 cycles only, everything off two cycles after ENABLE falls
   * - Cold start at M = 7, the reference of the restarts to M = 7
     - Bands 8, 12, 10, code 30 against 30.1, COUNT_DELTA 88 against 87.4, upper half, LOCKED
   * - START, and DIVIDER = 7, in the middle of the VPA, VMID and VPB count windows (six cases)
     - CAL_DONE, LOCKED, CLOSED, the band of an uninterrupted pass at its M, code and COUNT_DELTA within one step and two counts of it
   * - START, and DIVIDER = 7, on the cycle after the VPB window closes, with its sum still in the handshake
     - As above
   * - START, and DIVIDER = 7, early in the division
     - As above
   * - START early in a division that ends in a code under 8 (K_TRIM 40, then 188 written back before the START)
     - As above, no CAL_FAIL from the abandoned pass
   * - Every count held back, and the quotient held back
     - CAL_FAIL with cause 8, and with cause 9, 1728 cycles after START (1024 after the last window), loop closed

Each restart case checks that the restart took effect where it claims (the sequencer's state and preset, the handshake's wait or the divider's busy flag on that cycle), and runs until LOCKED. An uninterrupted pass and a restarted one count from another phase of the ring, and each count is exact to one count only, so the restarted pass may trim one code step away. At M = 8 the restarted passes gave code 28 or 29 against 28 uninterrupted, with COUNT_DELTA 104 to 106 against 106. The same testbench run on the RTL of the release failed 11 of these 13 cases, as described in the design note on the restart during the gain count.

In lock the FB edge lands within a few picoseconds of the CLK_REF edge, so the cold starts also exercise the Gray counter's synchronizer at coincident edges. The whole unit testbench reported 0 failures in 31 cases in 33 s of CPU (Icarus 13). The reset testbench ``benches/logic/reset_tb.sv`` holds rst_n low for 64 cycles with all three clocks running and every input driven from a fixed seed, releases it, starts a calibration and checks all 43 output bits on both edges of CLK_REF, during reset and for about 1200 cycles after it. It reported 0 unknown bits in 2547 samples.

The gain trim testbench ``benches/logic/gain_trim_tb.sv`` drives ``ulualf_ctrl_gain_trim`` alone with three counts, K_TRIM and M, and checks the code, CAL_FAIL and FAIL_CAUSE of each trim. Its cases sit on both sides of each boundary of the clamp rule, and three more check that each count is stored under its own preset, as listed in the following table. It reported 0 failures in 15 cases. With the former rule, under which every clamp failed, it reports 4 failures.

.. list-table:: Gain trim testbench cases (Icarus)
   :header-rows: 1
   :widths: 40 20 40

   * - Ratio K_TRIM N / COUNT_DELTA
     - Code
     - Result
   * - 32.0 (lower half) and 40.0 (upper half)
     - 32, 40
     - No failure
   * - 64.00 in either half (review R4), 64.68, 6300 / 97 = 64.948
     - 63
     - No failure
   * - 65.02, 65.07, 66.0
     - 63
     - CAL_FAIL, cause 6
   * - 7.50
     - 8
     - No failure (rounded, not clamped)
   * - 7.38
     - 8
     - CAL_FAIL, cause 5
   * - COUNT_DELTA 20 at M = 8, under 4 M
     - 32
     - CAL_FAIL, cause 3
   * - 15.04 from counts 1900, 2000 and 2200, which come back as VPB, VPA, VMID, and 40.0 in the upper half, shuffled the same way
     - 15, 40
     - No failure
   * - 15.04, with a count tagged VPA sent before any window of the pass opens
     - 15
     - No failure, the early count dropped

``ulualf.logic.unit_bench()``, ``ulualf.logic.trim_bench()`` and ``ulualf.logic.reset_unknowns()`` run the three testbenches under Icarus (``python3 -m ulualf.logic unit``, ``trim`` and ``reset``, or ``make logic``), and ``tests/test_logic.py`` runs them with the two d_cosim decks.

The logic fault ``tests/faults/band_search_wrong_way.patch`` lowers BAND on CMP_HI as on CMP_LO. With it the unit testbench reports 7 failures in 31 cases: the cold start at M = 8 takes nine search steps (bands 8, 4, 2, 1, 0, 15, 14, 13, 12) and 1348 cycles against the six-step budget of 1108, the cold start at M = 7 takes eleven, both time-out cases fail after 2302 cycles, and the search above the top band passes through bands 8, 4, 2, 1, 0 and 15.

The fault ``tests/faults/counts_in_arrival_order.patch`` stores the counts in their order of arrival again, and takes a count whatever window it came from. With it the unit testbench reports 16 failures in 31 cases: every restart inside a count window or the handshake ends in CAL_FAIL with cause 9, with COUNT_DELTA from 868 to 979 (or 0) after START, and the gain trim testbench reports 3 failures in 15 cases, in the shuffled and early-count cases. It is a fault of the sign-off configuration, aimed at the unit testbench (``python3 -m ulualf.logic unit``).

Lint and synthesis
~~~~~~~~~~~~~~~~~~

``make lint`` runs both tools below, and both are clean with no waiver. ABC prints one line, "The network is combinational", from its sequential sweep of a netlist that Yosys hands over without its flip-flops. It is a note of ABC, not a Yosys warning, and the target fails on any Yosys warning.

.. list-table:: Lint and synthesis
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``verilator --lint-only -Wall --top-module ulualf_ctrl rtl/*.sv`` (Verilator 5.046)
     - 0 warnings
   * - ``verilator --lint-only -Wall --top-module ulualf_ctrl_cosim model/ulualf_ctrl_cosim.sv rtl/*.sv``
     - 0 warnings
   * - ``yosys -p "read_slang rtl/*.sv --top ulualf_ctrl; synth -top ulualf_ctrl; check -assert; stat"`` (Yosys 0.69)
     - 0 warnings, 0 problems, 2773 generic cells, of which 374 flip-flops and 2 latches
