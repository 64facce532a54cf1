Loop bench
==========

The loop bench (``python3 -m stofrac.benches.bench loop``, bench ``loop`` of the sign-off configuration,
``make loop``) runs the closed loop of ``cells/pll.sp`` on transistors in ngspice at N = 21.5
(n_int 21, frac 0x80000, seed 1), with the modulator and modulus register in Icarus under d_cosim,
and then runs the phase-domain model from the same start. Every analog block is a transistor
schematic at every corner. It shares the deck filling, the deck runs and the measurement dict
with the blocks bench (see the blocks bench page), but measures only what the preset and the fit
need, and it shares no result with it.

Preset
------

The bench runs ``benches/taps.sp``, ``benches/detector.sp`` and ``benches/divider_latency.sp``
first. The band and the pump level are then chosen as the logic chooses them, on the transistor
ring of ``benches/ring.sp``:

1. Binary band search at vtune = V_M, most significant bit first. A trial band is kept when the
   monitor's count (ring/16 over 256 reference cycles) exceeds the target 16·n_int + 8 = 344.
   The nearer of the last two bands is taken by their counts.
2. The ring in that band at V_A and V_B gives the two gain counts over 512 reference cycles, and
   their difference gives the trim code by the logic's rule with its constant ``TRIM_K``.
3. The control voltage for 5.375 GHz is taken from the straight line through the two gain
   points, then corrected by two secant steps on the ring. A control voltage outside 0.20 to
   0.45 V stops the bench, since the loop can't lock there.

The fit gets the preset band at 0.20 V, V_A, V_M, V_B and 0.45 V, and the pump at the trim code
at 0.20 V, V_M and 0.45 V. The other bands and codes are absent from its dict.

The ring in the joined deck does not run exactly as ``benches/ring.sp`` says at the same control
voltage (0.27 % fast at tt, 0.50 % fast at ff in the final runs). Started from the ring deck's
voltage, the loop would see a frequency step as well as the phase step, and its slow tail through
R1 and C1 would outlast the 120 cycles. A probe of the joined deck with rst held therefore gives
the ring's own frequency from 10 to 22 ns, the control voltage is moved once by that error over
the secant gain, and a second probe from the new voltage places the reference edge.
``preset_vtune_v`` is that moved voltage.

The first probe keeps its three reference cycles after the hold, because the ring's speed with rst
held still drifts through them (130 ppm fast over 10 to 13 ns and 420 ppm over 10 to 22 ns at tt).
The second probe only places the reference, so it stops just past the first divider edge after the
hold, at that edge's time in the first probe plus 1 % and 50 ps (10.74 ns at tt in place of
22 ns). An edge within 1 % of its time after the hold is passed over for the next one, since the
retune moves the divider edges by a share of their time (0.05 % at tt). A run stopped earlier takes
the same time points as the longer run up to its stop, so it finds the same edge. The retuned probe
at tt stopped at 11.5 ns matched the time points and waveforms of the 22 ns probe to every digit up
to its stop, and with the shorter probe the bench at tt wrote the same settling and transistor
decks, their waveforms were the same to the byte, and every figure was the same. The second probe
can't be left out: the first probe's edge moved by the retune's share of its time misses the
retuned edge by 0.56 ps at tt, and a transistor run placed from it read a model error of 4.015 %
in place of 4.222 %.

Start
-----

The run starts from an operating point in which the preset control voltage is held on vc, the
R1-C1 node, vf and vtune, and the ring is held in one state of its cycle by initial conditions
that are released at time zero. The TSPC dividers have floating nodes at dc, so every node carries
10 GΩ to ground (rshunt), which lets the operating point converge. rst holds the detector for
10 ns while the dividers settle. A probe run of the same deck finds the first divider edge after
that, and the reference is then placed so that its edge leads that divider edge by 250 ps. rst is
released half a reference cycle before it, and the loop runs for 120 reference cycles from the
release.

