Pump and mismatch benches (pump, mismatch)
------------------------------------------

Both benches run one deck of the pump path in lock-equivalent timing, written once in ``ulualf/pump.py``. The ``pump`` bench gives the reference spur and the ``mismatch`` bench the static phase error (``python3 -m ulualf.benches pump`` and ``... mismatch``). The mismatch code is ``ulualf/mismatch.py``. Both run the pump at the codes that the gain trim leaves at the corner, which each bench finds from ring runs of its own.

1. Pump path deck
~~~~~~~~~~~~~~~~~

The deck holds the pfd, cp, alf, bias, vpre and cmp as transistors, wired as in the top level with its wire loads. REF_IN is driven from 0 to VDD with 30 ps linear edges through 200 Ohm and its 5 fF route. FB is driven at 312.5 MHz through a kit inverter (INVx1), whose output stage is about that of the divider, at an offset from REF that the bench sets cycle by cycle. The cp runs at the code of the run (section 2) with PUMP_EN high, the alf has PRE_FOLLOW and PRE_CHARGE low, VPRE_MID is selected, and the bias block feeds IBIAS_CP, IBIAS_ALF, VLO and VHI. The cmp is clocked by CLK_REF and loads VCTRL through its input filters, as in the loop.

The ring's gate load on VCTRL is a capacitor of the ring's measured input capacitance (``loop.ring_input_capacitance`` at the corner's lock voltage and the VBAND of its lock band, from an operating point of the band_dac). A running ring would hold the whole run at the ring's time step for a load whose own ripple lies far above the reference harmonics.

The start state comes from two decks of their own. In the balance deck a 0 V source from VCTRL to VCP closes the integrator at DC, so that the summing node settles where the op-amp holds it, offset included, with VCTRL at the corner's lock voltage (``LOCK_POINTS``). The detector is left out of that deck, and the pump's switch inputs and CLK_REF are held at their idle levels, so that no flop state can move the balance. Newton settles the detector's flops and the cmp's output latches half set, so their state comes from a second deck of the pfd and cmp alone, run as a transient from zero (``optran``) with the cmp's inputs held at the balance. Both flops are clear there, and the bench checks it.

The measured deck sets C1's nodes and VCTRL by ``.ic`` to the balance and takes every other node's voltage, from the balance or from the idle logic, as Newton's first guess, so that its operating point takes no gmin stepping. The first cycle of every run only settles, and the bench checks that UP and DN are low before every later cycle.

Steps of 10 ps or more across a REF or FB edge stop the deck with a time step too small. Both sources therefore carry extra PWL points on one shared grid of 5 ps, for 160 ps after every rising edge of either source and 80 ps after every falling one. These leave the waves unchanged but set breakpoints. ngspice cuts its step to a tenth of the spacing after every breakpoint, so no grid point lies within 1.5 ps of an edge's corner. The run between edges takes steps of up to 40 ps.

2. Trimmed codes
~~~~~~~~~~~~~~~~

The trim's code depends on the corner, on N and on where in the window the loop locks, so each bench finds the codes at its corner before it runs the pump path. The bias block's operating point with PRE high (the bias fit of ``ulualf/fits.py``) gives VLO, VPA, VMID, VPB and VHI. One deck then holds free-running rings, each with its outbuf, clock-tree load and the divider's input inverter, on a band_dac of its own for each band. The bands are those where the band search ends at N = 8 (2.5 GHz) and N = 16 (5 GHz), and each runs at the five preset voltages. The pump bench adds its two KVCO rings (section 4) to the same deck. A ring's frequency is read from its zero crossings between 0.5 and 2 ns, which gave the same counts as a window from 1 to 4 ns, within one count (tt, bands 3 and 9).

The codes come from the trim's own integer arithmetic (``ulualf/trim.py``, the steps of the gain trim in the logic). A count is the ring's whole cycles in 128 reference cycles, so a lock reads 128 N. For each N the trim gives the code at the calibration's own lock and at a lock forced to VLO and to VHI, each from the half of the window that holds it, as the bandwidth and peaking rows take the window edges. The lowest and the highest of these six codes are the bench's codes. The pump bench runs at both, and the mismatch bench at the lowest, where fixed charges and the DAC's mismatch weigh most.

The bands come from the lock points in ``ulualf/benches.py``, which give the band at N = 8 from the model bench's cold start. The search ends only in a band whose counts at VLO and VHI hold 128 N, so the bench fails, naming the stale lock point, where its own ring runs do not put 128 N between them. A trim that fails (COUNT_DELTA outside COUNT_LIMITS, or a clamped code) also fails the bench, since no lock follows it. The bench prints the band, the five counts and the three codes at each N (``band_n8``, ``count_n8_vpa``, ``code_n8_lock``, ``code_n8_vlo``, ``code_n8_vhi`` and so on) and the chosen ``code_low`` and ``code_high``.

3. Zero-charge offset
~~~~~~~~~~~~~~~~~~~~~

The offset is FB minus REF at the detector's pins, where both cross VDD / 2, and is positive when FB is late. The net charge of a cycle is read over one whole reference cycle between idle points a quarter period before consecutive REF edges, as C1's charge change less CP's. The pump's charge lands on CP and passes into C1 through RP with a time constant of about 2 ns, so C1 alone would count the share of a pulse still in transit. The leakage of the pump and of everything on the summing node flows for the whole cycle and is counted.

One transient holds a settling cycle and then one measured cycle at each of three offsets (source shifts of -12, 0 and +12 ps). A cycle read right after an 18 ps change of offset agrees with the next cycle at that offset to 0.001 fC (tt, seed 1). The zero is read where the charge changes sign, on the parabola through the two neighbouring points and the nearest third one, because the charge grows a little faster than the offset. FB late must raise VCTRL (architecture, loop polarity), so the charge must rise with the offset from each point to the next and must change sign between two of them. A wrong sign, or a zero outside the points, is a failed measurement.

4. Reference spur
~~~~~~~~~~~~~~~~~

At each of the two codes the pump bench searches the zero-charge offset and runs the deck at the zero-charge offset for three settling cycles and four measured ones. VCTRL's ripple is taken over the four cycles, less the line through its values at both ends, and its Fourier amplitude A_k is read at k x 312.5 MHz for k = 1 to 8. The ring's gain KVCO is measured in the same bench, by two rings of the ring deck (section 2) in the 5 GHz lock band at the lock voltage plus and minus 15 mV. Each harmonic gives a narrow-band FM sideband of 20 log10(KVCO A_k / (2 k f_ref)), and the worst of them is the spur of that code. ``spur_dbc`` is the worse of the two codes' spurs, the one nearer to or further past -35 dBc (``measure.worst_of``), and ``spur_code`` names its code. The figures of each code are printed with the suffix ``_code_low`` or ``_code_high`` (``spur_dbc_code_low``, ``zero_charge_offset_ps_code_high`` and so on), and the other figures without a suffix belong to ``spur_code``. Where the trim leaves one code alone, it runs once. The bench fails when the worst sideband of the first and second halves of either code's run differ by more than 3 dB, since the ripple is then not yet periodic. It also prints the residual charge of the spur run's cycles, which shows how close the zero was.

5. Mismatch
~~~~~~~~~~~

Every transistor of the pfd, cp, alf and bias takes a threshold shift ``delvtrand`` on its own device line, drawn with sigma = 10 mV / sqrt(nfin x nf) (nf is 1 where the line gives none) from numpy ``default_rng(seed)`` for seeds 1 to 20. The draws follow the netlist order. The sample netlists are written from the cell netlists of the run, and every subcircuit placed more than once (the detector's channel, the pump's bit select) gets a copy for each instance, so that no two transistors share a draw. Every run is at the lowest trimmed code (section 2), printed as ``code``. The nominal run has no mismatch and uses the three offsets of the pump bench. Each seed runs its own balance, with the nominal balance as Newton's first guess, and a transient of three cycles: a settling cycle and one cycle at each of the nominal zero's source shift minus and plus 9 ps. The zero is read on the line through the seed's own two points. Where the zero falls outside them, the seed runs once more centred on the zero that its two points give. A seed that finds no operating point, or whose charge has the wrong sign, fails the bench, and no seed is dropped or replaced.

The static phase error is the magnitude of the mean plus 3 sigma of the 20 zero-charge offsets, with sigma the sample deviation. The figures are ``phase_error_ps``, ``nominal_offset_ps``, ``mean_ps``, ``sigma_ps``, ``worst_seed`` and its offset, and ``failed_seeds``.

6. Results
~~~~~~~~~~

The results are schematic results of the sign-off run of commit a403c1b (``.ci/run`` on a clean clone, whose ``signoff run signoff/ulualf.toml`` ran ``python3 -m ulualf.benches pump`` and ``... mismatch`` at tt, ss and ff with wire = 1 and 2, run folders ``spec/pump/PLACE`` and ``spec/mismatch/PLACE`` under ``build/signoff/ulualf``). The pump of that commit carries a replica leg of 64 units (Charge pump (cp)). The codes that the trim leaves are listed in the following table, as ``code_n8_lock``, ``code_n8_vlo``, ``code_n8_vhi`` and the same at N = 16. Both benches found the same codes in every run but one. At ff with wire = 1 the pump bench gave 31 for the lock and VLO codes at N = 16 and the mismatch bench 32, with the same lowest and highest codes. There the two benches' rings counted 96 and 95 in the lower half of the window (COUNT_DELTA), and that difference was not studied.

.. list-table:: Trimmed codes (schematic ring runs, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Run
     - Band at N = 8, 16
     - Codes at N = 8 (lock, VLO, VHI)
     - Codes at N = 16 (lock, VLO, VHI)
     - Lowest
     - Highest
   * - tt
     - 2, 9
     - 20, 22, 20
     - 37, 37, 42
     - 20
     - 42
   * - ss
     - 4, 13
     - 29, 33, 29
     - 59, 47, 59
     - 29
     - 59
   * - ff
     - 0, 6
     - 19, 19, 21
     - 31, 31, 33 (pump), 32, 32, 33 (mismatch)
     - 19
     - 33
   * - tt, wire = 2
     - 2, 9
     - 20, 23, 20
     - 43, 39, 43
     - 20
     - 43
   * - ss, wire = 2
     - 4, 14
     - 31, 35, 31
     - 47, 47, 60
     - 31
     - 60
   * - ff, wire = 2
     - 0, 6
     - 19, 19, 21
     - 32, 32, 34
     - 19
     - 34

In every run 128 N lies between the counts at VPA and VPB, not only inside the window. The model bench's cold starts in the same run trimmed codes 20, 30 and 19 at N = 8 and 38, 57 and 32 at N = 16 (tt, ss and ff, model), and 20, 31 and 19 and 43, 46 and 31 with wire = 2. Each lies within two codes of the calibration's own lock in the ring runs above.

The lowest code that occurs is 19, in the ring runs at ff with wire = 1 and 2 and in the model bench's cold starts at ff at N = 8 with wire = 1 and 2. The plan's allowance for the gain trim (architecture of the plan, section 4) took its code-step term for a code of at least 16, and no code under 16 occurs. The allowance is restated in the following table with the lowest code found. Rounding leaves at most half a code, 2.6 % at code 19, so the product stays at 0.73 to 1.34.

.. list-table:: Allowance of the gain trim on the loop gain
   :header-rows: 1

   * - Term
     - Allowance
     - Basis
   * - Count quantization
     - +-4.3 %
     - two counts in 46 at N = 8 at ss
   * - KVCO at the lock voltage against the counted secant
     - +-15 %
     - plan, section 4 (a lock at a window edge exceeds it, see the model bench)
   * - Code step
     - +-2.6 %
     - half a code at code 19, the lowest code found (plan: +-3 % for a code of at least 16)
   * - Bias and mirror
     - +-7 %
     - bias bench, IBIAS against 0.5 VDD / RB
   * - Preset residue
     - +-1 %
     - vpre and alf benches
   * - Product
     - 0.73 to 1.34
     -

With wire = 2 the trim at ss counted 43 in the lower half at N = 8, which makes the count quantization +-4.7 %. With the code step at code 19 the product is then 0.727 to 1.335, which stays at 0.73 to 1.34 to two decimals.

The pump bench's figures are listed in the following table. The spur is at the first harmonic in every run.

.. list-table:: Pump bench (schematic, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Run
     - spur_dbc
     - Spur at the lowest, highest code (dBc)
     - Zero-charge offset at the lowest, highest code (ps)
     - Spur run residual at the lowest, highest code (ps)
     - KVCO (GHz/V)
     - CPU (s)
   * - tt
     - -73.1 (code 42)
     - -77.7, -73.1
     - 1.11, 2.73
     - 0.11, -0.05
     - 1.97
     - 88
   * - ss
     - -78.9 (code 59)
     - -82.6, -78.9
     - -2.06, -0.15
     - 0.08, -0.01
     - 1.35
     - 105
   * - ff
     - -69.8 (code 33)
     - -74.2, -69.8
     - 2.45, 3.02
     - 0.64, 0.67
     - 2.29
     - 101
   * - tt, wire = 2
     - -72.8 (code 43)
     - -78.5, -72.8
     - -0.23, 1.65
     - -0.03, 0.18
     - 1.75
     - 107
   * - ss, wire = 2
     - -64.2 (code 60)
     - -68.3, -64.2
     - 1.71, -1.01
     - 9.57, -3.12
     - 1.72
     - 112
   * - ff, wire = 2
     - -70.7 (code 34)
     - -74.9, -70.7
     - 1.91, 2.54
     - 0.00, 0.07
     - 2.25
     - 98

The spur meets the specification's -35 dBc by at least 29 dB and the stretch -45 dBc by at least 19 dB in every run, and the highest code gives the row everywhere. At ss with wire = 2 the search again finds charges that do not follow one curve from one run to the next. At code 31 it needed three tries, and +9.3 ps gave +0.85 fC in the first while +12.3 ps gave +0.42 fC in the third. At code 60 its points put the zero at -1.01 ps, but the spur run at that offset held -0.61 fC in every cycle. The spur runs' cycles hold 0.21 to 0.43 fC at code 31 and -0.61 fC at code 60, against under 0.07 fC in the other runs, so the -64.2 dBc of that row is not the ripple of a settled zero-charge lock (listed as pump_search_ss_wire2). The spur with wire = 1 lies 1.0 to 2.5 dB above that of the first-cut replica of 16 units (-75.6, -80.6 and -70.8 dBc at tt, ss and ff, sign-off run of commit 05e830f), and the nominal offsets at the lowest code moved by under 0.1 ps (note on the static phase error at the lowest code). The bench takes 88 to 112 s of CPU in this run, within its budget of 2 minutes.

The mismatch bench's figures are listed in the following table.

.. list-table:: Mismatch bench (schematic, 20 seeds at the lowest code, sign-off run of commit a403c1b)
   :header-rows: 1

   * - Run
     - Code
     - phase_error_ps
     - Nominal (ps)
     - Mean (ps)
     - Sigma (ps)
     - Worst seed
     - CPU (s)
   * - tt
     - 20
     - 9.48
     - 1.11
     - 0.39
     - 3.03
     - 2 (5.84 ps)
     - 181
   * - ss
     - 29
     - 12.05
     - -2.06
     - -2.86
     - 3.07
     - 19 (-7.30 ps)
     - 195
   * - ff
     - 19
     - 9.76
     - 2.45
     - 1.72
     - 2.68
     - 13 (5.12 ps)
     - 184
   * - tt, wire = 2
     - 20
     - 11.14
     - -0.23
     - -0.99
     - 3.38
     - 19 (-7.54 ps)
     - 181
   * - ss, wire = 2
     - 31
     - no figure (seed 14 failed)
     - 1.71
     - 2.82 (19 seeds)
     - 4.32 (19 seeds)
     - 4 (10.67 ps)
     - 222
   * - ff, wire = 2
     - 19
     - 9.76
     - 1.91
     - 1.35
     - 2.80
     - 13 (5.02 ps)
     - 167

The static phase error meets the specification's 15 ps at every corner with wire = 1, with 2.95 ps to spare at ss, and at tt and ff with wire = 2. The first-cut replica of 16 units gave 11.65, 15.72 and 11.52 ps at tt, ss and ff (signoff sim at commit 05e830f). Its spread came mostly from the replica leg, whose mismatch sets the pMOS DAC against the nMOS one, and the nominal offset at ss from the idle level of the DAC drains, which does not scale with the code (note on the static phase error at the lowest code).

At ss with wire = 2 the bench gave no row figure. Its nominal search needed three tries, as the pump bench's did at the same code, and put the zero at 1.71 ps. Seed 14 ran its two points and two re-centred runs, and in the last its charges ran from -1.67 to -0.49 fC without changing sign. No zero was bracketed, and since no seed is dropped (section 5), the bench failed with "seeds 14 gave no zero-charge offset with the right sign". The other 19 seeds found their zeros, seeds 2 and 7 after a re-centred run, and the log prints their figures: mean 2.82 ps, sigma 4.32 ps and 15.77 ps for the mean plus 3 sigma, which is over the stretch row's 15 ps. That figure is not the row's, because the row takes all 20 seeds (listed as pump_search_ss_wire2). No seed failed in the other runs. The bench takes 181 to 195 s of CPU with wire = 1 and 167 to 222 s with wire = 2, against its budget of 3.3 minutes (198 s), which the run at ss with wire = 2 exceeds (listed as bench_cpu_lines).

A seed's zero moves by under 0.12 ps against a run at a 5 ps maximum step and a 2.5 ps breakpoint grid (tt, seeds 8, 10, 12 and 17, at commit 628555b). The seeds' zeros are read on the line through two points 18 ps apart, which can read a zero some tenths of a picosecond off where the charge is curved.
