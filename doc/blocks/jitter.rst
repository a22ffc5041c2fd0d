Random jitter estimate (jitter)
-------------------------------

The jitter bench estimates the integrated random jitter at 5 GHz (N = 16) from 10 kHz to 100 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate built from simulated sensitivities and device noise, and it is printed as one. The ring's phase noise comes from its impulse sensitivity, measured with charge kicks, and from the noise currents of its nodes, found with .noise at held points of its cycle. The loop's sources come from .noise of the transistor blocks at their operating point. Every source is then shaped by the closed loop that the model's trim leaves at the corner, and by the same loop at both ends of the gain trim's allowance, and the worst of these budgets is the row's figure. The bench is ``ulualf/jitter.py`` and the budget arithmetic is ``ulualf/noise.py``.

1. Lock point and loop
~~~~~~~~~~~~~~~~~~~~~~

The bench runs the model's block fits at the corner and a cold start at N = 16 with the logic, as the model bench does, and takes the band, code and lock voltage that the start leaves. The closed-loop response is

   H(f) = G / (1 + G), with G = ICP / (2 pi) x Z(f) x 2 pi KVCO / (s N),

where Z is the fitted filter's transfer impedance, KVCO the slope of the fitted ring surface at the lock voltage and ICP the fitted pump current at the code, as in the model's linearised loop. Its bandwidth is printed and agrees with the model bench's. The ring, band_dac and loop decks below all run at that band and lock voltage, with VBAND at the fitted DC level of the band.

The gain trim can leave the loop gain ICP KVCO / N anywhere from 0.73 to 1.34 times the value it aims at. Its five terms (count quantization, KVCO against the counted secant, code steps, bias and mirror, preset residue) multiply to these two factors in the architecture of the plan, section 4, and the logic bench of section 8 judges the overlap case's loop gain against the same range. The budget is therefore made at the trimmed loop and at 0.73 and 1.34 times its loop gain, and the largest total is ``rj_rms_ps``, chosen with ``measure.worst_of`` against the row's limit. A factor can sit on either part of the loop gain, and each end is budgeted both ways:

- On KVCO it stands for a ring gain that the trim misjudges. It also scales how VCTRL noise turns into phase noise, so the VCTRL sources rise by the factor squared above the bandwidth.
- On ICP it stands for the code-step, bias and mirror terms. KVCO then stays as it is, so at 0.73 the VCTRL sources are converted at full gain and suppressed by a weaker loop. The pump, replica and bias densities are multiplied by the larger of 1 and the factor squared, because a pump current off by the factor carries a noise power that grows with the current by at most its square.

At each end the larger of the two totals is that loop gain's figure. Only the closed loop changes between the budgets, so every deck is run once, and the five budgets add well under a second of CPU. The bandwidth and peaking printed for each loop come from the model's linearised loop with KVCO scaled by the factor, which gives the same loop as ICP scaled.

2. Ring sensitivity
~~~~~~~~~~~~~~~~~~~

Two equal rings, each with its outbuf and the outbuf's loads as in the model's ring fits, run in one transient with trap and a 1 ps maximum step (200 points a cycle). One of them receives 32 triangular current pulses of 2 ps at P0, two cycles apart after six settling cycles, each at another phase of the cycle. Twenty-four carry 0.15 fC, and every third phase is kicked again two cycles later with 0.075 fC. The other ring is the unkicked reference on the same time grid, so the grid's interpolation error cancels in the difference. Runs at reltol 1e-3 and 1e-5 gave the same shifts to about 1 fs, against shifts of up to 0.9 ps.

The advance of the kicked ring is read at every zero crossing of P0 - N0 against the reference and averaged over one period ending 10 ps before each kick. The difference across a kick is its shift, and h(x) = shift / q in s/C, positive where the kick makes the edges earlier. The phase x of a kick is that of the kicked ring itself, from the reference's rising crossing plus the advance that the earlier kicks left. Every half kick is compared with the full kicks interpolated to its own phase, and the largest gap is printed as ``isf_linearity_pct`` in per cent of the largest ``|h|``. Between kicks h is interpolated linearly around the cycle.

The four cells are the same circuit, and each output node carries the waveform of P0 shifted in phase. The bench reads the shift of every node from its rising crossing of VDD / 2 in the reference ring, which gave 0, 0.625, 0.247, 0.869, 0.5, 0.125, 0.747 and 0.369 cycles for P0 to P3 and N0 to N3 at ss in the sign-off run of commit a403c1b (close to multiples of 1/8, with odd stages inverted). Node k then has h_k(x) = h_P0(x - delta_k), and the same shift carries P0's noise densities to node k. P0 and N0 carry the outbuf's input and P1 to P3 do not, so the symmetry is close but not exact. As a check, P1 is also run through .noise, and its own white densities give the white constant of P1 to within the printed ``ring_symmetry_pct`` of P0's shifted.

