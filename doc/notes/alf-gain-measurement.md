# alf: DC gain read from a VREF-driven .ac

The first alf bench drove VREF in .ac and took the gain as VCTRL / (VREF - sum). At ss it read 66.5 dB, while the slope of the DC transfer, swept open loop through VCP, gave 541 (54.7 dB) at the same point (schematic). Inside the loop `sum` follows VREF, so both inputs carry almost the full signal and the common-mode gain of the pair enters the ratio.

The bench now drives the pump node and takes the gain as -VCTRL / sum, which carries only half of the small input signal as common mode. The VREF-driven run is kept for the loop gain at crossover, where the common-mode gain is small against the differential gain.
