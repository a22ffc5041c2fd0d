Oscillator bench (oscillator)
-----------------------------

The oscillator bench gives the rows range_low, range_high and band_overlap and their stretch twins at wire = 2. It runs the ring in all 16 bands at five control voltages inside the comparator window, with VBAND from the band_dac and each ring driving the outbuf, the clock tree's inputs and the div as in the top level. It also starts the ring from the common-mode latched state (second review, case S2). It is the ``oscillator`` command bench of the sign-off configuration (``python3 -m ulualf.benches oscillator``), and its code is ``ulualf/oscillator.py``. Every figure below is a schematic result.

1. Operation
~~~~~~~~~~~~

The window comes from the bias block at the corner, from the operating point of the block fits with EN and PRE high. Its five points run evenly from VLO to VHI. One operating point of 16 band_dacs, each with its code through 1 kOhm and FAST low, gives the DC level of VBAND and of the filter's input for every code.

Each band then has one deck of five rings, one at each point, with VCTRL from a source. The rings share one band_dac at the band's code, whose output and filter input start at their DC levels, so the 0.3 us filter has nothing left to settle. VBAND is static and carries gate load only, and each ring has its own 2 fF route on it. P0 and N0 of each ring drive an outbuf. CLK_OUT carries 5 fF of route and four BUFx4_ASAP7_75t_R inputs, and DIV_IN carries 1 fF into a ulualf_div at M = 8 (through 1 kOhm), whose FB carries 1 fF and whose CLK_DIV2 drives a BUFx2_ASAP7_75t_R. Every wire load is the corner's, times wire and cscale.

The transient uses trap with KLU and starts with ``uic`` from the phases at the rails, high and low alternating around the ring, with no operating point. The step is 50 points a cycle of the deck's fastest ring, capped at the loop's own step at the corner (3.95 ps at tt and ss, 3.3 ps at ff), because band 0 stopped with a time step too small at 7 ps. Each run lasts 1.6 cycles of the band's slowest ring, from a guess taken from the two bands below (band 0 from a table for each corner). A guess that leaves fewer than 50 points a cycle or no whole period is corrected from the run and the run repeated once. Every run must reach its stop time.

The frequency comes from the whole periods of P0 - N0 between its first zero crossing after 0.3 cycles and the last crossing of the same kind. Each crossing is the root of the cubic through the four points around it. The trapezoidal rule shortens the period with the step, by 0.3 to 0.7 % in band 0 at the capped step. The two rings of the range rows (band 0 at VLO, band 15 at VHI) therefore run again at half the step, and their frequencies at a zero step are extrapolated from both runs on the square of the step. range_low and range_high are those. The other figures come from the runs at their own step. The note on the oscillator bench's time step gives the convergence runs.

For the start case, bands 0, 8 and 15 run at VLO, the middle point and VHI in one deck for each band. The phases are held with P = N in every cell, high in the first cell and alternating around the ring, while the operating point is solved, and are released at time zero. The start time is the first time at which the magnitude of P0 - N0 reaches 0.8 VDD. A case counts as started when P0 - N0 then swings past -0.8 VDD and back past +0.8 VDD before the run ends, 0.4 ns plus 1.2 cycles of the band's slowest ring. A case that does not start is printed as such and does not stop the bench.

2. Measurements
~~~~~~~~~~~~~~~

The overlap of bands b and b + 1 is f_b(VHI) - f_b+1(VLO) as a share of the narrower of the two spans from VLO to VHI, negative for a gap. The local gain of a band is the slope between neighbouring points, and its departure is the signed largest difference of a local gain from the secant from VLO to VHI, as a share of the secant. A band holds an output frequency when its range from VLO to VHI meets 2.5 to 5.0 GHz. A departure rests on differences of neighbouring frequencies only 2 to 9 % apart, so reading errors of 0.05 % in two neighbours move it by up to about 5 points in the high bands. Two runs at tt whose steps in band 8 differed by 1 % gave -11.7 and -9.5 % there.

The bench prints the figures in the following table on stdout, and one line for each band and each start deck on stderr with its frequencies, step and CPU time.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``f_low_ghz``
     - Band 0 at VLO, at a zero step
     - at most 2.5 (row range_low)
   * - ``f_high_ghz``
     - Band 15 at VHI, at a zero step
     - at least 5.0 (row range_high)
   * - ``overlap_min_pct``, ``overlap_min_band``
     - Least overlap of neighbouring bands, and the lower band of that pair
     - at least 10 (row band_overlap)
   * - ``f_low_run_step_ghz``, ``f_high_run_step_ghz``, ``step_error_low_pct``, ``step_error_high_pct``
     - The range rings at their run's step, and how far that lies above the zero step
     -
   * - ``f_lo_bandB_ghz``, ``f_hi_bandB_ghz``, ``kvco_bandB_ghz_per_v``, ``overlap_bandB_pct``
     - Band B at VLO and VHI, its secant gain, and its overlap with band B + 1
     -
   * - ``kvco_dev_bandB_pct``, ``holds_output_bandB``
     - Band B's gain departure, and whether it holds an output frequency at this corner
     -
   * - ``kvco_dev_max_pct``, ``kvco_dev_held_max_pct`` (and ``_band``)
     - Largest departure over all bands, and over the bands holding an output frequency
     - 20 (plan, item ring_kvco_linearity)
   * - ``start_bandB_LABEL_started``, ``start_bandB_LABEL_ps``
     - Start from the latched state in band B at VLO, the middle point or VHI, and its time
     -
   * - ``start_count``, ``start_worst_ps``
     - Cases started out of the nine, and the slowest start
     - all nine
   * - ``vlo_v``, ``vhi_v``, ``points_per_cycle_min``, ``step_max_ps``, ``cpu_s``
     - Window, densest and longest step, and the bench's CPU time with its ngspice runs
     - 180 s (budget)

