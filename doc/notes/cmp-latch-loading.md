# cmp: SR latch loading moved the trip points

In the first version the SR latches hung directly on the StrongARM outputs. The cmp bench (schematic, tt) then read VHI - 3 mV and VLO - 3 mV wrong on all 8 strobes. Both comparators kept the decision they had made 3 mV on the other side of the threshold, and changed only far inside the window.

The gates of an SR latch load its two inputs differently, depending on the latch state and on which side drives the output port. The two StrongARM outputs therefore regenerated from unequal capacitance, which is worth more than 3 mV at the input.

Each StrongARM now drives a pair of equal inverters, and the SR latch sits behind them. Both inverters are in the same state at every strobe. With slow rising and falling ramps at tt, both comparators now switch within 0.3 mV of their thresholds in either direction.
