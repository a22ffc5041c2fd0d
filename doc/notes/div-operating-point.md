# div: no operating point with floating dynamic nodes

The first divider netlist had no DC path on its dynamic nodes. With IN held at 0, VDD / 2 or VDD and five M codes, its operating point (schematic) failed in most of the 45 cases at tt, ss and ff, with every node voltage NaN after gmin and source stepping. The OSDI FinFET model adds no gmin across its terminals, so a node between two off devices has almost no conductance. With IN low the three divide-by-2 stages can only pull up, and they form a loop with no stable state at DC.

A 1 GOhm leaker to VSS on every internal node still failed at ss with IN low, while 100 MOhm passed all 45 cases. Every internal node now has 100 MOhm times rscale to VSS. For comparison, the bare netlist passed with `.options rshunt=1e9` in the deck and failed at ss with 1e10.
