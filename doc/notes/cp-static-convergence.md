# cp: static readings did not converge

At ss, -40 C and 0.665 V, the DC sweep of VCP stopped at VREF + 100 mV with "trouble with node ibias_cp", and the operating point with EN low failed from scratch. At ff, EN stepped down in ten steps stopped at 0.29 V. In the first bench the loop filter stayed on VCP as a follower while the fixture moved VCP, so the op-amp output had to carry up to 50 uA through RP. A pump alone converged at the same points.

The filter is now unhooked from VCP (1e15 Ohm) for the static readings and hooked up for the transient. VCP is swept out from VREF and EN is stepped down from high in 25 steps, so that every point starts from a converged neighbour, and the DC iteration limits are raised to 500. The bench checks that each sweep reached its last point.
