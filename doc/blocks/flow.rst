Layout of the logic (flow)
--------------------------

``ulualf_ctrl`` is placed and routed by the stock OpenROAD flow for asap7 (``$FLOW_HOME``) through ``flow/run``, with the settings of ``flow/config.mk`` and the constraints of ``flow/ulualf_ctrl.sdc`` (ps and fF, as the platform expects). Synthesis maps at the slow library corner, and the flow repairs and reports the slow and fast corners in one run of the timer. The ``flow`` command bench (``python3 -m ulualf.benches flow``, ``ulualf/flow.py``) runs the script into its run folder and prints its figures from the flow's own metrics and final report. A stage that stops, a missing report or metric, or a count that is not a whole number fails the bench. ``make flow`` runs the same script into ``build/flow``, and ``make layout-png`` draws ``doc/ctrl_layout.png`` from its GDS with KLayout (``flow/layout_png.py`` under ``$PYTHON_EXE``).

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

The constraints are listed in the following table. The 5 % derate is set early and late on cells and nets, so every slack below includes it.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Constraint
   * - clk_ref, fb
     - 3200 ps each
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

The results of the flow bench are listed in the following table (sign-off run of commit dca1756, routed layout, figures from the flow's report; a ``signoff sim`` of the flow bench at commit e46ba58 gave the same figures). Power is the flow's vectorless estimate with every clock running, the gain counters included, so it is an upper bound on the logic's power in use, where the counters run only during a count window.

.. list-table:: Routed control logic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners, 5 % derate
     - +39.8 ps
     - at least 0 (row flow_setup)
   * - Worst hold slack, slow and fast corners, 5 % derate
     - +16.1 ps
     - at least 0 (row flow_hold)
   * - Detailed-route violations
     - 0
     - 0 (row flow_violations)
   * - Instances (400 tie, 321 tap, 397 sequential)
     - 4614
     -
   * - Cell area, die area
     - 519 um2, 1348 um2 (36.7 um square)
     -
   * - Power, slow and fast corner
     - 2.32 mW, 3.54 mW
     -

The worst setup path is in the CLK_DIV2 counters, where the chunk steps and the clock gates took three passes to close (note on the gain counter's timing). The routed logic is shown in the following figure, drawn from the GDS of the ``signoff sim`` run by ``flow/layout_png.py`` with the routing metals M1 to M6 only.

.. image:: ctrl_layout.png

The flow costs about 23 to 26 minutes of one core by its stage logs, four fifths of it in global and detailed routing, against the plan's 6 minutes. It runs on one thread: with two it took 26 minutes of CPU (17 minutes of wall time), with one 23.5 minutes (24 minutes of wall time), both on a machine shared with other runs, and 21.2 minutes in the sign-off run. Pin access alone takes about 3 minutes of CPU in each of the two routing stages. The layout fault (``tests/faults/clock_period_in_ns.patch``) enters the period of CLK_DIV2 in nanoseconds in the ps constraint file. In the sign-off run of commit dca1756 the flow with it gave a worst setup slack of -242.1 ps, so the row flow_setup fails (23.6 minutes of CPU).
