Blocks bench
============

The blocks bench (``python3 -m stofrac.benches.bench blocks``, bench ``blocks`` of the sign-off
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
``benches/pump.sp``             codes 0 to 15 at V_M, and      ``source_ua``, ``sink_ua``
                                code 7 at 0.20 and 0.45 V
``benches/ical.sp``             once                           ``ical_ua``, against the levels
``benches/ring.sp``             bands 0 to 15, each at every   ``frequency_ghz``
                                point of the ring grid
``benches/ring.sp``             each lock point's band at      ``frequency_ghz``
                                vtune ± 10 mV, after the
                                model's band search and trim
``benches/refspur.sp``          once at zero lag at the lock   ``charge_fc``
                                point of N = 21.5
``benches/refspur.sp``          at ss only, three runs at      ``charge_fc`` and the waveforms in
                                each lock point and at one     ``ripple.txt``
                                seeded lock point, and a
                                zero-offset run for every
                                seed (Reference spur page);
                                the charge run stands for the
                                zero-lag run of its lock point
==============================  =============================  ======================================

The ring grid holds four even steps over the control window (0.20, 0.2833, 0.3667 and 0.45 V) and
the taps V_A, V_M and V_B as measured on ``benches/taps.sp``, where they lie inside the window and
more than 2 mV from an even step, so a band has seven points at tt, ss and ff, about 40 mV apart.
The model's ring is a not-a-knot spline through these points (model page). I_cal is taken as the
median over the 16 pump runs and its ratio error as the largest in magnitude, with its sign.

The lock points are found on the fitted model. Its band search and trim run for the six cases of the
loop rows, and each distinct lock band and voltage (vtune rounded to 1 µV) is run once more on the
ring deck 10 mV either side, which gives three lock points a corner today. The measured gain
(f(v + 10 mV) − f(v − 10 mV))/20 mV, negative like the model's K_vco, replaces the interpolant's slope
in the loop rows. The earlier ring was read 5 mV either side, and the pair was widened when its
gain was halved. The lock points are added to the measurement dict, which is written to
``measurements.json`` in the run folder, from which ``python3 -m stofrac.models.fit`` exports a corner's
fitted parameters for the logic bench. The run folder also holds ``lock_points.json``, with each lock
point's band, voltage and pair of frequencies and the whole ring table, so that the interpolant can be
checked against the schematic without a simulator. No other bench reads either file.

The pulse pair's charge is measured once a corner, after the lock points are known. One short run of
``benches/refspur.sp`` (two reference cycles at zero lag) is made at the lock point of N = 21.5, at
the highest trim that the two I_cal cases set there, and its ``charge_fc`` goes into the measurement
dict as ``pulse_charge``. The fit takes it less the currents' mismatch over the reset pulse (model
page), so the lock time, the fractional spur sweep and the jitter estimate all run with it. The bench
prints the measured charge, the lock point and the fitted value with its source, and the sweep's and
the jitter's summary lines repeat the charge that they used.

Detector deck
~~~~~~~~~~~~~

``benches/detector.sp`` drives pfd from a 250 MHz reference and a divider edge whose period is
2 ps longer, both through 200 Ω with 15 ps edges, so the divider's lag walks from −24 ps to
+20 ps in 2 ps steps, one step a cycle. The first two cycles are not measured. The outputs carry
copies of the pump's first drive stages (inverters of four fins) and the wire load. In each of the 21
measured cycles the widths of UP and DN are taken at half the supply, each from 1 ns before its
reference edge to 1 ns after it, and the run stops 0.1 ns after the last of these windows.

==================  ====================================================================
figure              definition
==================  ====================================================================
``reset_pulse_ps``  mean over the measured cycles of the shorter of the two pulses
``dead_zone_ps``    largest lag (magnitude) at which a pulse is missing or UP is wider
                    than DN by less than a quarter of the lag, with the sign of the lag;
                    0 when no such cycle is found
``dead_points``     number of such cycles
==================  ====================================================================

The quarter leaves room for the interpolation of the edges, which scatters the width
difference by about half a picosecond at the 4 ps time step.

Divider latency deck
~~~~~~~~~~~~~~~~~~~~

