Calibration logic flow
======================

The SAR calibration logic of ``rtl/cotter_cal.sv`` is synthesised, placed and routed on the IHP
SG13G2 standard cells (sg13g2_stdcell) by the stock OpenROAD-flow-scripts flow installed under
``$FLOW_HOME``. After synthesis it holds 54 cells, 15 of them flip-flops. The flow times and
repairs it at the slow and the fast Liberty corner, and stops once the design is routed and its
finish reports are written. The flow's own LVS step is not run.

Running the flow
----------------

You run the flow from the project's root with ``make flow``, which calls ``bash flow/cotter_cal.sh``.
The script checks that ``yosys``, ``openroad`` and ``$FLOW_HOME/Makefile`` exist, empties
``build/flow``, runs the flow up to its ``finish`` target on one thread and prints the wall time.
It then prints three figures read by ``flow/flow_figures.py``:

.. code-block:: text

   setup_slack_ns = 78.9614
   hold_slack_ns = 0.1279
   route_violations = 0

The flow's log is ``build/flow/flow.log``, and its results, reports and logs are under
``build/flow/results``, ``build/flow/reports`` and ``build/flow/logs``. If any step of the flow
fails, the script prints the end of the log and exits with status 1. The same script is the
command bench ``flow`` of ``signoff/cotter_guard.toml``, so ``signoff run`` (in ``make check``)
judges the three figures against the rows flow_setup_slack, flow_hold_slack and flow_violations.
Under signoff the script works in ``flow`` inside the bench's run folder instead, because
``make check`` runs both variants, and so two flows, at the same time.
To run that bench alone, use ``signoff sim signoff/cotter_guard.toml flow``.

.. list-table:: Files
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/cotter_cal.sh``
     - Runs the flow and then the parser.
   * - ``flow/config.mk``
     - The design's flow settings.
   * - ``flow/constraint.sdc``
     - Clock, port delays, exceptions and derates.
   * - ``flow/post_cts.tcl``
     - Timing repair after the clock tree is built.
   * - ``flow/final_corners.tcl``
     - Worst setup and hold path of each corner at the finish.
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - Routing tracks and global routing capacity.
   * - ``flow/flow_figures.py``
     - Reads the three figures from the finished run.

Constraints
-----------

The clock is 10 MHz (100 ns) on ``clk``, with 0.2 ns of setup and 0.05 ns of hold uncertainty.
Every cell and net delay is derated by 5%, early 0.95 and late 1.05. Each input is driven by an
sg13g2_buf_4 and each output drives 10 fF.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Timing
   * - clk
     - input
     - The clock.
   * - rst_n
     - input
     - False path. It is asserted asynchronously and its release is retimed by sync1 and sync2.
       Every other register holds its reset value until sync2 rises, two edges after the release.
   * - cmp
     - input
     - Input delay of 20 ns (max) and 0 ns (min), with no hold check. The comparator's output is
       asynchronous to clk and is sampled by cmp_q alone.
   * - sel_ref, trim[5:0], done
     - output
     - Output delay of 20 ns (max) and 0 ns (min). The trim DAC, the mux and the comparator settle
       on a new code in the rest of the cycle.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - The stock flow repairs only one corner otherwise. ``SLOW_LIB_FILES`` is
       sg13g2_stdcell_slow_1p08V_125C.lib and ``FAST_LIB_FILES`` sg13g2_stdcell_fast_1p32V_m40C.lib.
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - Repair leaves a margin above zero at both corners.
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - The RTL is SystemVerilog, read by Yosys' built-in read_slang.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 25%, 0.6
     - The die is 103 um square with a 4349 um2 core, which routes without violations.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty limits every net to a fanout of 8, the clock tree's leaves and root included.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - The hook sets ``::clock_tree_built``, reads the SDC again so that the clock is propagated,
       repairs timing and legalises the placement. The flow unsets ``SDC_FILE`` before this stage,
       so the hook reads the SDC's path from ``COTTER_SDC``.
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y
     - These are the technology LEF's pitches on Metal1 to Metal5, which the platform's script
       swaps. A row of 3.78 um then holds nine horizontal tracks, and a site is one vertical
       track wide.
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - Global routing holds back 30% of each layer's capacity, against 5% in the platform's script.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells are left out. The fill is placed after detailed routing, and a decap cell
       carries Metal1 across its inside, where the routes' Metal1 can lie.
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_corners.tcl``
     - The stock finish report gives one worst path over both corners. The hook writes the worst
       setup and hold path of each corner to ``6_finish_corners.rpt``.

Figures
-------

``flow/flow_figures.py`` reads the folder that the flow worked in. The setup and hold slacks are
the least slack of the max and min paths over both corners in
``reports/ihp-sg13g2/cotter_cal/base/6_finish_corners.rpt``, which the finish stage writes on the
extracted parasitics. Setup binds at the slow corner and hold at the fast one. The violation count
is ``detailedroute__route__drc_errors`` in ``logs/ihp-sg13g2/cotter_cal/base/5_2_route.json``, and
the marker report ``reports/ihp-sg13g2/cotter_cal/base/5_route_drc.rpt`` must hold the same number
of markers. A missing file, a path without a corner or a slack, a corner without a path or a count
that disagrees stops the parser with status 1, and it prints no figure. Its tests are in
``tests/test_flow_figures.py`` (in ``make test``), on hand-written reports in ``tests/cases``.

Results
-------

All figures below come from one run of ``signoff sim signoff/cotter_guard.toml flow``, which
took 106 s of wall time for the flow on one thread. Detailed routing took 53 s of it and ended
clean after 5 iterations, from 36 violations in the first.

Note that on a block this small the track and capacity settings do not save time. A run of the
same configuration with the platform's ``make_tracks.tcl`` and ``fastroute.tcl`` also routed
clean, with 18 s of global and 25 s of detailed routing (3 iterations, from 26 violations), against
6 s and 53 s here. Its slacks were 78.9644 ns for setup and 0.1279 ns for hold.

.. list-table:: Worst paths
   :header-rows: 1

   * - Check
     - Corner
     - Slack (ns)
     - Path
   * - setup
     - slow
     - 78.9614
     - done to its output port
   * - setup
     - fast
     - 79.4612
     - done to its output port
   * - hold
     - slow
     - 0.3796
     - trim[5] to itself
   * - hold
     - fast
     - 0.1279
     - trim[5] to itself

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - setup_slack_ns
     - 78.9614
     - flow_setup_slack (at least 0)
   * - hold_slack_ns
     - 0.1279
     - flow_hold_slack (at least 0)
   * - route_violations
     - 0
     - flow_violations (at most 0)
