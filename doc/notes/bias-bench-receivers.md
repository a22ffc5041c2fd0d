# bias: bench with the receiving blocks attached

The bias bench first loaded IBIAS_CP and IBIAS_ALF with the whole cp and alf, and some operating points did not converge, so the outputs were for a time loaded with receiving diodes alone. The alf's diode was drawn at l = 63 nm and 8 fins, while the alf's own input has 8 fins by 8 fingers at l = 42 nm. IBIAS_ALF therefore sat 86 mV high at tt (0.306 V against 0.220 V) and read 1.5 % low (10.08 uA against 10.24 uA, schematic).

The bench now loads the outputs with the whole blocks again. The cp runs at code 32 with EN high and its switches idle, and its replica gives the alf its VREF. The alf runs with its presets off, VPRE on the VMID tap through the vpre block, and 1 MOhm from VCTRL back to VCP in place of the loop. With the bench's rshunt of 1 TOhm, two operating points failed in dynamic gmin, true gmin and source stepping: the preset-ladder point (PRE high) at ff, and the point at 1.25 times the corner's rscale at ss_cold. ngspice's transient fallback then returned a point at zero supply, which the bench's supply check reported. The first Newton iteration met a singular matrix at the kit buffers' internal nodes and at the pump's inputs (upb, xupb_buf.an), which see only gates and off devices when the iteration starts from zero. The OSDI FinFET model adds no conductance across its terminals, and 1 TOhm is too small a conductance to give those nodes a usable pivot. Any change to the start of the iteration passed both points (a nodeset on any one node of the op-amp's hold loop, or another hold resistor), so the fault lies in the solver's path and not in the circuit. The bench with the diodes also failed at ss_cold, at another operating point.

rshunt is now 1 GOhm. No singular matrix appears, and every operating point converges at tt, ss, ff and the four crossing points. Against 1 TOhm, the change moves the output currents, tap ratios, source resistances and times by at most 0.03 %, and the output-resistance reading from 1.984 to 1.986 % a 100 mV (tt, ss and ff_hot_low). The readings with EN low include the shunt currents, so IBIAS_CP falls from 0.081 to 0.077 nA there and the supply current rises by 0.02 uA (tt). The bench takes about 34 s of CPU, against 4 s with the diodes, most of it in the 500 ns start-up transient.
