Active loop filter (alf)
------------------------

1. Design
~~~~~~~~~

The alf holds VCP at VREF with a two-stage op-amp (cascoded nMOS input pair, pMOS mirror load, class AB output) whose feedback is the series R1-C1 from VCTRL to ``sum``, behind the RP-CP prefilter. For a preset the op-amp output leaves VCTRL and follows VREF on ``sum``, while a tee switch charges C1 from VPRE. VCTRL therefore rests at VPRE during the preset and starts there on release. PRE_FOLLOW and PRE_CHARGE must be asserted together, and a transient must start with both low. The block has 29 transistors.

2. Testbench
~~~~~~~~~~~~

The alf bench runs the alf between the blocks that surround it in the PLL. VREF comes from the cp's replica, with the cp at code 32, EN high and its switches idle as the detector leaves them, and both IBIAS inputs come from the bias block. VCTRL drives the ring in band 8 (VBAND from the band_dac, FAST low) and the window comparators, which take VLO and VHI from the bias block and are strobed by the 312.5 MHz reference. The ring's P0 and N0 drive the outbuf, whose outputs carry the four clock-tree buffers and the divider at M = 8. Logic inputs come through BUFx2_ASAP7_75t_R cells, and VPRE comes from a preset source through 250 Ohm times rscale. 1 MOhm from VCTRL back to VCP, in series with a source trimmed for the replica's VREF and for leakage, holds VCTRL at VMID for the operating point and opens 1 ns into the transient.

The op-amp's gain is -VCTRL / sum with a test current into VCP, so that the common-mode gain of the pair does not enter it. The loop gain T of the op-amp inside the filter comes from sum / VREF = T / (1 + T), with a test voltage in series with VREF. The gain at each end of the output range is read in the same way at 1 kHz, with the hold trimmed so that VCTRL sits within 1 mV of 0.08 V or VDD - 0.08 V, and the bench fails if it does not get there. In these operating points and .ac runs the free ring rests at its DC point, where every phase sits at one level, and the divider is left off, because no operating point converged with it. The preset transient runs with the divider attached and the ring oscillating from its first cycle. The ring ripples VCTRL by about 0.4 mV peak to peak between presets, so each preset error is the mean of VCTRL over four ring cycles from 19.5 ns after release. The note on the alf bench's real load gives the reasons for these choices.

3. Results
~~~~~~~~~~

The figures in the following table are schematic results of the alf bench with the netlists of commit 74f47c0, run by ``python3 -m ulualf.crossings --benches alf,bias --update`` at the sign-off corners (with ``--table doc/tables/blocks.csv``) and at the crossing points of the crossings page, with other runs on the same machine, so the CPU times are high. The bench runs with 10 GOhm node shunts, and again with 1 GOhm where the first run fails (the deck's fallback options, last row). At tt the operating point at VCTRL = VDD - 0.08 V failed with 10 GOhm, and at ff_slow_passives every operating point failed with 1 GOhm. At ff one run of the same deck failed at both ends of the output range with 10 GOhm, and the run in the table, started later from the same deck and netlists, passed without the fallback. The cause of that difference is not found. At tt the CPU includes the failed first run.

.. list-table:: Alf bench at the corners and crossing points (schematic, netlists of commit 74f47c0)
   :header-rows: 1

   * - Figure (alf bench, schematic)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
     - Requirement
   * - VREF from the cp's replica (V)
     - 0.366
     - 0.367
     - 0.380
     - 0.313
     - 0.371
     - 0.399
     - 0.333
     -
   * - Op-amp unity-gain frequency (MHz)
     - 717
     - 413
     - 1228
     - 664
     - 679
     - 767
     - 669
     - at least 500 at tt, 400 at ss
   * - DC gain at VCTRL = VMID (dB)
     - 73.1
     - 65.2
     - 75.2
     - 77.1
     - 63.6
     - 74.7
     - 66.0
     - at least 40
   * - DC gain at VCTRL = 0.08 V (dB)
     - 59.6
     - 45.4
     - 64.7
     - 66.4
     - 43.4
     - 64.7
     - 46.7
     -
   * - DC gain at VCTRL = VDD - 0.08 V (dB)
     - 59.8
     - 44.6
     - 65.8
     - 67.3
     - 43.5
     - 66.3
     - 45.5
     -
   * - Op-amp loop crossover in the filter (MHz)
     - 238
     - 139
     - 405
     - 214
     - 236
     - 252
     - 227
     -
   * - Op-amp loop phase margin (deg)
     - 57.5
     - 60.2
     - 53.8
     - 60.8
     - 54.7
     - 56.7
     - 57.2
     -
   * - Lag of VCTRL / I_pump at 10 MHz against R1 + 1/(s C1) (deg)
     - 7.9
     - 11.0
     - 5.6
     - 10.3
     - 6.0
     - 10.1
     - 6.1
     -
   * - Part of that lag not due to RP-CP (deg)
     - 0.76
     - 1.58
     - 0.40
     - 0.87
     - 0.87
     - 0.69
     - 0.92
     -
   * - VCTRL error 20 ns after release, VHI preset (mV)
     - -0.038
     - -0.145
     - -0.048
     - -0.063
     - -0.129
     - -0.057
     - -0.119
     - at most 0.2 in magnitude
   * - VCTRL error 20 ns after release, VPA preset (mV)
     - 0.036
     - 0.120
     - 0.018
     - 0.068
     - 0.058
     - 0.084
     - 0.024
     - at most 0.2 in magnitude
   * - VCTRL error 20 ns after release, VPB preset (mV)
     - -0.010
     - -0.108
     - -0.011
     - -0.061
     - -0.050
     - -0.053
     - -0.060
     - at most 0.2 in magnitude
   * - Peak op-amp output current in a preset (mA)
     - 0.84
     - 0.61
     - 1.17
     - 0.69
     - 0.92
     - 0.92
     - 0.87
     -
   * - Power from VDD, IBIAS excluded (uW)
     - 44
     - 35
     - 61
     - 32
     - 53
     - 41
     - 51
     -
   * - Bench CPU time (s)
     - 5210
     - 2200
     - 2380
     - 2120
     - 1980
     - 2330
     - 1710
     -
   * - Run again with 1 GOhm shunts (1) after a failed first run
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     -

Every target of the block is met at every point. The unity-gain frequency is 717 MHz at tt and 413 MHz at ss, 3 % above the 400 MHz that the plan asks for at the slow corner, and the gain at VMID is 63.6 dB or more. At the ends of the output range the gain falls to 43.4 dB at the least (ff_hot_low), and VCTRL reaches both ends at every point. The op-amp's loop inside the filter crosses over at 139 to 405 MHz with 53.8 to 60.8 deg of phase margin, for which neither the plan nor the specification sets a limit. The largest preset error is 0.145 mV (VHI preset at ss), against the 0.2 mV limit.

The replica gives VREF from 0.313 V (ss_cold) to 0.399 V (ff_slow_passives). Against the alf bench of commit d167c9b, which held VREF at 0.35 V and loaded VCTRL with a 112-fin nMOS stand-in for the ring, the unity-gain frequency rises by 1 to 5 %, the gain at VMID moves by -0.6 to +1.4 dB and the phase margin by -0.5 to +0.1 deg. The note on the alf bench's real load lists both sets of figures. The bench takes 19 to 23 minutes of CPU at each point, nearly all of it in the 470 ns preset transient with the ring running at a 3.95 ps step.

Between presets the charge switch and the follower switch leak at most 2.3 nA into the integrator at ss inside the comparator window, whatever the voltage on VPRE (first-cut alf bench).
