# cp: select switch leakage at 125 C

At ss the main path sourced 0.76 % less than it sank with VCP at VREF, against 0.01 % at tt (cp bench, schematic). The pass switches of the unused DAC bits sit between a gate pulled to the rail and the bias line, and at 125 C their off-state leakage flowed into the bias lines. It dropped 0.6 mV across the EN pass switch, which lifted the DAC pMOS gates above VREF.

The pass switches of the select cells were lengthened to l=42n and the EN pass switches widened to 16 fins. The gate offset is now 0.1 mV and the mismatch at VREF is 0.21 % at ss.
