# cmp: first sizing missed the offset limit at ss

The first sizing had 32-fin input pairs, 4-fin tails and 8-fin latch devices on the regenerating side. By the mismatch rule (10 mV / sqrt(nfin x nf) per device), with the latch shares measured at ss, the lower comparator came to 10.9 mV and the upper to about 9.5 mV at 3 sigma, against 10 mV. The latch shares were found with a slow ramp on VCTRL and a 10 mV threshold shift on one device at a time. The pMOS cascode latch of the lower comparator passed 0.45 of its shift to the input, and its nMOS pair 0.19.

A second sizing had 48-fin pairs, 6-fin tails and twice the latch fins. The latch sigma fell by 1.4, but the shares rose to 0.51 and 0.35, and the lower comparator still came to 9.7 mV.

The tails then went down to 2 fins. The weak tail lets each pair integrate near VGS 0.25 V (nMOS) and VSG 0.28 V (pMOS), at gm/ID of 28 and 20, so the pair builds more differential before the latch takes over. The latch shares at ss fell to 0.35 and 0.22, and the estimate to 7.9 mV (lower) and 7.0 mV (upper). The estimate still has to be confirmed by a mismatch run.
