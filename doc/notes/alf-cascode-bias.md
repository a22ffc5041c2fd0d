# alf: cascode bias lost the operating point

The first cascoded input stage took its cascode gate from a diode stacked on the tail node and fed by a copy of the load current, so that the gate followed VREF. The operating point of the alf bench at tt, which then started with PRE_FOLLOW high, failed in dynamic gmin, true gmin and source stepping (schematic). Removing that bias loop, and nothing else, restored convergence.

The cascode gates now sit on the mirror node. The pair keeps 0.1 to 0.15 V of drain voltage at VREF = 0.35 V, and the DC gain at ss stays above 55 dB for VREF from 0.25 to 0.45 V.
