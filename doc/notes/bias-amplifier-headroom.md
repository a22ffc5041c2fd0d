# bias: error amplifier out of headroom at ss

The first error amplifier had an nMOS input pair with a pMOS mirror load. Its output drives the gates of the pMOS mirror, which sit at 0.26 to 0.31 V, while the tail node sat at 0.16 to 0.20 V. At ss the input transistor on the output side was left with 60 mV of drain voltage, the amplifier gain fell to about 12, and a DC run of the block with diode loads (schematic) held the reference node 9.2 mV below the ladder's mid tap. IBIAS came out 2.8 % low.

The amplifier now has a pMOS input pair and an nMOS mirror load (l = 336 nm, 8 fins) whose gate voltage, 0.29 V, is close to the voltage that the output must hold. The same run now reads errors of 0.3 mV at tt, 1.3 mV at ss and -0.3 mV at ff.
