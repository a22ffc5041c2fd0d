# ring: no operating point in some bands

The ring bench first found no operating point in band 1 at tt (schematic): dynamic gmin, true gmin and source stepping all failed, and holding all eight phases with .ic did not help. Band 0 converged. The tails and u sit between devices that are off at DC, and the OSDI model adds no conductance across its terminals.

The ring decks run with `.options rshunt=1e9`, which passes in every band and corner. Through RF it moves VBAND by under 15 uV.
