Oscillator bench (oscillator)
-----------------------------

The oscillator bench gives the rows range_low, range_high and band_overlap and their stretch twins at wire = 2. It runs the ring in all 16 bands at five control voltages inside the comparator window, with VBAND from the band_dac and each ring driving the outbuf, the clock tree's inputs and the div as in the top level. It also starts the ring from the common-mode latched state (second review, case S2), and measures the supply pushing in the band that holds 5 GHz. It is the ``oscillator`` command bench of the sign-off configuration (``python3 -m ulualf.benches oscillator``), and its code is ``ulualf/oscillator.py``. Every figure below is a schematic result.

1. Operation
~~~~~~~~~~~~

The window comes from the bias block at the corner, from the operating point of the block fits with EN and PRE high. Its five points run evenly from VLO to VHI. One operating point of 16 band_dacs, each with its code through 1 kOhm and FAST low, gives the DC level of VBAND and of the filter's input for every code.

Each band then has one deck of five rings, one at each point, with VCTRL from a source. The rings share one band_dac at the band's code, whose output and filter input start at their DC levels, so the 0.3 us filter has nothing left to settle. VBAND is static and carries gate load only, and each ring has its own 2 fF route on it. P0 and N0 of each ring drive an outbuf. CLK_OUT carries 5 fF of route and four BUFx4_ASAP7_75t_R inputs, and DIV_IN carries 1 fF into a ulualf_div at M = 8 (through 1 kOhm), whose FB carries 1 fF and whose CLK_DIV2 drives a BUFx2_ASAP7_75t_R. Every wire load is the corner's, times wire and cscale.

The transient uses trap with KLU and starts with ``uic`` from the phases at the rails, high and low alternating around the ring, with no operating point. The step is 50 points a cycle of the deck's fastest ring, capped at the loop's own step at the corner (3.95 ps at tt and ss, 3.3 ps at ff, and at a crossing point that of the locked corner with the same devices), because band 0 stopped with a time step too small at 7 ps. Every run must reach its stop time.

The length of each run follows the rings it measures. The first run of a band lasts 1.6 cycles of the band's slowest ring, from a guess taken from the two bands below (band 0 from a table for each sign-off corner, and from 1.1 to 2.6 GHz at a crossing point). A ring needs four zero crossings, its second and the whole period after it. Where a ring has fewer, the band runs again, up to the time at which the missing crossings fall due from the ring's last half period with 25 % to spare, or 2.5 times as long where the ring has not crossed twice. A run whose fastest ring proves to have fewer than 50 points a cycle runs again at a finer step. A band gets four runs at most, and the bench stops when the fourth still leaves a ring short. At the sign-off corners the first run of every band holds its periods. At ss_cold band 0 runs at 0.67 to 0.91 GHz, where the first run, 1.45 ns long, holds three crossings of the slowest ring, and the second, 2.32 ns long, holds the period.

The frequency comes from the whole periods of P0 - N0 between its second zero crossing and the last crossing of the same kind. The first crossing comes within about 10 ps of the start from the .ic phases, and the half periods are settled to 0.02 % from the second crossing on. In band 0 at ss_cold, run for 12 ns, the first whole period from the second crossing lay within 0.015 % of the mean of all the periods that followed. Each crossing is the root of the cubic through the four points around it. The trapezoidal rule shortens the period with the step, by 0.3 to 0.9 % in band 0 at the capped step. The two rings of the range rows (band 0 at VLO, band 15 at VHI) therefore run again at half the step, and their frequencies at a zero step are extrapolated from both runs on the square of the step. range_low and range_high are those. The other figures come from the runs at their own step. The note on the oscillator bench's time step gives the convergence runs.

For the start case, bands 0, 8 and 15 run at VLO, the middle point and VHI in one deck for each band. The phases are held with P = N in every cell, high in the first cell and alternating around the ring, while the operating point is solved, and are released at time zero. The start time is the first time at which the magnitude of P0 - N0 reaches 0.8 VDD. A case counts as started when P0 - N0 then swings past -0.8 VDD and back past +0.8 VDD before the run ends, 0.4 ns plus 1.2 cycles of the band's slowest ring. A case that does not start is printed as such and does not stop the bench.

For the supply pushing the bench picks the band that the band search would end in for a 5 GHz output at the corner, with each band read high where its frequency at VHI is below 5 GHz, low where its frequency at VLO is above, and inside otherwise. The VCTRL of 5 GHz in that band comes from the polynomial through its five points. One ring of that band at that VCTRL then runs twice, with VDD 1 % below and 1 % above the corner's. VDD moves the ring, the band_dac, the outbuf and the div, which share the analog supply of the top level. VBAND comes from the band_dac's own operating point on the moved supply, so the ladder follows VDD as it does on the chip. The band code, M and FAST come from the logic at the corner's VDD, and the four clock-tree buffers stay on VDD_LOAD at the corner's VDD. VCTRL is held by its source. Both runs take the same step, 50 points a cycle at 5.25 GHz within the cap, and last 4.6 cycles, so each frequency comes from four settled periods. Single half periods of these runs scatter by up to 0.1 %, and one period instead of four moved the pushing by 1 %. The pushing is the frequency difference of the two runs over the 2 % of VDD between them. The step error of the trapezoidal rule is common to both runs and cancels.