3. Ring noise
~~~~~~~~~~~~~

Sixteen snapshots of the eight ring nodes, evenly spaced over the last cycle of the reference ring, are held by voltage sources, and .noise gives the short-circuit noise current of P0 and of P1 at each snapshot through a current-sensing source, with every device's contribution split into flicker and the rest. The internal nodes of the cells settle to their operating point at the held voltages, not to their transient values. .noise runs with the default sparse solver, because KLU breaks it.

The kit's model cards leave their noise parameters empty, so flicker rests on BSIM-CMG's defaults (NOIA, NOIB, NOIC and EF = 1). Every flicker figure of this bench carries that caveat. With them the ring node's flicker corner lies near 1 MHz.

The formulas follow Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators) for the sensitivity and its upconversion of flicker noise, and Demir, Mehrotra and Roychowdhury (Phase Noise in Oscillators: A Unifying Theory and Numerical Methods for Characterization) for the phase-noise constant. With S_k(x) the white density of node k's current at phase x (single-sided, A^2/Hz) and < > the mean over the cycle,

   c = sum over k of < h_k(x)^2 S_k(x) > / 2,

   L_white(f) = f0^2 c / f^2.

Each device d contributes flicker S_kd(x, f) at node k, which is taken as one source modulated by the bias over the cycle, so

   L_flicker(f) = f0^2 / (2 f^2) x sum over k and d of < h_k(x) sqrt(S_kd(x, f)) >^2.

A sensitivity of zero mean converts no flicker. The densities and the sensitivity are carried linearly onto 256 phases before the means are taken. Devices that share the u node of a cell feed both of its outputs, and are counted at each as if uncorrelated.

4. Loop sources
~~~~~~~~~~~~~~~

