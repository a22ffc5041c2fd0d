# bias: floating preset ladder

With both end switches open, the first preset ladder and its taps had no DC path. The operating points of the bias bench (schematic, tt) reported singular matrices at the internal drain node of the large pMOS switch and reached a solution only through gmin stepping.

A 1-fin nMOS from VMID to VSS, on while PRE is low, now holds the taps at VSS. It carries no current while PRE is high. VMID is tied to the alf's VPRE, whose charge switch is a tee with its middle clamped to VCTRL, so the low level does not leak onto C1.
