Matching
========

In the mismatch runs every ASAP7 device of the analog cells carries its own random threshold offset
with a sigma of 10 mV, whatever its size. The offset is the BSIM-CMG instance parameter
``delvtrand``, drawn from a fixed seed, and seeds 1 to 16 are run at the typical corner. The
passives are ideal and carry no mismatch. All figures on this page are from schematics with
junction areas.

Threshold offsets
-----------------

``stofrac/measurements/mismatch.py`` writes a seeded deck in which every instance has a private copy of its
subcircuit, so every device of every instance draws its own offset. A subcircuit placed as
``x1`` and ``x2`` becomes ``inv__x1`` and ``inv__x2``, and an instance inside a cell is copied
along its path (``leg__xcp__x3``). Instance names and node paths are kept, so a bench can still
read ``v(xbias.pd)``. Only devices of the cells given to the tool are seeded. Devices written in
the bench itself (loads, switches, copies that measure a current) stay nominal. Two instances of
one cell in a bench are two pieces of hardware with different offsets, so a bench that measures
one pump in two states must do so in two runs or in two phases of one run.

``delvtrand=<volts>`` is appended to every statement of a copy whose instance name begins with
N, after its last continuation line and ahead of any inline comment. The values are drawn from
``numpy.random.default_rng(seed).normal(0, 0.010)`` in the order the copies are written, which is
the order of the instances in the bench, depth first. A seed, a bench and its cells therefore
always give the same offsets. A device that already carries ``delvtrand``, an instance of a
subcircuit that is not given, a cell file with statements outside a subcircuit, and a deck
without any seeded device are refused.

.. code-block:: sh

   python3 -m stofrac.measurements.mismatch cells/bias.sp --seed 4 \
       --bench benches/startup.sp --header tt.sp --output seed04.sp

This writes the title line of the bench, the header, the seeded copies and the rest of the bench.
A seed needs ``--bench``. Without ``--seed`` the cells and bench are written plain, which gives
the nominal run.

Two instances of a one-fin nmos_lvt diode at 100 nA (seed 1, tt) show the separate draws in
ngspice. Their offsets are +3.46 and +8.22 mV, and their gate voltages move from 189.11 mV to
185.72 and 181.07 mV.

The parameter name and its sign were checked on one nmos_lvt and one pmos_lvt of one fin with
50 mV across the channel, reading the gate voltage at 100 nA at tt.

=========  =================  =====================
delvtrand  nmos_lvt Vgs (mV)  pmos_lvt abs Vgs (mV)
=========  =================  =====================
0                      196.7                  196.6
+10 mV                 186.7                  186.6
-10 mV                 206.7                  206.6
=========  =================  =====================

A positive ``delvtrand`` lowers the threshold magnitude of both device types by exactly its
value. This is the opposite of what the name suggests, and a deliberate offset (a planted fault,
for example) must be written with that sign. The random runs are zero-mean and do not depend on
it. A misspelt instance parameter stops ngspice with "unknown parameter", so it cannot pass
unnoticed.

Corners
-------

A deck gets a header of three lines: the model file, ``.temp``, and
``.param vdd=... rscale=... cscale=... cw=0.15f``. Each run folder holds a ``.spiceinit`` with
``set num_threads=1`` and the OSDI line. The crossings are run outside CI.

====================  ==========  =======  ===========  ===============
corner                model file  VDD (V)  temperature  rscale, cscale
====================  ==========  =======  ===========  ===============
tt                    7nm_TT.pm   0.7      25 °C        1.0
ss                    7nm_SS.pm   0.665    125 °C       1.2
ff                    7nm_FF.pm   0.735    −40 °C       0.8
slow-cold             7nm_SS.pm   0.665    −40 °C       1.2
fast-hot-low          7nm_FF.pm   0.665    125 °C       0.8
ss, low passives      7nm_SS.pm   0.665    125 °C       0.8
ff, high passives     7nm_FF.pm   0.735    −40 °C       1.2
====================  ==========  =======  ===========  ===============

Matching bench
--------------

