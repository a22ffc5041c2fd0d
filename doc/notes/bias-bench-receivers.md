# bias: bench with the receiving blocks attached

The bias bench first loaded IBIAS_CP and IBIAS_ALF with the whole cp and alf. With the cp attached (pump switches open, code 32), the operating points at tt reported singular matrices at the internal nodes of the cp's shorted dummy pMOS and failed dynamic gmin, true gmin and source stepping (schematic). With the alf attached (as a follower), the operating point at ff and 0.95 VDD failed the same way.

The bench now loads the outputs with the receiving diodes alone, sized as in the cp (l = 84 nm, 10 fins) and the alf (l = 63 nm, 8 fins). The whole blocks are left to the loop decks.
