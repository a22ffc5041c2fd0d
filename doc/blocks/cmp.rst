Window comparators (cmp)
------------------------

Two clocked comparators watch VCTRL against the window set by the bias ladder. The upper one is an nMOS-input StrongARM latch that compares VCTRL with VHI (0.49 V), and the lower one a pMOS-input StrongARM latch that compares it with VLO (0.21 V). Both are strobed on the rising edge of CLK (CLK_REF), and each drives an equal inverter pair and an SR latch that holds CMP_HI or CMP_LO until the next strobe. Every comparator input, the thresholds included, sits behind its own 40 kOhm and 250 fF, which keeps kickback common mode at each pair and off VCTRL. The block has 50 transistors.

CMP_HI is asserted when VCTRL is above VHI, and CMP_LO when VCTRL is below VLO. The outputs change within 115 ps of the rising edge of CLK at every corner and are undefined until the first strobe after power-up. The comparators see VCTRL through a time constant of 10 ns (13 ns at ss), and VCTRL is loaded by two branches of 40 kOhm and 250 fF.

The first-cut figures below are schematic results of the cmp bench at each corner. CLK_REF comes from the pfd, whose REF_IN and FB are driven from one 312.5 MHz source through 200 Ohm with 30 ps edges. VCTRL is driven through 300 Ohm, which stands for the op-amp output, and VLO and VHI through 20 kOhm. The logic inputs on CLK_REF, CMP_HI and CMP_LO are stand-ins for the input stage of BUFx2_ASAP7_75t_R, with 1 fF of wire each. Each decision row counts correct strobes out of 8, taken after the input filters have settled. The falling output edges are the slow case, decided with the filtered input at most about 1 mV past its threshold.

.. list-table::
   :header-rows: 1

   * - Figure (cmp bench, schematic)
     - tt
     - ss
     - ff
     - Requirement
   * - Correct decisions at VHI + 3 mV / VHI - 3 mV
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - 8 / 8
   * - Correct decisions at VLO + 3 mV / VLO - 3 mV
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - 8 / 8
   * - Correct decisions at 0.08 V / VMID / VDD - 0.08 V
     - 8 / 8 / 8
     - 8 / 8 / 8
     - 8 / 8 / 8
     - 8 / 8 / 8
   * - VCTRL kickback, peak (uV)
     - 16.0
     - 8.7
     - 29.5
     -
   * - VCTRL ripple at 312.5 MHz, amplitude (uV)
     - 7.9
     - 5.6
     - 14.3
     -
   * - CLK to CMP_HI, rise / fall (ps)
     - 65.0 / 67.6
     - 91.2 / 93.6
     - 48.1 / 51.6
     -
   * - CLK to CMP_LO, rise / fall (ps)
     - 59.2 / 79.0
     - 87.1 / 112.7
     - 42.3 / 58.7
     -
   * - Power (uW)
     - 2.08
     - 2.01
     - 2.47
     -
   * - Bench CPU time (s)
     - 282
     - 303
     - 284
     -

With KVCO near 2.4 GHz/V, the ripple at 312.5 MHz corresponds to a reference spur near -90 dBc at tt and -85 dBc at ff. That estimate rests on the 300 Ohm source, and the impedance of VCTRL at 312.5 MHz in the loop is set by the alf.

With all wire loads doubled, the tt run keeps every decision correct, the slowest output edge moves from 79 to 95 ps, and the kickback and ripple change by less than 0.3 uV.

The offset has not yet been simulated with mismatch. The estimate in the following table applies the mismatch rule (10 mV / sqrt(nfin x nf) per device) to every device of a comparator. The input pairs pass their threshold shift to the input one for one. The share of each latch device was found once per corner with a slow ramp on VCTRL and a 10 mV threshold shift on that device alone, a working deck that is not part of the bench.

.. list-table::
   :header-rows: 1

   * - Offset at 3 sigma, estimate (mV)
     - tt
     - ss
     - ff
     - Requirement
   * - Upper comparator (VHI)
     - 6.6
     - 7.0
     - 6.4
     - under 10
   * - Lower comparator (VLO)
     - 7.0
     - 7.9
     - 6.6
     - under 10
