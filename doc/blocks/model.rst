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

The figures below are model results of the model bench in the sign-off run of commit a403c1b (``signoff run signoff/ulualf.toml`` in a clean clone, run folders ``build/signoff/ulualf/spec/model/CORNER``), on the blocks' schematic fits. Every cold start ended with CAL_DONE set and CAL_FAIL clear. The bandwidth and peaking of the rows are the worst of the three locks of section 3, and each lock is listed with its code in the second table.

.. list-table:: Model bench at each corner (model, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Requirement
   * - Cold start, N = 16 / N = 8 (us)
     - 3.491 / 3.325
     - 3.299 / 3.066
     - 2.925 / 3.725
     - under 5
   * - Bandwidth, worst of three locks, N = 16 / N = 8 (MHz)
     - 6.41 / 5.65
     - 5.68 / 6.78
     - 6.85 / 5.48
     - 6 to 14
   * - Peaking, worst of three locks, N = 16 / N = 8 (dB)
     - 0.91 / 1.01
     - 0.80 / 0.70
     - 1.13 / 1.37
     - under 1.5
   * - Band, code and lock VCTRL (V), N = 16
     - 9, 38, 0.344
     - 13, 57, 0.385
     - 6, 32, 0.323
     -
   * - Band, code and lock VCTRL (V), N = 8
     - 2, 20, 0.367
     - 4, 30, 0.362
     - 0, 19, 0.320
     -
   * - KVCO (GHz/V) and ICP (uA) at lock, N = 16
     - 1.95, 76.8
     - 1.37, 90.8
     - 2.23, 85.5
     -
   * - KVCO (GHz/V) and ICP (uA) at lock, N = 8
     - 1.96, 40.6
     - 1.35, 48.1
     - 2.02, 51.0
     -
   * - Largest error over the last 32 REF edges, N = 16 / N = 8 (ps)
     - 0.12 / 0.06
     - 0.42 / 0.10
     - 0.06 / 0.06
     -
   * - CPU of each cold start, N = 16 / N = 8 (s)
     - 39 / 40
     - 39 / 38
     - 41 / 40
     - under 60
   * - CPU of the fits (s)
     - 125
     - 130
     - 136
     -
   * - CPU of the bench (s)
     - 205
     - 207
     - 217
     - 318 (the plan's 5.3 minutes)

The linearised loop at the as-trimmed lock and at each window edge, each with the code that the trim computes there, is given in the following table (same run).

.. list-table:: Linearised loop at the as-trimmed lock and at the window edges (model, sign-off run of commit a403c1b): code, bandwidth (MHz), peaking (dB) and the surface's KVCO (GHz/V)
   :header-rows: 1

   * - Lock
     - tt
     - ss
     - ff
   * - N = 16, as trimmed
     - 38, 9.01, 0.69, 1.95
     - 57, 9.22, 0.55, 1.37
     - 32, 9.22, 0.88, 2.23
   * - N = 16, at VLO
     - 38, 8.54, 0.72, 1.85
     - 48, 7.96, 0.62, 1.42
     - 32, 8.71, 0.92, 2.10
   * - N = 16, at VHI
     - 41, 6.41, 0.91, 1.28
     - 57, 5.68, 0.80, 0.86
     - 33, 6.85, 1.13, 1.57
   * - N = 8, as trimmed
     - 20, 9.60, 0.66, 1.96
     - 30, 9.61, 0.54, 1.35
     - 19, 9.89, 0.83, 2.02
   * - N = 8, at VLO
     - 22, 5.65, 1.01, 1.03
     - 33, 6.78, 0.70, 0.88
     - 19, 5.59, 1.35, 1.08
   * - N = 8, at VHI
     - 20, 7.04, 0.84, 1.44
     - 29, 8.35, 0.59, 1.22
     - 21, 5.48, 1.37, 0.95

Every as-trimmed lock lies between 9.0 and 9.9 MHz, and the rows are missed at the window edges: at N = 8 at tt (VLO) and ff (both edges), and at N = 16 at ss (VHI). There the surface's gain falls to 0.4 to 0.6 times its gain at the as-trimmed lock, while the half secant that the trim counts between VPA and VPB sees the gain near mid-window, so the trimmed code hardly moves. The note on the bandwidth with lock at a window edge records three attempts, and the rows stand in the pending list.

The search steps and times of the cold starts are listed in the following table, from the REF edge that samples START. The search preset is 0.109 us, each count preset 0.147 us and each count 128 REF periods. The VPB count's time includes the computation of the code.

.. list-table:: Cold-start sequence (model, sign-off run of commit a403c1b)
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
     - 4: 8, 12, 14, 13
     - 3: 8, 4, 6
   * - Search steps and bands, N = 8
     - 3: 8, 4, 2
     - 2: 8, 4
     - 5: 8, 4, 2, 1, 0
   * - Search, N = 16 / N = 8 (us)
     - 1.050 / 0.787
     - 1.050 / 0.525
     - 0.787 / 1.312
   * - Counts at VPA, VMID and VPB (us)
     - 0.557, 0.557, 0.634
     - 0.557, 0.557, 0.634
     - 0.557, 0.557, 0.634
   * - Lock preset, N = 16 / N = 8
     - VMID / VMID
     - VPB / VMID
     - VMID / VPA
   * - Lock, from its preset, N = 16 / N = 8 (us)
     - 0.640 / 0.736
     - 0.448 / 0.739
     - 0.336 / 0.611

With every wire load doubled (same run) the cold starts take at most 3.70 us, the as-trimmed locks give 9.2 to 9.6 MHz, and the worst of the three locks is 5.47, 6.76 and 5.19 MHz at N = 8 and 6.93, 6.91 and 8.01 MHz at N = 16 at tt, ss and ff, with at most 1.44 dB of peaking (ff, N = 8, lock at VLO).

Each cold start takes about 180 000 to 220 000 time points and 35 to 47 s of CPU in that run. Note that d_cosim hands over to Icarus at every accepted time point. Declared reversible (irreversible=0) it would not, but then the logic's outputs never leave their initial zeros.
