Blocks bench
============

The blocks bench (``python3 -m stofrac.bench blocks``, bench ``blocks`` of the sign-off
configuration, ``make model``) measures every analog block at one corner on the schematic, fits
the phase-domain model to those measurements and runs the model. It is a command bench with every
leaf cell listed, so the sign-off tool hands it the corner's models and cells in
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. Every deck it runs gets those two files included
after its title line, its ``.param`` values set by the script and ``cw`` at 0.15 fF (or
``STOFRAC_WIRE_LOAD``). Nothing is cached, and no result is shared with the loop bench.

Decks
-----

Each deck run has its own folder under ``$SIGNOFF_DIR/runs``, and at most two run at a time. A
deck prints its figures as ``name = number`` lines. A run that exits with an error, prints
``error``, prints ``reached`` other than 1, lacks one of its figures or prints one garbled stops
the bench with exit code 1.

==============================  =============================  ======================================
deck                            runs                           figures used
==============================  =============================  ======================================
``benches/taps.sp``             once                           ``v_m_v``, ``v_a_v``, ``v_b_v``,
                                                               ``v_low_v``, ``v_high_v``,
                                                               ``delta_v_v``, ``tap_source_ohm``,
                                                               ``precharge_ohm``
``benches/detector.sp``         once                           ``reset_pulse_ps``, ``dead_zone_ps``
``benches/divider_latency.sp``  once, p = 5 at 5.375 GHz       ``latency_ps``
``benches/pump.sp``             codes 0 to 15 at V_M, and      ``source_ua``, ``sink_ua``,
                                code 7 at 0.20 and 0.45 V      ``ical_ua``, ``ical_ratio_error_pct``
``benches/ring.sp``             bands 0 to 15, each at every   ``frequency_ghz``
                                point of the ring grid
==============================  =============================  ======================================

The ring grid holds the ends and the centre of the control window (0.20, 0.325 and 0.45 V) and
the taps V_A, V_M and V_B as measured on ``benches/taps.sp``, where they lie inside the window and
more than 2 mV from one of those three. The model fits a cubic to each band over these five or six
points, which holds the window-edge taps V_LO and V_HI between them. I_cal is taken as the median over the 16
pump runs and its ratio error as the largest in magnitude, with its sign. The measurement dict is written to
``measurements.json`` in the run folder, from which ``python3 -m stofrac.fit`` exports a corner's
fitted parameters for the logic bench. No other bench reads it.

Detector deck
~~~~~~~~~~~~~

``benches/detector.sp`` drives pfd from a 250 MHz reference and a divider edge whose period is
2 ps longer, both through 200 Ω with 15 ps edges, so the divider's lag walks from −24 ps to
+20 ps in 2 ps steps, one step a cycle. The first two cycles are not measured. The outputs carry
the pump's steering switches (four fins each, held at V_M) and the wire load. In each of the 21
measured cycles the widths of UP and DN are taken at half the supply.

=================  ==================================================================
figure             definition
=================  ==================================================================
``reset_pulse_ps``  mean over the measured cycles of the shorter of the two pulses
``dead_zone_ps``    largest lag (magnitude) at which a pulse is missing or UP is wider
                    than DN by less than a quarter of the lag, with the sign of the lag;
                    0 when no such cycle is found
``dead_points``     number of such cycles
=================  ==================================================================

The quarter leaves room for the interpolation of the edges, which scatters the width
difference by about half a picosecond at the 4 ps time step.

Divider latency deck
~~~~~~~~~~~~~~~~~~~~

