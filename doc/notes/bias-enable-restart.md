# bias: restart at EN did not converge

The bias bench failed with "timestep too small" 20 to 40 ps into the second rising edge of EN, at tt in one version and at ff in another (schematic). The first rising edge, which follows the supply ramp, and every PRE edge passed. With EN low, two parts of the block were held only by leakage: the threshold ladder, whose taps were pulled to VDD through an off enable switch at its bottom, and the node under the amplifier's nMOS load (load_en), which floated between an off switch and an unbiased mirror. At -40 C the conductances around these nodes are far below gmin. In the tt case, replacing the ladder switch by a resistor, removing the pull-up on the mirror gates or grounding load_en each made the run pass. In the ff case, which already had the ungated ladder, tying load_en did.

The threshold ladder is no longer gated (7 uW while disabled), and a 1-fin pMOS holds load_en at VDD while EN is low. The bench also runs with reltol = 1e-4, itl1 = 1000, itl4 = 100 and rshunt = 1e12, without which some operating points at ff fell back on ngspice's transient operating point, which starts from the zero supply of the ramp. Every operating point in the bench now checks the supply that it solved at.