The reference is a 250 MHz pulse with 20 ps edges through 200 Ω. Every logic input of the analog
blocks (band, trim, en, cal, sel0, sel1, sel2 and pre) is driven through 1 kΩ, the modulus through
an XSPICE buffer of 150 ps (the logic's clock to output) and a dac_bridge with 20 ps edges, and
clk_out carries 20 fF. The logic leaves reset at 210 ps.

Model comparison
----------------

The model runs ``eventloop.run`` with the fitted parameters, the preset band and trim, and the
divider 250 ps late at the first reference edge. It starts from its own lock voltage in the
preset band, as the transistor run starts from the voltage at which its own ring runs at N times
the reference, so both see the same phase step from lock. The modulator of the transistor
run has counted a few divider edges before the release, so the model's modulus sequence must
start at the same division. The bench counts the divider edges between the logic's reset and the
first compared edge, and takes the division within two of that count at which the model's ratios
match the ring edges that the transistors counted in each division. A sequence that matches
nowhere fails the bench. The printed comment gives both numbers.

Figures
-------

================================  ==========================================================
figure                            definition
================================  ==========================================================
``frequency_error_ppm``           magnitude of the error of the clk_out frequency over the last
                                  32 reference cycles, from a straight-line fit of its rising
                                  edges, against N times the reference (the signed figure is
                                  ``frequency_error_signed_ppm``)
``phase_error_ps``                magnitude of the mean of (divider edge − nearest reference
                                  edge) at the detector's inputs over the last 32 cycles
``count_errors``                  divisions from the release on whose count of ring edges
                                  differs from 16 + p, with p read at the division's first edge
``power_mw``                      mean power from the one supply of every analog block over the
                                  last 32 cycles
``correction_sign_errors``        comparisons with more than 20 ps of phase error whose step
                                  on vc has the wrong sign (vc must fall when the divider lags)
``model_error_pct``               rms difference of the per-cycle detector phase error between
                                  transistors and model, as a share of the 250 ps step
``loop_cpu_s``                    CPU seconds of the two probe runs and the closed-loop run
``cpu_s``                         CPU seconds of every ngspice run and of the script
================================  ==========================================================

The bench also prints ``preset_band``, ``preset_trim`` and ``preset_vtune_v``, the divisions
and comparisons checked, and the fitted parameters as comment lines. ``correction_sign_errors``
and ``corrections_checked`` are information lines, printed from the whole deck where a corner
runs it and from the transistor run of the split elsewhere. Every loop deck, the probes and the
settling run included, prints ``reached`` and its own ``cpu_s`` in its log, and a deck whose
``reached`` is missing or not 1 stops the bench. The waveforms are left in
``loop.txt`` and the two phase-error records in ``model_phase.txt`` in the run folder.

Whole deck and split
--------------------

A corner runs its whole transistor deck in CI only where that deck measures at most 30
CPU-minutes and the sign-off's CPU budget has room for it. The budget gives the loop bench 45
CPU-minutes over the three corners, which covers the whole deck at ss and the split at tt and ff.
Any other corner runs the split, and the bench prints the reason beside its figures. Its whole deck
is then run once for the record at each release, with its figures beside the split's. The
specification allows the split only where the whole deck takes over 30 minutes a corner, so a
corner whose whole deck measures under 30 CPU-minutes runs the split for the budget alone, and this
page says so. A corner is moved to the split only by naming it in ``SPLIT_CORNERS`` in
``stofrac/benches/bench.py`` after a timed run, never from a time measured in CI. The split runs a settling run of 120 reference cycles with the ring and dividers behavioural
and the other blocks on transistors, then ten reference cycles on transistors alone, started from
the same 250 ps phase error, which carry the count, the correction sign, the power and the model
comparison. Each figure then names its run.

In the settling run the ring is an XSPICE oscillator with the ring's table in the preset band at
that corner, and its output net stays digital. The divider in the logic model counts the ring's
edges directly, the stand-in div16 divides them and the stand-in clkbuf holds clk_out low, so no
ring edge sets an analog time point and no bridge adds a time step of jitter to a division. The
analog step then follows the edges of the reference, of div_out and of the front end itself, with
a maximum step of 30 ps (3.5 ps in the transistor runs) and trtol 0.03. At the default trtol a
step of 9 ps or more through a divider edge stopped the run on a time step too small, and trtol
0.1 at 20 ps stopped the ff run at 303 ns without a message. The ring's edges reach the logic
ahead of the analog solution, so d_cosim's output delay is 32 ps, longer than any step, and the
buffers behind it are shortened to match: div_out's edge starts 37 ps and the modulus changes
162 ps after the ring's edge, as they did with the ring's edges bridged. A d_cosim delay of 1 ps
at these steps cut the step back behind Icarus's time and stopped the run.

The settling run has no ring waveform, so its frequency is a straight-line fit of the ring cycles
counted up to each rising edge of div_out (16 + p a division, p read at the division's first
edge) against the edge's time over the last 32 reference cycles. This is the fit of the ring's own
edges, sampled at the edges that end a division. The probes of the settling run take the ring's
speed from the same fit over the divisions after the hold.

The settling run was timed against the same bench with the ring's edges bridged into the logic
at 3.5 ps steps, both with ``signoff sim signoff/stofrac.toml loop --corner C`` outside CI on the
same cells and benches, side by side with other benches on the machine.

==============================  ===========  ===========  ===========  ===========
figure                          tt bridged   tt digital   ff bridged   ff digital
==============================  ===========  ===========  ===========  ===========
settling_cpu_s (with probes)    581.5        175.6        611.3        191.2
cpu_s (bench)                   1055.0       629.3        1127.5       662.7
frequency_error_signed_ppm      −35.43       −44.31       −54.93       −44.25
phase_error_signed_ps           −0.76        −0.94        −3.93        −2.11
==============================  ===========  ===========  ===========  ===========

The transistor figures of each pair agree to every printed digit, and the probes found the
stand-in ring 586 ppm fast at tt and 681 ppm slow at ff in both. Between the two runs of a corner
the division edges differ by 0.61 ps rms at tt and 1.56 ps rms at ff (3.2 ps at most) and vc by
11 and 26 µV rms. The settling figures move by that much with the simulator's step alone: the
digital-ring deck at ff at 3.5 ps steps and the default trtol gave −32.70 ppm and −3.72 ps (418.5
CPU-seconds, beside two other runs), with its division edges 1.6 ps rms from the 30 ps run. Measured on the
bridged runs' own waveforms, the fit at the division edges gives −35.91 and −58.97 ppm against
−35.43 and −54.93 ppm from clk_out's edges.

======  ==========  =============================================================================
corner  CI run      reason
======  ==========  =============================================================================
tt      split       whole deck 44.2 CPU-minutes with its probes on the cells of commit 9c2a17d, on a
                    core of its own (Timing on a core of its own, below); 32.8 beside other runs
ss      split       whole deck 32.4 CPU-minutes with its probes in the sign-off run of commit 17e7e43,
                    31.5 on the cells of commit 9c2a17d beside other runs
ff      split       whole deck 47.0 CPU-minutes with its probes on the cells of commit 9c2a17d, on a
                    core of its own (below); 36.0 beside other runs
======  ==========  =============================================================================

Every corner measured over 30 CPU-minutes, so every corner runs the split, and the sign-off's CPU
budget could not hold a whole deck either. The whole deck is run outside CI for the record, at ss on
the present pump, and at tt and ff on it (Timing on the redesigned pump, below).

Timing
------

The revised deck (cells of commit 93bae1c, bench of commit 7fb1ace) was timed at all three
corners side by side, one core each, with ``signoff sim signoff/stofrac.toml loop --corner C
--out build/blocks/loop_C``. Those runs had one probe and started from the ring deck's voltage.
``loop_cpu_s`` holds the probe (about 1.5 CPU-minutes) and the 120-cycle run.

======  ===========  ==========  =========  ==========  ===========  ======  ============
corner  loop CPU     bench CPU   frequency  phase       count        power   model error
        (min)        (min)       (ppm)      error (ps)  errors       (mW)    (%)
======  ===========  ==========  =========  ==========  ===========  ======  ============
tt      30.0         32.1        −87.4      17.1        0 of 120     8.03    34.4
ss      26.4         28.5        +86.3      39.8        0 of 120     5.03    21.0
ff      33.5         35.4        −161.9     23.3        0 of 120     12.41   25.4
======  ===========  ==========  =========  ==========  ===========  ======  ============

No correction had the wrong sign (113, 116 and 115 checked). The frequency errors and the slow
tails of the phase error came from starting at the ring deck's voltage, which the probe now
corrects. tt and ss stay on the whole deck. ff took over 30 CPU-minutes and runs the split in the
bench. Runs made side by side read higher than a run made alone (about 12 % for the first-cut
deck), so the ff figure is close to the threshold, but the rule is applied to the time measured.

CPU time of the whole deck
--------------------------

The whole deck at tt read 30.7 CPU-minutes with its probes before the pump's switch buffers and
41.0 after them, although the buffers add 16 devices (539 to 555 in the deck, 1491 to 1531
equations). The deck was therefore run at tt with and without the buffers, side by side on two
cores of the shared machine (load average 1.9 to 7.0), from scratch copies of the work tree on top
of commit efe2ded, whose cells are those of commit 86af325. The copy without the buffers took
``cells/cp.sp`` from the parent of commit 63ff462, whose cells are those of commit c4900a9. Each
run was the loop bench's own probe and deck from the preset of the Results below (band 7, trim 4,
0.3274 V), with one probe and ngspice's ``rusage all`` after the run. The runs of 20 reference
cycles were made first, and then the whole 120.