The filter deck holds the bias, the pump at the trimmed code with its replica, the alf, and on VCTRL the ring (phases held) and the comparators, with wire loads as in the loop. A 1 GH inductor from VCTRL to VCP sets the operating point with VCTRL at the lock voltage and is open in the band, so VCTRL is read with the pump's output as in the open loop. Each device's contribution is assigned to its source by instance: the op-amp (the alf's transistors), R1, RP, the comparators, the pump (DAC, switches and select), the replica, and the bias. In lock the pump's switches conduct only during the reset pulse, so the deck runs twice, with UP and DN both off and both on, and each density is the mix d S_on + (1 - d) S_off, with d the fitted reset pulse width over the reference period (0.0202 at ss in the sign-off run of commit a403c1b). For flicker the baseband weight of a switched source is d^2, so the duty weighting overstates the pump's flicker.

The band_dac runs at the band's code with FAST low and the held ring on VBAND, as in the model's band_dac fit, and .noise gives VBAND's density. The coarse gain of VBAND on the ring's frequency is measured on transistors, from free-running rings at VBAND +- 5 mV at the lock voltage, and KVCO on transistors from VCTRL +- 5 mV, which is printed beside the model's.

A voltage density S_v at an oscillator input of gain K (Hz/V) has the open-loop phase noise L = K^2 S_v / (2 f^2). Every source at the oscillator's side (the ring, VCTRL and VBAND) reaches the output as L_open ``|1 - H|^2``. The pump's noise current is one of these, because the filter turns it into VCTRL noise, which is the same as a detector-side source of gain 2 pi / ICP shaped by ``|N H|^2``.

The reference buffer, the PFD and the divider are not simulated, because their noise is edge timing jitter of logic gates, which .noise at a static point does not give. The bench takes their budget of 0.5 ps as white timing noise S_t at the detector, which reaches the output as (2 pi f0)^2 S_t ``|H|^2`` / 2, with S_t set so that it integrates to 0.5 ps. The CLK_OUT buffer and the comparators' switching are not in the budget.

5. Budget and figures
~~~~~~~~~~~~~~~~~~~~~

The random jitter is

   rj = sqrt(2 x integral of L(f) df from 10 kHz to 100 MHz) / (2 pi x 5 GHz),

integrated exactly for a power law between the points of a grid of 50 points a decade. The sources add in power. The bench writes the phase noise of every source at the output, the total and the free-running ring to ``phase_noise.txt`` in its run folder, for the worst of the budgets, which the file's second header line names, from which ``python3 -m ulualf.plots --phase-noise --run RUN`` draws the figure below (generated from the ss run listed under Results below). The figures of the bench are listed in the following table.

.. list-table:: Figures of the jitter bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - rj_rms_ps
     - Estimated random jitter, all sources, at the worst loop gain (the specification's row)
   * - rj_rms_LOOP_ps
     - Total at each loop gain (LOOP is gain_0p73, trimmed or gain_1p34), the worse of KVCO and ICP at either end
   * - rj_rms_LOOP_kvco_ps, rj_rms_LOOP_icp_ps
     - Total at 0.73 and 1.34 times the loop gain, with the factor on KVCO or on ICP
   * - bw_LOOP_mhz, peaking_LOOP_db
     - Bandwidth and peaking of each loop
   * - worst_NAME
     - The budget that gives rj_rms_ps (for example worst_gain_0p73_icp)
   * - rj_SOURCE_ps, share_SOURCE_pct
     - Jitter of each source and its share of the total power, in the worst budget
   * - rj_row_ROW_ps
     - The sources of each budget row of the plan together, in the worst budget
   * - ring_free_running_1mhz_dbc
     - Free-running ring phase noise at 1 MHz, white and flicker
   * - ring_white_constant_s, ring_symmetry_pct
     - The constant c, and P1's own white constant against P0's shifted
   * - isf_kicks, isf_linearity_pct, isf_h_max, isf_h_mean
     - Kicks, the half kicks' largest gap, the largest ``|h|`` and its cycle mean
   * - ring_hz
     - Frequency of the kicked rings on transistors
   * - bandwidth_mhz, peaking_db, kvco_ghz_per_v, icp_ua
     - The trimmed loop used for H
   * - kvco_ring_ghz_per_v, kband_ghz_per_v
     - KVCO and the coarse gain of VBAND measured on transistor rings
   * - pump_duty, band, code, vlock_v
     - Duty of the pump's switched noise, and the lock point
   * - NAME_cpu_s, cpu_s
     - CPU of each part (fits, cold start, gains, isf, ring noise, loop noise) and of the bench

6. Results
~~~~~~~~~~

The figures below are estimates from the schematic blocks and the model's loop. They come from the sign-off run of commit a403c1b (``.ci/run`` on a clean clone, whose ``signoff run signoff/ulualf.toml`` ran ``python3 -m ulualf.benches jitter`` at ss and at ss with wire = 2, run folders ``spec/jitter/ss`` and ``spec/jitter/ss_wire_2`` under ``build/signoff/ulualf``). The pump of that commit carries a replica leg of 64 units (Charge pump (cp)). The total at each loop gain is given in the following table.

.. list-table:: Random jitter at 5 GHz, 10 kHz to 100 MHz, at each loop gain (estimate, schematic and model, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Loop gain against the trimmed loop
     - ss (ps)
     - ss, wire = 2 (ps)
     - Bandwidth (MHz), peaking (dB), ss / ss, wire = 2
   * - 0.73, factor on KVCO
     - 2.597
     - 2.466
     - 6.605, 0.711 / 6.841, 0.692
   * - 0.73, factor on ICP
     - 2.683
     - 2.610
     - as above
   * - 1.0, the trimmed loop
     - 2.330
     - 2.288
     - 9.216, 0.552 / 9.573, 0.536
   * - 1.34, factor on KVCO
     - 2.191
     - 2.250
     - 12.893, 0.434 / 13.438, 0.422
   * - 1.34, factor on ICP
     - 2.142
     - 2.172
     - as above
   * - Worst, rj_rms_ps
     - 2.683 (0.73 on ICP)
     - 2.610 (0.73 on ICP)
     - limit 5

The row is met at every loop gain at both loads. The lowest loop gain is the worst, because the ring's white noise, the largest source, is suppressed over a narrower band. At 0.73 the factor on ICP gives the larger total, because the VCTRL sources keep their full conversion gain under the weaker loop. At 1.34 the factor on KVCO does, because it raises those sources above the bandwidth. Each source's jitter and share in the worst budget (0.73 times the loop gain on ICP at both loads) are given in the following table, against the plan's budget (architecture of the plan, section 7).

.. list-table:: Random jitter by source at 5 GHz, 10 kHz to 100 MHz, at 0.73 times the trimmed loop gain on ICP (estimate, schematic and model, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Source
     - ss (ps, % of power)
     - ss, wire = 2 (ps, % of power)
     - Budget (ps)
   * - Ring, thermal and flicker
     - 2.37, 77.9 %
     - 2.20, 71.2 %
     - 2.5
   * - of which white
     - 2.34, 76.1 %
     - 2.18, 69.5 %
     -
   * - of which flicker
     - 0.36, 1.8 %
     - 0.34, 1.7 %
     -
   * - Op-amp, R1 and RP
     - 0.59, 4.9 %
     - 0.75, 8.3 %
     - 2
   * - of which op-amp
     - 0.51, 3.6 %
     - 0.64, 6.1 %
     -
   * - of which R1
     - 0.29, 1.1 %
     - 0.36, 1.9 %
     -
   * - of which RP
     - 0.11, 0.2 %
     - 0.15, 0.3 %
     -
   * - of which comparator load
     - 0.02, 0.0 %
     - 0.02, 0.0 %
     -
   * - band_dac and its ladder
     - 0.60, 5.1 %
     - 0.40, 2.3 %
     - 1
   * - Pump, replica and bias
     - 0.79, 8.6 %
     - 0.997, 14.6 %
     - 1
   * - of which pump, duty-weighted
     - 0.54, 4.0 %
     - 0.68, 6.8 %
     -
   * - of which replica
     - 0.20, 0.5 %
     - 0.24, 0.9 %
     -
   * - of which bias
     - 0.54, 4.1 %
     - 0.69, 7.0 %
     -
   * - Reference buffer, PFD and divider (budget, not simulated)
     - 0.50, 3.5 %
     - 0.50, 3.7 %
     - 0.5
   * - Total, rj_rms_ps
     - 2.683
     - 2.610
     - 3.5 (limit 5)

Every row stays within its budget in the worst loop. With wire = 2 the pump row reaches 0.997 ps of its 1 ps, because the pump's densities keep their full value under a pump current cut to 0.73. The runs of commit b271480 (``signoff sim signoff/ulualf.toml jitter --corner ss -j 2``), whose pump carried the first-cut replica of 16 units, gave 2.675 and 2.593 ps in the worst budget at ss and with wire = 2. In those runs the replica gave 0.34 and 0.42 ps, against 0.20 and 0.24 ps here, and the pump and the bias gave 0.49 and 0.47 ps at ss, against 0.54 ps each here. The pump row was 0.76 and 0.95 ps there, against 0.79 and 0.997 ps here.

The lock point and loop used are listed in the following table.

.. list-table:: Lock point and trimmed loop of the jitter runs (sign-off run of commit a403c1b)
   :header-rows: 1

   * - Figure
     - ss
     - ss, wire = 2
   * - Band, code
     - 13, 57
     - 14, 46
   * - Lock VCTRL (V)
     - 0.3849
     - 0.2820
   * - KVCO, model / transistor ring (GHz/V)
     - 1.372 / 1.317
     - 1.756 / 1.738
   * - Coarse gain of VBAND (GHz/V)
     - 7.25
     - 4.82
   * - ICP (uA)
     - 90.8
     - 73.4
   * - Pump duty
     - 0.0202
     - 0.0243
   * - Kicked ring frequency (GHz)
     - 4.9980
     - 4.9979
   * - Half kicks' largest gap (% of largest h)
     - 3.3
     - 1.8
   * - Free-running ring at 1 MHz (dBc/Hz)
     - -80.4
     - -80.9
   * - P1 against P0 shifted, white constant (%)
     - 2.2
     - 4.3
   * - CPU: fits, cold start, ring gains, kicks, ring noise, loop noise (s)
     - 132.4, 41.4, 3.3, 74.7, 10.0, 4.0
     - 130.5, 43.8, 2.8, 76.9, 10.1, 2.6
   * - CPU of the bench, cpu_s (s)
     - 267.1
     - 267.8

Both runs take under the plan's 6 minutes of CPU a run (architecture of the plan, section 8), fits and cold start included. The model's full fits are kept, because the cold start needs the ring surface of every band, and they take about half of the bench.

For information, ``signoff sim signoff/ulualf.toml jitter --corner tt -j 2`` at commit b271480, with the first-cut replica of 16 units (band 9, code 38, VCTRL 0.3444 V), gives 3.15 ps in the trimmed loop (9.01 MHz), 3.70 ps at 0.73 times its loop gain on ICP (6.61 MHz) and 2.80 ps at 1.34 times it (12.26 MHz), in 280 s of CPU. In the worst budget the ring's white noise gives 3.30 ps (79 %) and the band_dac 1.27 ps (12 %), over the plan's 2.5 and 1 ps, with the free-running ring at -77.4 dBc/Hz at 1 MHz. The ring is noisier at tt than at ss, although the specification states the jitter at ss only. The plan's lever, should it be needed, is the ring's power: current and capacitance raised together at constant frequency lower its phase noise by the factor that the power rises. The run at tt with wire = 2 of that command stopped in the charge kicks, because the kicked and the reference ring held 72 and 73 falling crossings, and it gave no figure.

.. image:: phase_noise.png

The figure shows the phase noise of every source at the output in the worst budget at ss (0.73 times the trimmed loop gain on ICP), with the free-running ring, from the sign-off run of commit a403c1b (estimate, schematic and model). It is generated by ``python3 -m ulualf.plots --phase-noise`` from that run's ``phase_noise.txt``.
