Crossings of the ranges
-----------------------

The sign-off corners pair the slow devices with high temperature, low supply
and slow passives, and the fast devices with low temperature, high supply and
fast passives. The specification's ranges (0.7 V +-5 %, -40 to 125 C, resistors
+-20 %, capacitors +-10 %) also allow the crossing points in the following
table, at which every block bench was run once outside sign-off. The points are
defined beside the locked corners in ``ulualf/corners.py``, so a block bench
takes them as ``--corner`` (``python3 -m ulualf.blockbench pfd --corner
ss_cold``), and so does a command bench, which then starts from the lock point
of the locked corner with the same devices.

.. list-table:: Crossing points
   :header-rows: 1

   * - Point
     - Devices
     - VDD (V)
     - Temperature (C)
     - rscale
     - cscale
   * - ss_cold
     - slow
     - 0.665
     - -40
     - 1.2
     - 1.1
   * - ff_hot_low
     - fast
     - 0.665
     - 125
     - 0.8
     - 0.9
   * - ff_slow_passives
     - fast
     - 0.735
     - -40
     - 1.2
     - 1.1
   * - ss_fast_passives
     - slow
     - 0.665
     - 125
     - 0.8
     - 0.9

``make crossings`` runs ``python3 -m ulualf.crossings --command oscillator``,
which runs each block bench below and the oscillator bench as processes of
their own, two at a time, keeps their output in ``build/crossings``, judges
their figures and writes ``doc/tables/crossings.csv``. A bench that stops, or a
figure that is not printed, is a failed row. The block benches are judged
against the block's targets. A command bench is judged against the
specification's rows for the locked corner with the same devices, which for
the oscillator bench are range_low, range_high and band_overlap. Other command
benches can be added with ``--command`` (for example ``--command
oscillator,pump``).

The bench and the targets judged for each block are listed in the following
table. For the ring the ring start bench was chosen, because it is the shortest
ring bench and it fails unless the ring starts from its latched state and runs
five cycles in bands 0, 8 and 15, with VCTRL at 0.08 V, VDD / 2 and
VDD - 0.08 V. The outbuf bench also runs the ring in bands 0 and 15.