==============================  ============  ============  ============  ============
figure                          20 cycles,    20 cycles,    120 cycles,   120 cycles,
                                buffered      direct        buffered      direct
==============================  ============  ============  ============  ============
deck CPU (s)                    305.9         293.0         1831.6        1763.1
probe CPU (s)                   76.4          71.9          97.6          91.0
accepted time points            27743         27754         153281        153306
rejected time points            4400          4408          24241         24284
transient iterations            112990        112898        623718        623195
load time (s)                   268.1         258.7         1640.1        1586.0
factor and solve time (s)       19.6          18.0          117.3         106.3
==============================  ============  ============  ============  ============

The buffers cost 3.9 % of the 120-cycle deck (68.5 CPU-seconds, 4.3 a device) and 4.4 % of the
20-cycle deck. The time points, the rejected points and the Newton iterations agree within
0.1 %, and so do the steps: 1250 to 1263 accepted points in every reference cycle of both runs,
63 % of the steps at the 3.5 ps maximum, and the steps under 1.5 ps in the same places (the
first 0.5 ns after the reference's rising edge, around its falling edge and in the last 0.25 ns
before the next rising edge), about 1530 of them under 1 ps in each run. The load of the BSIM-CMG devices is 89 % of the run, so
the CPU time follows the device count and the time each device load takes on the host. No node
forces small steps and no convergence problem appears, so no solver option or step limit was
tried. Both runs locked with 0 count errors in 120 divisions and no wrong-sign correction (102
and 105 checked), at −58.0 and −53.8 ppm and −3.7 and −8.3 ps.

