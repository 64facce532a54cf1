Logic flow
==========

The control logic (``stofrac_ctrl``, Control logic page) is taken from its SystemVerilog to a routed
layout by the stock OpenROAD-flow-scripts flow on its asap7 platform, used as installed. The
project's part is the design configuration (``flow/config.mk``), the constraints
(``flow/constraint.sdc``), a run script and the two OpenSTA scripts of the flow bench
(``flow/slack.tcl`` and ``flow/power.tcl``).

``flow/run.sh RUN_FOLDER [TARGETS]`` runs the flow's own Makefile on that configuration with every
output (logs, objects, reports and results) under RUN_FOLDER. The default target is ``finish``, and
``NUM_CORES`` is taken from the environment (2 if unset).

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - sources
     - every ``rtl/*.sv`` except the testbenches and ``stofrac_mod_cosim.sv``, read with read_slang
       (``SYNTH_HDL_FRONTEND = slang``)
   * - synthesis library
     - slow (``CORNER = WC``), RVT cells
   * - adders and logic
     - mapped by abc (``ADDER_MAP_FILE`` empty) with its area script (``ABC_AREA = 1``), 1550 ps
       target
   * - repair and timing corners
     - slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 0 °C), ``CORNERS = slow fast``
   * - derate
     - 5 % early and late on cells and nets, in the SDC
   * - core utilisation
     - 40 %, square core, 2 µm margin
   * - placement density
     - 0.45, with one site of padding on each side of a cell
   * - repair margins
     - 20 ps setup and 20 ps hold
   * - detailed router seed
     - ``OR_SEED = 1``
   * - metrics reports
     - skipped (``SKIP_REPORT_METRICS = 1``), the bench times and measures with its own scripts

The platform's full-adder map turns the modulator's three chained 20-bit accumulators into ripple
chains. They missed div_clk at the slow library by 0.54 ns straight after synthesis (ideal clocks, no
wires). With the adders left to abc, synthesis gives 5,553 cells instead of 4,404 and 0.13 ns of
setup slack on div_clk at that point. abc's area script gives 4,864 cells and still 0.11 ns of slack
there. The detailed router, which takes most of the flow's CPU, then starts from 801 violations
instead of 1,405. Through the flow bench, the flow took 1,083 CPU-s with the area script and 1,331
CPU-s with the speed script, both run on 2026-12-24 on the RTL of commit 9018487. The trim's delta,
limited to 9 bits in place of 12 without changing a code (Control logic page), then took synthesis
to 4,525 cells and the flow to 876 CPU-s (Figures).

Placement settings were tried on the final RTL with the flow alone to the end of detailed routing,
each on 2 cores: one site of padding and density 0.45 (the setting kept) gave 845 first-pass
violations and 668 CPU-s of detailed routing, two sites 995 and 864 CPU-s, density 0.35 the same
845 and 666 CPU-s, and 30 % utilisation 664 and 651 CPU-s. The kept setting is the one whose timing
and power were measured in full.

Routing settings were tried on 2026-12-24 in the same way. The global router fills M2 to 27 % of its
capacity, M3 to 19 % and M4 to 3 %, and 285 of the router's 845 first-pass violations were end-of-line
keep-outs on M2. Derating M2 by 60 % in place of the platform's 25 % (a FASTROUTE_TCL of the design)
moved about 3,000 of the 12,100 units of M2 demand to M4 and left 657, 37, 5 and 0 violations after the
four passes, and 80 % left 624. Routing only M2 to M5 left 639. The saving did not hold up, because the
first two passes reroute every clip that holds a violation and nearly every clip still held one. Run one
after the other from the same global routes, the platform's setting and the 60 % derating took 272 and
274 CPU-s in the first pass and 253 and 257 in the second. The same 60 % layout took 459 and 605 CPU-s of
detailed routing in two runs, a spread larger than any difference between the settings. The global
router's CUGR mode (``-use_cugr``) stopped in the repair after global routing (RSZ-0074), and the
platform's setting is kept.

The flow's own reader of the abc period stops at the Tcl variable in the SDC, so the period is set
in the configuration.

Constraints
-----------

The SDC is in ps and fF, the units of the asap7 libraries.

.. list-table:: Clocks
   :header-rows: 1

   * - clock
     - period
     - source
     - logic
   * - ref_clk
     - 4000 ps
     - 250 MHz reference
     - APB registers, sequencer, lock detector
   * - div_clk
     - 1550 ps
     - divider output, under 16 periods of 1.2 times 8.51 GHz (1567 ps)
     - modulator, modulus register
   * - mon_clk
     - 1500 ps
     - ring divided by 16
     - monitor counter

div_clk's period is the fastest division the band search can make, 1.2 times the fastest ring that it
visits at ff (band 8) over the shortest modulus of 16. Every clock has 20 ps of setup and 10 ps of
hold uncertainty.

The APB inputs arrive 30 % of the reference period after ref_clk (50 ps at the least), and the
outputs on ref_clk are given 30 % of the period outside the block. p has a zero output delay on
div_clk, because the divider's retiming register takes it at the next divider edge and so gives it
the whole division period. Inputs are driven by a BUFx2 and outputs carry 2 fF.

rst_n enters only through the three reset synchronisers, so it has no timing path (false path).

The three clocks are asynchronous. They cross only through two-flop synchronisers and the toggle
handshakes of the shadow registers and the monitor, whose data is held still until the toggle has
crossed. Instead of cutting the crossings, every path from one clock to another has a maximum delay
of one period of the receiving clock without clock latency, and no hold check. A handshake's data
therefore never arrives more than a cycle after its toggle.

Flow bench
----------

``python3 -m stofrac.benches.flowbench`` (the ``flow`` bench of the sign-off configuration) runs the flow on
2 cores in its run folder (``$SIGNOFF_DIR``, or a new folder under ``build/``), then measures the
routed logic. The flow is run in two parts. The first ends with the detailed router (the flow's
``5_2_route`` target), whose violations are read at once. Only a layout that the router left clean
is taken on to ``finish`` (fill, final database, extraction and GDS), timed and simulated.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
     - row
   * - ``setup_slack_ns``
     - worst setup slack over the slow and fast corners
     - timing_setup (0 ns)
   * - ``hold_slack_ns``
     - worst hold slack over the slow and fast corners
     - timing_hold (0 ns)
   * - ``route_violations``
     - violations left by the detailed router
     - routing (0)
   * - ``power_mw``
     - power at the typical library with simulated activity
     - power_logic (5 mW)
   * - ``cpu_s``
     - CPU of the bench and every tool it started
     -

Lines that start with ``#`` give each corner's slack, the flow's CPU and wall time, the activity
source and the monitor's coverage. A missing result or report, a line that can't be read, a tool
that fails and a simulation that does not reach LOCK each end the bench with a non-zero exit.

When the router leaves violations, the bench prints ``route_violations`` and ``cpu_s`` only and
exits with 0, so routing fails on its count. timing_setup, timing_hold and power_logic then fail
because their figures are missing, since slack and power of a layout with violations are not a
sign-off figure.

Slack is not taken from the flow's metrics, which time both corners in one session. ``flow/slack.tcl``
runs in OpenSTA with one corner's libraries at a time, on ``6_final.v`` and the flow's extracted
``6_final.spef`` (OpenRCX, asap7's one set of rules), with the committed SDC and propagated clocks.
The violations are the detailed router's count after its last iteration
(``detailedroute__route__drc_errors`` in ``5_2_route.json``).

Power
~~~~~

The activity comes from a gate-level run of the routed netlist ``6_final.v`` with the platform's
cell models, in the logic bench's harness (cocotb 2.1.0 on Icarus around the model plant,
``tests/cocotb/activity_bench.py``). After reset it writes SEED 1, DIVIDER n_int 21 frac 0x5A5A5
and CTRL enable and frac_en on the tt fit, and waits for LOCK. A second top,
``tests/cocotb/activity_dump.v``, starts a VCD of every net 64 reference cycles after LOCK rises and
keeps it for 2,048 reference cycles (8.19 µs), after which the test ends and LOCK is checked.
``flow/power.tcl`` reads that VCD into OpenSTA (read_vcd) and reports power with the typical
libraries (TT, 0.70 V, 25 °C) and the extracted parasitics. The bench prints the share of pins whose
activity came from the VCD.

The gate-level run's div_clk and mon_clk follow the ring at lock, so OpenSTA warns that their periods
in the VCD differ from the SDC's. The activity is the simulated one.

Monitor coverage
~~~~~~~~~~~~~~~~

mon_clk's 1.5 ns period covers a ring of 16 / 1.5 ns = 10.67 GHz. The fastest ring that the band
search visits, from the committed ff fit (band 8 at V_M), is 8.51 GHz, so the period covers it with
a ratio of 1.25. The bench prints both from the timed period and the fit.

Figures
-------

These are the figures of the flow bench run by ``python3 -m stofrac.benches.flowbench`` on 2026-12-24, on
the tree of the commit that added this page (RTL with the modulator's hold, the short test gate and
the 9-bit trim delta), on 2 cores beside other flow runs.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - setup slack at slow
     - 0.120 ns
   * - setup slack at fast
     - 0.878 ns
   * - hold slack at slow
     - 0.044 ns
   * - hold slack at fast
     - 0.019 ns
   * - violations after detailed routing
     - 0
   * - power at the typical library
     - 0.572 mW

The bench printed ``setup_slack_ns = 0.1197``, ``hold_slack_ns = 0.0193``, ``route_violations = 0``
and ``power_mw = 0.5718``. Every pin of the netlist took its activity from the VCD. The detailed
router left 845, 60, 7 and 0 violations after its four iterations. The routed netlist has 5,369
standard cells besides fill and tap cells (514 flip-flops and 523 tie cells among them), 649 µm² of
cells at 45 % of the core.

The flow took 876 CPU-s and 521 s of wall time on 2 cores, of which the detailed router took
668 CPU-s. The whole bench took 928 CPU-s (931 user and system under ``/usr/bin/time``), the
gate-level run and OpenSTA's three sessions under a minute of it. Two CI runs of the same commit and one of
commit 31496f4 (the same flow and RTL) gave the same figures to the digit, with 832, 751 and 693 CPU-s for the
flow and 877, 793 and 726 for the bench beside the other benches, and their fault runs of
``route_iteration_limit`` took 493, 458 and 417 CPU-s. The spread follows the machine, whose other benches moved
alike (README, CPU time).

Where the CPU goes
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/stofrac.toml flow`` on commit 72a174c, on 2 cores of a loaded machine, gave the
figures above and ``cpu_s = 804.4``, of which the flow took 761 CPU-s. The stages, as the flow's own
logs give them:

.. list-table::
   :header-rows: 1

   * - stage
     - CPU-s
   * - synthesis (canonicalize, Yosys, the synthesised database)
     - 17
   * - floorplan, macro step, tap cells, power grid
     - 22
   * - placement (five steps, global placement 23)
     - 44
   * - clock tree
     - 15
   * - global route with its repair
     - 32
   * - detailed route (four iterations: 231, 266, 59 and 3)
     - 584
   * - fill, final database with extraction, GDS
     - 25

The bench's own part after the flow (three OpenSTA sessions of about 4 CPU-s each and the gate-level
run of about 20 CPU-s) took the remaining 43 CPU-s. The run after the two-part flow (commit 0df8754) gave
the same four figures and ``cpu_s = 805.2``, with the same routed database (``5_2_route.odb``) and
``6_final.def`` byte for byte.

The detailed router was also run alone on 1 thread from the same global route. Its database was the
same byte for byte, and it took 574 CPU-s against 585 and 602 on 2 threads, which is within the
spread of the machine, in 633 s of wall time against about 330 s. The flow is kept on 2 cores.

Layout fault
------------

``tests/faults/route_iteration_limit.patch`` leaves a limit on the detailed router's iterations in
``flow/config.mk`` (``DETAILED_ROUTE_END_ITERATION = 0``), as it is set while looking at the first
violations of a block that routes slowly. The router then stops after its first pass, and the
sign-off configuration's fault ``route_iteration_limit`` expects the routing row to fail. In the bench
run on a patched copy (2026-12-24, same tree), 845 violations were left, the timing and power were
as above (setup 0.116 ns, hold 0.019 ns, 0.572 mW), and the bench took 538 CPU-s, 390 CPU-s less
than the flow's own run, because the router's later passes are left out.

Since the bench stops after detailed routing when violations are left, the fault's run also leaves
out the finish, the three OpenSTA sessions and the gate-level run, about 70 CPU-s of the clean
bench. ``signoff sim signoff/stofrac.toml flow`` on a patched copy of commit 0df8754 printed
``route_violations = 845`` and ``cpu_s = 396.2`` (the flow to the end of detailed routing took
396 CPU-s and 303 s of wall time on 2 cores, on a loaded machine), and reported routing as missed
with the other three rows not measured. The run that the faults check makes of the row alone
(``signoff run signoff/stofrac.toml --only =spec --items=routing`` on the same copy) failed routing
with 845 violations.

A wrong output delay on p (the whole div_clk period in place of 0) was planted first. It was caught
by timing_setup (−0.323 ns at slow, −0.170 ns at fast, on the RTL of commit 9018487), but it reran
the whole flow at 1,051 CPU-s, which the CPU budget of CI has no room for beside the flow itself.

Picture
-------

``plots/logic_routed.png`` shows the routing layers M2 to M7 of the layout of the run above. It is
made with KLayout's Python module, which the machine's ``$PYTHON_EXE`` has, by
``$PYTHON_EXE -m stofrac.measurements.flowplot RUN_FOLDER/orfs/results/asap7/stofrac_ctrl/base/6_final.gds``
(``make flow-plot`` after ``make flow``).
