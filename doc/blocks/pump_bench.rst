Pump and mismatch benches (pump, mismatch)
------------------------------------------

Both benches run one deck of the pump path in lock-equivalent timing, written once in ``ulualf/pump.py``. The ``pump`` bench gives the reference spur and the ``mismatch`` bench the static phase error (``python3 -m ulualf.benches pump`` and ``... mismatch``). The mismatch code is ``ulualf/mismatch.py``.

1. Pump path deck
~~~~~~~~~~~~~~~~~

The deck holds the pfd, cp, alf, bias, vpre and cmp as transistors, wired as in the top level with its wire loads. REF_IN is driven from 0 to VDD with 30 ps linear edges through 200 Ohm and its 5 fF route. FB is driven at 312.5 MHz through a kit inverter (INVx1), whose output stage is about that of the divider, at an offset from REF that the bench sets cycle by cycle. The cp runs at code 32 with PUMP_EN high, the alf has PRE_FOLLOW and PRE_CHARGE low, VPRE_MID is selected, and the bias block feeds IBIAS_CP, IBIAS_ALF, VLO and VHI. The cmp is clocked by CLK_REF and loads VCTRL through its input filters, as in the loop.

The ring's gate load on VCTRL is a capacitor of the ring's measured input capacitance (``loop.ring_input_capacitance`` at the corner's lock voltage and the VBAND of its lock band, from an operating point of the band_dac). A running ring would hold the whole run at the ring's time step for a load whose own ripple lies far above the reference harmonics.

The start state comes from a deck of its own. There a 0 V source from VCTRL to VCP closes the integrator at DC, so that the summing node settles where the op-amp holds it, offset included, with VCTRL at the corner's lock voltage (``LOCK_POINTS``). The pump's switch inputs are held idle in that deck, because Newton can leave a detector flop set and the pump's current would then move the balance. The measured deck sets C1's nodes and VCTRL by ``.ic`` to that state and takes every other node's voltage as Newton's first guess. Its detector flops start half set and leave that state within about 0.1 ns. With mismatch one flop can fall set until the first FB edge, so the first cycle of every run only settles, and the bench checks that UP and DN are low before every later cycle.

Steps of 10 ps or more across a REF or FB edge, or while the flops leave their start state, stop the deck with a time step too small. The sources therefore carry extra PWL points every 4 ps over the first 0.3 ns and every 10 ps (5 ps at ff) along each edge, for 160 ps after a rising edge and 80 ps after a falling one. These leave the waves unchanged but set breakpoints, and the run between edges takes steps of up to 40 ps.

2. Zero-charge offset
~~~~~~~~~~~~~~~~~~~~~

The offset is FB minus REF at the detector's pins, where both cross VDD / 2, and is positive when FB is late. The net charge of a cycle is read over one whole reference cycle between idle points a quarter period before consecutive REF edges, as C1's charge change less CP's. The pump's charge lands on CP and passes into C1 through RP with a time constant of about 2 ns, so C1 alone would count the share of a pulse still in transit. The leakage of the pump and of everything on the summing node flows for the whole cycle and is counted.

One transient holds three offsets, each for a settling cycle and a measured cycle (source shifts of -12, 0 and +12 ps). The zero is read where the charge changes sign, on the parabola through the two neighbouring points and the nearest third one, because the charge grows a little faster than the offset. FB late must raise VCTRL (architecture, loop polarity), so the charge must rise with the offset from each point to the next and must change sign between two of them. A wrong sign, or a zero outside the points, is a failed measurement.

3. Reference spur
~~~~~~~~~~~~~~~~~

The pump bench runs the deck at the zero-charge offset for three settling cycles and four measured ones. VCTRL's ripple is taken over the four cycles, less the line through its values at both ends, and its Fourier amplitude A_k is read at k x 312.5 MHz for k = 1 to 8. The ring's gain KVCO is measured in the same bench. Two free-running rings, each with its outbuf, clock-tree load and the divider's input inverter, run on the real band_dac at the lock band, at the lock voltage plus and minus 15 mV. Each harmonic gives a narrow-band FM sideband of 20 log10(KVCO A_k / (2 k f_ref)), and ``spur_dbc`` is the worst of them. The bench fails when the worst sideband of the first and second halves of the run differ by more than 3 dB, since the ripple is then not yet periodic. It also prints the residual charge of the spur run's cycles, which shows how close the zero was.

4. Mismatch
~~~~~~~~~~~

Every transistor of the pfd, cp, alf and bias takes a threshold shift ``delvtrand`` on its own device line, drawn with sigma = 10 mV / sqrt(nfin x nf) (nf is 1 where the line gives none) from numpy ``default_rng(seed)`` for seeds 1 to 20. The draws follow the netlist order. The sample netlists are written from the cell netlists of the run, and every subcircuit placed more than once (the detector's channel, the pump's bit select) gets a copy for each instance, so that no two transistors share a draw. Each seed runs its own balance and a transient of four cycles at source shifts of the nominal zero's shift plus and minus 9 ps. Where the zero falls outside them, the seed runs once more centred on the zero that its two points give. A seed with the wrong sign fails the bench. The nominal run has no mismatch and uses the three offsets of the pump bench.

The static phase error is |mean| + 3 sigma of the 20 zero-charge offsets, with sigma the sample deviation. The figures are ``phase_error_ps``, ``nominal_offset_ps``, ``mean_ps``, ``sigma_ps``, ``worst_seed`` and its offset, and ``failed_seeds``.

5. Results
~~~~~~~~~~

The results below come from the schematic, run standalone with ``python3 -m ulualf.benches pump --corner C`` and ``... mismatch --corner C`` and with ``signoff sim signoff/ulualf.toml pump --corner ss --at wire=2``.

The pump bench's figures are listed in the following table.

.. list-table:: Pump bench (schematic)
   :header-rows: 1

   * - Run
     - spur_dbc (harmonic)
     - Ripple
     - KVCO
     - Zero-charge offset
     - Spur run residual
     - CPU
   * - tt
     - -73.9 dBc (1)
     - 0.123 mV
     - 2.64 GHz/V
     - 7.71 ps
     - 0.59 ps
     - 45 s
   * - ss
     - -81.3 dBc (1)
     - 0.114 mV
     - 1.86 GHz/V
     - 6.99 ps
     - 0.18 ps
     - 47 s
   * - ff
     - -75.4 dBc (1)
     - 0.151 mV
     - 2.64 GHz/V
     - 5.99 ps
     - -0.20 ps
     - 62 s
   * - ss, wire = 2 (signoff sim)
     - -79.3 dBc (1)
     - 0.137 mV
     - 1.78 GHz/V
     - 5.00 ps
     - 0.01 ps
     - 64 s

The spur meets the specification's -35 dBc and the stretch -45 dBc by more than 28 dB at every run. The residual is the spur run's own net charge over the local slope, so it shows how far the search's zero lies from the zero at the spur run's offset. The search's zero carries that much error.

The mismatch bench's figures are listed in the following table.

.. list-table:: Mismatch bench (schematic, 20 seeds)
   :header-rows: 1

   * - Run
     - phase_error_ps
     - Nominal
     - Mean
     - Sigma
     - Worst seed
     - Failed seeds
     - CPU
   * - tt
     - 13.56 ps
     - 7.71 ps
     - 6.59 ps
     - 2.32 ps
     - 7 (11.29 ps)
     - 0
     - 480 s
   * - ss
     - 14.23 ps
     - 6.99 ps
     - 6.57 ps
     - 2.55 ps
     - 7 (11.78 ps)
     - 0
     - 450 s
   * - ff
     - not measured
     -
     -
     -
     -
     - seeds 4 and 5 found no operating point
     -
   * - ss, wire = 2 (signoff sim)
     - 15.03 ps
     - 5.00 ps
     - 4.65 ps
     - 3.46 ps
     - 7 (11.70 ps)
     - 0
     - 495 s

The static phase error meets the specification's 15 ps at tt and ss with under 1.5 ps to spare, and the nominal offset is about half of it. With the wire loads doubled it misses the stretch row by 0.03 ps, because sigma grows from 2.55 to 3.46 ps at ss. The seeds' offsets are read on the line through two points 18 ps apart, which reads a zero up to about 0.3 ps low because the charge grows faster than the offset. The bench takes about 2.6 times its 3-minute CPU budget. At ff the operating point of the balance deck fails for seeds 4 and 5 (gmin stepping, source stepping and the transient operating point all fail), and the bench exits non-zero.