The rest of the 1.34 is the host. The same probe deck took 76.4 CPU-seconds at the start of the
runs above and 97.6 half an hour later, while other runs filled the machine, and the
deck of commit 86af325 took 2001.8 CPU-seconds beside up to five other benches and 2268 alone,
with the same figures to every printed digit. The 30.7 CPU-minutes were also measured on
the cells of commit 47e1a81, before the ring and the pump levels were reworked, and the nearest
deck without the buffers (commit c4900a9, 1499.6 CPU-seconds) ran beside the crossings. A CPU
time compared across runs must therefore come from runs made side by side in one session, or be
read as time points and iterations, which do not depend on the host. The figure that decides a
corner is the whole deck's CPU time measured that way, with the bench's two probes.

Timing on the redesigned pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole deck at tt and ff was run on the cells of commit 9c2a17d (those of commit ee035b4) with
``signoff sim signoff/stofrac.toml loop --corner C`` outside CI, from a clone in which the bench's
list of split corners was emptied, the two corners side by side on 8 cores beside scratch runs of the
pump deck on four to six more (so not alone, and the host's load adds to the CPU time, Results).
``loop.log`` prints no counts of time points or iterations, so the table gives CPU time alone.

==============================  ==========  ==========
figure                          tt          ff
==============================  ==========  ==========
preset band, trim               7, 4        14, 2
gain count difference           170         218
ring deck against joined deck   +420 ppm    +1247 ppm
pulse pair at zero lag          +0.143 fC   +0.176 fC
frequency_error_ppm             72.1        70.1
phase_error_ps                  12.0        8.3
count_errors                    0 of 120    0 of 120
correction_sign_errors          0 of 107    0 of 106
power_mw                        8.28        13.01
model_error_pct                 8.2         7.8
deck_cpu_s                      1779.9      1961.1
loop_cpu_s (probes and run)     1968.3      2159.6
cpu_s (bench)                   2118.7      2305.6
==============================  ==========  ==========

The signed errors are −72.1 and −70.1 ppm and −12.0 and −8.3 ps; both lock well within the rows
(100 ppm, 50 ps, no count error). With its probes the deck took 32.8 CPU-minutes at tt and 36.0 at
ff, over the 30 that allow the split, and 29.7 and 32.7 in the deck alone; at ss on the same cells it
took 31.5 with its probes and 29.0 in the deck (Whole deck on the present pump, below). Read with the host's load of about
10 %, tt sits at the line, and the budget decides it: a whole deck in place of the split adds about
20 CPU-minutes a corner, which the 150 CPU-minutes of ``.ci/run`` before the logic's flow cannot hold.
So every corner keeps the split in CI, and the whole deck is the record above.

Timing on a core of its own
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole deck at tt and ff was run again on the same cells from a clone of commit b13e1ce with the
list of split corners emptied (what ``make loop-whole`` does now through ``STOFRAC_WHOLE_DECK=1``),
under ``/usr/bin/time -v``, tt pinned to one core and ff to another with ``taskset``. No other run
shared those two cores. The other six carried editing, pytest, single bench runs and the monitor's
read-back deck, so the machine was not idle.

==============================  ==========  ==========
figure                          tt          ff
==============================  ==========  ==========
frequency_error_signed_ppm      −72.127     −70.131
phase_error_signed_ps           −11.954     −8.257
count_errors                    0 of 120    0 of 120
correction_sign_errors          0 of 107    0 of 106
power_mw                        8.284       13.005
model_error_pct                 8.15        7.79
deck_cpu_s                      2472.5      2620.7
loop_cpu_s (probes and run)     2654.7      2819.8
cpu_s (bench)                   2836.6      2977.8
user and system time            2842.0      2983.3
wall time                       47:23       49:44
==============================  ==========  ==========

Every figure equals that of the runs above to the digits printed there. The deck took 41.2 and
43.7 CPU-minutes, and 44.2 and 47.0 with its probes, so both corners stay on the split, and the CPU
budget of the sign-off has no room for a whole deck either. The same deck read 28 and 25 % less in
the runs above, made beside other work; the difference is the host's, as the CPU time of the whole
deck section describes, and the rule is applied to the time measured.

Results
-------

The split at tt, ss and ff in the sign-off run of commit f773db0 (branch of the half-gain ring,
schematic) gave the figures below, on the half-gain ring, the doubled pump, R3 at 1.65 kΩ with C3 at
0.98 pF, and TRIM_K 1646. The earlier cells' split in the CI run of commit a954171 is given beside it.

==============================  ==========  ==========  ==========  ========================
figure                          tt          ss          ff          earlier cells, tt, ss, ff
==============================  ==========  ==========  ==========  ========================
preset band, trim               7, 4        2, 6        13, 2       7, 4; 2, 7; 14, 2
gain count difference           90          75          118         170, 127, 218
secant gain (GHz/V)             4.438       3.823       5.488       8.336, 6.476, 10.160
preset_vtune_v (V)              0.3064      0.2823      0.3401      0.3274, 0.2811, 0.3411
ring deck against settling      −548 ppm    −850 ppm    −177 ppm    +565, −2796, −678 ppm
deck, rst held
ring deck against transistor    −184 ppm    −1891 ppm   +3210 ppm   +420, −330, +1247 ppm
deck, rst held
pulse pair at zero lag          +0.2095 fC  +0.2341 fC  +0.2738 fC  +0.1432, +0.1459, +0.1755 fC
frequency_error_ppm             40.9        24.0        45.0        52.5, 19.0, 52.6
phase_error_ps                  9.6         3.8         6.8         9.6, 3.6, 6.1
count_errors                    0 of 10     0 of 10     0 of 10     0 of 10 each
power_mw                        8.89        5.66        13.79       8.33, 5.72, 13.07
correction_sign_errors          0 of 9      0 of 10     0 of 9      0 of 9, 10 and 8
model_error_pct                 2.98        2.79        1.81        4.22, 2.00, 3.74
settling_cpu_s                  308.5       273.5       328.7       339.1, 291.6, 354.7
loop_cpu_s (probes and run)     411.8       362.5       437.0       504.4, 420.7, 551.7
cpu_s (bench)                   873.7       768.8       903.8       999.7, 863.8, 1055.9
==============================  ==========  ==========  ==========  ========================

Every signed frequency and phase error is negative (the divider leads). The filter at ss and ff takes
the corner's spread of the passives (R3 1.98 and 1.32 kΩ, C3 1.176 and 0.784 pF). The CPU figures of
the two runs are not on the same footing, because the run of commit f773db0 was made in a work tree
beside other work and the earlier one on a clean clone. The whole deck has not been run at tt or
ff on these cells.

Earlier cells
~~~~~~~~~~~~~

The pump with a buffer on each switch gate (cells and bench of commit a69fc5b) was run with
``signoff sim signoff/stofrac.toml loop --corner C`` outside CI, the three corners side by side with
the blocks bench at the three corners. The model was then given the pulse pair's charge (commit
86af325, whose cells are those of a69fc5b) and the three corners were run again, side by side with
the logic bench. The transistor figures of the two sets agree to every printed digit, so the table
gives the second set with the model's figure of both.