``benches/divider_latency.sp`` clocks mmd at 5.375 GHz through an inverter of eight fins (the
restorer's output stage) with 2 fF for the other clock inputs, p held at 5 through 1 kΩ, and the
output loaded by the detector input and the logic clock pin. The run starts with ``uic`` and is
measured from 4 ns. ``latency_ps`` is the mean, over two divider edges, of the time from the last
ring edge before each divider edge to that divider edge, both at half the supply. A ring edge more
than one ring period before the divider edge fails the run. The second divider edge after 4 ns comes
within two divider periods of it, so the run stops 0.1 ns after that.

Figures
-------

The range figures come from the schematic ring table at its even steps. The table must rise in
vtune over exactly 0.20 to 0.45 V, every band must fall as vtune rises, and every band must be slower than the one below it at every point, or
the bench stops.

========================  =============================================================  =============
figure                    definition                                                     from
========================  =============================================================  =============
``range_low_ghz``         lowest ring frequency of any band inside the window            schematic
                          (band 15 at 0.45 V)
``range_high_ghz``        highest ring frequency of any band inside the window           schematic
                          (band 0 at 0.20 V)
``band_overlap_pct``      smallest overlap of two adjacent bands, as a share of          schematic
                          their step; band b spans f_b(0.45 V) to f_b(0.20 V), the
                          overlap of bands b and b + 1 is f_b+1(0.20 V) − f_b(0.45 V),
                          and the step is the distance between the centres of the
                          two spans
``phase_margin_deg``      smallest phase margin after the model's band search and        model and
                          trim, over N = 19 to 24 in quarters and both sides of each     schematic
                          band change of the search, and I_cal at ±5 % of its design
                          ratio, on the ring gain measured at each lock point
``bandwidth_mhz``         the open loop's crossover farthest from 4 MHz over the         model and
                          same cases, on the same gain                                   schematic
``closed_loop_3db_mhz``   −3 dB frequency of the closed loop of the case that sets       model and
                          ``bandwidth_mhz`` (information)                                schematic
``peaking_db``            peaking of the same closed loop (information)                  model and
                                                                                         schematic
``ring_slope_error_pct``  largest magnitude over the lock points of N = 19, 21.5 and     model against
                          24 of the interpolant's slope against the measured gain, as    schematic
                          a share of the measured gain
``lock_time_us``          cold start with C1 at 0 V to LOCK, the longest of the          model
                          three N
``reference_spur_dbc``    at ss only, the highest sideband over the reference and its    schematic and
                          first four harmonics, the lock points and the chosen seed,     measured gain
                          from the ripple on vtune (Reference spur page);
                          ``reference_spur_harmonic`` and ``reference_spur_seed`` say
                          where it was found (information)
``cpu_s``                 CPU seconds of every ngspice run and of the script
========================  =============================================================  =============

With this step a band that spans 1.2 steps overlaps its neighbour by 20 %. A gap between two
bands gives a negative overlap. The fitted parameters are printed as comment lines, each with its
unit and the deck it came from, and so are the band, trim and control voltage of every case.

The loop dynamics and the lock time come from ``sequence.loop_figures`` and
``sequence.lock_time_us`` of the model on the fitted parameters, which run the logic's band
search and trim cycle for cycle (see the model page).

CPU time
--------

The bench is held to 15 CPU-minutes a corner, and 25 at ss, where the reference spur runs. It makes
167 deck runs at every corner: taps, detector and divider latency once, 18 pump runs and the I_cal run,
112 ring runs for the table, 6 at the lock points, the charge run, and 26 for the jitter estimate (Noise
page). At ss the spur takes three runs at each of the three lock points, 16 seed screens and three runs
for the chosen seed. The zero-lag run at the lock point of N = 21.5 is the charge run itself, because the
two have the same values, so the spur adds 27 and the bench makes 194 runs there. ``cpu_s`` counts every ngspice run (each run's
own usage, taken when it ends) and the script, whose model runs take under a minute.

The runs of commit 3812ac5 at ss, beside other runs on 8 cores, took 24.3 CPU-minutes, of which the
spur took 12.2, the ring table 5.4 (2.9 CPU-seconds a run) and the ring noise 2.6. The detector deck
took 21.4 CPU-seconds and the divider latency deck 15.8, against 27.1 and 26.7 in the run of commit
72a174c before they were ended after their last measured edge, and every printed line but the CPU
figures was the same in the two runs. The runs of commit a69fc5b took 11.6 CPU-minutes at tt, 20.7 at ss
and 12.3 at ff, made side by side with the three loop runs on 8 cores, and the earlier runs of commit
c4900a9 took 10.4, 9.8 and 10.8.

Crossings
---------

``python3 -m stofrac.benches.crossings --crossing NAME`` runs the same measurements and model figures at one
of the four crossings of ``stofrac/benches/ringsweep.py`` (``slow_cold``, ``fast_hot_low``,
``ss_small_passives``, ``ff_large_passives``), outside CI. It writes its own header (the kit's model
card for the process, ``.temp``, and ``.param`` vdd, rscale and cscale) and a netlist that includes the
nine leaf cells into ``build/crossings/NAME``, and hands ``bench.blocks`` the same corner dict that
``spice.corner()`` builds from the sign-off tool. The folder then holds the runs,
``measurements.json``, ``lock_points.json`` and ``fitted_NAME.json`` (the fitted parameters with the
measured lock-point gains), which ``python3 -m stofrac.models.sequence --trim-window`` reads with the corners'
files. The ring is swept on the same grid as at the corners.

The runs of the four crossings on the reworked ring and its pump levels are on the Crossings page.
A first run at ``slow_cold`` stopped on its first decks, because ``benches/detector.sp`` found no
operating point there with a shunt of 1 TΩ on every node; the deck now carries 100 GΩ.

Results
-------

The figures below come from the blocks bench at tt, ss and ff in the sign-off run of commit a8fb929
(``make signoff`` on a clean clone, schematic), with V_M on the header's gain peak and TRIM_K 1716. The range
figures and the lock-point gains are from the schematic, the others from the model fitted to it, on the
schematic's gain at each lock point. The figures of the sign-off run of commit f773db0, with V_M at
0.464·VDD and the loop rows at N = 19, 21.5 and 24 alone, stand beside them.

=========================  =========  =========  =========  ==========================  =============
figure                     tt         ss         ff         commit f773db0, tt, ss, ff  limit
=========================  =========  =========  =========  ==========================  =============
``range_low_ghz``          2.330      1.395      4.144      2.330, 1.395, 4.144         at most 4.75
``range_high_ghz``         10.797     6.809      17.255     10.797, 6.809, 17.255       at least 6.0
``band_overlap_pct``       87.9       65.4       128.0      87.9, 65.4, 128.0           at least 20
``phase_margin_deg``       62.75      59.61      65.24      62.80, 60.01, 65.28         at least 55
``bandwidth_mhz``          4.535      3.185      4.684      4.518, 3.368, 4.649         2.8 to 5.2
``closed_loop_3db_mhz``    7.512      5.173      7.283      7.478, 5.537, 7.216
``peaking_db``             0.82       0.80       1.11       0.82, 0.77, 1.12
``ring_slope_error_pct``   0.31       0.08       0.65       0.23, 0.17, 1.62            at most 3
``lock_time_us``           11.42      12.51      11.42      11.42, 12.51, 11.42         at most 15
``cpu_s``                  970.4      1774.5     958.8      870.9, 1472.6, 899.5
=========================  =========  =========  =========  ==========================  =============

Each corner's loop rows take 25 or 27 cases: N = 19 to 24 in quarters and the two targets either side of
each count at which the search turns to the next band (after target counts 331 and 361 at tt, 321 and 353
at ss, and 315, 344 and 375 at ff), each with I_cal at ±5 %. The bandwidth runs 3.50 to 4.53 MHz at tt,
3.18 to 4.10 MHz at ss and 4.00 to 4.68 MHz at ff, with trim codes 3 to 5, 5 to 7 and 1 to 3. The least is
at ss, N = 22.09 with I_cal +5 % (band 1, trim 5, 0.377 V, 3.78 GHz/V), just above a band change, and the
most at ff, N = 22 with I_cal −5 % (band 13, trim 2, 0.318 V, 6.68 GHz/V). The phase margin is least at ss,
N = 23.25 with I_cal −5 % (band 1, trim 7), 59.61°, under the stretch row's 60°. The lock points of N = 19,
21.5 and 24 and their gains, read 10 mV either side:

======  ====  ==========  ===============  ===============  ==========
corner  band  vtune (V)   schematic        interpolant      difference
                          (GHz/V)          (GHz/V)          (%)
======  ====  ==========  ===============  ===============  ==========
tt      8     0.3447      −4.528           −4.542           +0.30
tt      7     0.3066      −5.014           −5.023           +0.17
tt      6     0.2834      −5.340           −5.323           −0.31
ss      3     0.3217      −3.788           −3.788           +0.01
ss      2     0.2850      −3.936           −3.938           +0.05
ss      1     0.2620      −3.941           −3.938           −0.08
ff      15    0.2965      −5.615           −5.606           −0.16
ff      14    0.2635      −5.631           −5.595           −0.64
ff      12    0.3159      −7.256           −7.209           −0.65
======  ====  ==========  ===============  ===============  ==========

The ring and its table are those of commit f773db0, so the range rows did not move. At ff V_M fell from
0.341 to 0.300 V, so the search picks one band higher at N = 19 and 21.5 and the lock points lie lower in
the window. The interpolant departs by up to 3.27 % at ff at lock points between N = 19 and 24 that the
three N do not reach (band 13 near 0.29 V), which stands in ``signoff/pending``. The blocks bench at ss
took 1774.5 CPU-seconds, 20 % more than before, most of it the ring pairs at the added lock points.

Earlier cells
~~~~~~~~~~~~~

The three corners were run side by side, two decks at a time each, with ``signoff sim
signoff/stofrac.toml blocks --corner C`` on the cells of commit 8a49ef6 (the reworked ring and the
pump's levels placed for its gain) and the bench and model of commit c4900a9 (TRIM_K 3037). The range
figures and the lock-point gains are from the schematic, the others from the model fitted to it, on
the schematic's gain at each lock point.

=========================  =========  =========  =========  =============
figure                     tt         ss         ff         limit
=========================  =========  =========  =========  =============
``range_low_ghz``          2.388      1.458      4.212      at most 4.75
``range_high_ghz``         10.886     6.793      17.635     at least 6.0
``band_overlap_pct``       270.7      224.1      342.0      at least 20
``phase_margin_deg``       66.84      63.77      67.69      at least 55
``bandwidth_mhz``          3.793      3.396      3.623      2.8 to 5.2
``closed_loop_3db_mhz``    5.746      5.358      5.204
``peaking_db``             0.89       0.73       1.31
``ring_slope_error_pct``   0.61       0.60       0.60       at most 3
``lock_time_us``           11.42      12.51      12.51      at most 15
``cpu_s``                  623.8      586.8      650.8
=========================  =========  =========  =========  =============

The bandwidth over the six cases of each corner runs 3.79 to 4.19 MHz at tt, 3.40 to 4.08 MHz at ss
and 3.62 to 4.31 MHz at ff. The lock points and their gains are listed below.

======  ====  ==========  ===============  ===============  ==========
corner  band  vtune (V)   schematic        interpolant      difference
                          (GHz/V)          (GHz/V)          (%)
======  ====  ==========  ===============  ===============  ==========
tt      9     0.3056      −8.859           −8.805           −0.61
tt      7     0.3271      −9.432           −9.435           +0.03
tt      6     0.3085      −10.085          −10.100          +0.14
ss      3     0.3129      −6.532           −6.572           +0.60
ss      2     0.2816      −6.264           −6.265           +0.02
ss      0     0.3286      −7.689           −7.734           +0.59
ff      15    0.3644      −9.646           −9.588           −0.60
ff      14    0.3401      −11.785          −11.816          +0.26
ff      12    0.3555      −12.546          −12.591          +0.36
======  ====  ==========  ===============  ===============  ==========

The runs of the earlier ring (cells of commit 41beb1a) gave 4.78, 2.87 and 5.82 MHz, the last outside
the row (Bandwidth failure note).


With the pulse pair's charge measured, the blocks bench was run once at tt with ``signoff sim
signoff/stofrac.toml blocks --corner tt`` on the work tree on top of commit efe2ded (cells unchanged,
13.2 CPU-minutes). The charge run left +0.211 fC at band 7, trim 4 and 0.3271 V, and the fit took
+0.210 fC. The fractional spur row read −73.1 dBc (a line at 122 kHz with word 0xffe00), and the same
sweep on the same fit with the charge set to 0 read −59.5 dBc, the line at 62.5 MHz with 0x80000 that
the earlier runs reported (model, scratch run). jitter_fractional read 3.06 ps and jitter_integer
2.35 ps, as before, and the range, loop and lock rows stayed within 0.2 % of the table above. The
command exited with status 1, because the reference spur row is held to ss alone (tool notes).

Pump bench
----------

The pump bench (``python3 -m stofrac.benches.pumpbench``, bench ``pump`` of the sign-off configuration) is a
short command bench on bias, cp, calref, vco and clkbuf that checks the pump's level tree and the loop
that the trim builds from it, at about a twentieth of the blocks bench's CPU. It shares the blocks
bench's deck runner and takes the wire load from ``STOFRAC_WIRE_LOAD`` in the same way.

It runs ``benches/taps.sp`` once, ``benches/pump.sp`` at codes 0 to 15 at V_M, and ``benches/ring.sp``
in the bands that the logic's binary search visits at V_M for N = 21.5 (as the loop bench makes its
preset), at V_A and V_B in the band chosen, and at V_M ± 10 mV there at the fine step. That is 25 deck
runs at tt. The trim comes from the two gain counts over 512 reference cycles with TRIM_K 1716, and the
linear loop of the model takes the mean of source and sink at V_M at that code, the ring's measured
gain and the filter at the corner's spread. The loop reads no other field of the model's parameters,
so the architecture's values fill them.

=================  ============================================  ==================  ================
figure             definition                                    limit               from
=================  ============================================  ==================  ================
``step_min_pct``   smallest of the 15 steps between adjacent     at least 10.5 %     schematic
                   levels, on the sink at V_M                    (pump_step_min)
``step_max_pct``   largest of the same steps                     at most 11.5 %      schematic
                                                                 (pump_step_max)
``bandwidth_mhz``  unity-gain frequency of the open loop at      2.8 to 5.2 MHz      model on the
                   N = 21.5 in the preset band and trim          (pump_bandwidth)    schematic's pump
                                                                                     levels and ring
                                                                                     gain
``preset_band``,   band and trim of that loop (information)
``preset_trim``
=================  ============================================  ==================  ================

The steps are read on the sink because the deck's source reading at code 0 is still settling. Every
level and step is printed as a comment line.

The figures below come from the pump bench at tt, ss and ff in the sign-off run of commit a8fb929
(schematic), on the doubled pump, the half-gain ring and V_M on the header's gain peak, with TRIM_K 1716.

======================  =========  =========  =========
figure                  tt         ss         ff
======================  =========  =========  =========
``step_min_pct``        10.944     10.643     10.970
``step_max_pct``        10.976     10.776     11.002
levels at V_M, sink     16.42 to   13.30 to   21.61 to
(µA)                    78.22      61.56      103.23
preset band, trim       7, 4       2, 6       14, 2
ring gain at V_M        −5.011     −4.064     −6.154
(GHz/V, ±10 mV)
``bandwidth_mhz``       4.104      3.823      4.435
``cpu_s``               75.4       71.7       64.7
======================  =========  =========  =========

The gain counts at V_A and V_B differed by 94, 77 and 117, and the margin of the preset loop was 64.00°,
60.85° and 65.51°. With V_M at 0.464·VDD and TRIM_K 1646 the same bench gave 4.036, 3.816 and 4.460 MHz at
trims 4, 6 and 2 in band 13 at ff (sign-off run of commit f773db0), and on the earlier cells 3.962, 3.688
and 4.299 MHz at trims 4, 7 and 2 (CI run of commit a954171).

The figures below come from ``signoff sim signoff/stofrac.toml pump --corner C`` on the work tree on
top of commit efe2ded (earlier cells).

======================  =========  =========  =========
figure                  tt         ss         ff
======================  =========  =========  =========
``step_min_pct``        10.946     10.652     10.968
``step_max_pct``        10.979     10.786     11.000
preset band, trim       7, 4       2, 7       14, 2
ring gain at V_M        −9.464     −6.846     −11.753
(GHz/V)
``bandwidth_mhz``       3.963      3.692      4.290
``cpu_s``               137.6      146.2      143.1
======================  =========  =========  =========

The 16 pump runs take about 100 of those CPU-seconds, so the bench stays above the 1.5 CPU-minutes a
corner that the budget allows it.

A slip in the pump's level tree (the b3 branch resistor at half its value) was tried first as the
planted fault of this bench. In a patched copy the step rows read 70.03 and 7.15 % at tt, 68.01 and
7.08 % at ss and 70.42 and 7.15 % at ff, while the bandwidth stayed 3.963, 3.692 and 4.290 MHz,
because the slip reaches codes 8 to 15 only and the trim picks codes 4, 7 and 2. The same check with
the pump's two-stage balance amplifier in the work tree gave trims 4, 7 and 1, bandwidths of 3.956,
3.685 and 3.884 MHz and largest steps of 70.02, 67.93 and 70.42 %. Over the 18 cases of the blocks
bench's loop rows the model on the committed fits picks code 8 only at ss, N = 24 with I_cal at −5 %.
That slip moves no row of the model, so it is not planted. The planted fault ``gain_step_resistor``
enters the gain-step resistor R_d at half its value. In a patched copy with the two-stage balance
amplifier the bandwidth read 7.06, 6.95 and 7.04 MHz at tt, ss and ff with trims 10, 14 and 7, and
the steps did not move. The sign-off run's faults check reruns this bench at the three corners. The
patch was made again for the halved R_d of the doubled pump. In the sign-off run of commit a8fb929 the
fault read 7.15, 6.41 and 7.92 MHz at tt, ss and ff with trims 10, 12 and 8.
