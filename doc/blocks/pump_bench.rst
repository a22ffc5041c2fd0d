Pump and mismatch benches (pump, mismatch)
------------------------------------------

Both benches run one deck of the pump path in lock-equivalent timing, written once in ``ulualf/pump.py``. The ``pump`` bench gives the reference spur and the ``mismatch`` bench the static phase error (``python3 -m ulualf.benches pump`` and ``... mismatch``). The mismatch code is ``ulualf/mismatch.py``.

1. Pump path deck
~~~~~~~~~~~~~~~~~

The deck holds the pfd, cp, alf, bias, vpre and cmp as transistors, wired as in the top level with its wire loads. REF_IN is driven from 0 to VDD with 30 ps linear edges through 200 Ohm and its 5 fF route. FB is driven at 312.5 MHz through a kit inverter (INVx1), whose output stage is about that of the divider, at an offset from REF that the bench sets cycle by cycle. The cp runs at code 32 with PUMP_EN high, the alf has PRE_FOLLOW and PRE_CHARGE low, VPRE_MID is selected, and the bias block feeds IBIAS_CP, IBIAS_ALF, VLO and VHI. The cmp is clocked by CLK_REF and loads VCTRL through its input filters, as in the loop.

The ring's gate load on VCTRL is a capacitor of the ring's measured input capacitance (``loop.ring_input_capacitance`` at the corner's lock voltage and the VBAND of its lock band, from an operating point of the band_dac). A running ring would hold the whole run at the ring's time step for a load whose own ripple lies far above the reference harmonics.

The start state comes from two decks of their own. In the balance deck a 0 V source from VCTRL to VCP closes the integrator at DC, so that the summing node settles where the op-amp holds it, offset included, with VCTRL at the corner's lock voltage (``LOCK_POINTS``). The detector is left out of that deck, and the pump's switch inputs and CLK_REF are held at their idle levels, so that no flop state can move the balance. Newton settles the detector's flops and the cmp's output latches half set, so their state comes from a second deck of the pfd and cmp alone, run as a transient from zero (``optran``) with the cmp's inputs held at the balance. Both flops are clear there, and the bench checks it.

The measured deck sets C1's nodes and VCTRL by ``.ic`` to the balance and takes every other node's voltage, from the balance or from the idle logic, as Newton's first guess, so that its operating point takes no gmin stepping. The first cycle of every run only settles, and the bench checks that UP and DN are low before every later cycle.

Steps of 10 ps or more across a REF or FB edge stop the deck with a time step too small. Both sources therefore carry extra PWL points on one shared grid of 5 ps, for 160 ps after every rising edge of either source and 80 ps after every falling one. These leave the waves unchanged but set breakpoints. ngspice cuts its step to a tenth of the spacing after every breakpoint, so no grid point lies within 1.5 ps of an edge's corner. The run between edges takes steps of up to 40 ps.

2. Zero-charge offset
~~~~~~~~~~~~~~~~~~~~~

The offset is FB minus REF at the detector's pins, where both cross VDD / 2, and is positive when FB is late. The net charge of a cycle is read over one whole reference cycle between idle points a quarter period before consecutive REF edges, as C1's charge change less CP's. The pump's charge lands on CP and passes into C1 through RP with a time constant of about 2 ns, so C1 alone would count the share of a pulse still in transit. The leakage of the pump and of everything on the summing node flows for the whole cycle and is counted.

One transient holds a settling cycle and then one measured cycle at each of three offsets (source shifts of -12, 0 and +12 ps). A cycle read right after an 18 ps change of offset agrees with the next cycle at that offset to 0.001 fC (tt, seed 1). The zero is read where the charge changes sign, on the parabola through the two neighbouring points and the nearest third one, because the charge grows a little faster than the offset. FB late must raise VCTRL (architecture, loop polarity), so the charge must rise with the offset from each point to the next and must change sign between two of them. A wrong sign, or a zero outside the points, is a failed measurement.

3. Reference spur
~~~~~~~~~~~~~~~~~

The pump bench runs the deck at the zero-charge offset for three settling cycles and four measured ones. VCTRL's ripple is taken over the four cycles, less the line through its values at both ends, and its Fourier amplitude A_k is read at k x 312.5 MHz for k = 1 to 8. The ring's gain KVCO is measured in the same bench. Two free-running rings, each with its outbuf, clock-tree load and the divider's input inverter, run on the real band_dac at the lock band, at the lock voltage plus and minus 15 mV. Each harmonic gives a narrow-band FM sideband of 20 log10(KVCO A_k / (2 k f_ref)), and ``spur_dbc`` is the worst of them. The bench fails when the worst sideband of the first and second halves of the run differ by more than 3 dB, since the ripple is then not yet periodic. It also prints the residual charge of the spur run's cycles, which shows how close the zero was.

4. Mismatch
~~~~~~~~~~~

Every transistor of the pfd, cp, alf and bias takes a threshold shift ``delvtrand`` on its own device line, drawn with sigma = 10 mV / sqrt(nfin x nf) (nf is 1 where the line gives none) from numpy ``default_rng(seed)`` for seeds 1 to 20. The draws follow the netlist order. The sample netlists are written from the cell netlists of the run, and every subcircuit placed more than once (the detector's channel, the pump's bit select) gets a copy for each instance, so that no two transistors share a draw. The nominal run has no mismatch and uses the three offsets of the pump bench. Each seed runs its own balance, with the nominal balance as Newton's first guess, and a transient of three cycles: a settling cycle and one cycle at each of the nominal zero's source shift minus and plus 9 ps. The zero is read on the line through the seed's own two points. Where the zero falls outside them, the seed runs once more centred on the zero that its two points give. A seed that finds no operating point, or whose charge has the wrong sign, fails the bench, and no seed is dropped or replaced.

The static phase error is the magnitude of the mean plus 3 sigma of the 20 zero-charge offsets, with sigma the sample deviation. The figures are ``phase_error_ps``, ``nominal_offset_ps``, ``mean_ps``, ``sigma_ps``, ``worst_seed`` and its offset, and ``failed_seeds``.

5. Results
~~~~~~~~~~

The results below are schematic results of the sign-off run (``.ci/run`` on a clean clone of commit 85bd0bd), with the pump driven from UP and DN alone (note on the static phase offset). The pump bench's figures are listed in the following table. The spur is at the first harmonic in every run.

.. list-table:: Pump bench (schematic, sign-off run)
   :header-rows: 1

   * - Run
     - spur_dbc
     - Ripple (mV)
     - KVCO (GHz/V)
     - Zero-charge offset (ps)
     - Spur run residual (ps)
     - CPU (s)
   * - tt
     - -74.3
     - 0.118
     - 2.64
     - 1.07
     - 0.33
     - 20
   * - ss
     - -81.4
     - 0.094
     - 1.86
     - -0.98
     - -0.03
     - 26
   * - ff
     - -75.2
     - 0.152
     - 2.64
     - 1.27
     - 0.03
     - 21
   * - tt, wire = 2
     - -73.3
     - 0.148
     - 2.48
     - 0.52
     - 0.11
     - 29
   * - ss, wire = 2
     - -78.9
     - 0.131
     - 1.78
     - -2.56
     - 0.14
     - 37
   * - ff, wire = 2
     - -71.8
     - 0.197
     - 2.73
     - 1.35
     - 0.27
     - 25

The spur meets the specification's -35 dBc and the stretch -45 dBc by more than 26 dB in every run. The residual is the spur run's own net charge over the local slope, so it shows how far the search's zero lies from the zero at the spur run's offset.

The mismatch bench's figures are listed in the following table.

.. list-table:: Mismatch bench (schematic, 20 seeds, sign-off run)
   :header-rows: 1

   * - Run
     - phase_error_ps
     - Nominal (ps)
     - Mean (ps)
     - Sigma (ps)
     - Worst seed
     - CPU (s)
   * - tt
     - 8.45
     - 1.07
     - 0.29
     - 2.72
     - 7 (5.23 ps)
     - 100
   * - ss
     - 11.03
     - -0.98
     - -1.47
     - 3.18
     - 9 (-7.37 ps)
     - 128
   * - ff
     - 7.77
     - 1.27
     - 0.97
     - 2.27
     - 7 (4.86 ps)
     - 121
   * - tt, wire = 2
     - 9.43
     - 0.52
     - 0.05
     - 3.13
     - 9 (-5.91 ps)
     - 153
   * - ss, wire = 2
     - 12.99
     - -2.56
     - -2.65
     - 3.45
     - 9 (-8.50 ps)
     - 181
   * - ff, wire = 2
     - 8.85
     - 1.35
     - 0.97
     - 2.63
     - 7 (5.67 ps)
     - 143

The static phase error meets the specification's 15 ps in every run, the stretch runs with doubled wire loads included, with 4.0 ps to spare at ss and 2.0 ps at ss with wire = 2. No seed failed its measurement or its sign check. The bench takes 100 to 181 s of CPU against its 3-minute budget, of which each seed takes 5 to 8 s.

Before the pump driver change the nominal offset was 6.96, 6.70 and 5.99 ps at tt, ss and ff, and the static phase error 13.55, 14.59 and 12.10 ps (15.27 ps at ss with wire = 2, which missed the stretch row), in runs of the same benches at commit 628555b. A seed's zero moves by under 0.12 ps against a run at a 5 ps maximum step and a 2.5 ps breakpoint grid (tt, seeds 8, 10, 12 and 17, at that commit). The seeds' zeros are read on the line through two points 18 ps apart, which can read a zero some tenths of a picosecond off where the charge is curved.
