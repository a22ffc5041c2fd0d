Active loop filter (alf)
------------------------

The alf holds VCP at VREF with a two-stage op-amp (cascoded nMOS input pair, pMOS mirror load, class AB output) whose feedback is the series R1-C1 from VCTRL to ``sum``, behind the RP-CP prefilter. For a preset the op-amp output leaves VCTRL and follows VREF on ``sum``, while a tee switch charges C1 from VPRE. VCTRL therefore rests at VPRE during the preset and starts there on release. PRE_FOLLOW and PRE_CHARGE must be asserted together, and a transient must start with both low.

The first-cut figures below are schematic results of the alf bench at each corner. VREF is a 0.35 V source, IBIAS is 10 uA scaled by VDD / 0.7 V and 1 / rscale, VPRE comes through 250 Ohm times rscale, and VCTRL carries stand-ins for the ring gates and the comparator input filters. The block has 29 transistors.

.. list-table::
   :header-rows: 1

   * - Figure (alf bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Op-amp unity-gain frequency (MHz)
     - 824
     - 467
     - 1421
     - at least 500 at tt, 400 at ss
   * - DC gain at VCTRL = VMID (dB)
     - 73.4
     - 65.6
     - 75.6
     - at least 40
   * - DC gain at VCTRL = 0.08 V (dB)
     - 59.9
     - 45.6
     - 65.0
     -
   * - DC gain at VCTRL = VDD - 0.08 V (dB)
     - 60.2
     - 45.1
     - 66.3
     -
   * - Op-amp loop crossover in the filter (MHz)
     - 261
     - 149
     - 452
     -
   * - Op-amp loop phase margin (deg)
     - 67.1
     - 68.7
     - 64.5
     -
   * - Lag of VCTRL / I_pump at 10 MHz against R1 + 1/(s C1) (deg)
     - 7.9
     - 11.0
     - 5.6
     -
   * - Part of that lag not due to RP-CP (deg)
     - 0.8
     - 1.6
     - 0.4
     -
   * - VCTRL error 20 ns after release, VHI preset (mV)
     - -0.044
     - -0.169
     - -0.023
     - at most 0.2 in magnitude
   * - VCTRL error 20 ns after release, VPA preset (mV)
     - -0.006
     - 0.090
     - -0.014
     - at most 0.2 in magnitude
   * - VCTRL error 20 ns after release, VPB preset (mV)
     - -0.023
     - -0.137
     - -0.002
     - at most 0.2 in magnitude
   * - Peak op-amp output current in a preset (mA)
     - 0.84
     - 0.61
     - 1.30
     -
   * - Power from VDD, IBIAS excluded (uW)
     - 43
     - 33
     - 59
     -
   * - Bench CPU time (s)
     - 16
     - 16
     - 17
     -

With all wire loads doubled the figures at tt and ss move by less than 4 MHz, 0.4 deg and 0.003 mV. Between presets the charge switch and the follower switch leak at most 2.3 nA into the integrator at ss inside the comparator window, whatever the voltage on VPRE.
