Ring oscillator (ring)
----------------------

The ring has four pseudo-differential cells. Each half of a cell is an inverter (32 pMOS fins, 48 nMOS fins, l = 42 nm) whose pull-down runs through a tail of its own, and the two outputs of a cell are cross-coupled by a pair of 32-fin nMOS devices straight to VSS. The last cell is crossed back into the first, so the differential loop has five inversions. The frequency is set by the current that the tails may draw: a 16-fin band device on VBAND per tail, degenerated at a node shared by both tails of the cell, where a 20-fin slvt device on VCTRL, a fixed 15-fin device and a 1-fin pMOS on VCTRL meet. A 1-fin device on VCTRL in series with a 6-fin device on VBAND adds current at each tail, which lifts the gain at the top of the window in the high bands. The frequency rises with both VCTRL and VBAND. The block has 60 transistors.

The cross-coupled devices are unstarved and as strong as the pull-up. Two high outputs of a cell are pulled toward mid-rail, where the pair resolves them, so the common-mode state with P = N in every cell cannot hold (second review, case S2).

The first-cut figures below are schematic results of three benches at each corner. In all three, VBAND comes from the band_dac with FAST low, VCTRL from an ideal source, and P0 and N0 drive the outbuf, whose CLK_OUT carries 5 fF of route and four BUFx4_ASAP7_75t_R inputs. In the ring bench, DIV_OUT drives the div at M = 8 and CLK_DIV2 a BUFx2_ASAP7_75t_R; in the ring bands and ring start benches a 2-fin inverter stands in for the div's input. Frequencies come from six cycles of P0 - N0 from 1 ns on, by interpolated crossings. The window is 0.3 to 0.7 VDD. The ring bench runs bands 0, 8 and 15 at five VCTRL points and bands 1, 9 and 14 at the window edges. The ring bands bench runs all 16 bands at five VCTRL points. KVCO is the secant over the window, its deviation the largest departure of one 0.1 VDD segment from the secant, and overlap the shared range of two neighbouring bands as a share of the narrower span. The ring start bench solves the operating point with P = N in every cell, high and low alternating around the ring, releases it at time zero, and reports the time at which the magnitude of P0 - N0 first exceeds 0.8 VDD; the measure fails unless five more cycles follow.

.. list-table::
   :header-rows: 1

   * - Figure (bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Band 0 at 0.3 / 0.7 VDD (GHz), ring bench
     - 1.357 / 1.770
     - 1.392 / 1.716
     - 1.945 / 2.467
     - at most 2.5 at 0.3 VDD
   * - Band 8 at 0.3 / 0.7 VDD (GHz), ring bench
     - 4.266 / 4.904
     - 3.344 / 3.796
     - 5.636 / 6.454
     -
   * - Band 15 at 0.3 / 0.7 VDD (GHz), ring bench
     - 7.568 / 8.353
     - 5.711 / 6.272
     - 9.499 / 10.500
     - at least 5.0 at 0.7 VDD
   * - KVCO in band 0 / 8 / 15 (GHz/V), ring bench
     - 1.474 / 2.280 / 2.806
     - 1.218 / 1.700 / 2.109
     - 1.773 / 2.784 / 3.404
     -
   * - KVCO deviation from its secant in band 0 / 8 / 15 (%), ring bench
     - 21.3 / 10.6 / 32.9
     - 21.0 / 6.9 / 28.1
     - 34.2 / 19.6 / 40.4
     -
   * - Largest KVCO deviation in bands 1 to 13 (%), ring bands bench
     - 27.9 (band 13)
     - 22.9 (band 13)
     - 36.5 (band 13)
     - at most 20 (not met)
   * - Span in band 0 / 8 / 15 (% of frequency), ring bench
     - 26.4 / 13.9 / 9.9
     - 20.9 / 12.7 / 9.4
     - 23.6 / 13.5 / 10.0
     -
   * - Overlap of bands 0-1 / 8-9 / 14-15 (%), ring bench
     - 37.3 / 32.1 / 35.8
     - 44.7 / 32.3 / 32.5
     - 31.3 / 37.2 / 43.7
     - 30 (plan)
   * - Smallest overlap of neighbouring bands, all 16 (%), ring bands bench
     - 31.1
     - 25.9
     - 31.2
     - 30 (plan)
   * - Band holding 5 GHz nearest the window's middle, ring bands bench
     - 9
     - 12
     - 6
     -
   * - VCTRL at 5 GHz (V) and KVCO there (GHz/V), ring bands bench
     - 0.3274, 2.553
     - 0.3743, 1.860
     - 0.3520, 2.752
     -
   * - Ring power at 5 GHz (uW), ring bands bench
     - 546
     - 343
     - 918
     - 1500 (plan)
   * - Start from the latched state, bands 0, 8 and 15 at VCTRL 0.08 V, VDD / 2 and VDD - 0.08 V (ps, slowest of nine), ring start bench
     - 265
     - 190
     - 196
     - starts in every case
   * - Bench CPU time (s), ring / ring bands / ring start
     - 325 / 688 / 130
     - 274 / 712 / 124
     - 334 / 751 / 162
     -

The ring start bench now runs band 0 for 20 ns (note on the ring start bench window). Run again at tt, it gave the same slowest start of 265 ps, in 193 s of CPU.

The range from 2.5 to 5.0 GHz is covered at every corner: band 0 starts below 2.5 GHz and band 15 ends above 5.0 GHz. The rows range_low, range_high and band_overlap belong to the oscillator bench, whose section gives them.

The gain trim counts the secant of the half window that holds the lock voltage, and it needs the gain within ±20 % of the full-window secant in every band that holds an output frequency (2.5 to 5.0 GHz) at some corner. For this ring those are bands 1 to 13. The deviation of every band from the ring bands bench is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Band
     - tt (%)
     - ss (%)
     - ff (%)
   * - 0
     - 21.3
     - 21.0
     - 34.2
   * - 1
     - 23.2
     - 21.1
     - 18.1
   * - 2
     - 22.5
     - 19.7
     - 16.0
   * - 3
     - 19.3
     - 17.0
     - 12.0
   * - 4
     - 14.8
     - 13.8
     - 5.9
   * - 5
     - 9.5
     - 10.0
     - 7.1
   * - 6
     - 4.5
     - 6.3
     - 11.3
   * - 7
     - 6.7
     - 4.1
     - 15.5
   * - 8
     - 10.5
     - 7.5
     - 19.6
   * - 9
     - 14.2
     - 10.2
     - 23.4
   * - 10
     - 18.2
     - 13.6
     - 27.4
   * - 11
     - 21.9
     - 16.8
     - 30.7
   * - 12
     - 25.1
     - 20.0
     - 33.6
   * - 13
     - 27.9
     - 22.9
     - 36.5
   * - 14
     - 30.5
     - 25.7
     - 38.9
   * - 15
     - 32.9
     - 28.1
     - 40.5

Twelve of the 39 cases in bands 1 to 13 exceed 20 %. The low bands bend at the bottom of the window at tt and ss, where the band devices are in weak inversion and the gain comes from Npc and Nt alone. The high bands bend at the top, most at ff, where the tails are in triode and the cell's fixed delay limits the frequency. Three attempts at new sizes, with the reasons each falls short, are recorded in the note on the ring's gain linearity. The closest holds 20 % at tt and ss in the bands probed but reaches 30 % at ff, and it widens the spans two and a half to three times, which the gain trim's code range cannot absorb. The first-cut sizes are therefore kept, and the requirement is not met.

The tuning curves of every band inside the comparator window are plotted in the oscillator bench's section.
