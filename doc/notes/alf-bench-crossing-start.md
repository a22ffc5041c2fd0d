# alf bench: operating points at the ends of the range did not converge

At the crossing point ss_cold (ss devices, -40 C, 0.665 V, rscale 1.2, cscale 1.1) the alf bench stopped where it holds VCTRL at 0.08 V to read the gain at the bottom of the output range. Every `op` of the hold trim failed in gmin stepping, source stepping and the transient operating point ("timestep too small", trouble with node ibias), so the hold voltage was never trimmed and the 1 kHz gain was not printed. An `op` in ngspice starts from scratch whatever ran before it, even a DC sweep. Started from scratch at the same point, it converged with the hold source at -0.24 V (VCTRL 0.110 V) and failed at -0.26 V (0.090 V). A DC sweep of the hold source from VMID, where each step starts from the one before, reached VCTRL = 0.080 V at -0.270 V, so the op-amp had the headroom and the fault was in the bench.

The bench now walks the hold source from VMID to each end in a DC sweep with steps of at most 5 mV and loads the node voltages of its last step into nodesets, which are switched on by a parameter and a `reset`. The hold trim, the 1 kHz gain and the check that VCTRL reached its target then run as before. The nodesets cover every node that no source fixes, because with part of them set the operating points met a singular matrix and one of them failed. They are off for the runs at VMID and for the preset transient.

The figures at tt, ss and ff came out as before to every printed digit, except the gain at 0.08 V at ss (45.6338 to 45.6341 dB), and so did the alf figures at the other three crossing points. At ss_cold the gain is 65.0 dB at 0.08 V and 65.9 dB at VDD - 0.08 V, and the preset errors are -0.059, +0.058 and -0.057 mV (schematic, alf bench).

The nodesets were later dropped, when the bench took VREF from the cp's replica and put the ring and the comparators on VCTRL. Their list would have had to cover every node of those blocks, and the operating points from scratch at both ends converge at every corner and crossing point once the DC iteration limit is raised to 1000 (see the note on the alf bench's real load).
