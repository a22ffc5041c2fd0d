Layout of the logic (flow)
--------------------------

``ulualf_ctrl`` is placed and routed by the stock OpenROAD flow for asap7 (``$FLOW_HOME``) through ``flow/run``, with the settings of ``flow/config.mk`` and the constraints of ``flow/ulualf_ctrl.sdc`` (ps and fF, as the platform expects). Synthesis maps at the slow library corner, and the flow repairs and reports the slow and fast corners in one run of the timer. The ``flow`` command bench (``python3 -m ulualf.benches flow``, ``ulualf/flow.py``) runs the script into its run folder and prints its figures from the flow's own metrics and final report. A stage that stops, a missing report or metric, or a count that is not a whole number fails the bench. ``make flow`` runs the same script into ``build/flow``, and ``make layout-png`` draws ``doc/ctrl_layout.png`` from its GDS with KLayout (``flow/layout_png.py`` under ``$PYTHON_EXE``).

1. Settings
~~~~~~~~~~~

The flow's settings are listed in the following table.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Library corners
     - slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C), NLDM; synthesis at slow
   * - Cells
     - low-VT (ASAP7_USE_VT = LVT); the rising-edge clock gate is the kit's ICGx1
   * - Floorplan
     - core utilization 40 %, aspect ratio 1, margin 1 um
   * - Placement
     - density 0.60, one site of padding either side of each cell
   * - Repair margins
     - setup 5 ps, hold 15 ps

2. Constraints
~~~~~~~~~~~~~~

The constraints are listed in the following table. The 5 % derate is set early and late on cells and nets, so every slack below includes it.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Constraint
   * - clk_ref
     - 3200 ps
   * - fb
     - 700 ps, under its shortest cycle of 0.76 ns during a band search at the fast corner (lock detector's Gray counter, and the fractional mode's modulator when it is built)
   * - clk_div2
     - 312.5 ps, both edges used by the gain counters
   * - Clock groups
     - the three clocks asynchronous to each other (each crossing has a two-flop synchronizer or a handshake)
   * - Uncertainty, clock transition
     - 20 ps setup, 10 ps hold, 20 ps transition
   * - Bus inputs (sel, write, addr, wdata)
     - 100 to 1000 ps after clk_ref
   * - cmp_hi, cmp_lo
     - 50 to 400 ps after the rising edge of clk_ref, taken on its falling edge
   * - rst_n
     - false path (released through a synchronizer in each domain)
   * - Outputs
     - 0 to 1000 ps after clk_ref, 5 fF load
   * - Inputs
     - driven by a BUFx4

3. Results
~~~~~~~~~~

The results of the flow bench are listed in the following table. They come from the routed layout of the flow bench in the sign-off run of commit be978f3 (``.ci/run`` on a clean clone, ``flow/run`` on one core), read from the flow's metrics and final report, with the restart rule in the logic and FB timed at 700 ps. Power is the flow's vectorless estimate with every clock running, the gain counters included, so it is an upper bound on the logic's power in use, where the counters run only during a count window.

.. list-table:: Routed control logic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners, 5 % derate
     - +40.5 ps
     - at least 0 (row flow_setup)
   * - Worst hold slack, slow and fast corners, 5 % derate
     - +15.9 ps
     - at least 0 (row flow_hold)
   * - Detailed-route violations
     - 0
     - 0 (row flow_violations)
   * - Instances
     - 4639
     -
   * - Cell area, die area
     - 527 um2, 1367 um2 (37.0 um square)
     -
   * - Power, slow and fast corner
     - 1.84 mW, 2.81 mW
     -

The whole-flow run of commit 7fe0069, the first with FB at 700 ps and before the restart rule, gave +40.2 ps, +11.1 ps, no violation and 4609 instances.

The worst setup path runs at the slow corner in the CLK_DIV2 domain, from the count window's falling-edge synchronizer into the latch of the falling-edge clock gate. The chunk steps of the CLK_DIV2 counters and the clock gates took three passes to close (note on the gain counter's timing). FB's worst path, in the lock detector's binary count, keeps 250.3 ps of setup slack at 700 ps. The worst hold check is at the fast corner in the CLK_DIV2 counters, between the pre-decoded registers of a chunk. The routed logic is shown in the following figure, drawn by ``flow/layout_png.py`` with the routing metals M1 to M6 only from the GDS of the same sign-off run.

