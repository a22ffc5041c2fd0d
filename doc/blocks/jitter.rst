Random jitter estimate (jitter)
-------------------------------

The jitter bench estimates the integrated random jitter at 5 GHz (N = 16) from 10 kHz to 100 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate built from simulated sensitivities and device noise, and it is printed as one. The ring's phase noise comes from its impulse sensitivity, measured with charge kicks, and from the noise currents of its nodes, found with .noise at held points of its cycle. The loop's sources come from .noise of the transistor blocks at their operating point. Every source is then shaped by the closed loop that the model's trim leaves at the corner. The bench is ``ulualf/jitter.py`` and the budget arithmetic is ``ulualf/noise.py``.

1. Lock point and loop
~~~~~~~~~~~~~~~~~~~~~~

The bench runs the model's block fits at the corner and a cold start at N = 16 with the logic, as the model bench does, and takes the band, code and lock voltage that the start leaves. The closed-loop response is

   H(f) = G / (1 + G), with G = ICP / (2 pi) x Z(f) x 2 pi KVCO / (s N),

where Z is the fitted filter's transfer impedance, KVCO the slope of the fitted ring surface at the lock voltage and ICP the fitted pump current at the code, as in the model's linearised loop. Its bandwidth is printed and agrees with the model bench's. The ring, band_dac and loop decks below all run at that band and lock voltage, with VBAND at the fitted DC level of the band.

2. Ring sensitivity
~~~~~~~~~~~~~~~~~~~

Two equal rings, each with its outbuf and the outbuf's loads as in the model's ring fits, run in one transient with trap and a 1 ps maximum step (200 points a cycle). One of them receives 32 triangular current pulses of 2 ps at P0, two cycles apart after six settling cycles, each at another phase of the cycle. Twenty-four carry 0.15 fC, and every third phase is kicked again two cycles later with 0.075 fC. The other ring is the unkicked reference on the same time grid, so the grid's interpolation error cancels in the difference. Runs at reltol 1e-3 and 1e-5 gave the same shifts to about 1 fs, against shifts of up to 0.9 ps.

The advance of the kicked ring is read at every zero crossing of P0 - N0 against the reference and averaged over one period ending 10 ps before each kick. The difference across a kick is its shift, and h(x) = shift / q in s/C, positive where the kick makes the edges earlier. The phase x of a kick is that of the kicked ring itself, from the reference's rising crossing plus the advance that the earlier kicks left. Every half kick is compared with the full kicks interpolated to its own phase, and the largest gap is printed as ``isf_linearity_pct`` in per cent of the largest ``|h|``. Between kicks h is interpolated linearly around the cycle.

The four cells are the same circuit, and each output node carries the waveform of P0 shifted in phase. The bench reads the shift of every node from its rising crossing of VDD / 2 in the reference ring, which gives 0, 0.624, 0.246, 0.868, 0.5, 0.124, 0.746 and 0.368 cycles for P0 to P3 and N0 to N3 at ss (multiples of 1/8, with odd stages inverted). Node k then has h_k(x) = h_P0(x - delta_k), and the same shift carries P0's noise densities to node k. P0 and N0 carry the outbuf's input and P1 to P3 do not, so the symmetry is close but not exact. As a check, P1 is also run through .noise, and its own white densities give the white constant of P1 to within the printed ``ring_symmetry_pct`` of P0's shifted.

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