``stofrac/benches/matching.py`` is the command bench ``matching`` with
``cell = ["bias", "pfd", "cp", "calref"]``. It seeds the sign-off netlist of those cells for every
run and runs two decks: ``benches/pump_match.sp``, which takes five points of code and output
voltage in turn, and ``benches/startup.sp``. At tt it runs the nominal netlist and seeds 1 to 16,
which is 34 decks. At ss and ff it runs the nominal netlist alone, so the same rows hold I_unit·R
and the pump at every corner. The nominal run adds two pump points (6 and 7 below) for the pulse
balance.

``benches/pump_match.sp`` places bias, cp, pfd and calref in that order and joins them as
``cells/pll.sp`` does, with the wire load on every joining net. The detector drives up, upb, dn
and dnb into the pump's switch drive, and calref takes va and vb from the pump, drives vtune (0.3 pF
for the ring's header) from its tap tree and precharges vc. ref, div, rst, en, cal, pre, sel and
the trim code come from sources through 200 Ω with 15 ps edges. ``benches/startup.sp`` places
bias alone. Every device of the four cells draws its own offset in the pump deck. Since bias is
the first instance of both decks and cp the second of the pump deck, a seed gives bias the same
offsets in both decks, and bias and cp the same offsets as ``benches/pump.sp`` would (its I_cal
agreed within 2 ppm on seeds 1 and 5 at commit d3316fe). The offsets of pfd and calref are drawn
after them.

==========  ================================  ====================================================
point       code                              vout (V)
==========  ================================  ====================================================
1, 2        15                                0.20 and 0.45
3, 4        0                                 0.20 and 0.45
5           8                                 0.325
6, 7        15 and 0, nominal run only        0.325
==========  ================================  ====================================================

The pump points put the highest and lowest level at both edges of the control window, and code 8
(the most significant bit alone) in its middle. The bench prints the worst run of each figure and
that run's seed (0 is the nominal run).

============================  ======================================================================
figure                        worst over the runs
============================  ======================================================================
``pump_mismatch_pct``         magnitude of ``mismatch_pct`` (sink against source)
``ical_error_pct``            magnitude of ``ical_ratio_error_pct`` (I_cal against its design ratio)
``iunit_r_error_pct``         magnitude of ``iunit_r_error_pct`` (I_unit·R against its design value)
``startup_ns``                largest ``startup_ns`` (en to 90 % of I_unit)
``pulse_difference_ps``       magnitude of the up pulse less the dn pulse at the detector's outputs
                              at zero phase error, printed for information
``pulse_balance_ps``          magnitude of ``pulse_balance_ps`` (up less dn at the output switches'
                              gates) over codes 0 and 15 at 0.20, 0.325 and 0.45 V of the nominal
                              run, with the code and vout of that run in place of a seed
``pulse_balance_worst_ps``    magnitude of ``pulse_balance_ps`` over every run (at tt the seeds as
                              well), printed for information
``pulse_charge_ps``           magnitude of ``charge_ps`` (net charge of the pulse pair at zero phase
                              error over the pump level), printed for information
``runs``                      pump points and start-up runs made
``decks``                     ngspice runs made
``cpu_s``                     sum of the CPU seconds that the decks print
============================  ======================================================================

The signed figures of every pump point and start-up run are written to ``matching/runs.txt`` in
the run folder, and each deck has a folder of its own. The pump deck reads its CPU time after every
point, and a point's ``cpu_s`` there is the time since the reading before, so the first point of a
deck carries the gain step. A deck that ends early, prints an error, leaves out a figure, prints
one twice with different values or prints one that is not a finite number fails the bench. The
reader is ``stofrac/measurements/measure.py`` ``figures``, which the blocks and loop benches use as well. The
option ``--jobs N`` runs N decks at once.

Pump deck
~~~~~~~~~

A run of ``benches/pump_match.sp`` takes the gain step as two operating points, and then at each of
its points in turn the pump currents from one transient of 7 ns that starts from its own operating
point, so the pump's balance loop starts settled. In the gain step vc is left to calref's precharge
(a source behind 1 TΩ), and from the release on it is held at vout through 1 mΩ, whose current is
the pump's. The bench sets the points in the deck's two ``compose`` lines.