.. image:: ctrl_layout.png

The flow bench of the sign-off run took 628 s of CPU (10.5 minutes) on one thread, and the whole-flow run of commit 7fe0069 553 s, 393 s of it in detailed routing, against the plan's 21 minutes. Earlier runs took more on a machine shared with other runs: 21.2 minutes in the sign-off run of commit dca1756, and 23.5 minutes with one thread or 26 minutes with two (17 minutes of wall time) before it. The layout fault is aimed at the static timing of section 4.

4. Static timing
~~~~~~~~~~~~~~~~

``python3 -m ulualf.sta`` (``make sta``, ``ulualf/sta.py``) times the logic in well under a minute, without placement or routing. It clears its work folder (``build/sta``), runs the flow's own synth stage through ``flow/run`` on one core, and times the synthesised netlist with OpenSTA (``flow/sta.tcl``) at the slow and fast library corners. The corners, Liberty files, low-VT choice, design name and constraint file are taken from the flow's settings, so they are those of the flow, and the 5 % derate comes with the constraints. The netlist is unrouted, so the clocks are ideal and every net carries only its pin loads.

The command prints the worst setup and hold slack at each corner and over both corners, in ps, and its own CPU time. It exits 1 and prints ``negative slack`` with the figures concerned when any printed slack is negative, and exits 0 when all are zero or more. A stage that stops, a missing tool or file, a timer log without its time unit of 1 ps or its last line, a corner without a setup or hold line, and a slack line that cannot be read are errors, with exit 2. The timer's log and its path reports stay in ``build/sta/sta.log``.

The figures of the command are listed in the following table, from the unrouted synthesised netlist at commit 844344e, on a clean copy and with the layout fault planted.

.. list-table:: Static timing of the synthesised logic (commit 844344e, unrouted)
   :header-rows: 1

   * - Figure
     - Printed as
     - Clean
     - With the layout fault
     - Limit
   * - Worst setup slack, slow corner
     - ``setup_slack_slow_ps``
     - +60.6 ps
     - -238.1 ps
     - at least 0
   * - Worst hold slack, slow corner
     - ``hold_slack_slow_ps``
     - +30.8 ps
     - +26.3 ps
     - at least 0
   * - Worst setup slack, fast corner
     - ``setup_slack_fast_ps``
     - +96.1 ps
     - -133.9 ps
     - at least 0
   * - Worst hold slack, fast corner
     - ``hold_slack_fast_ps``
     - +9.3 ps
     - +9.3 ps
     - at least 0
   * - Worst setup and hold slack, both corners
     - ``setup_slack_ps``, ``hold_slack_ps``
     - +60.6 ps, +9.3 ps
     - -238.1 ps, +9.3 ps
     - at least 0
   * - CPU time
     - ``cpu_s``
     - 18.5 s
     - 20.6 s
     -

With the restart rule in the logic, the sign-off run of commit be978f3 gave +25.8 ps of setup slack at the slow corner on the clean copy, on the recovery check of the CLK_REF reset synchronizer's release at the falling-edge comparator flops, whose net has no buffer tree before placement, and +9.3 ps of hold at the fast corner. With the layout fault it gave -238.1 ps at the slow corner and -133.9 ps at the fast one, and the command exited 1 with ``negative slack``.

On the clean design the worst setup path is the one of the routed layout, and FB's binary count keeps 278.3 ps at the slow corner. The worst hold check is the falling-edge gain counter's lowest bit, which feeds its own input, at the fast corner. Hold reads differently on the routed layout, where the clock tree adds skew and the flow repairs hold with a margin of 15 ps, so the command does not replace the rows of the flow bench.

The layout fault (``tests/faults/clock_period_in_ns.patch``) enters the period of CLK_DIV2 in nanoseconds in the ps constraint file, and the sign-off aims it at this command. With the fault the worst setup path runs through the chunk steps of the rising-edge gain counter, and the command prints ``negative slack`` and exits 1.
