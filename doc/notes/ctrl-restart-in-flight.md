# ctrl: a restart during the gain count stranded calibration

The gain trim of the release stored the three counts in their order of arrival and cleared its capture index when a pass started. The gain counter still returned the count of a window that a restart (START, or an accepted DIVIDER write while enabled) had cut short, a few cycles after the restart. That count was stored as the VPA count of the new pass, the new VPA count went into the VMID slot and the VMID count into VPB, so the trim ran during the VPB preset, where the sequencer ignored its result, and the real VPB count was dropped. The sequencer then waited in TRIM with the pump off until the lock time-out set CAL_FAIL 4096 cycles later, and it stayed in TRIM. A restart during the division let the quotient of the abandoned pass arrive in the new pass, which set the code and, when that quotient failed, CAL_FAIL of the new pass.

The unit testbench (benches/logic/ctrl_tb.sv) now restarts a cold start at M = 8 inside each of the three count windows, on the cycle after the VPB window closes while its count is still in the handshake, and early in the division, once with START and once with DIVIDER = 7. A further case starts the cut pass with K_TRIM at 40, so that its division ends in a code under 8, and writes 188 back before the START. Two cases hold back every count, or the quotient, for good. Each restart case checks that the restart took effect where it claims, then runs until LOCKED and must end with CAL_DONE, no CAL_FAIL, STATE CLOSED and the band of an uninterrupted pass at its M, with the code within one step and COUNT_DELTA within two counts of it (each count is exact to one count and starts at another phase of the ring).

The same testbench was run once on the RTL of the release (commit f8c080e, Icarus 13). It reported 35 failures in 31 cases, in 11 of the 13 new cases, as listed below.

| Case | Release RTL |
|---|---|
| START inside the VPA, VMID or VPB window | CAL_FAIL with cause 4 (COUNT_DELTA of 869 to 979, taken from a cut count), no lock, left in TRIM |
| START in the VPB handshake | CAL_FAIL with cause 3 (COUNT_DELTA 0), no lock, left in TRIM |
| DIVIDER = 7 inside any window or in the handshake | CAL_FAIL with cause 7 after 4360 cycles, no lock, left in TRIM |
| START or DIVIDER = 7 during the division | Pass: the abandoned quotient lay inside 8 to 63, set the code for the band search of the new pass and was then replaced |
| START during the division of a failing trim | The abandoned quotient set CAL_FAIL with cause 5 in the new pass and the code to 8, the band search at code 8 read every strobe of band 8 inside, and the loop ended in band 8 without lock |
| Counts or quotient held back | CAL_FAIL with cause 7 after 4278 cycles, left in TRIM with the pump off |

The gain counter now returns each count with the preset that its window opened at. The trim keeps a count only under that preset and only for a window that the pass itself opened, and a restart clears that set. The first window of a pass opens at least 62 cycles after the restart (the reset step and one count preset, with BAND_OVERRIDE set), long after the result of a cut window has come back (at most 18 cycles after the window closes), so that result is dropped. A restart also aborts the divider, and the trim ignores a quotient that it did not ask for in the current pass. The sequencer leaves TRIM after 1024 cycles without a result, with FAIL_CAUSE 8 when a count is missing or 9 when the quotient is, presets VMID and closes the loop. The clamp test of the code now is taken when the division starts, so a K_TRIM write during the division cannot change it. With these changes the testbench reports 0 failures in 31 cases.
