Bias (bias)
-----------

1. Design
~~~~~~~~~

The bias block sources IBIAS_CP and IBIAS_ALF as I = 0.5 VDD / RB with RB = 35 kOhm times rscale, so the pump current times R1 does not follow the resistor spread. An error amplifier with a pMOS input pair holds the drain of a pMOS reference, loaded by RB, at the mid tap of the threshold ladder, and two equal pMOS devices copy its current to the outputs. The amplifier tail is a resistor from VDD, so the block has no zero-current state and needs no start-up circuit. A 70 kOhm ladder gives VLO and VHI, and a 900 Ohm preset ladder, switched at both ends by PRE, gives VPA, VMID and VPB.

EN low pulls the mirror gates to VDD and opens the amplifier, so both outputs carry no current. The threshold ladder is not gated and holds VLO and VHI while EN is low. While PRE is low the preset ladder carries no current and its taps are held at VSS. The block has 17 transistors.

2. Testbench
~~~~~~~~~~~~

The bias bench loads each output with the block that receives it in the PLL. IBIAS_CP feeds the whole cp at code 32, with EN high and its switches idle as the detector leaves them, and IBIAS_ALF feeds the whole alf with its presets off. The cp's replica gives the alf its VREF, VPRE reaches the alf from the VMID tap through the vpre block, and 1 MOhm from VCTRL back to VCP holds the alf's integrator. EN, PRE and every logic input of the cp, the alf and the vpre block come through BUFx2_ASAP7_75t_R cells. Zero-volt sources in series with the outputs read both currents, and the one on IBIAS_CP shifts its pin by 50 mV either way for the output resistance. For the start-up the supply ramps from zero in 20 ns with EN high. The bench runs with rshunt at 1 GOhm, because two operating points failed with 1 TOhm (see the note on the bench's receiving blocks).

3. Results
~~~~~~~~~~

The figures in the following table are schematic results of the bias bench with the netlists of commit 74f47c0, run by ``python3 -m ulualf.crossings --benches alf,bias --update`` at the sign-off corners (with ``--table doc/tables/blocks.csv``) and at the crossing points of the crossings page, with other runs on the same machine. The runs of commit be8e366, on the ring, ladder and pfd before their last change, gave the same figures to the digits shown.

.. list-table:: Bias bench at the corners and crossing points (schematic, netlists of commit 74f47c0)
   :header-rows: 1

   * - Figure (bias bench, schematic)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
     - Requirement
   * - IBIAS_CP (uA)
     - 10.08
     - 7.99
     - 13.27
     - 7.90
     - 12.07
     - 8.90
     - 11.81
     - I = 0.5 VDD / RB
   * - IBIAS_ALF (uA)
     - 10.24
     - 8.16
     - 13.45
     - 8.01
     - 12.32
     - 9.01
     - 12.19
     - I = 0.5 VDD / RB
   * - 0.5 VDD / RB for comparison (uA)
     - 10.00
     - 7.92
     - 13.12
     - 7.92
     - 11.88
     - 8.75
     - 11.88
     -
   * - IBIAS_CP against 0.5 VDD / RB (%)
     - +0.82
     - +0.90
     - +1.11
     - -0.24
     - +1.62
     - +1.68
     - -0.52
     - within +-7
   * - IBIAS_ALF against 0.5 VDD / RB (%)
     - +2.39
     - +3.01
     - +2.49
     - +1.18
     - +3.77
     - +2.99
     - +2.67
     - within +-7
   * - IBIAS_CP pin voltage (V)
     - 0.307
     - 0.289
     - 0.317
     - 0.327
     - 0.274
     - 0.302
     - 0.313
     -
   * - IBIAS_ALF pin voltage (V)
     - 0.220
     - 0.181
     - 0.244
     - 0.254
     - 0.167
     - 0.235
     - 0.196
     -
   * - VREF from the cp's replica (V)
     - 0.366
     - 0.367
     - 0.380
     - 0.313
     - 0.371
     - 0.399
     - 0.333
     -
   * - Drop of IBIAS_CP for 100 mV more at the pin (%)
     - 1.99
     - 2.59
     - 1.94
     - 2.15
     - 2.43
     - 1.97
     - 4.25
     -
   * - I(1.05 VDD) / I(0.95 VDD), over 1.05 / 0.95
     - 1.008
     - 1.011
     - 1.009
     - 1.009
     - 1.010
     - 1.008
     - 1.018
     - 1
   * - I times rscale at 1.25 times the point's rscale, over nominal
     - 1.004
     - 1.006
     - 1.003
     - 1.003
     - 1.006
     - 1.003
     - 1.009
     - 1
   * - VLO / VDD, VHI / VDD
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.300, 0.700
     - 0.30, 0.70
   * - VPA / VDD (PRE high)
     - 0.3595
     - 0.3596
     - 0.3597
     - 0.3591
     - 0.3607
     - 0.3581
     - 0.3618
     - 0.36
   * - VMID / VDD (PRE high)
     - 0.4999
     - 0.4988
     - 0.5005
     - 0.4998
     - 0.4999
     - 0.5003
     - 0.4981
     - 0.50
   * - VPB / VDD (PRE high)
     - 0.6402
     - 0.6379
     - 0.6413
     - 0.6404
     - 0.6392
     - 0.6425
     - 0.6345
     - 0.64
   * - (VPB - VPA) / VDD
     - 0.2807
     - 0.2784
     - 0.2815
     - 0.2813
     - 0.2785
     - 0.2844
     - 0.2727
     - 0.28
   * - VMID source resistance (Ohm)
     - 225
     - 272
     - 179
     - 269
     - 181
     - 266
     - 185
     - about 300 or less at ss
   * - VPA and VPB source resistance, larger (Ohm)
     - 207
     - 251
     - 165
     - 248
     - 167
     - 244
     - 172
     - about 300 or less at ss
   * - Preset ladder current while PRE is high (mA)
     - 0.78
     - 0.61
     - 1.03
     - 0.62
     - 0.91
     - 0.69
     - 0.90
     -
   * - VMID 5 ns after PRE rises, from its final value (mV)
     - 0.001
     - 0.001
     - 0.002
     - 0.000
     - 0.003
     - 0.001
     - 0.001
     -
   * - Supply current, EN high, PRE low, both outputs included (uA)
     - 43.2
     - 37.7
     - 55.9
     - 33.3
     - 57.3
     - 37.5
     - 54.6
     -
   * - Supply current, EN low (uA)
     - 10.1
     - 10.7
     - 13.1
     - 7.9
     - 16.5
     - 8.8
     - 14.6
     -
   * - IBIAS_CP with EN low (nA)
     - 0.077
     - 3.883
     - -0.001
     - -0.001
     - 5.623
     - -0.001
     - 3.883
     -
   * - Start-up from zero, 20 ns supply ramp with EN high, to 95 % (ns)
     - 98
     - 126
     - 73
     - 124
     - 75
     - 123
     - 76
     -
   * - Restart after EN rises, to 95 % (ns)
     - 14.1
     - 17.9
     - 10.2
     - 24.0
     - 9.7
     - 14.7
     - 15.8
     -
   * - Bench CPU time (s)
     - 49
     - 57
     - 54
     - 46
     - 44
     - 47
     - 64
     -

Both currents lie between -0.5 % and +3.8 % of 0.5 VDD / RB at every point, inside the +-7 % that the gain trim allows for the bias and the mirror. IBIAS_ALF reads 1.3 to 3.2 % above IBIAS_CP, because the alf's input (8 fins by 8 fingers at l = 42 nm) holds its pin 67 to 116 mV below the cp's (10 fins at l = 84 nm), and each output gains about 2 % a 100 mV of drain voltage. A diode of 8 fins at l = 63 nm in place of the alf holds that pin as high as the cp's and reads IBIAS_ALF 1.5 % low at tt (10.08 uA against 10.24 uA, bias bench of commit d167c9b). IBIAS_CP with EN low includes the 1 GOhm shunt's current, which sets its sign at ff.

With wire loads doubled (``--wire 2``) at tt and ss, every DC figure is unchanged to the digits printed, and the start-up and restart times grow by under 0.1 ns.

Mismatch has not been simulated. By the project's rule of 10 mV / sqrt(fins) per device, the output mirror (24 fins a device at gm/ID 10) gives an output current sigma near 2.9 %, and the amplifier's offset adds about 1.2 % of I. This is an estimate, not a run.