==============================  ==========  ==========  =====================  ==========
figure                          tt          ss          ff                     run at ff
==============================  ==========  ==========  =====================  ==========
preset band, trim               7, 4        2, 7        14, 2
gain count difference           168         126         217
preset_vtune_v (V)              0.3274      0.2811      0.3411
ring deck against joined deck   +259 ppm    −539 ppm    −681 ppm
pulse pair at zero lag          +0.201 fC   +0.664 fC   +0.187 fC
frequency_error_ppm             57.8        11.9        54.9                   settling
phase_error_ps                  4.4         44.3        3.9                    settling
count_errors                    0 of 120    0 of 120    0 of 10                transistors
power_mw                        8.28        5.70        13.07                  transistors
correction_sign_errors          0 of 102    24 of 117   0 of 8                 transistors
model_error_pct                 7.2         2.4         3.3                    transistors
model_error_pct, no pair charge 3.0         21.4        1.8                    transistors
deck_cpu_s                      2001.8      1566.7      227.5                  transistors
loop_cpu_s (probes and run)     2174.1      1704.1      419.8                  transistors
cpu_s (bench)                   2331.3      1857.6      1272.4
==============================  ==========  ==========  =====================  ==========

The signed frequency errors are −57.8, −11.9 and −54.9 ppm and the signed phase errors −4.4,
+44.3 and −3.9 ps (positive: the divider lags). At ff the settling run took 700.4 CPU-seconds.
The pulse pair's charge is the net charge that coincident edges leave on the filter at the preset
(``benches/refspur.sp`` at zero lag), positive into the filter.