The gain step runs at trim 7 whatever the code, and vout reaches it only through the 1 TΩ, so it is
run once a deck, with vout at the first point's voltage. When every point had a run of its own, the
gain steps of one seed gave I_cal within 4 ppm of each other, the scatter of the operating point's
convergence, and ``ical_ratio_error_pct`` moves by up to 0.0004 points at the points where the
shared step differs from the point's own.

=====================  =========================================  ======================================
step                   state                                      figure
=====================  =========================================  ======================================
gain step              operating point, cal, pre and rst high,    ΔV = vtune at sel 2 less vtune at
                       trim 7, vc precharged by calref, sel 1     sel 1, I_cal = ΔV/(9.35 kΩ·rscale)
                       then sel 2
release                cal and pre low, code set, vc held at      idle ``pg`` and output current, means
                       vout, rst falls at 0.5 ns                  over 0.55 to 0.95 ns
first pair             ref and div edges together at 1 ns
zero phase error       ref and div edges together at 1.5 ns       pulse widths and net charge, see below
up held                ref edge at 2.5 ns, div edge at 3.5 ns     sink, mean output current 3.2 to
                                                                  3.45 ns
dn held                div edge at 4 ns to the end at 7 ns        source, see below
=====================  =========================================  ======================================

``mismatch_pct`` is sink against source, 100·(sink − source)/mean, and ``ical_ratio_error_pct``
compares the mean of source and sink with I_cal·1.11^(code − 7).

With up held the dummy node loses the sink and the balance amplifier moves the source's gate
``pg``, which the sink does not depend on. With dn held the dummy loses the source instead, and
the amplifier moves ``pg`` within the first nanosecond (the source rises by more than 10 % in it
at code 7). The deck therefore reads the source against its own gate. The up hold leaves ``pg``
above its idle level and the dn hold brings it down through that level. A straight line is fitted to
the output current against ``pg`` over the points of the dn hold within 2 mV of the idle level, from
0.25 ns after the edge, and the source is its value at the idle level. A run in which ``pg`` never
comes within 2 mV fails. Each pair of coincident edges leaves ``pg`` a fraction of a millivolt low
for nanoseconds, so the idle level is taken before the first pair.

The method was checked against a scratch copy of the deck in which sources drive the switches
straight (both currents out for 1 ns, then up alone), nominal at code 7 and 0.325 V, seed 5 at
code 0 and 0.20 V and seed 1 at code 15 and 0.20 V, tt. The sink agrees within 0.02 %. The source
lies 0.07, 0.26 and 0.10 % below the both-out reading, most likely because the source's dummy
switch leaks more as the dummy falls with dn held (not isolated). ``mismatch_pct`` can therefore read up to about 0.3
points more positive than a both-out reading.

The deck keeps the time step at 5 ps and uses gear. With steps of 20 to 100 ps ngspice stopped with
"timestep too small" on the detector's edges (detector failure notes), and trap read the held
node's current 1.6 % low in a trial. ``rshunt=5e8`` lets the operating points converge at ff
(−40 °C) and for seeds 10 and 15 at tt. The gain step's operating point failed for seed 10 with
1e10, and the transient's own operating point for seed 15 (code 0, 0.45 V) with 1e9 once the pump had
its switch drive (gmin and source stepping failed both times). The shunts draw under 1 nA from the
held node, under 0.02 % of the lowest level. At tt a point takes 6 to 11 CPU-seconds and the gain
step about 4 more. In the nominal run at code 0 and 0.20 V the point took 4731 Newton iterations,
1207 of them in the transient's operating point, and the gain step 1950.

The operating point is solved to the default tolerance, which leaves ``pg`` up to a few tenths of a
millivolt from the loop's balance. Before the shunt went to 5e8, the operating point at ff, code 8
and 0.325 V started ``pg`` 0.24 mV high and drifting, and the source read 0.6 % low
(``mismatch_pct`` +0.54 against −0.06 with ``reltol=1e-4``).

Pulse balance and charge
~~~~~~~~~~~~~~~~~~~~~~~~

