Behavioural loop model (model)
------------------------------

The model is the whole loop written as its equations, with every parameter taken from the block fits at the corner (``ulualf/fits.py``) and the control logic ``ulualf_ctrl`` running in Icarus Verilog through d_cosim. It serves the cold start, the loop bandwidth and peaking, and the logic bench, which need runs of several microseconds that the transistor loop cannot afford. The deck is written by ``ulualf/model.py``, and the oscillator and op-amp are Verilog-A modules in ``model/ulualf_model.va`` (OpenVAF, compiled by ``make build``).

1. Loop elements
~~~~~~~~~~~~~~~~

The elements of the model and the fits that set them are listed in the following table.

.. list-table:: Model elements
   :header-rows: 1

   * - Element
     - Model
     - Parameters from the fits
   * - REF
     - Ideal 312.5 MHz pulse from 0 to VDD with 30 ps edges, the first at half swing at 1.6 ns
     - none
   * - Oscillator
     - f(VCTRL, VBAND) in a B-source, phase = start + idt(f) in Verilog-A, output VDD / 2 (1 + tanh(4 sin 2 pi phase))
     - ring surface: per band a cubic in VCTRL - vc0, each coefficient linear in VBAND between the DC levels of neighbouring bands; the ring's gate load on VCTRL
   * - Divider
     - d_fdiv by 2 (CLK_DIV2), then five d_fdiv counters by 4 to 8, of which AND-OR gates pass the one that M[3:0] selects
     - none
   * - Detector
     - Two d_dff with D high, reset by the AND of both outputs
     - reset delay
   * - Pump
     - UP sinks and DN sources a current linear in CODE, both gated by PUMP_EN
     - UP and DN current per code and offset
   * - Filter
     - RP, CP, R1 and C1, and an op-amp a0 / ((1 + s a0 / 2 pi GBW)(1 + s / 2 pi p2)) whose output is clipped at 0.08 V and VDD - 0.08 V
     - RP, CP, R1, C1, a0, GBW, p2 and VREF from the alf .ac run
   * - Preset
     - PRE_FOLLOW moves the op-amp output from VCTRL to the summing node, PRE_CHARGE ties the R1-C1 node to VPA, VMID or VPB as VPRE_PA, VPRE_MID and VPRE_PB choose
     - the three taps and the source resistance of each
   * - VBAND
     - First-order lag toward the DAC level of BAND (a capacitor charged by a B-source), with tau_fast while FAST is high and tau_slow while it is low
     - 16 DC levels, tau_fast, tau_slow
   * - Comparators
     - VCTRL against VHI + offset and VLO + offset, strobed by the rising edge of CLK_REF and held until the next strobe, valid 100 ps after it
     - VLO, VHI
   * - Logic
     - ``ulualf_ctrl`` through d_cosim (simulation="ivlng"), register writes from a d_source vector file
     - none

Inside the VCTRL span of the ring points the oscillator gives exactly the fitted surface. Beyond the span, where only a clipped or preset VCTRL goes, each band continues along the slope at its end point, so that a cubic is never extrapolated. The op-amp's first state is held inside the output range, so the op-amp leaves clipping at once instead of unwinding. The output reaches VCTRL, or the summing node during a preset, through 10 Ohm.

Every XSPICE delay is written out, because XSPICE assumes 1 ns where none is given. Gates, flops and bridges take 1 ps, the XSPICE minimum, and the pump switches and the bridged logic outputs have 10 ps edges.

A bridge acts on the first time point past a crossing, and the oscillator's output holds no state, so ngspice cannot see an edge coming. The oscillator therefore bounds the time step ($bound_step) to end 1 ps past its next half cycle, which puts a time point just after every crossing. The REF bridge switches at 0.999 VDD, at the end of REF's 30 ps edge, where the source puts a time point of its own, so its output follows the half-swing instant by 15 ps plus the bridge's 1 ps. The OR gate that passes FB carries 11 ps, so that FB, with the 1 ps past the crossing and four gates, reaches the detector as late after the oscillator's crossing as REF after its half swing. Both edges then reach the detector without the jitter of the time grid.

The transient uses trap with a 50 ps maximum step, which bounds the step in the filter and band lag between the oscillator's own time points.

2. Phase error and cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Phase error is read from the oscillator's own phase, never from a bridged edge. FB rises where the phase passes the whole cycles phi0 + N j, and phi0 is found by rounding the phase at FB's own rising edges, which must agree modulo N. At REF edge k (t_k) the error is

  FB - REF = (phi0 + N j_k - phi(t_k)) / f(t_k),

where j_k picks the FB edge nearest the REF edge. A positive error means FB lags REF.