At ss the loop settles 44.3 ps late, although the pulses at the switch gates now differ by under
2.5 ps. The pump itself leaves 0.66 fC on the filter at each pulse pair, which the divider's lag of
about 49 ps would take back at the preset's 13.6 µA. Judged against zero phase error, the
corrections near that lag have the wrong sign (24 of 117). Without the charge the model differed from
the transistors by 21.4 % of the step at ss, against the 20 % row, and with it by 2.4 %. At tt and ff
the same measurement predicts a lag of about 16 and 18 ps that the transistors do not show (−4.4 and
−3.9 ps), so the model's figure there rose from 3.0 to 7.2 % and from 1.8 to 3.3 %. The charge is not
the whole of the offset at those corners, and what else sets it was not isolated. The pulse pair's
charge stands in ``signoff/pending`` (pump-charge-doublet).

The whole deck with its probe took 36.2 CPU-minutes at tt and 28.4 at ss in the second set, with
up to five other benches on the eight cores, against 29.8 and 24.4 on commit c4900a9. Run alone on
commit 86af325 the deck at tt took 37.8 CPU-minutes and 41.0 with its probe, with the same figures
as in the table, so tt now runs the split. The buffers themselves account for about 4 % of that
time, and the host for the rest (CPU time of the whole deck, above). ss has not been timed alone on
these cells.