The first reset after rst runs about 11 ps long (54 against 43 ps at tt), because the stacked
pull-ups of the detector's reset path start from their leakage level. The first pair of edges brings
the detector to its running state, and the second pair is measured while the pump still sits at
its operating point.

The deck prints the widths of up and dn at the detector's outputs (``up_pulse_ps``,
``dn_pulse_ps`` and ``pulse_difference_ps``) and, where the pulses steer current, the times from the
edges at which the sink output switch's gate (``xcp.sku_gate``) rises and falls through half the
supply and the source output switch's gate (``xcp.sru_gate``) falls and rises through it. It also
prints ``pulse_charge_fc``, the integral of the output current over 1.45 to 1.95 ns less its idle
mean, signed so that the sink's charge is positive. ``stofrac/benches/matching.py`` takes from them:

======================  ==============================================================================
figure                  definition
======================  ==============================================================================
``up_gate_ps``          sink output switch's gate above half the supply
``dn_gate_ps``          source output switch's gate below half the supply
``pulse_balance_ps``    ``up_gate_ps`` − ``dn_gate_ps``
``charge_ps``           ``pulse_charge_fc`` over the mean of sink and source, in ps
======================  ==============================================================================

A run in which a gate turns off before it turns on, or a pump level that is not positive, fails the
bench. At tt, code 0 and 0.20 V the output current is back at its idle mean within 30 ps of the last
gate edge. The charge depends on the idle voltages of the pump's internal nodes. It moved from −96 to
−83 ps at tt, code 0 and 0.20 V when the shunt went from 1e9 to 5e8, so it is read to about 15 %.
A tighter tolerance
(``reltol=1e-4``) moved ``pulse_balance_ps`` by up to 0.8 ps at three points tried, which is the
resolution of that figure.

Bias
----

``bias`` is a beta multiplier with a pmos pair. Both sides of the pair run in weak inversion at a
current density ratio of 8, so the gate-source difference that sets I_unit·R does not depend on
the resistor. The diode side's gate is tapped from its drain by an ideal divider of 100 kΩ and
30 kΩ, which adds 0.3 of the diode's Vsg to I_unit·R. The Vsg falls with temperature, and this
cancels most of the rise of the weak-inversion difference, which alone would span ±26 % from −40
to 125 °C. The ideal degeneration resistor carries no offset and adds no device.

Each side of the pair is six stacks of two devices, so its offsets average. The resistor's
current flows into the nb diode, six one-fin stacks at about 5 µA each. At about 0.12 V of
overdrive an offset on the diode moves a copy a third as much as in weak inversion. The
start-up kick pulls pd to ground while a weak detector on nb sees no current. The cell has 59
devices.

======  ================================================================  ===================
output  definition                                                        nominal at tt
======  ================================================================  ===================
nb      gate of the nb diode, on which a two-fin nmos_lvt stack of two    I_unit = 10.0 µA
        carries I_unit
pb      gate of a pmos diode fed by a copy of I_unit, on which a          I_unit
        four-fin pmos_lvt stack of two carries I_unit
======  ================================================================  ===================

The design value of I_unit·R is 10.0 µA times the nominal resistor, so ``benches/startup.sp``
reports ``100·(I_unit·rscale/10.0 µA − 1)``. I_unit is read as the current of a nominal two-fin
stack of two on nb into 0.35 V. A four-fin stack on pb is read the same way. The deck ramps the
supply from 0 V with every node at 0 V, raises en at 20 ns through 200 Ω, and loads nb and pb with
20 fF in place of the gates of the pump and calref.

Corners and crossings, without offsets:

====================  ==========  ============  ==============  ========
corner                start (ns)  I_unit (µA)   I_unit·R (%)    pb (µA)
====================  ==========  ============  ==============  ========
tt                    3.10        10.09         +0.9            9.98
ss                    3.34        8.61          +3.3            8.41
ff                    2.90        12.46         −0.3            12.46
slow-cold             4.28        8.26          −0.8            7.98
fast-hot-low          2.31        12.84         +2.7            12.60
ss, low passives      2.59        13.13         +5.0            12.23
ff, high passives     6.36        8.08          −3.0            8.20
====================  ==========  ============  ==============  ========

