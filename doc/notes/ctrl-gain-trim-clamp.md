# ctrl: a clamp to 63 failed calibration inside the trim allowance

The gain trim set CAL_FAIL on every clamp of its code. In the logic bench case overlap_10pct (review R4: KVCO at half of nominal, two bands overlapping by 10 %) the search ended in band 9 as it should, but K_TRIM 188 at N = 16 over a COUNT_DELTA of 47 gave a ratio of exactly 64.0, one past the largest code. The trim clamped it to 63 and failed calibration with FAIL_CAUSE 6, although code 63 lowers the loop gain by only 1.6 %.

The trim allowance gives code steps ±3 %, so a clamp now fails calibration only when the clamped code lies more than 3 % from the ratio. At 63 the logic tests 97 K_TRIM M > 3150 COUNT_DELTA, which is exact and needs no division. Every clamp to 8 still fails, because a quotient under 8 means a ratio under 7.5, more than 3 % below 8. The case then ended with CAL_DONE and code 63, a loop gain of 0.992 of nominal on the fitted pump (signoff sim of the logic bench at commit a75c510, model). A run of the same case with a bus read of GAIN added after CAL_DONE showed COUNT_DELTA 47 in the lower half, so the ratio was still 64.0. The comparison adds about 600 cells to the generic Yosys count of the logic (2773 to 3371).
