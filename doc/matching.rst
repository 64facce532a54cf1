Matching
========

In the mismatch runs every ASAP7 device of the analog cells carries its own random threshold offset
with a sigma of 10 mV, whatever its size. The offset is the BSIM-CMG instance parameter
``delvtrand``, drawn from a fixed seed, and seeds 1 to 16 are run at the typical corner. The
passives are ideal and carry no mismatch. All figures on this page are from schematics with
junction areas.

Threshold offsets
-----------------

``stofrac/mismatch.py`` writes a seeded deck in which every instance has a private copy of its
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

   python3 -m stofrac.mismatch cells/bias.sp --seed 4 \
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

``stofrac/matching.py`` is the command bench ``matching`` with
``cell = ["bias", "pfd", "cp", "calref"]``. It seeds the sign-off netlist of those cells for every
run and runs two decks: ``benches/pump.sp`` at five points of code and output voltage, and
``benches/startup.sp``. At tt it runs the nominal netlist and seeds 1 to 16. At ss and ff it runs
the nominal netlist alone, so the same rows hold I_unit·R and the pump at every corner. The
pump deck places bias and cp, and the start-up deck places bias. Neither places pfd or calref,
so their devices draw no offsets in this bench.

==========  ==================
code        vout (V)
==========  ==================
15          0.20 and 0.45
0           0.20 and 0.45
8           0.325
==========  ==================

The pump points put the highest and lowest level at both edges of the control window, and code 8
(the most significant bit alone) in its middle. The other codes are not run with offsets, to keep
the bench near 10 CPU-minutes. The bench prints the worst run of each figure and that run's seed
(0 is the nominal run).

=========================  ====================================================================
figure                     worst over the runs
=========================  ====================================================================
``pump_mismatch_pct``      magnitude of ``mismatch_pct`` (sink against source)
``ical_error_pct``         magnitude of ``ical_ratio_error_pct`` (I_cal against its design ratio)
``iunit_r_error_pct``      magnitude of ``iunit_r_error_pct`` (I_unit·R against its design value)
``startup_ns``             largest ``startup_ns`` (en to 90 % of I_unit)
``runs``                   ngspice runs made
``cpu_s``                  sum of the CPU seconds that the decks print
=========================  ====================================================================

The signed figures of every run are written to ``matching/runs.txt`` in the run folder, and each
run has a folder of its own. A deck that ends early, prints an error, leaves out a figure or
prints one that is not a finite number fails the bench. The option ``--jobs N`` runs N decks at
once, which was used for the 16-seed runs on this page. At tt the bench makes 102 runs in 10 to 11
CPU-minutes, about 90 % of it in the pump deck. ss and ff take about 40 CPU-seconds each.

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

Pump and calibration current
----------------------------

The bench was run on the cells and decks of commit c63295f at tt and a1cfeec at ss and ff, which
hold the same bias, cp and decks (cp and the pump deck from commit 9643b3d). Every row is met at
every corner.

==========================  =========  =========  =========
figure                      tt         ss         ff
==========================  =========  =========  =========
``pump_mismatch_pct``       1.47 (8)   3.38 (0)   1.09 (0)
``ical_error_pct``          0.97 (10)  1.99 (0)   0.58 (0)
``iunit_r_error_pct``       7.87 (12)  3.26 (0)   0.30 (0)
``startup_ns``              3.63 (8)   3.34 (0)   2.90 (0)
``runs``                    102        6          6
``cpu_s``                   679        43         41
==========================  =========  =========  =========

The seed of each worst run is in parentheses. At tt the seeds spread as below (percent).

===============  ===================  ===========  ===================  ===========
code, vout       sink against source  nominal      I_cal ratio          nominal
===============  ===================  ===========  ===================  ===========
15, 0.20 V       −1.17 to +0.72       +0.11        −0.82 to +0.84       −0.26
15, 0.45 V       −1.47 to +0.57       −0.40        −0.48 to +0.68       +0.09
0, 0.20 V        −0.38 to +1.32       +0.69        −0.97 to +0.29       −0.49
0, 0.45 V        −1.34 to +0.66       −0.34        −0.30 to +0.83       +0.26
8, 0.325 V       −0.66 to +0.55       +0.05        −0.38 to +0.38       −0.05
===============  ===================  ===========  ===================  ===========

Without offsets at ss the pump is +3.38 % sink against source at code 0 and 0.20 V, the closest
of these figures to its 5 % target. The same bench on the pump of commit 93bae1c gave 2.52 %
(seed 5) and 3.09 % (seed 5) at tt and 4.31 % at ff without offsets.

Runs
----

==================================  ===========================================================
figure                              run
==================================  ===========================================================
bias corners and crossings          ``benches/startup.sp`` at each corner, nominal, deck written
                                    by ``python3 -m stofrac.mismatch cells/bias.sp --bench
                                    benches/startup.sp --header H``, then ``ngspice -b``
bias seeds                          the same with ``--seed 1`` to ``--seed 16``, at tt,
                                    slow-cold and ss with low passives
bias with 200 fF                    the same deck with ``cnb`` and ``cpb`` at 200 fF, nominal
bias on a slow ramp                 the same deck with vdd and en ramped together over 1 µs
bias sensitivities                  operating point with a two-fin copy on nb, +10 mV on one
                                    device a run, tt
matching bench                      ``python3 -m stofrac.matching`` (``--jobs 2`` at tt) on the
                                    cells and decks of commits c63295f and a1cfeec, with the
                                    sign-off variables set by hand, tt, ss and ff
==================================  ===========================================================
