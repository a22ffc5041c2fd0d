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

``make crossings`` runs ``python3 -m ulualf.crossings``, which runs each bench
below as a process of its own, two at a time, keeps its output in
``build/crossings``, judges its figures against the block's targets and writes
``doc/tables/crossings.csv``. A bench that stops, or a figure that is not
printed, is a failed row. The command benches can be added with ``--command``
(for example ``--command oscillator,pump``), and are then judged against the
specification's rows for the locked corner with the same devices.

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

The results are given in the following table (schematic, ``make crossings`` at
commit 0431a10, with the ring start bench run again at every point after the
change described below, and the alf bench run again at every point at commit
94208fd with ``python3 -m ulualf.crossings --benches alf --update``, which
replaces only the alf rows of the table, and the pfd and cp benches run again
the same way at commit 76d66e3, after the pump driver change of the note on the
static phase offset). The alf and bias rows come from
``python3 -m ulualf.blockbench alf --corner POINT`` at commit 83c31f5 and
``python3 -m ulualf.blockbench bias --corner POINT`` at commit be8e366, after
both benches took their real next stages (VREF from the cp's replica, the ring
and the comparators on VCTRL, the whole cp and alf on the bias outputs). Every figure is the worst of its bench's cases unless
the row says otherwise, and ``doc/tables/crossings.csv`` holds each judged
figure and each bench's CPU time.

.. list-table:: Block benches at the crossing points (schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
   * - pfd reset pulse (ps)
     - 52.5
     - 47.0
     - 36.7
     - 61.0
   * - cp ICP error, codes 8 / 32 / 63 (%)
     - -0.64 / -1.37 / -2.22
     - 3.01 / 1.40 / 0.20
     - 2.49 / 2.12 / 1.67
     - 0.64 / -1.41 / -3.78
   * - cp net charge of a pulse pair over ICP (ps)
     - -2.18
     - 1.28
     - 1.06
     - -0.45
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
     - 0.082
     - 0.126
     - 0.101
     - 0.114
   * - ring start from the latched state, slowest of nine (ps)
     - 204
     - 161
     - 201
     - 183
   * - band_dac pole (MHz), time constant with FAST high (ns)
     - 0.389, 10.3
     - 0.713, 5.80
     - 0.390, 9.03
     - 0.710, 7.05
   * - band_dac error 100 ns after a step (mV)
     - 0.070
     - 0.065
     - 0.103
     - 0.052
   * - outbuf CLK_OUT duty cycle, all six cases (%)
     - 50.03 to 51.10
     - 50.15 to 51.04
     - 50.09 to 50.77
     - 50.11 to 51.41
   * - outbuf power at 5 GHz (uW)
     - 24.9
     - 25.5
     - 34.3
     - 22.7
   * - div ratio at M = 4 to 8 and at 1 GHz, highest input (GHz)
     - correct, 24 or more
     - correct, 24 or more
     - correct, 24 or more
     - correct, 24 or more
   * - div power at 5 GHz (uW)
     - 15.0
     - 19.5
     - 29.0
     - 13.4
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
     - 341, 0.021
     - 234, 0.0002
     - 304, 0.011
     - 267, 0.0002

Every block holds its targets at every crossing point. In the first run the
alf bench and the ring start bench stopped at ss_cold, and both were faults of
the benches.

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
