Charge pump (cp)
----------------

The cp is a two-stacked pump with a 6-bit binary-weighted DAC, ICP = CODE x IBIAS / 5. Each bit has one nMOS sink and one pMOS source of l = 84 nm with two fins per 2 uA, and CODE moves their gates between the bias line and the rail, so that only a source and a switch lie between each rail and VCP. UP switches the sinks onto VCP and DN switches the sources onto VCP. While a side is idle, its current is steered to the opposite rail, which keeps the DAC drains near their switched level. Each side drives its switch and its steering device from an inverter chain of its own on UP or DN, with the steering gate one stage ahead of the switch gate, so that both sides start and end their pulses on the same kind of event. UPB and DNB only load inverters of the same size. The replica leg carries 64 units (128 uA at tt) with its switches always on, at twice the size of the pump's switches, and its pMOS is diode-connected through its switch. VREF is therefore both the balance voltage and the pMOS bias of the DAC, and it moves with mismatch by dI/gm rather than dI/gds. VREF is decoupled by 2 pF inside the block. The pMOS DAC copies the nMOS DAC through the replica, so the replica's own threshold mismatch sets UP against DN. Its devices have four times the fins of the first cut (nfin=64 nf=2 each), which halves that share of the static phase error (note on the static phase error at the lowest code). EN low pulls every DAC gate to its rail, so no pump current flows, while the replica stays on. The block has 77 transistors.

The figures below are schematic results of the cp bench (``python3 -m ulualf.blockbench cp --corner C``) at commit 3d51a50, with junction areas on every transistor. IBIAS follows the bias block's law (10 uA x VDD / 0.7 V / rscale), CODE and EN come through 1 kOhm, and UP, UPB, DN and DNB come through BUFx2_ASAP7_75t_R with 1 fF of wire each. For the static currents a fixture holds VCP at VREF plus an offset, and the current is read at the VCP pin. The charge is integrated at the pin for 50 ps pulses at code 32, with the alf as load. Mismatch is (I_UP - I_DN) divided by their mean, and the ICP error is taken against CODE x IBIAS / 5.

.. list-table::
   :header-rows: 1

   * - Figure (cp bench, schematic, commit 3d51a50)
     - tt
     - ss
     - ff
   * - IBIAS (uA)
     - 10.0
     - 7.92
     - 13.1
   * - VREF (V)
     - 0.367
     - 0.368
     - 0.380
   * - IBIAS pin voltage (V)
     - 0.307
     - 0.288
     - 0.317
   * - ICP up / down, code 8 (uA)
     - 16.23 / 16.22
     - 12.94 / 13.03
     - 21.33 / 21.30
   * - ICP up / down, code 32 (uA)
     - 64.45 / 64.45
     - 51.12 / 51.08
     - 84.80 / 84.80
   * - ICP up / down, code 63 (uA)
     - 125.8 / 125.8
     - 99.55 / 98.85
     - 165.8 / 166.0
   * - ICP error, codes 8 / 32 / 63 (%)
     - 1.41 / 0.71 / -0.16
     - 2.49 / 0.85 / -0.55
     - 1.49 / 0.96 / 0.30
   * - Mismatch at VCP = VREF, code 32 (%)
     - 0.00
     - 0.06
     - 0.00
   * - Mismatch at VREF - 100 mV / VREF + 100 mV (%)
     - -4.48 / 4.81
     - -5.82 / 8.41
     - -3.93 / 3.85
   * - Pump current with EN low, UP / DN held (nA)
     - 2.5 / 2.8
     - 53 / 140
     - 0.21 / 0.01
   * - Pump current between pulses, EN high, VCP = VREF (nA)
     - 0.013
     - -0.015
     - 0.020
   * - Charge per 50 ps UP / DN pulse (fC)
     - 3.43 / 3.53
     - 2.93 / 2.83
     - 4.31 / 4.54
   * - Net charge, UP and DN together (fC)
     - -0.100
     - 0.112
     - -0.212
   * - Net charge with wire = 2 (fC, first cut, not rerun)
     - -0.043
     -
     -
   * - Supply current, code 32, idle (uA)
     - 258
     - 205
     - 340
   * - Supply current, code 32, EN low (uA)
     - 129
     - 102
     - 170
   * - Bench CPU time (s)
     - 56
     - 42
     - 68

The steering doubles the pump's own supply current, because each side draws ICP whether it is switched or idle, and the replica adds 128 uA at tt whether EN is high or low. The mismatch at VREF at ss comes from the off-state leakage of the unused select switches at 125 C, which lifts the DAC pMOS gates above VREF. It was 0.21 % with the replica of 16 units and falls with the replica's larger gm. With both pulses driven alike, the net charge is -0.100, 0.112 and -0.212 fC at tt, ss and ff (-1.55, 2.20 and -2.50 ps of ICP at code 32, against -1.58, 2.30 and -2.57 ps with the replica of 16 units in the crossings table of the tree with junction areas), because the two switch drivers differ by one inverter stage. In lock timing, driven by the pfd, the pump's share of the static phase offset was -0.04, -1.50 and +0.76 ps at tt, ss and ff (offset bench, replica of 16 units, not rerun). The readings with EN low hold one switch on against a disabled DAC and do not flow in lock. Between pulses, with EN high, the pin carries under 0.05 nA. Enabling the pump lifts VREF by 25 to 44 mV and VCTRL by 61 to 134 mV for a few ns at codes 32 and 63, about twice the figures with the replica of 16 units, because the IBIAS dip at the PUMP_EN rise cuts the replica's sink current (note on enabling the pump).

Run once at crossings outside the sign-off set with the replica of 16 units, the pump holds its currents but loses some accuracy. At ss, -40 C and 0.665 V with the fast passives (IBIAS 11.9 uA), VREF falls to 0.290 V, the ICP error is -3.0 % at code 32 and -4.3 % at code 63, and the net charge is -0.12 fC. At ff, 125 C and 0.735 V with the slow passives, VREF rises to 0.463 V, the ICP error is +4.3 % at code 32 and +5.7 % at code 8, and the net charge is +0.30 fC (about 5 ps). There the idle level of the source drain, set by the steering pMOS, lies 0.13 V below its switched level, which follows VREF. With EN low at 125 C the pump leaks up to 200 nA into VCP while DN is held. The mismatch share of the static phase error has not been simulated.