2. Measurements
~~~~~~~~~~~~~~~

The overlap of bands b and b + 1 is f_b(VHI) - f_b+1(VLO) as a share of the narrower of the two spans from VLO to VHI, negative for a gap. The local gain of a band is the slope between neighbouring points, and its departure is the signed largest difference of a local gain from the secant from VLO to VHI, as a share of the secant. A band holds an output frequency when its range from VLO to VHI meets 2.5 to 5.0 GHz. A departure rests on differences of neighbouring frequencies only 2 to 9 % apart, so reading errors of 0.05 % in two neighbours move it by up to about 5 points in the high bands. Two runs at tt whose steps in band 8 differed by 1 % gave -11.7 and -9.5 % there.

The bench prints the figures in the following table on stdout, and one line for each band, start deck and pushing pair on stderr with its frequencies, step, length, runs and CPU time.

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
   * - ``pushing_measured``
     - 1 when a band holds 5 GHz, so the pushing figures below are printed
     -
   * - ``pushing_band``, ``pushing_vctrl_v``
     - Band that the band search ends in for 5 GHz, and the VCTRL of 5 GHz in it
     -
   * - ``pushing_f_low_ghz``, ``pushing_f_high_ghz``
     - That ring with VDD 1 % below and 1 % above the corner's
     -
   * - ``pushing_mhz_per_mv``
     - Supply pushing at fixed VCTRL
     - no row
   * - ``pushing_kvco_mhz_per_mv``, ``pushing_over_kvco``
     - The band's gain at that VCTRL, from the polynomial through its points, and the pushing over it
     -
   * - ``vlo_v``, ``vhi_v``, ``points_per_cycle_min``, ``step_max_ps``, ``band_runs_max``
     - Window, densest and longest step, and the most runs that a band took
     -
   * - ``cpu_s``
     - The bench's CPU time with its ngspice runs
     - 150 s (plan)

3. Results
~~~~~~~~~~

The figures at wire = 1 are listed in the following table. They come from the sign-off run of commit 53eddd3 (``.ci/run`` on a clean clone), schematic, with junction areas on every transistor, the ring's phase-node devices in two fingers and the band ladder on a diode.

.. list-table:: Oscillator bench, wire = 1 (sign-off run of commit 53eddd3)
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
     - 1.693
     - 1.539
     - 2.337
     - at most 2.5
   * - range_high: band 15 at VHI (GHz)
     - 7.773
     - 5.747
     - 9.909
     - at least 5.0
   * - band_overlap: least overlap (%), pair
     - 23.4, bands 7-8
     - 18.1, bands 14-15
     - 25.7, bands 3-4
     - at least 10
   * - Step error of band 0 at VLO / band 15 at VHI at the run's step (%)
     - 0.74 / 0.00
     - 0.44 / -0.06
     - 0.98 / 0.08
     -
   * - Largest gain departure in the bands holding an output frequency (%)
     - 23.3 (band 2)
     - 21.3 (band 13)
     - 31.2 (band 0)
     - 20 (plan)
   * - Largest gain departure in any band (%)
     - 31.1 (band 15)
     - 26.5 (band 15)
     - 38.6 (band 15)
     -
   * - Started from the latched state, slowest start (ps)
     - 9 of 9, 265
     - 9 of 9, 226
     - 9 of 9, 218
     - all nine
   * - Supply pushing (MHz/mV), band and VCTRL (V)
     - 7.26, band 9, 0.3429
     - 6.94, band 13, 0.3850
     - 8.25, band 6, 0.3214
     -
   * - Most runs of one band
     - 1
     - 1
     - 1
     -
   * - CPU time (s)
     - 88.5
     - 95.5
     - 85.7
     - 150

The same runs give the stretch twins at wire = 2, listed in the following table. At wire = 2 the low bands run up to 0.6 % faster and the high bands up to 2.7 % slower.

.. list-table:: Oscillator bench, wire = 2 (sign-off run of commit 53eddd3)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - range_low_wire2 (GHz)
     - 1.708
     - 1.537
     - 2.352
     - at most 2.5
   * - range_high_wire2 (GHz)
     - 7.588
     - 5.573
     - 9.734
     - at least 5.0
   * - band_overlap_wire2 (%), pair
     - 24.3, bands 7-8
     - 18.4, bands 14-15
     - 25.9, bands 3-4
     - at least 10
   * - Step error, band 0 at VLO / band 15 at VHI (%)
     - 0.68 / -0.01
     - 0.41 / -0.07
     - 0.92 / 0.05
     -
   * - Largest gain departure in the bands holding an output frequency (%)
     - 22.3 (band 2)
     - 23.6 (band 14)
     - 27.9 (band 0)
     - 20 (plan)
   * - Largest gain departure in any band (%)
     - 31.4 (band 15)
     - 26.5 (band 15)
     - 39.0 (band 15)
     -
   * - Started from the latched state, slowest start (ps)
     - 9 of 9, 288
     - 9 of 9, 252
     - 9 of 9, 241
     - all nine
   * - Supply pushing (MHz/mV), band and VCTRL (V)
     - 7.24, band 9, 0.3937
     - 6.89, band 14, 0.2843
     - 8.11, band 6, 0.3460
     -
   * - CPU time (s)
     - 73.2
     - 81.2
     - 78.0
     - 150

