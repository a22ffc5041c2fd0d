# div: bench operating point with preset flop states

The div bench sets the flop states through .ic and first loaded FB with the pfd itself, REF_IN held low. With DIV_IN high at the start, the divider clock is high and the flops drive their outputs against the held states. The operating point with all four states low failed at ff (schematic), with every node voltage NaN.

Starting with DIV_IN low and e2 held high, so that the clock is low and the flop outputs float, cured that case, but 3 of 64 cases (16 states, M = 5 and 8, ss and ff) still failed at ff. All three passed with the pfd replaced by a stand-in for its FB input, its two 2-fin inverters.

The bench now uses both changes. All 96 cases (16 states, M = 5 and 8, tt, ss and ff) reach their operating point and run. The pfd's own operating point is fragile at ff, which the loop decks should expect.