.. list-table:: Bench and targets of each block
   :header-rows: 1

   * - Block
     - Bench
     - Targets judged
   * - pfd
     - pfd
     - Reset pulse 30 to 80 ps
   * - cp
     - cp
     - ICP error at codes 8, 32 and 63 within +-7 % (the gain trim's allowance
       for bias and mirror), net charge of a pulse pair over ICP within
       +-10 ps (the pump's share of the static phase error)
   * - alf
     - alf
     - Unity-gain frequency at least 400 MHz, gain at least 40 dB, VCTRL
       within 0.2 mV 20 ns after each preset, and VCTRL reaching 0.08 V and
       VDD - 0.08 V (the bench fails otherwise)
   * - ring
     - ring_start
     - Starts in all nine cases
   * - band_dac
     - band_dac
     - Filter pole at most 2 MHz, time constant with FAST high under 15 ns,
       error 100 ns after a step within 0.5 mV
   * - outbuf
     - outbuf
     - CLK_OUT duty cycle 45 to 55 % in all six cases, power at 5 GHz at most
       500 uW
   * - div
     - div
     - Ratio correct at M = 4 to 8 and at 1 GHz, highest input frequency at
       least 11.55 GHz (1.1 times the 10.5 GHz of the fastest ring at ff),
       power at most 500 uW
   * - cmp
     - cmp
     - Every decision correct, 8 of 8 strobes at each of seven inputs
   * - bias
     - bias
     - IBIAS_CP and IBIAS_ALF within +-7 % of 0.5 VDD / RB
   * - vpre
     - vpre
     - Preset path at most 450 Ohm, C1 error at release at most 0.2 mV and
       0.1 % of the step

The results are given in the following table (schematic, with junction areas
on every transistor: ``make crossings`` at commit 0e76c10, the div and vpre
benches run again at commit 860a875 with their node shunts, with ``python3 -m
ulualf.crossings --benches div,vpre --update``, which replaces only those rows
of the table). The alf and bias rows come from ``python3 -m ulualf.crossings
--benches alf,bias --update`` with the netlists of commit 74f47c0, with their
real next stages (VREF from the cp's replica, the ring and the comparators on
VCTRL, the whole cp and alf on the bias outputs). Every figure is
the worst of its bench's cases unless the row says otherwise, and
``doc/tables/crossings.csv`` holds each judged figure and each bench's CPU
time.

.. list-table:: Block benches at the crossing points (schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
   * - pfd reset pulse (ps)
     - 55.1
     - 43.3
     - 34.6
     - 62.4
   * - cp ICP error, codes 8 / 32 / 63 (%)
     - -0.64 / -1.37 / -2.22
     - 3.01 / 1.40 / 0.20
     - 2.49 / 2.12 / 1.67
     - 0.64 / -1.41 / -3.78
   * - cp net charge of a pulse pair over ICP (ps)
     - -8.06
     - 2.02
     - 2.01
     - -2.64
   * - alf unity-gain frequency (MHz), gain at VMID (dB)
     - 664, 77.1
     - 679, 63.6
     - 767, 74.7
     - 669, 66.0
   * - alf gain at VCTRL = 0.08 V and VDD - 0.08 V (dB)
     - 66.4, 67.3
     - 43.4, 43.5
     - 64.7, 66.3
     - 46.7, 45.5
   * - alf phase margin of the op-amp loop in the filter (deg)
     - 60.8
     - 54.7
     - 56.7
     - 57.2
   * - alf VCTRL error after a preset (mV)
     - 0.068
     - 0.129
     - 0.084
     - 0.120
   * - ring start from the latched state, slowest of nine (ps)
     - 234
     - 193
     - 225
     - 220
   * - band_dac pole (MHz), time constant with FAST high (ns)
     - 0.392, 9.37
     - 0.716, 5.47
     - 0.393, 8.12
     - 0.714, 6.72
   * - band_dac error 100 ns after a step (mV)
     - 0.072
     - 0.059
     - 0.102
     - 0.051
   * - outbuf CLK_OUT duty cycle, all six cases (%)
     - 50.11 to 51.07
     - 50.07 to 51.06
     - 50.06 to 50.80
     - 50.10 to 51.34
   * - outbuf power at 5 GHz (uW)
     - 27.6
     - 28.4
     - 37.7
     - 25.4
   * - div ratio at M = 4 to 8 and at 1 GHz, highest input (GHz)
     - correct, 19
     - correct, 24 or more
     - correct, 24 or more
     - correct, 19
   * - div power at 5 GHz (uW)
     - 16.2
     - 20.9
     - 30.5
     - 14.7
   * - cmp correct decisions
     - 56 of 56
     - 56 of 56
     - 56 of 56
     - 56 of 56
   * - bias IBIAS_CP (uA) and its error against 0.5 VDD / RB (%)
     - 7.90, -0.24
     - 12.07, +1.62
     - 8.90, +1.68
     - 11.81, -0.52
   * - bias IBIAS_ALF (uA) and its error against 0.5 VDD / RB (%)
     - 8.01, +1.18
     - 12.32, +3.77
     - 9.01, +2.99
     - 12.19, +2.67
   * - vpre largest preset path (Ohm), largest C1 error (mV)
     - 341, 0.0219
     - 234, 0.0006
     - 304, 0.0116
     - 267, 0.0009

Every block holds its targets at every crossing point. The closest is the cp's
net charge of a pulse pair at ss_cold, -8.06 ps of ICP against +-10 ps (-2.18
ps before junction areas); the cause of that move was not studied. In the runs before junction areas, the alf bench and the
ring start bench stopped at ss_cold, and both were faults of the benches.

The ring start bench failed at ss_cold in the three band 0 cases. The ring left
the latched state within 182 ps, but band 0 runs at 0.55 GHz there with VCTRL at
VDD / 2 (outbuf bench), so its fifth cycle did not come before the 6 ns stop.
Band 0 now runs for 20 ns, and the start times did not change (note on the ring
start bench window). The ring start figures in the table come from that bench.

The alf bench first stopped at ss_cold where it holds VCTRL at 0.08 V to read
the gain at the bottom of the output range. That operating point does not
converge from scratch, although a DC sweep of the hold source from VMID reaches
it, so the op-amp has the headroom. The bench now walks the hold source to each
end of the range in a DC sweep and starts the operating points there from
nodesets of its last step (note on the alf bench's operating points at the ends
of the range). Its figures at tt, ss and ff and at the other three points did
not change. At ss_cold the gain is 65.0 dB at 0.08 V and 65.9 dB at
VDD - 0.08 V, and the preset errors are -0.059, +0.058 and -0.057 mV for VHI,
VPA and VPB. With VREF from the replica and the ring on VCTRL the nodesets were
dropped, and the bench's DC iteration limit was raised to 1000 instead (note on
the alf bench's real load).

The vpre bench holds VREF at the replica value of the cp bench at the corner
whose supply it shares (0.368 V at 0.665 V, 0.380 V at 0.735 V), not at the value
of the crossing point. The cp bench gives a replica value of 0.313, 0.372, 0.399
and 0.333 V at ss_cold, ff_hot_low, ff_slow_passives and ss_fast_passives, and
the vpre figures do not include that shift.

The oscillator bench at the four points is listed in the following table
(schematic, ``python3 -m ulualf.crossings --command oscillator`` at commit
0e76c10, as ``make crossings`` runs it, with junction areas on every
transistor, the ring in two fingers and the band ladder on a diode). Its CPU
times are those of three runs at once on a shared machine.

.. list-table:: Oscillator bench at the crossing points (schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
     - Limit
   * - VLO / VHI (V)
     - 0.1995 / 0.4655
     - 0.1995 / 0.4655
     - 0.2205 / 0.5145
     - 0.1995 / 0.4655
     - -
   * - range_low: band 0 at VLO (GHz)
     - 1.402
     - 2.150
     - 2.069
     - 1.779
     - at most 2.5
   * - range_high: band 15 at VHI (GHz)
     - 7.431
     - 7.198
     - 9.870
     - 5.779
     - at least 5.0
   * - band_overlap: least overlap (%), pair
     - 20.56, bands 3-4
     - 20.49, bands 6-7
     - 20.51, bands 3-4
     - 22.60, bands 14-15
     - at least 10
   * - Most runs of one band
     - 1
     - 2
     - 1
     - 2
     - -
   * - Supply pushing (MHz/mV), band and VCTRL (V)
     - 9.85, band 10, 0.2849
     - 7.05, band 10, 0.3000
     - 8.29, band 6, 0.4310
     - 6.89, band 13, 0.3385
     - -
   * - Started from the latched state, slowest start (ps)
     - 9 of 9, 281
     - 9 of 9, 192
     - 9 of 9, 226
     - 9 of 9, 221
     - -
   * - CPU time (s)
     - 95.9
     - 109.7
     - 102.7
     - 91.2
     - -

Before the bench's runs followed the rings they measure, it stopped at
ss_cold with no whole period in its window, because band 0 ran at 0.67 to
0.91 GHz there with the first ring and ladder, far under the guess of 1.25 GHz
that it took from ss. A band that leaves too few crossings now takes a second
run, as band 1 does at ff_hot_low and ss_fast_passives.

range_low, range_high and band_overlap are met at every point. The closest is
range_low at ff_hot_low, 2.150 GHz against 2.5 GHz. With the ring's junction
areas and the first ladder of fixed shares of VDD, band_overlap was 9.14 % at
ss_cold (bands 3 and 4), and a second ladder of fixed shares left gaps between
the low bands there. The ladder on a diode of the band devices' type gives
20.56 % there (note on the band overlap at ss_cold).
