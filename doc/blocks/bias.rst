Bias (bias)
-----------

The bias block sources IBIAS_CP and IBIAS_ALF as I = 0.5 VDD / RB with RB = 35 kOhm times rscale, so the pump current times R1 does not follow the resistor spread. An error amplifier with a pMOS input pair holds the drain of a pMOS reference, loaded by RB, at the mid tap of the threshold ladder, and two equal pMOS devices copy its current to the outputs. The amplifier tail is a resistor from VDD, so the block has no zero-current state and needs no start-up circuit. A 70 kOhm ladder gives VLO and VHI, and a 900 Ohm preset ladder, switched at both ends by PRE, gives VPA, VMID and VPB.

EN low pulls the mirror gates to VDD and opens the amplifier, so both outputs carry no current. The threshold ladder is not gated and holds VLO and VHI while EN is low. While PRE is low the preset ladder carries no current and its taps are held at VSS. The block has 17 transistors.

The first-cut figures below are schematic results of the bias bench at each corner. The outputs drive stand-ins for the receiving diodes (nmos_lvt l = 84 nm, 10 fins for the cp and l = 63 nm, 8 fins for the alf), and EN and PRE come through BUFx2_ASAP7_75t_R cells.

.. list-table::
   :header-rows: 1

   * - Figure (bias bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - IBIAS_CP (uA)
     - 10.08
     - 7.99
     - 13.27
     - 10 at tt, I = k VDD / RB
   * - IBIAS_ALF (uA)
     - 10.08
     - 7.99
     - 13.27
     - as IBIAS_CP
   * - 0.5 VDD / RB for comparison (uA)
     - 10.00
     - 7.92
     - 13.13
     -
   * - IBIAS_CP pin voltage (V)
     - 0.307
     - 0.289
     - 0.317
     -
   * - Drop of IBIAS_CP for 100 mV more at the pin (%)
     - 1.98
     - 2.59
     - 1.94
     -
   * - I(1.05 VDD) / I(0.95 VDD), over 1.05 / 0.95
     - 1.008
     - 1.011
     - 1.009
     - 1
   * - I times rscale at 1.25 times the corner's rscale, over nominal
     - 1.004
     - 1.006
     - 1.003
     - 1
   * - VLO / VDD, VHI / VDD
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.30, 0.70
   * - VPA / VDD (PRE high)
     - 0.3595
     - 0.3596
     - 0.3597
     - 0.36
   * - VMID / VDD (PRE high)
     - 0.4999
     - 0.4988
     - 0.5005
     - 0.50
   * - VPB / VDD (PRE high)
     - 0.6402
     - 0.6379
     - 0.6413
     - 0.64
   * - (VPB - VPA) / VDD
     - 0.2807
     - 0.2784
     - 0.2815
     - 0.28
   * - VMID source resistance (Ohm)
     - 225
     - 272
     - 179
     - about 300 or less at ss
   * - VPA and VPB source resistance (Ohm)
     - 207
     - 251
     - 165
     - about 300 or less at ss
   * - Preset ladder current while PRE is high (mA)
     - 0.78
     - 0.61
     - 1.03
     -
   * - VMID 5 ns after PRE rises, from its final value (mV)
     - 0.003
     - 0.011
     - 0.057
     -
   * - Supply current, EN high, PRE low, both outputs included (uA)
     - 43.0
     - 37.6
     - 55.7
     -
   * - Supply current, EN low (uA)
     - 10.1
     - 10.7
     - 13.1
     -
   * - IBIAS_CP with EN low (nA)
     - 0.08
     - 3.9
     - 0.002
     -
   * - Start-up from zero, 20 ns supply ramp with EN high, to 95 % (ns)
     - 98
     - 126
     - 73
     -
   * - Restart after EN rises, to 95 % (ns)
     - 14
     - 18
     - 10
     -
   * - Bench CPU time (s)
     - 9.8
     - 9.1
     - 8.7
     -

With wire loads doubled, the currents, tap ratios and source resistances at tt and ss move by less than 0.1 %. The start-up from a supply ramp is set by the threshold ladder's decoupling (2.5 pF at its taps), which the current follows. Outside these corners, runs of the same bench with the ss models at -40 C, with the ff models at 125 C and 0.665 V, and with the tt models at 125 C and 0.735 V gave IBIAS within -0.2 % and +2.2 % of 0.5 VDD / RB and (VPB - VPA) / VDD between 0.2785 and 0.2813.

Mismatch has not been simulated. By the project's rule of 10 mV / sqrt(fins) per device, the output mirror (24 fins a device at gm/ID 10) gives an output current sigma near 2.9 %, and the amplifier's offset adds about 1.2 % of I. This is an estimate, not a run.