``benches/divider_latency.sp`` clocks mmd at 5.375 GHz through an inverter of eight fins (the
restorer's output stage) with 2 fF for the other clock inputs, p held at 5 through 1 kΩ, and the
output loaded by the detector input and the logic clock pin. The run starts with ``uic`` and is
measured from 4 ns. ``latency_ps`` is the mean, over two divider edges, of the time from the last
ring edge before each divider edge to that divider edge, both at half the supply. A ring edge more
than one ring period before the divider edge fails the run.

Figures
-------

The range figures come from the schematic ring table at 0.20, 0.325 and 0.45 V. The table must rise in vtune over exactly 0.20 to 0.45 V, every band
must fall as vtune rises, and every band must be slower than the one below it at every point, or
the bench stops.

=====================  ========================================================  =========
figure                 definition                                                from
=====================  ========================================================  =========
``range_low_ghz``      lowest ring frequency of any band inside the window       schematic
                       (band 15 at 0.45 V)
``range_high_ghz``     highest ring frequency of any band inside the window      schematic
                       (band 0 at 0.20 V)
``band_overlap_pct``   smallest overlap of two adjacent bands, as a share of     schematic
                       their step; band b spans f_b(0.45 V) to f_b(0.20 V), the
                       overlap of bands b and b + 1 is f_b+1(0.20 V) − f_b(0.45 V),
                       and the step is the distance between the centres of the
                       two spans
``phase_margin_deg``   smallest phase margin after the model's band search and   model
                       trim, over N = 19, 21.5 and 24 and I_cal at ±5 % of its
                       design ratio
``bandwidth_mhz``      the bandwidth farthest from 4 MHz over the same cases     model
``lock_time_us``       cold start with C1 at 0 V to LOCK, the longest of the     model
                       three N
``cpu_s``              CPU seconds of every ngspice run and of the script
=====================  ========================================================  =========

With this step a band that spans 1.2 steps overlaps its neighbour by 20 %. A gap between two
bands gives a negative overlap. The fitted parameters are printed as comment lines, each with its
unit and the deck it came from, and so are the band, trim and control voltage of every case.

The loop dynamics and the lock time come from ``sequence.loop_figures`` and
``sequence.lock_time_us`` of the model on the fitted parameters, which run the logic's band
search and trim cycle for cycle (see the model page).

CPU time
--------

The bench is held to 15 CPU-minutes a corner. A ring run takes about 4 CPU-seconds and a pump
run about 25, so the 18 pump runs and the 80 to 96 ring runs make up most of it. ``cpu_s`` counts
every ngspice run (each run's own usage, taken when it ends) and the script, whose model runs
take under a minute.

Results
-------

The three corners were run side by side, two decks each, with ``signoff sim
signoff/stofrac.toml blocks --corner C`` on the cells and bench of commit 47e1a81, whose pump
levels lie three steps below the first ones and whose trim constant was 2170. The model's figures
below were then taken again from the measurement files of those runs with the model of commit
9666455 (TRIM_K 2122) by ``bench.model_figures``. The deck runs are the same in both. The range
figures are from the schematic, the others from the model fitted to it.

======================  =========  =========  =========  =============
figure                  tt         ss         ff         limit
======================  =========  =========  =========  =============
``range_low_ghz``       2.461      1.544      4.138      at most 4.75
``range_high_ghz``      9.884      6.730      14.011     at least 6.0
``band_overlap_pct``    178.2      131.9      243.8      at least 20
``phase_margin_deg``    65.59      60.94      67.24      at least 55
``bandwidth_mhz``       4.722      2.959      5.004      2.8 to 5.2
``lock_time_us``        11.42      12.51      12.51      at most 15
``cpu_s``               566.4      567.3      564.5
======================  =========  =========  =========  =============

The smallest overlap lies between bands 0 and 1 at every corner. Every case calibrates without
CAL_FAIL. The bandwidth lies within 4.02 to 4.72 MHz at tt, 2.96 to 4.79 MHz at ss and 4.31 to
5.00 MHz at ff over N = 19, 21.5 and 24 with I_cal 5 % either side of its design ratio. The
lowest is N = 19 at ss with I_cal 5 % high (band 4, trim 7, locked at 0.249 V, where the ring's
local gain is below the secant gain that the two gain counts see). The highest is N = 24 at ff
with I_cal 5 % low (band 12, trim 2). The first pump levels gave 2.65 MHz at ss and 6.02 MHz at ff
(bandwidth failure note).
