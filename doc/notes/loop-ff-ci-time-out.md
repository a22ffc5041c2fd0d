# loop: the whole transistor loop at ff ran past the bench's 45 minutes in CI

The loop bench at ff, on the whole transistor loop with its 3.3 ps maximum step,
ran 121200 time points at about 18.4 ms of CPU each: 37 minutes for the bench in
the sign-off run on the 8-core machine, and 40.6 minutes in a repeat there. In
CI the same bench had not finished after 45 minutes, so lock_corners and
lock_phase_error at ff gave no value and the sign-off failed. The other corners
finished (tt 31 minutes, ss 29 minutes on the 8-core machine). Looser Newton
tolerances do not help: in a 5 ns run at ff, reltol 2e-3, abstol 1e-10 and
vntol 1e-5 together cut the iterations from 6749 to 6443, with the device
evaluation taking 91 % of the CPU (ngspice rusage). Tighter tolerances were not
tried, since they can only add iterations.

The specification lets two runs serve where the whole transistor loop would take
over 30 minutes at a corner. At ff the loop bench now runs the settling run: the
ring, band DAC, output buffer, divider and comparators behavioural, around the
transistor pfd, cp, alf and bias. The oscillator is fitted at the corner to
free runs of the whole transistor loop: a quadratic of frequency against VCTRL
through the two bracketing runs and two more 40 mV either side of the start,
with the ring's gate load on VCTRL from an .ac run of the transistor ring and
VBAND from the transistor operating point. The cycles bench, on transistors
alone, is the other run. The loop bench prints settling_run = 1 there and the
fit it used.
