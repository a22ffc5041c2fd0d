# loop: first phase error 84 ps instead of 100 ps

REF was placed 100 ps ahead of the free-running FB edges by its nominal rise, but the phase error is taken where REF_IN crosses VDD / 2. Half the edge and the 200 Ohm with the pin's load put that crossing 16 ps after the nominal rise, so the first error was 84 ps.

The bracketing and check runs now measure that delay, and the loop and cycles benches add it to the time by which REF is set ahead of FB. The first error of the behavioural loop is then 99.8 ps.