Seeds 1 to 16 at tt give I_unit·R from −6.3 % (seed 10) to +7.9 % (seed 12), and every seed
starts within 3.63 ns (seed 8). The same seeds give −8.2 to +6.3 % and at most 5.9 ns at
slow-cold, and −0.1 to +9.0 % at ss with low passives, though only tt is required. With 200 fF in
place of the 20 fF stand-in the worst start-up over the corners and crossings is 9.3 ns. With en
tied to a supply that ramps over 1 µs the bias settles at the same current at tt, slow-cold,
fast-hot-low and ff with high passives. The bias draws 57 µA (40 µW) at tt, from the operating
point less the pb copy.

A +10 mV offset on one device at a time at tt moves I_unit·R by the amounts below (operating
point, copy on nb). The rss over all devices is 6.1 %, against a sample sigma of 4.4 % over the 16 seeds.

=================================  =======  ===================  =========
group                              devices  each (%)             rss (%)
=================================  =======  ===================  =========
pmos pair, diode side (Npd)        12       −0.9                 3.2
pmos pair, wide side (Npk)         12       +0.7 to +0.8         2.6
nb diode (Nnd)                     12       −1.5 top, −0.7 foot  4.1
mirror into the diode side (Nnm)   6        +1.0 top, +0.5 foot  1.9
start-up, enable and clamps        9        under 0.05           0.0
=================================  =======  ===================  =========

Pump, calibration current and detector
--------------------------------------

Schematic, ``signoff sim signoff/stofrac.toml matching --corner C --out build/matching_C`` on the cells
and decks of commit 425e7d4 (levels 16.42 to 78.22 µA at tt, R_d 4.675 kΩ, ``Cpg`` 2 pF, dn held to 8 ns), run one
corner at a time with the bench's ``--jobs 2``. Every row is met at every corner.

==========================  =========  =========  =========  ===========
figure                      tt         ss         ff         target
==========================  =========  =========  =========  ===========
``pump_mismatch_pct``       1.25 (15)  0.50 (0)   0.21 (0)   at most 5
``ical_error_pct``          0.68 (6)   2.04 (0)   0.14 (0)   at most 5
``iunit_r_error_pct``       7.87 (12)  3.26 (0)   0.30 (0)   at most 20
``startup_ns``              3.63 (8)   3.34 (0)   2.90 (0)   at most 200
``pulse_balance_ps``        0.96       2.53       0.81       at most 5
``pulse_balance_worst_ps``  4.60 (8)   2.53 (0)   0.81 (0)   information
``pulse_difference_ps``     2.55 (12)  0.03 (0)   0.03 (0)   information
``pulse_charge_ps``         31.7 (11)  33.4 (0)   15.1 (0)   information
``runs``                    104        8          8
``cpu_s``                   1079       73         84
==========================  =========  =========  =========  ===========

The seed of each worst run is in parentheses. ``pulse_balance_ps`` is at code 0 and 0.20 V at tt and
ss and at code 0 and 0.45 V at ff. The tt run took 9.6 minutes with two decks at once, and 1079
CPU-seconds against the 1088 of the sign-off run of commit a954171 on the levels of half the current.
Seed 15 at code 0 and 0.45 V found no operating point with the 1 GΩ shunt, so the deck shunts by
0.5 GΩ. At the nominal points tried, the pump figures moved by under 0.03 points with it, apart from
ff at code 8, whose earlier operating point was off (pump deck above). The dn hold runs to 8 ns,
because at ff the doubled source's gate came back within 2 mV of its idle level only at the end of
the earlier 7 ns (pump failure notes).

At tt the seeds spread as below (percent, and ps for the pulse balance).

==========  ===================  =======  ==============  =======  ================  =======
code, vout  sink against source  nominal  I_cal ratio     nominal  up less dn at     nominal
                                                                   the switch gates
