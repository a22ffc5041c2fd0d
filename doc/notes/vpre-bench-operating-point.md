# vpre: bench stops at ss and -40 C with junction areas

With junction areas on every transistor, the vpre bench at the crossing point
ss_cold (ss devices, -40 C, 0.665 V) found no DC solution for its first
operating point, and its second run (the sequencer's timing) stopped with a
transient solution failed at its first point, so its release errors were not
measured. Iteration limits raised to 1000 with 100 gmin and source steps did
not help, and neither did a gmin of 1e-15.

The bench's node shunts (rshunt) were lowered from 1 TOhm to 10 GOhm. The run
then passes at ss_cold with the release errors of the release's crossing run
to within a few percent (vmid -0.0128 mV, vpa 0.0219 mV, vpb -0.0079 mV,
against -0.0130, 0.0210 and -0.0083 mV), because a 10 GOhm shunt takes about
30 pA from C1's nodes, which moves them by well under a microvolt in the 200 ns
of a preset (`python3 -m ulualf.blockbench vpre --corner ss_cold`, schematic,
on a copy of commit 0e76c10 with the shunt changed).

The bias bench stopped the same way at ss_cold ("the operating point did not
solve at the set supply"), and with its shunts at 10 GOhm it passes there, with
IBIAS_CP at 7.898 uA, as in the release's crossing run (7.90 uA), and the same
currents as before at tt (10.082 uA) (`python3 -m ulualf.blockbench bias
--corner ss_cold|tt|ss|ff` on a copy of commit fd27989 with the shunts).
