# alf: preset divider error

With the op-amp output wired to VCTRL, as first planned, a preset ties VCTRL to `sum` at VREF while the charge switch holds `rc1` at VPRE. R1 then carries (VPRE - VREF) / R1 through the ladder and the switch, and C1 is left short of VPRE - VREF by their share of R1. The alf bench (schematic) read VCTRL errors of -7.3, +5.0 and -5.1 mV at tt and -6.3, +5.8 and -4.1 mV at ss for the VHI, VPA and VPB presets, against 0.2 mV.

A switch in series with R1 would remove the current but is ruled out, because its resistance would enter the loop gain. The fix is a changeover at the op-amp output. During a preset the output leaves VCTRL and drives `sum`, so VCTRL rests on `rc1` through R1 and no current flows in R1 once C1 is charged. The same errors are now -0.044, -0.006 and -0.023 mV at tt and -0.169, +0.090 and -0.137 mV at ss.