==========  ===================  =======  ==============  =======  ================  =======
15, 0.20 V  −0.30 to +0.85       +0.02    −0.68 to −0.03  −0.31    −1.6 to +4.6      +0.9
15, 0.45 V  −0.36 to +0.31       +0.02    −0.49 to −0.10  −0.23    −3.4 to +2.4      −0.9
0, 0.20 V   −0.27 to +1.25       +0.06    −0.25 to +0.28  +0.14    −1.6 to +4.6      +0.9
0, 0.45 V   −0.49 to +0.32       −0.08    +0.09 to +0.55  +0.33    −3.5 to +2.3      −0.9
8, 0.325 V  −0.28 to +0.36       +0.02    −0.19 to +0.00  −0.07    −2.3 to +3.3      +0.1
==========  ===================  =======  ==============  =======  ================  =======

Without offsets at tt the sink is 16.42 µA at code 0 and 78.22 µA at code 15 (0.20 V) and
37.77 µA at code 8 (0.325 V), and I_cal is 34.04 µA. Over the seeds I_cal spans 27.6 to
42.5 µA, since the sink amplifier's offset moves every level and I_cal alike, and the ratios do not
follow it. The ratio error of I_cal at ss, 2.04 % at code 0 and 0.45 V without offsets, is the
closest of the pump's figures to its target. In the sign-off run of commit a954171, at half the
levels, the pump read 0.94 % at tt (seed 15) and 0.45 % at ss, and I_cal 0.72 % at tt and 2.10 % at
ss.

The seeds widen the pulse balance from ±0.9 ps to −3.5 to +4.6 ps at tt, inside the 5 ps that the
row holds for the nominal run. At the detector's outputs the same seeds give −2.2 to +2.6 ps, so the
offsets of the detector and of the switch drive both take part. The net charge of the pulse pair, counted in
time at the pump's level, fell from 57.7 to 33.4 ps at ss and from 52.3 to 31.7 ps over the seeds at
tt against the sign-off run of commit a954171, so in femtocoulombs it stayed about the same (0.45 fC
at ss, code 0 and 0.45 V). The
pulse balance at every point and corner, and the net charge of the pulse pair, are on the pump page.

Runs
----

==================================  ===========================================================
figure                              run
==================================  ===========================================================
bias corners and crossings          ``benches/startup.sp`` at each corner, nominal, deck written
                                    by ``python3 -m stofrac.measurements.mismatch cells/bias.sp --bench
                                    benches/startup.sp --header H``, then ``ngspice -b``
bias seeds                          the same with ``--seed 1`` to ``--seed 16``, at tt,
                                    slow-cold and ss with low passives
bias with 200 fF                    the same deck with ``cnb`` and ``cpb`` at 200 fF, nominal
bias on a slow ramp                 the same deck with vdd and en ramped together over 1 µs
bias sensitivities                  operating point with a two-fin copy on nb, +10 mV on one
                                    device a run, tt
matching bench                      ``signoff sim signoff/stofrac.toml matching --corner C --out
                                    build/matching_C`` for tt, ss and ff on commit 425e7d4,
                                    bench command with ``--jobs 2``
pump deck against straight drive    scratch copy of ``benches/pump_match.sp`` with sources on
                                    up, upb, dn and dnb, tt, three cases named above, on commit
                                    8a49ef6
CPU against the earlier deck        scratch script running the pump deck and cells of commit
                                    625c2df and of the work tree two at a time: tt nominal at
                                    code 0, 0.20 V and code 15, 0.45 V, seed 3 at code 8 and
                                    seed 7 at code 0, 0.45 V, ss nominal at code 0, 0.20 V, ff
                                    nominal at code 15, 0.45 V
operating point and tolerance       scratch copies of the pump deck with ``reltol=1e-4``, nominal
                                    at ff code 8, 0.325 V, tt and ss code 0, 0.20 V and ff code
                                    15, 0.45 V, with the 1 GΩ shunt
first reset after rst               a version of the pump deck with one pair of edges at 1 ns
                                    (widths), and the present deck writing ``xpfd.delay2p``,
                                    ``xpfd.both_u`` and ``xpfd.both_d`` (levels), tt nominal
charge settling                     a version of the pump deck with one pair of edges at 1 ns
                                    writing the output current, ``xcp.sr``, ``xcp.sk`` and
                                    ``xcp.dummy``, 1 GΩ shunt, tt nominal, code 0 at 0.20 and
                                    0.45 V
==================================  ===========================================================
