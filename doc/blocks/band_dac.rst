Band DAC (band_dac)
-------------------

The band_dac sets VBAND from BAND3..BAND0. A ladder of 1.9 kOhm stands on a diode-connected nmos_lvt of l = 42 nm and 256 fins, the type and length of the ring's band devices, so that its taps follow their threshold over process and temperature. Tap k sits at VBASE + x_k (VDD - VBASE), with x_k from 0.020 for tap 0 to 0.795 for tap 14, and tap 15 is VDD itself. The base is 0.276 V at tt, 0.252 V at ss, 0.290 V at ff and 0.298 V at ss and -40 C. The steps widen toward the top, where the ring gains less per volt of VBAND, and were set for about the same overlap between every pair of bands at the sign-off corners and the crossing points (note on the ring's range with junction loads). A ladder of fixed shares of VDD, as in the first cut, put its low taps deep in the band devices' weak inversion at ss and -40 C, where the bands parted, and put band 0 too high at ff and 125 C. A four-level tree, one level a bit of the code, picks the tap: each switch is the single device type that conducts best at its own voltages at every corner (nMOS up to tap 5, pMOS above), and only the lower half of the last level, which spans both, is a transmission gate. Five inverters make the complements of the code bits and of FAST. The tree output reaches VBAND through RF = 30 kOhm onto CF = 10 pF, a pole near 0.5 MHz (review R10). While FAST is high, a transmission gate of 320 + 320 fins shorts RF, so that VBAND follows a new code within a preset (review R3). The block has 44 transistors.

The ladder current is the price of the FAST settling: with CF at 10 pF, a 15 ns time constant at ss needs a source resistance of about 1 kOhm at the middle taps, so the ladder draws about 220 uA at tt.

The figures below are schematic results of the band_dac bench (``python3 -m ulualf.crossings --points tt,ss,ff --table doc/tables/blocks.csv`` on commit d54f7fe's band_dac, with junction areas on every transistor). BAND3..BAND0 and FAST come through BUFx2_ASAP7_75t_R cells with 30 ps edges, and VBAND drives the ring, running at VCTRL = VDD / 2 into the outbuf. The static VBAND of each code is read with FAST low. The pole is the 3 dB point of VBAND against the DAC's own supply at code 8. The settling run steps the code 8 to 12 at 5 ns and 12 to 10 at 110 ns with FAST high, releases FAST at 212 ns, and compares VBAND, averaged over 1 ns against the ring's kickback, with the static value of the new code 100 ns after each step. The time constant comes from the error 10 and 30 ns after the first step.

.. list-table::
   :header-rows: 1

   * - Figure (band_dac bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - VBAND at code 0 / 8 / 15 (V)
     - 0.2846 / 0.4132 / 0.6999
     - 0.2602 / 0.3856 / 0.6643
     - 0.2991 / 0.4340 / 0.7349
     - -
   * - Ladder and tree current at code 8 (uA)
     - 223
     - 181
     - 293
     - -
   * - Filter pole, FAST low (MHz)
     - 0.517
     - 0.391
     - 0.718
     - at most 2
   * - Time constant with FAST high (ns)
     - 7.17
     - 10.61
     - 4.60
     - under 15
   * - Error 100 ns after the step 8 to 12 / 12 to 10, FAST high (mV)
     - 0.072 / 0.058
     - 0.065 / 0.065
     - 0.070 / 0.056
     - within 0.5
   * - Shift of VBAND when FAST falls (mV)
     - 0.037
     - 0.034
     - 0.066
     - -
   * - Bench CPU time (s)
     - 281
     - 267
     - 314
     - -

VBAND at every code at tt, in volts: 0.2846, 0.2971, 0.3105, 0.3247, 0.3407, 0.3571, 0.3742, 0.3926, 0.4132, 0.4357, 0.4605, 0.4882, 0.5210, 0.5608, 0.6131 and 0.6999 for codes 0 to 15 (same run).

