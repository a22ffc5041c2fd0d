# cp: idle level of the DAC drains

With steering devices as wide as half the switches (16 fins each), the idle level of the pMOS DAC drain was 0.35 V against 0.40 V when switched onto VCP at tt. The charge shared at each DN edge made the DN pulse 1.5 % smaller than the UP pulse (3.01 and 2.97 fC), and the net charge with both pulses together was 0.033 fC (cp bench, tt, schematic).

The steering devices were narrowed to 10 fins (nMOS) and 8 fins (pMOS), so that each idle level lies within about 10 mV of its switched level at tt. The charges are 3.08 and 3.11 fC and the net charge is -0.022 fC.

The pMOS idle level is a VSG above ground while the switched level follows VREF, which is a VSG below VDD. The two part at high supply and temperature. At ff, 125 C and 0.735 V with the slow passives the gap is 0.13 V and the net charge is 0.30 fC. Narrower pMOS steering closes it there but opens it at tt and at ss, -40 C and 0.665 V with the fast passives (6 fins: -0.10 fC at tt and -0.20 fC at that crossing). The 8 fins were kept and the case is listed in the datasheet.

The gap also gives a static phase offset that grows as the code falls, -2.1 ps at code 29 and -9.7 ps at code 16 at ss (note on the static phase error at the lowest code). Steering devices of the switches' size that take the idle current into VREF instead of the rails bring both levels within 3.1 mV of each other at ss and remove that offset, but VREF then takes the idle side's current whenever one side stays on, and the cp bench's DN current at code 32 rose from 51.0 to 147.3 uA at ss with DN held on (commit 0cd7e9b). They were not kept. A dump node driven to VCP by an amplifier of its own would close the gap without that, and is not built.