A cold start runs 5.2 us. The logic's reset is released before REF edge 3, and DIVIDER is written at edge 6, the BAND and CODE overrides (when a case has them) at the edges after it, and CTRL with ENABLE and START last, at edge 7 without overrides. The cold-start time runs from the REF edge that samples START to the first REF edge after which the phase error stays under 20 ps to the end of the run. At least 32 REF edges must follow it, and the divider must end at the M that was written, or the run fails.

3. Linearised loop
~~~~~~~~~~~~~~~~~~

Bandwidth and peaking come from the linearised loop of the fitted model at the band, code and lock voltage that a cold start leaves. The lock voltage is VCTRL averaged over the last 20 REF periods. The open-loop gain is

  G(s) = ICP / (2 pi) x Z(s) x 2 pi KVCO / s / N,

where KVCO is the slope of the fitted f at the lock voltage and the band's VBAND, ICP is the mean of the UP and DN currents at the code, and Z(s) is the transfer impedance of the fitted filter with its two-pole op-amp. The detector gain is ICP / (2 pi) per radian. The reference period's sampling is left out, so the figures are those of a continuous-time loop. The closed-loop response is N G / (1 + G). Bandwidth is its -3 dB frequency normalised to the low-frequency value N, and peaking its maximum in dB.

A band search can end with the lock anywhere in the window, so the bench also gives the linearised loop with the lock at each window edge (VCTRL at VLO and at VHI, in the band of the cold start). Each edge takes the code that the trim would compute for a lock there. The counts at VPA, VMID and VPB come from the fitted surface in the cold start's band, as whole ring cycles in 128 reference periods, and ``ulualf/trim.py`` applies the logic's own integer steps to them, with the half of the window that holds the lock. The bandwidth and peaking rows take the worst of the as-trimmed lock and the two edges, the one nearest to or furthest past the row's limits (``measure.worst_of``). The bench also gives the loop with the trimmed code scaled by 0.75 and 1.33 at the lock voltage.

4. Model bench
~~~~~~~~~~~~~~

The model bench (``python3 -m ulualf.benches model``) reruns every block fit at the corner and prints each fitted parameter (``fit_...``). It then runs two cold starts from reset with the logic, at N = 16 and N = 8, and prints the figures below for each, with the suffix ``_n16`` or ``_n8``. The row cold_start takes the later of the two.

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - cold_start_us
     - Later of the two cold-start times
   * - cold_start
     - Cold-start time (us)
   * - band, code, vlock, kvco, icp
     - What the start left, and the KVCO and ICP of the linearised loop there
   * - bw, peaking
     - Worst of the as-trimmed lock and the two window edges, the rows' figures
   * - count_vpa, count_vmid, count_vpb, trim_code_lock
     - The counts of the fitted surface in the cold start's band, and the code that the trim's arithmetic gives from them
   * - code_lock, code_vlo, code_vhi
     - The code of the as-trimmed lock, and the code that the trim computes for a lock at VLO and at VHI
   * - bw_lock, bw_vlo, bw_vhi, peaking_lock, peaking_vlo, peaking_vhi
     - The linearised loop at each of the three locks, each at its own code
   * - kvco_vlo, kvco_vhi, icp_vlo, icp_vhi
     - The surface's KVCO and the pump's ICP at each window edge
   * - bw_code075, bw_code133, peaking_code075, peaking_code133
     - The linearised loop with the trimmed code scaled by 0.75 and 1.33
   * - search_steps, searchK_band
     - Band-search steps and the band of each
   * - reset_us, search_us, count_us, count_vpa_us, count_vmid_us, count_vpb_us, lock_us
     - Step times from the START edge: reset to the first preset, the search, the three counts (each from its preset to the next preset), and the lock step from its preset to the cold-start time
   * - cal_done, cal_fail, residual_error_ps
     - Status at the end of the run, and the largest error over its last 32 REF edges
   * - model_cpu_s, model_points, cpu_per_point_us
     - Cost of each cold start
   * - cpu_s
     - CPU of the whole bench, fits included

5. Results
~~~~~~~~~~

The figures below are model results of the model bench, run by ``signoff sim signoff/ulualf.toml model`` at each corner on the schematic blocks (run folders ``build/signoff/ulualf.sim.model/spec/model/CORNER``), before the model's comparators read VCTRL through the cmp block's input filter. In the sign-off run, with the filter, the N = 8 cold starts took 3.162, 3.142 and 3.459 us at tt, ss and ff, and the bandwidth and peaking at lock were the same to the digits shown (section 4.1). Every cold start ended with CAL_DONE set and CAL_FAIL clear.

