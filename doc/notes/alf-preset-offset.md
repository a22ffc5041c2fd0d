# alf: preset offset and finite gain

The first op-amp had a class A output and a second sink switched in during presets to carry the 0.6 mA charging current of C1. The alf bench (schematic, ss) read preset errors of -0.40, +0.41 and -0.37 mV and a unity-gain frequency of 314 MHz.

Two causes added. The op-amp input sits at VREF plus its offset, and C1 is charged against that input voltage. The boost changed the output stage bias and so the offset between the preset and normal operation. The DC gain was also only 55 dB at ss, so moving the output from VREF to VPRE on release moved `sum` by up to 0.2 mV.

The boost was replaced by a class AB sink whose gate floats on a capacitor from stage1 during a preset, so the bias at the end of a preset is that of normal operation. Cascodes on the input pair, low current density and an rvt output pMOS raised the DC gain at ss to 63 to 66 dB over the preset voltages, and a smaller Miller capacitor raised the unity-gain frequency at ss to 467 MHz. The errors at ss are now -0.169, +0.090 and -0.137 mV.
