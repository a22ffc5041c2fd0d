# loop: model and transistors on the phase step

The loop bench runs the model of the model bench at the corner from its own
lock point, with the loop run's REF timing, and prints the largest gap between
the two phase-error traces after the step as a share of the 100 ps step (row
model_agreement, at most 20 %). Attempts 1 to 3 compared the run with a model
that took its oscillator and its start from the transistors. Attempt 4 is the
present bench. Each attempt is recorded below with its change, its figures and
what was left.

## Attempt 1: step at the pump's enable

The first version applied the 100 ps step as PUMP_EN rose, from a start read
from 3 ns into a free run. Against the transistor trace at tt (schematic, first
error 91.8 ps) the model gave 29.3 %. The model started at 100.4 ps, fell to
zero by 60 ns and dipped to -8 ps, while the transistor loop fell by 33 ps in
its first two cycles and then held 20 to 27 ps above the model from 50 to
200 ns. At ff, against the settling run, the gap was 22.7 %, largest in the
first cycles (81.8 ps against the model's 100.0 ps).

Two effects of that start are not in the model. Enabling the pump lifts VREF by
about 9 mV (see the note on the pump enable), so VCTRL rises by up to 28 mV for
4 ns as the step begins. And the start voltage was bracketed from the frequency
from 3 ns on, while VCTRL was still recovering from the ring's start, so the
settled ring ran about 2 mV (5 MHz) below the target at tt (see the note on the
cycles bench's CPU).

## Attempt 2: step from a loop in lock

The loop run is now self-timed in the manner of the cycles bench. Two 12 ns
bracketing runs, whose frequency is read from 7 ns on, seed the start VCTRL and
give KVCO. The run then goes free with REF and PUMP_EN parked and stops at
10 ns, where ngspice reads the ring frequency from 7 to 10 ns and the last FB
edge. Within 0.5 mV of start error it places REF on the following FB edges,
led by the measured delay of REF's 200 Ohm and pin load, clears the detector
with one short pulse and enables the pump. After six reference cycles in lock
REF steps 100 ps ahead, by a second tanh train with no corner, and the run goes
on for 390 ns after the step. Out of tolerance, the run ends at 10 ns and is
repeated from the corrected start, at most three times. With behavioural blocks
(the settling run at ff) the free-running start and the closed loop are two runs
(see the note on the resume).

The model is given the same start, the same pump enable and the same six cycles
of REF on FB before the step. Both traces are compared from the first REF edge
of the step to the end (122 edges), as a share of the transistor trace's error
at that edge. The model takes only the ring's load on VCTRL from its ring
simulations, since its oscillator is the straight line through the start, so
its part of the bench costs 13 to 21 s of CPU.

The results of the three runs (`python3 -m ulualf.benches loop --corner NAME`,
run at the same time on the shared 8 cores) are listed in the following table.
The transistor runs are schematic, and the ff run is the settling run (model
oscillator and divider fitted at ff).

| Figure | tt | ss | ff (settling run) |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| residual phase error, last 32 cycles (ps) | 5.81 | 11.22 | 7.89 |
| first phase error after the step (ps) | 101.3 | 103.2 | 110.2 |
| largest error during the six cycles in lock (ps) | 26.4 | 18.75 | 14.67 |
| start error (mV) | -0.050 | -0.068 | -0.111 |
| start runs | 1 | 1 | 2 |
| step_agreement_pct | 13.71 | 29.18 | 18.33 |
| worst edge (ns) | 86.1 | 102.1 | 67.1 |
| CPU of the loop runs (s) | 1916 | 1822 | 1170 |
| CPU of the model's part (s) | 14.5 | 13.2 | 21.3 |
| CPU of the bench (s) | 2044 | 1943 | 1552 |

A first set of runs, whose model fitted the whole ring surface (110 to 120 s of
CPU), gave the same figures to four digits. The enable kick settles within the six cycles in lock: the phase error is -26.4 ps
one cycle after PUMP_EN at tt and -2.0 ps at the last edge before the step.

At tt the transistor trace runs 101.3, 90.7, 78.2, 66.6, 57.4 and 49.2 ps
over the first six edges of the step, against the model's 100.1, 86.9, 72.2,
59.3, 48.5 and 39.3 ps. The transistor loop then settles to a static error of
about 5 ps while the model undershoots to -6.6 ps, and the largest gap is
13.9 ps at 86 ns. The figure doc/step_response.png, now drawn from the
sign-off run of commit dca1756 with the model of attempt 3, shows both traces
of that later run (`python3 -m ulualf.plots --step`).

### ss: 29.2 %, a slow tail that the model lacks

At ss the row is not met. The start (-0.068 mV) and the kick (-1.6 ps at the
last edge in lock) are not the cause. The transistor loop falls by only 2.6 ps
in the first cycle after the step, against the model's 6.7 ps, and then decays
with a time constant of about 200 ns, the slow closed-loop pole of the design
review (211 to 226 ns at ss). The model settles within about 60 ns and
undershoots to -7.8 ps. The largest gap is 30.1 ps at 102 ns (28.7 ps against
-1.4 ps).

The model must carry that pole before the row can be met at ss. Its filter and
pump fits at ss should be checked against the transistor loop's response in the
first cycles after the step, where the two already differ by a factor of 2.5.

### After the pump driver change

With each pump side driven from UP or DN alone (note on the static phase
offset), the sign-off run of commit 85bd0bd gives 7.75 % at tt, 21.95 % at ss
and 13.12 % at ff (against the settling run). The transistor residual at the
end of the run fell to 0.85, 3.47 and 2.79 ps. The row is still missed at ss.
The start-offset runs at ss of review R7 (make start-offset, same commit) show
the same kind of gap: started 3 mV above the lock voltage, the transistor
residual moves by 3.2 ps and the model's by 10.5 ps.

## Attempt 3: the loop's own start and the pump's enable on VREF

### Cause

The gap at ss does not come from the model's loop gain or filter. The waves
that the loop run keeps (VCTRL, rc1, the summing node and VCP) show that at ss
(run of commit 3fc3782) the transistor loop is not in lock when the step
comes. Over the last three reference cycles before it the phase error grows by
4.3, 5.5 and 5.1 ps a cycle, so the first cycle after the step falls by only
3.1 ps, against the model's 6.7 ps.

The loop runs slow because the VCTRL that C1 holds at PUMP_EN lies about 2 mV
below the voltage at which the ring runs on target. The ring's start at time
zero pulls VCTRL down by about 33 mV through its gates, and the filter is still
recovering while the free-running frequency is read from 7 to 10 ns. Over that
window VCTRL falls from 367.5 to 363.6 mV, a mean of 365.3 mV against the start
value of 364.2 mV. The bracketing runs read the ring in the same way, so the
start VCTRL is where the ring starts, not where it runs on target. At the end
of the run the loop holds VCTRL at 365.4 mV. The summing node plus the voltage
across C1 gave 363.3 mV at PUMP_EN, so about 90 fC (2.0 mV on the 44 pF of C1)
must reach C1 besides the step's own charge. C1's voltage goes from -3.10 mV
at PUMP_EN to -0.88 mV at the end of the run and is still moving. Since the loop holds VCTRL at the lock
voltage meanwhile, that charge flows through R1 at the pace of R1 C1 (259 ns at
ss), which is the slow tail of about 200 ns seen before. The model started in
lock at its own start voltage and had no such charge to move.

Enabling the pump also lifts VREF by 9.7 mV within 1 ns, and VREF then decays
over about 20 ns. The summing node follows it (9 mV in the loop run), VCTRL
rises by up to 21 mV, and FB comes up to 20 ps early in the cycles in lock. The
model's VREF was fixed. At tt both effects are smaller: 0.52 mV between the
lock voltage and the held VCTRL, and a 10.6 mV kick that has fallen to 0.35 mV
15 ns later.

### Change

Both effects now reach the model from the transistors, and none of it is read
after the step:

- The model's oscillator meets the target above its start VCTRL by the start
  offset (`loop.start_offset`, printed as `model_start_offset_mv`). The offset
  is the lock voltage, taken as the mean VCTRL between the ring's first and last
  rising edges of the free-running window less the start error, minus the VCTRL
  that C1 holds at PUMP_EN. That held value is the summing node's mean over the
  window plus C1's voltage at PUMP_EN, because the detector's clearing pulse
  moves the summing node by 0.5 mV just before PUMP_EN. The start-offset runs of
  review R7 used the start VCTRL less the start error, which is the same
  figure for a VCTRL that rests at its start throughout.
- A new block fit, `cp_enable`, runs the cp at code 32 with UP and DN low and
  EN driven through the loop runs' kit buffer and 1 kOhm, and records VREF's
  move from just before EN rises until 60 ns after. The model's VREF follows
  that move from its own pump_on. Only the held runs of the loop bench use it,
  so the cold starts and the logic bench are unchanged. In a first version of
  the fit with the pfd in lock timing, the reset pulses moved VREF's mean over
  each reference period by under 0.04 mV against an idle detector (ss), so the
  fit runs with the detector idle. It costs 7 to 8 s of CPU.

The loop run itself is unchanged. `python3 -m ulualf.benches loop --corner NAME
--model-only` (`make loop-model`) repeats the model's part against the run that
the loop bench left in `build/benches/loop/NAME`. It reads the start VCTRL, KVCO
and REF delay from the kept bracketing runs, the timing from the loop run's deck
and log, and the waves, and it costs 34 s of CPU at tt and 101 s at ss, where
the cp fit needs its fallback. Against the ss run of commit 3fc3782 and that
commit's model it gave the bench's own 21.95 %.

### Figures

The figures below come from the loop bench at commit 3fc3782 for the transistor
runs (`python3 -m ulualf.benches loop --corner tt|ss`, schematic, run at the
same time on the shared machine) and from `--model-only` against those runs for
each model. The settling run at ff came from the loop bench with the start
offset but not yet the enable fit (its loop part is that of commit 3fc3782), and
it printed the row of the start offset alone. The rows in between show each
half of the change alone.

| Figure | tt | ss | ff (settling run) |
|---|---|---|---|
| step_agreement_pct, model of attempt 2 | 7.753 | 21.95 | 13.12 |
| step_agreement_pct, start offset alone | 7.15 | 15.64 | 5.91 |
| step_agreement_pct, VREF's enable move alone | 7.64 | 20.48 | 12.18 |
| step_agreement_pct, attempt 3 | 3.176 | 2.524 | 4.675 |
| worst edge, attempt 3 (ns) | 34.9 | 41.3 | 63.9 |
| model_start_offset_mv | 0.516 | 2.007 | 1.081 |
| first phase error after the step, transistors and model (ps) | 97.34, 94.98 | 99.16, 96.97 | 106.2, 104.1 |
| residual phase error, last 32 cycles, transistors and model (ps) | 0.846, 0.879 | 3.472, 3.839 | 2.793, 0.419 |
| start runs | 1 | 1 | 2 |
| CPU of the loop bench (s) | 2287 | 2281 | 1853 |
| CPU of the model's part alone (s) | 33.8 | 100.6 | 26.9 |

The whole loop bench was then run again at ss (code of commit 1319b02, 2284 s
of CPU) and at tt (commit 6a14ad2, 2246 s). The transistor traces came out
exactly as before, and the bench printed 2.524 % and 3.176 %, the figures of
the model's part alone.

In the cycles in lock at ss the two traces now agree as well. The transistor
loop gives -14.4, -19.8, -15.5, -10.0 and -4.9 ps at the edges after PUMP_EN,
and the model -14.4, -22.3, -18.1, -12.2 and -7.2 ps. After the step the model
follows the slow tail, 27.3 ps against 29.1 ps 16 cycles after the step and
5.4 ps against 5.9 ps 64 cycles after it, so at ss the pump current of the cp fit, the filter of the
alf fit and KVCO from the bracketing runs agree with the transistor loop.

### What is left

The row is met at all three corners on these runs, with the largest gap at ss
now the smallest of the three. The sign-off run was not repeated. The
start-offset runs of review R7 (`make start-offset`) were not repeated either.
Their model now takes the start offset from its own run as above, so the
model's residual in them will move. The pump's enable kick itself stays as it
is, and the model carries it only in the loop bench's held runs, not in the
logic's sequences.

## Attempt 4: the model of the other rows from its own lock point

### Cause

Attempt 3 met the row only with a model built for it. Its oscillator was a
straight line with the KVCO bracketed on the transistor loop, centred on an
offset read from the transistor run's own free-running window, and its VREF
followed the cp enable fit. The bandwidth, peaking, cold-start and jitter rows
use the fitted ring surface with VREF fixed, and that surface was never
compared on the step. The offset that attempt 3 copied was a fault of the
transistor run, not of the model: C1 held VCTRL about 2 mV below the lock
voltage at ss, so the loop was not in lock when the step came.

### Change

- The transistor run corrects C1's preset, not the free-running frequency.
  ngspice reads in the free-running window the lock voltage (mean VCTRL between
  the ring's first and last edges there, less the start error) and the VCTRL
  that C1 will hold (the summing node's mean there plus the voltage across C1
  at 9.99 ns), and prints their difference as held_error_v. Outside 0.5 mV the
  run ends and starts again with C1's preset moved by that difference. The
  ring's pull on VCTRL at its start does not depend on the preset, so one
  correction was enough at every corner.
- The model is that of the model bench (`model.fit_corner` with the ring
  surface, `model.oscillator`, VREF fixed at its fit). It starts settled at
  the VCTRL where the surface meets 5 GHz at the run's band (`model.lock_point`)
  and takes from the run its band, code, divider, REF timing and PUMP_EN time,
  nothing that the run measured. `loop.start_offset` and the enable fit are no
  longer used by the bench.
- `measure.step_agreement` divides the largest gap by the step. Before, it
  divided by the transistor trace's first error after the step (90.8 to
  96.6 ps in these runs), so a loop with an error left at the step's edge
  moved its own normaliser.
- The run ends 64 reference cycles (204.8 ns) after the step.

### Figures, six cycles in lock

The transistor runs came from the loop bench at commit 6097ad6
(`python3 -m ulualf.benches loop --corner tt|ss|ff`, schematic at tt and ss,
the settling run at ff, run side by side on the shared machine), and the model
from `--model-only` at commit baa243c against those runs. Their figures are
listed in the following table.

| Figure | tt | ss | ff (settling run) |
|---|---|---|---|
| step_agreement_pct | 5.689 | 9.170 | 4.776 |
| worst edge (ns) | 31.71 (the step's edge) | 31.74 (the step's edge) | 217.5 (the last) |
| locked | 1 | 1 | 1 |
| residual phase error, last 32 cycles, transistors and model (ps) | 4.844, 8.674 | 6.365, 9.793 | 6.606, 9.284 |
| first phase error after the step, transistors and model (ps) | 94.40, 100.1 | 90.84, 100.0 | 96.62, 100.1 |
| phase error at the last edge before the step, transistors (ps) | -7.6 | -10.9 | -4.5 |
| C1's preset, start runs | 0.33950 V, 2 | 0.38412 V, 2 | 0.32362 V, 2 |
| lock voltage and held VCTRL, transistors (V) | 0.33910, 0.33905 | 0.38343, 0.38349 | 0.32301, 0.32338 |
| model's lock VCTRL (V) | 0.34441 | 0.38490 | 0.32274 |
| KVCO, bracketed on transistors and surface at the model's lock (GHz/V) | 1.944, 1.948 | 1.334, 1.372 | 2.229, 2.234 |
| CPU of the loop runs, of the model's part (s) | 1140, 128 | 1117, 122 | 809, 124 |

The first runs of the corrected bench held VCTRL 0.885, 2.746 and 0.746 mV
below the lock voltage at tt, ss and ff. The second runs came within 0.05,
0.05 and 0.37 mV.

The surface puts lock 5.3 mV above the transistor loop at tt and 1.5 mV above
it at ss, and its KVCO there is 0.2 % and 2.8 % over the bracketed one. The
row is met at every corner. The largest gap at tt and ss lies at the step's
first edge, where the transistor loop still carried the pump's enable kick
(-7.6 and -10.9 ps, against a settled error of about -4 and -6 ps), which the
model with VREF fixed does not have. The loop bench now holds the loop in lock
for twelve reference cycles.

### Figures, twelve cycles in lock

The whole loop bench was run again at commit a6a3c60 with twelve cycles in
lock (`python3 -m ulualf.benches loop --corner tt|ss|ff`, schematic at tt and
ss, the settling run at ff, side by side on the shared machine). Its figures
are listed in the following table. The start runs gave the same presets,
held VCTRL and KVCO as before, and the model the same lock point.

| Figure | tt | ss | ff (settling run) |
|---|---|---|---|
| step_agreement_pct | 3.981 | 3.957 | 4.344 |
| worst edge (ns) | 178.9 | 127.7 | 172.7 |
| locked | 1 | 1 | 1 |
| residual phase error, last 32 cycles, transistors and model (ps) | 4.888, 8.685 | 6.778, 9.769 | 7.027, 9.282 |
| first phase error after the step, transistors and model (ps) | 100.2, 100.1 | 97.89, 100.0 | 99.62, 100.1 |
| phase error at the last edge before the step, transistors (ps) | -0.3 | -3.0 | 1.1 |
| model's lock VCTRL (V), and the run's lock voltage | 0.34441, 0.33910 | 0.38490, 0.38343 | 0.32274, 0.32301 |
| KVCO, surface at the model's lock and bracketed (GHz/V) | 1.948, 1.944 | 1.372, 1.334 | 2.234, 2.229 |
| loop run: time points, CPU a point (ms) | 64750, 16.81 | 64758, 18.20 | 90122, 8.33 |
| CPU of the loop runs, of the model's part, of the bench (s) | 1089, 131, 1329 | 1178, 128, 1407 | 751, 154, 1259 |
| CPU budget of the loop's line (s) | 1080 | 1020 | 720 |

With the kick settled, the largest gap moved from the step's edge to the
undershoot. The model falls to -8.7 ps at tt and -9.8 ps at ss, where the
transistor loop falls to -4.9 and -6.8 ps, and it returns more slowly. The row
is met at every corner with at least 15 points to spare.

The bench exceeds its CPU line at every corner. The loop runs took 16.8 and
18.2 ms a time point at tt and ss with 7 to 9 processes on the 8 cores,
against 9.5 ms in the sign-off run of commit 53eddd3. The model's part now
fits the whole ring surface (121 to 153 s), against 17 to 26 s for the load
alone in attempt 3. At ff the operating point, bracketing and oscillator-fit
runs of the settling run take another 354 s. The sign-off was not run again, so the CPU
on the machine that runs CI is not known.