3. Results
~~~~~~~~~~

The figures at wire = 1 are listed in the following table. They come from the sign-off configuration's runs of the bench alone (``signoff sim signoff/ulualf.toml oscillator --corner CORNER``, commit ed47c6f), schematic. The sign-off run (``.ci/run`` on a clean clone of commit 85bd0bd) gave the same range and overlap figures to the digits shown, in 98 to 116 s of CPU a run.

.. list-table:: Oscillator bench, wire = 1 (signoff sim, commit ed47c6f)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - VLO / VHI (V)
     - 0.2100 / 0.4900
     - 0.1995 / 0.4655
     - 0.2205 / 0.5145
     -
   * - range_low: band 0 at VLO (GHz)
     - 1.358
     - 1.392
     - 1.945
     - at most 2.5
   * - range_high: band 15 at VHI (GHz)
     - 8.348
     - 6.271
     - 10.481
     - at least 5.0
   * - band_overlap: least overlap (%), pair
     - 31.2, bands 4-5
     - 26.0, bands 6-7
     - 30.7, bands 0-1
     - at least 10
   * - Step error of band 0 at VLO / band 15 at VHI at the run's step (%)
     - 0.33 / 0.09
     - 0.36 / 0.02
     - 0.68 / 0.16
     -
   * - Largest gain departure in the bands holding an output frequency (%)
     - 20.1 (band 3)
     - 23.2 (band 13)
     - 20.2 (band 1)
     - 20 (plan)
   * - Largest gain departure in any band (%)
     - 33.0 (band 15)
     - 28.4 (band 15)
     - 40.8 (band 15)
     -
   * - Started from the latched state, slowest start (ps)
     - 9 of 9, 208
     - 9 of 9, 190
     - 9 of 9, 195
     - all nine
   * - CPU time (s)
     - 169.5
     - 168.2
     - 165.3
     - 180

The same runs give the stretch twins at wire = 2, listed in the following table. At wire = 2 the low bands run up to 1.3 % faster and the high bands up to 3.2 % slower. Band 0 then reaches 2.51 GHz at ff and holds an output frequency there.

.. list-table:: Oscillator bench, wire = 2 (signoff sim, commit ed47c6f)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - range_low_wire2 (GHz)
     - 1.374
     - 1.397
     - 1.969
     - at most 2.5
   * - range_high_wire2 (GHz)
     - 8.138
     - 6.069
     - 10.288
     - at least 5.0
   * - band_overlap_wire2 (%), pair
     - 31.8, bands 4-5
     - 26.1, bands 6-7
     - 31.3, bands 3-4
     - at least 10
   * - Step error, band 0 at VLO / band 15 at VHI (%)
     - 0.45 / 0.08
     - 0.36 / 0.02
     - 0.61 / 0.15
     -
   * - Largest gain departure in the bands holding an output frequency (%)
     - 20.1 (band 3)
     - 22.3 (band 13)
     - 30.4 (band 0)
     - 20 (plan)
   * - Largest gain departure in any band (%)
     - 32.8 (band 15)
     - 27.8 (band 15)
     - 41.2 (band 15)
     -
   * - Started from the latched state, slowest start (ps)
     - 9 of 9, 287
     - 9 of 9, 220
     - 9 of 9, 220
     - all nine
   * - CPU time (s)
     - 162.4
     - 168.2
     - 157.8
     - 180

Every range and overlap row is met at every corner and at wire = 2. The gain departure of each band at wire = 1 is listed in the following table, where an asterisk marks a band that holds an output frequency at that corner. Bands 1 to 13 hold one at some corner, and among them the departure reaches 36.2 % (band 13 at ff), so the plan's 20 % is not met and the item ring_kvco_linearity stays open. The figures agree with the ring bands bench to within a point in band 13.

.. list-table:: Gain departure from the secant over the window, wire = 1 (%)
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 20.5
     - -21.0
     - -34.9
   * - 1
     - -24.0
     - -21.2
     - -20.2 *
   * - 2
     - -23.4
     - -19.6
     - -17.7 *
   * - 3
     - -20.1 *
     - -16.9
     - -9.8 *
   * - 4
     - -13.3 *
     - -13.6 *
     - -6.5 *
   * - 5
     - -10.6 *
     - -10.1 *
     - -6.7 *
   * - 6
     - -3.8 *
     - -6.5 *
     - -13.7 *
   * - 7
     - 4.7 *
     - -4.0 *
     - -15.6
   * - 8
     - -9.5 *
     - -7.2 *
     - -19.4
   * - 9
     - -13.9 *
     - -10.4 *
     - -22.7
   * - 10
     - -17.5
     - -14.4 *
     - -26.7
   * - 11
     - -20.6
     - -17.7 *
     - -30.1
   * - 12
     - -24.8
     - -19.7 *
     - -34.4
   * - 13
     - -27.4
     - -23.2 *
     - -36.2
   * - 14
     - -30.4
     - -25.4
     - -38.7
   * - 15
     - -33.0
     - -28.4
     - -40.8

The tuning curves at tt are plotted below from the bench's table (``tuning.txt`` in its run folder) by ``python3 -m ulualf.plots --tuning``.

.. image:: tuning_curves.png