The split at tt (commit b7eaa37, run alone) gave these figures.

==============================  ==========  ==========
figure                          tt          run
==============================  ==========  ==========
frequency_error_ppm             35.4        settling
phase_error_ps                  0.8         settling
count_errors                    0 of 10     transistors
power_mw                        8.32        transistors
correction_sign_errors          0 of 9      transistors
model_error_pct                 3.3         transistors
settling_cpu_s                  741.8
loop_cpu_s (probes and run)     408.0       transistors
cpu_s (bench)                   1321.4
==============================  ==========  ==========

The signed errors are −35.4 ppm and −0.8 ps.

Earlier runs
~~~~~~~~~~~~

The whole deck was run at tt and ss and the split at ff, the three corners side by side on three
cores, on the cells and bench of commit 47e1a81 with ``signoff sim signoff/stofrac.toml loop
--corner C`` outside CI. Those runs had TRIM_K 2170; the trim constant
was then set to 2122, which gives the same preset trim at every corner (4, 7 and 1 from count
differences of 122, 86 and 157), so the transistor figures stand for it. Every figure is from
the schematic, except ``model_error_pct``, which sets the model against it. The loop locks at
every corner.

==============================  ==========  ==========  =====================  ==========
figure                          tt          ss          ff                     run at ff
==============================  ==========  ==========  =====================  ==========
preset band, trim               7, 4        2, 7        14, 1
gain count difference           122         86          157
preset_vtune_v (V)              0.3329      0.3172      0.3305
ring deck against joined deck   +2648 ppm   −311 ppm    +5011 ppm
frequency_error_ppm             0.13        25.4        16.9                   settling
phase_error_ps                  6.3         21.9        2.9                    settling
count_errors                    0 of 120    0 of 120    0 of 10                transistors
power_mw                        8.19        5.25        13.49                  transistors
correction_sign_errors          0 of 94     0 of 118    0 of 9                 transistors
model_error_pct                 8.3         15.1        4.9                    transistors
deck_cpu_s                      1676.8      1430.6      195.5                  transistors
loop_cpu_s (probes and run)     1841.6      1576.8      360.8                  transistors
cpu_s (bench)                   1991.3      1718.6      1062.9
==============================  ==========  ==========  =====================  ==========

The signed frequency errors are +0.13, +25.4 and −16.9 ppm and the signed phase errors +6.3, +21.9
and −2.9 ps (positive: the divider lags). At ff the settling run took 572.4 CPU-seconds.

