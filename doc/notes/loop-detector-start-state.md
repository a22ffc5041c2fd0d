# loop: detector starts with DN pending and reads REF ahead as REF behind

The first behavioural loop run, started with REF 100 ps ahead of FB, slipped cycles for 30 ns before it settled. The divider gave an FB edge before the first REF edge, so DN was pending when REF arrived. Each REF edge then reset the pending DN and the following FB edge set it again, and the detector read REF 100 ps ahead of FB as REF 3.1 ns behind it.

The loop and cycles benches now add one short REF pulse in the middle of a cycle while the pump is still off. Whatever the state, the detector is idle after the next pair, and the pump is enabled half a period after that pair.