The filter deck holds the bias, the pump at the trimmed code with its replica, the alf, and on VCTRL the ring (phases held) and the comparators, with wire loads as in the loop. A 1 GH inductor from VCTRL to VCP sets the operating point with VCTRL at the lock voltage and is open in the band, so VCTRL is read with the pump's output as in the open loop. Each device's contribution is assigned to its source by instance: the op-amp (the alf's transistors), R1, RP, the comparators, the pump (DAC, switches and select), the replica, and the bias. In lock the pump's switches conduct only during the reset pulse, so the deck runs twice, with UP and DN both off and both on, and each density is the mix d S_on + (1 - d) S_off, with d the fitted reset pulse width over the reference period (0.019 at ss). For flicker the baseband weight of a switched source is d^2, so the duty weighting overstates the pump's flicker.

The band_dac runs at the band's code with FAST low and the held ring on VBAND, as in the model's band_dac fit, and .noise gives VBAND's density. The coarse gain of VBAND on the ring's frequency is measured on transistors, from free-running rings at VBAND +- 5 mV at the lock voltage, and KVCO on transistors from VCTRL +- 5 mV, which is printed beside the model's.

A voltage density S_v at an oscillator input of gain K (Hz/V) has the open-loop phase noise L = K^2 S_v / (2 f^2). Every source at the oscillator's side (the ring, VCTRL and VBAND) reaches the output as L_open ``|1 - H|^2``. The pump's noise current is one of these, because the filter turns it into VCTRL noise, which is the same as a detector-side source of gain 2 pi / ICP shaped by ``|N H|^2``.

The reference buffer, the PFD and the divider are not simulated, because their noise is edge timing jitter of logic gates, which .noise at a static point does not give. The bench takes their budget of 0.5 ps as white timing noise S_t at the detector, which reaches the output as (2 pi f0)^2 S_t ``|H|^2`` / 2, with S_t set so that it integrates to 0.5 ps. The CLK_OUT buffer and the comparators' switching are not in the budget.

5. Budget and figures
~~~~~~~~~~~~~~~~~~~~~

The random jitter is

   rj = sqrt(2 x integral of L(f) df from 10 kHz to 100 MHz) / (2 pi x 5 GHz),

integrated exactly for a power law between the points of a grid of 50 points a decade. The sources add in power. The bench writes the phase noise of every source at the output, the total and the free-running ring to ``phase_noise.txt`` in its run folder, from which ``python3 -m ulualf.plots --phase-noise --run RUN`` draws the figure below (generated from the ss run listed under Results below). The figures of the bench are listed in the following table.

.. list-table:: Figures of the jitter bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - rj_rms_ps
     - Estimated random jitter, all sources (the specification's row)
   * - rj_SOURCE_ps, share_SOURCE_pct
     - Jitter of each source and its share of the total power
   * - rj_row_ROW_ps
     - The sources of each budget row of the plan together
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

The figures below are estimates from the schematic blocks and the model's loop, run by ``signoff sim signoff/ulualf.toml jitter --corner ss``, which runs the bench at ss and at ss with wire = 2 (run folders ``build/signoff/jitter_ss/spec/jitter/ss`` and ``ss_wire_2``). A second run with ``--at wire=2`` alone gave the same figures. Each source's jitter and share are given in the following table, against the plan's budget (architecture of the plan, section 7).

.. list-table:: Random jitter by source at 5 GHz, 10 kHz to 100 MHz (estimate, schematic and model)
   :header-rows: 1

   * - Source
     - ss (ps, % of power)
     - ss, wire = 2 (ps, % of power)
     - Budget (ps)
   * - Ring, thermal and flicker
     - 2.41, 75.1 %
     - 2.27, 71.0 %
     - 2.5
   * - of which white
     - 2.39, 73.9 %
     - 2.25, 69.8 %
     -
   * - of which flicker
     - 0.30, 1.2 %
     - 0.30, 1.2 %
     -
   * - Op-amp, R1 and RP
     - 0.74, 7.2 %
     - 0.83, 9.5 %
     - 2
   * - of which op-amp
     - 0.64, 5.3 %
     - 0.72, 7.1 %
     -
   * - of which R1
     - 0.34, 1.5 %
     - 0.38, 2.0 %
     -
   * - of which RP
     - 0.16, 0.3 %
     - 0.18, 0.4 %
     -
   * - of which comparator load
     - 0.02, 0.0 %
     - 0.02, 0.0 %
     -
   * - band_dac and its ladder
     - 0.62, 5.0 %
     - 0.47, 3.1 %
     - 1
   * - Pump, replica and bias
     - 0.86, 9.5 %
     - 0.97, 13.0 %
     - 1
   * - of which pump, duty-weighted
     - 0.54, 3.8 %
     - 0.63, 5.4 %
     -
   * - of which replica
     - 0.37, 1.7 %
     - 0.41, 2.3 %
     -
   * - of which bias
     - 0.55, 4.0 %
     - 0.62, 5.2 %
     -
   * - Reference buffer, PFD and divider (budget, not simulated)
     - 0.50, 3.2 %
     - 0.50, 3.4 %
     - 0.5
   * - Total, rj_rms_ps
     - 2.78
     - 2.69
     - 3.5 (limit 5)

The lock point and loop used are listed in the following table.

.. list-table:: Lock point and loop of the jitter runs
   :header-rows: 1

   * - Figure
     - ss
     - ss, wire = 2
   * - Band, code
     - 12, 42
     - 13, 38
   * - Lock VCTRL (V)
     - 0.3680
     - 0.2658
   * - Bandwidth (MHz), peaking (dB)
     - 9.56, 0.54
     - 9.74, 0.53
   * - KVCO, model / transistor ring (GHz/V)
     - 1.924 / 1.818
     - 2.160 / 2.357
   * - Coarse gain of VBAND (GHz/V)
     - 10.60
     - 8.11
   * - ICP (uA)
     - 67.0
     - 60.7
   * - Pump duty
     - 0.0193
     - 0.0239
   * - Kicked ring frequency (GHz)
     - 4.9891
     - 4.9901
   * - Half kicks' largest gap (% of largest h)
     - 4.5
     - 2.0
   * - Free-running ring at 1 MHz (dBc/Hz)
     - -78.9
     - -79.3
   * - P1 against P0 shifted, white constant (%)
     - 3.9
     - 7.7
   * - CPU: fits, cold start, kicks, ring noise (s)
     - 120, 39, 103, 16
     - 122, 40, 105, 17
   * - CPU of the bench, cpu_s (s)
     - 289
     - 294

Both runs take under the plan's 6 minutes of CPU a run (architecture of the plan, section 8), fits and cold start included. The model's full fits are kept, because the cold start needs the ring surface of every band. The ring's part of the fits and the kicked rings take about 100 s each.

The sign-off run (``.ci/run`` on a clean clone of commit 85bd0bd, after the pump driver change of the note on the static phase offset) gave 2.78 ps at ss and 2.70 ps at ss with wire = 2, in 216 and 259 s of CPU. Every run stays under the 5 ps of the specification. The ring's white noise is the largest part at both loads and is within its 2.5 ps budget with little margin. For information, the same bench at tt (``signoff sim signoff/ulualf.toml jitter --corner tt``, run folder ``build/signoff/jitter_tt/spec/jitter/tt``, band 9, code 29, 8.99 MHz) gives 3.70 ps, of which the ring's white noise is 3.34 ps (81 %) and its flicker 0.32 ps, with the free-running ring at -76.1 dBc/Hz at 1 MHz and 305 s of CPU. The ring is noisier at tt than at ss, so its part exceeds the plan's 2.5 ps there, although the specification states the jitter at ss only. The plan's lever, should it be needed, is the ring's power: current and capacitance raised together at constant frequency lower its phase noise by the factor that the power rises.

.. image:: phase_noise.png