Every binding range and overlap row is met at every corner, and so is every stretch row at wire = 2. The closest is range_high at ss, 5.747 GHz (5.573 GHz with wire = 2). Band 15 at ss fell from 6.27 GHz (commit ed47c6f) to 5.12 GHz when every transistor took its junction areas, and the two fingers on the phase nodes brought it back (note on the highest frequency at ss). The gain departure of each band at wire = 1 is listed in the following table, where an asterisk marks a band that holds an output frequency at that corner. Among them the departure reaches 31.3 % (band 0 at ff), so the plan's 20 % is not met and the item ring_kvco_linearity stays open.

.. list-table:: Gain departure from the secant over the window, wire = 1 (%)
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - -21.2
     - -19.5
     - -31.2 *
   * - 1
     - -24.3
     - -20.8
     - 19.3 *
   * - 2
     - -23.3 *
     - -20.6
     - -18.6 *
   * - 3
     - -23.1 *
     - -19.4
     - -15.5 *
   * - 4
     - -17.4 *
     - -16.9 *
     - -10.3 *
   * - 5
     - -13.5 *
     - -13.7 *
     - -5.4 *
   * - 6
     - -8.8 *
     - -10.4 *
     - -8.2 *
   * - 7
     - 6.2 *
     - -6.3 *
     - -12.8
   * - 8
     - -7.8 *
     - 4.5 *
     - -17.7
   * - 9
     - -13.1 *
     - -7.5 *
     - -22.5
   * - 10
     - -17.2
     - -10.4 *
     - -26.4
   * - 11
     - -20.5
     - -14.1 *
     - -29.4
   * - 12
     - -23.7
     - -17.9 *
     - -32.7
   * - 13
     - -25.8
     - -21.3 *
     - -34.3
   * - 14
     - -28.3
     - -23.5
     - -36.0
   * - 15
     - -31.1
     - -26.5
     - -38.6

The tuning curves at tt are plotted below from the bench's table (``tuning.txt`` in its run folder) by ``python3 -m ulualf.plots --tuning``.

.. image:: tuning_curves.png

4. Supply pushing and ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply pushing is the ring's frequency change per volt of VDD at fixed VCTRL, in the band that the band search picks for 5 GHz. It is 6.9 to 8.3 MHz/mV at the three corners (sign-off run of commit 53eddd3), 3.6 to 5.2 times the band's own gain at that VCTRL. The ladder on a diode lowered it from 10.6, 7.6 and 14.5 MHz/mV with the ladder of fixed shares of VDD (tt, ss, ff, oscillator bench on the tree of commit b50ae43), because its taps follow VDD less. The analog blocks of the PLL share one VDD, so on a many-core die the ring sees the ripple that the cores leave on it. No row of the specification is set on the pushing or on the ripple.

A sine of peak amplitude a at frequency f on VDD moves the ring's frequency by K_push a and its phase by K_push a / f radians peak. The loop passes a disturbance at the oscillator to the output through 1 - H(f), where H is the closed loop of the model at the corner (the fitted filter with the ICP and KVCO that the model bench's cold start leaves at N = 16), as in the jitter bench. The sine's rms timing at the output is::

   t_rms = K_push a |1 - H(f)| / (sqrt(2) 2 pi f0 f), with f0 = 5 GHz,

and it adds in power to the random jitter. The ripple that the jitter row allows at f is the amplitude that brings the total to the row's 5 ps. The random jitter is the jitter bench's figure at ss, the only corner at which the row stands, and it is taken at every corner. Only the ring's pushing is counted, and the ripple's paths through the pump, filter, bias and comparators are not. Below the loop's zero near 0.8 MHz the loop removes more of the ring's phase the lower the frequency, and above its crossover the ring's own integration divides the phase by the frequency, so the least ripple lies between, at 2 to 3 MHz, and stays within a factor of 1.5 of it from 1 to 10 MHz.

The inputs and the ripple are listed in the following tables. They come from the oscillator and model benches at tt, ss and ff and the jitter bench at ss of the sign-off run of commit 53eddd3, at wire = 1, and ``python3 -m ulualf.ripple --run "sign-off run of commit 53eddd3"`` wrote the tables from that run's folder. The pushing is a schematic result, the loop a model result, and the random jitter (2.31 ps) an estimate from the model and the noise budget. The least ripple that the row allows is 0.18 to 0.20 mV peak, at 2.3 to 3.0 MHz.

.. include:: ../tables/ripple.rst

At ss a ripple of 0.23 mV peak near 2.3 MHz already brings the jitter to 5 ps, and at ff 0.11 mV near 3 MHz does so. To keep the jitter row with the present random jitter, the ripple on the PLL's VDD must stay under about 0.5 mV peak from 0.3 to 30 MHz, and under the table's figures between, which calls for a supply filtered or regulated apart from the cores'.