These runs shared the eight cores with the blocks bench at three corners for their first 12
minutes and with the logic bench for 2 minutes. Their loop CPU times with the probes, 30.7 and
26.3 minutes at tt and ss, lie 2.3 % above and 0.4 % below the timed runs of the previous cells
(30.0 and 26.4 CPU-minutes); the deck alone took 27.9 and 23.8 minutes. In the clean-clone CI
run of commit f77850a, with the other benches on the other cores, tt read 32.4 minutes with the
probes (29.3 for the deck). The split is taken only where the timed run lies above 30 minutes,
and running the whole deck is never the weaker check, so tt and ss stay on it. A timing of the
whole deck alone on the present cells was not made.

An earlier run of the same cells at commit 1dafba1, made while the blocks bench ran on the other
cores, gave the same transistor figures, model errors of 8.4, 15.3 and 4.9 % (the model's
modulus sequence was one division behind then) and loop CPU times 30 % higher. The first pump
levels (cells of commit a1cfeec, bench of commit d8ea606) gave 1.7, 29.7 and 5.4 ppm, 6.6, 25.5
and 1.2 ps and model errors of 9.3, 17.4 and 6.4 % on the whole deck at all three corners, with
the trim at its lowest code at tt and ff.

.. image:: ../plots/lock_tt.png

The lock transient at tt (run of commit c4900a9 above) shows the detector phase error at every divider edge (the modulator's
pattern of four divisions repeats in it) with the model's error from the same start, and vtune
below.

Swap sequence
-------------

The loop was first closed on behavioural stand-ins (``benches/behavioural``) and the blocks were
then swapped for transistors, with the loop locked at every step. The first two steps used the
stand-in ring's own table (3 GHz/V through 6.0 GHz at 0.20 V) in place of a ring bench. All runs
are at tt on the first-cut cells, with the stand-ins named in the first column.

=====================================  ===========  =========  ===========  ========  =======
stand-ins                              ring preset  frequency  phase error  count     CPU
                                                    (ppm)      (ps)         errors    (s)
=====================================  ===========  =========  ===========  ========  =======
all nine                               stand-in     −44.0      9.7          0 of 120  8
pfd, lf, vco, mmd, div16, clkbuf       stand-in     −44.2      9.9          0 of 120  282
vco, mmd, div16, clkbuf                stand-in     −34.3      8.8          0 of 120  451
mmd, div16, clkbuf                     ring bench   −48.6      11.4         0 of 120  804
div16, clkbuf                          ring bench   −50.4      10.5         0 of 120  1483
clkbuf                                 ring bench   −50.6      10.3         0 of 120  1669
none                                   ring bench   −49.1      10.5         0 of 120  1635
=====================================  ===========  =========  ===========  ========  =======

With the stand-in clkbuf the frequency is taken at the stand-in's output. The runs of the last
four rows were made side by side on one machine, which puts their CPU times above a run made
alone (1461 s for the whole deck). The first three rows ran before the stand-in divider's 25 ps
delay moved from Verilog into the event simulator.

Whole deck on the present pump
------------------------------

The whole deck at ss was run once on the two-stage balance amplifier, outside CI, with
``signoff sim signoff/stofrac.toml loop --corner ss`` in a copy of the work tree on top of commit
17e7e43 with the pump of commit 9c2a17d, where ss still ran the whole deck (schematic, beside the CI
run of commit 9c2a17d).

================================  ==========================
figure                            ss, whole deck
================================  ==========================
frequency error                   −18.3 ppm
phase error                       −1.8 ps
count errors                      0 of 120
wrong-sign corrections            0 of 93
power                             5.70 mW
model error                       1.1 %
CPU (deck, probes, bench)         29.0, 2.5, 34.2 minutes
================================  ==========================

On the one-stage amplifier the same deck settled 44.1 ps late with 24 of 117 corrections of the
wrong sign (CI run of commit f1603d7). The offset bench reads +6.3 ps at this preset, screened. The
whole deck at tt and ff on the present pump is in Timing on the redesigned pump, above.