.. list-table:: Model bench at each corner (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Requirement
   * - Cold start, N = 16 / N = 8 (us)
     - 3.482 / 3.146
     - 2.963 / 3.155
     - 2.838 / 3.456
     - under 5
   * - Bandwidth, N = 16 / N = 8 (MHz)
     - 8.99 / 10.13
     - 9.56 / 9.45
     - 8.94 / 9.37
     - 6 to 14
   * - Peaking, N = 16 / N = 8 (dB)
     - 0.69 / 0.63
     - 0.54 / 0.54
     - 0.90 / 0.87
     - under 1.5
   * - Band, code and lock VCTRL (V), N = 16
     - 9, 29, 0.315
     - 12, 42, 0.368
     - 6, 25, 0.336
     -
   * - Band, code and lock VCTRL (V), N = 8
     - 3, 19, 0.341
     - 4, 24, 0.371
     - 1, 15, 0.319
     -
   * - KVCO (GHz/V) and ICP (uA) at lock, N = 16
     - 2.54, 58.7
     - 1.92, 67.0
     - 2.76, 66.9
     -
   * - KVCO (GHz/V) and ICP (uA) at lock, N = 8
     - 2.17, 38.6
     - 1.65, 38.6
     - 2.41, 40.3
     -
   * - Largest error over the last 32 REF edges, N = 16 / N = 8 (ps)
     - 0.10 / 0.06
     - 0.05 / 0.08
     - 0.06 / 0.06
     -
   * - CPU of each cold start, N = 16 / N = 8 (s)
     - 48 / 35
     - 32 / 26
     - 34 / 33
     - under 60
   * - CPU of the fits (s)
     - 122
     - 123
     - 127
     -
   * - CPU of the bench (s)
     - 205
     - 181
     - 195
     - 300

The sequence's measured step times are listed in the following table, from the REF edge that samples START. The search preset is 0.109 us, each count preset 0.147 us and each count 128 REF periods. The VPB count's time includes the computation of the code.

.. list-table:: Cold-start sequence (model)
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - Reset to the first preset (us)
     - 0.054
     - 0.054
     - 0.054
   * - Search steps and bands, N = 16
     - 4: 8, 12, 10, 9
     - 2: 8, 12
     - 3: 8, 4, 6
   * - Search steps and bands, N = 8
     - 4: 8, 4, 2, 3
     - 2: 8, 4
     - 4: 8, 4, 2, 1
   * - Search, N = 16 / N = 8 (us)
     - 1.050 / 1.050
     - 0.525 / 0.525
     - 0.787 / 1.050
   * - Counts at VPA, VMID and VPB (us)
     - 0.557, 0.557, 0.634
     - 0.557, 0.557, 0.634
     - 0.557, 0.557, 0.634
   * - Lock preset, N = 16 / N = 8
     - VMID / VMID
     - VMID / VMID
     - VMID / VPA
   * - Lock, from its preset, N = 16 / N = 8 (us)
     - 0.630 / 0.294
     - 0.637 / 0.829
     - 0.250 / 0.605

The linearised loop with lock forced to each window edge and with the code scaled is given in the following table, at the band and trimmed code of each cold start.

.. list-table:: Linearised loop at the window edges and scaled codes (model), bandwidth in MHz and peaking in dB
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - N = 16, lock at VLO
     - 9.08, 0.68
     - 10.65, 0.50
     - 9.14, 0.88
   * - N = 16, lock at VHI
     - 6.35, 0.91
     - 6.58, 0.71
     - 7.11, 1.09
   * - N = 8, lock at VLO
     - 6.20, 0.93
     - 6.37, 0.73
     - 4.94, 1.50
   * - N = 8, lock at VHI
     - 8.96, 0.69
     - 8.66, 0.58
     - 4.86, 1.52
   * - N = 16, code x 0.75 / x 1.33
     - 6.86, 0.86 / 12.25, 0.54
     - 7.17, 0.67 / 13.28, 0.42
     - 6.95, 1.11 / 11.69, 0.72
   * - N = 8, code x 0.75 / x 1.33
     - 7.47, 0.80 / 13.56, 0.50
     - 7.00, 0.68 / 13.08, 0.43
     - 7.05, 1.10 / 12.40, 0.69

Note that at ff with N = 8 the loop locks in band 1, where the fitted gain falls from 2.41 GHz/V at the lock voltage to 1.18 GHz/V at VLO and 1.15 GHz/V at VHI. A loop that drifts to either edge after trim then runs at 4.9 MHz with 1.5 dB of peaking. This is the ring's curvature (ring linearity in the open items), not a fault of the trim, which counts at the lock voltage.

With every wire load doubled the model bench gives a cold start of 3.42, 3.16 and 3.48 us, a bandwidth of 8.67, 6.74 and 9.16 MHz at N = 16 and 9.89, 9.42 and 9.67 MHz at N = 8, and at most 0.88 dB of peaking, at tt, ss and ff. At ss the lock at N = 16 then lands at 0.456 V, 10 mV inside VHI, where KVCO is 1.29 GHz/V.

Each cold start takes about 180 000 to 220 000 time points and 26 to 48 s of CPU on the shared machine. Note that d_cosim hands over to Icarus at every accepted time point. Declared reversible (irreversible=0) it would not, but then the logic's outputs never leave their initial zeros.
