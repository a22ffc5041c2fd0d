# ring: a shared tail bypassed the starving

The first ring had one tail node for all eight inverter pull-downs, with a 500 fF decoupling capacitor, and its band device barely moved the frequency: at tt it ran at 6.0 to 6.2 GHz for VBAND from 0.25 to 0.7 V (schematic, explore deck with a stand-in load). The tail sat at 50 mV whatever the band. In every stage the half whose output is low has its inverter nMOS on and its cross-coupled nMOS holding the output at VSS, so the tail reached VSS through those two devices and the falling edges drew their charge from there rather than through the band device.

Each half now has a tail of its own (ta, tb). The two tails of one stage meet only at the degeneration node u below the band devices, where the other half's path is off while one half falls.
