# loop: no operating point with the op-amp in follower

The loop benches read VREF from an operating point with PRE_FOLLOW high. After the alf moved its preset to a changeover switch, the sink gate of its output stage floats in that mode, and the whole-loop operating point failed.

The benches now take VREF at the start state itself: a one-step transient with VCTRL, rc1, sum and VCP held by .ic and every preset low.
