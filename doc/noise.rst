Jitter estimate
===============

ngspice has no periodic noise analysis and its devices are silent in transient, so the loop's
jitter is an estimate from simulated sensitivities and device noise. Each source is simulated or
computed on its own at the lock point of a case, carried through its own transfer in the linear
model to the output phase and integrated from 10 kHz to 100 MHz. The jitter of a noiseless run is
never given as random jitter. The fractional row adds the modulator's quantization noise, taken
from the noiseless event-driven model, and names it as the modulator's part.

The blocks bench makes the estimate at every corner after the reference spur
(``stofrac.measurements.noise.jitter_figures``), and ``make budget CORNER=ss`` runs that bench into
``build/budget/ss``, prints the table by source with the run that made each line and writes
``plots/phase_noise_ss.png``, the output phase noise L(f) = S_φ/2 by source at the case that sets
the integer row. The bench keeps every case's spectra and figures in ``noise.json`` in its run
folder, which ``python3 -m stofrac.measurements.noise report`` and ``plot`` read.

Cases
-----

Each case runs the model's band search and trim on the event-driven model, and the linear loop is
taken at the band and control voltage where it locks, with the pump level of its trim code scaled
by the pump's window shape and with I_cal at its measured value. The ring's gain at every lock
point comes from two ring runs 10 mV either side (Blocks bench page), never from the interpolant.

===========================  ===============================  ==============================
row                          cases                            figure
===========================  ===============================  ==============================
``jitter_integer``           N = 19, 22 and 24                ``jitter_integer_ps``, worst
``jitter_fractional``        N = 19.5, 21.5 and 23.5          ``jitter_fractional_ps``, worst
===========================  ===============================  ==============================

The bench also prints ``ring_pn_1mhz_dbc`` and ``ring_fom_db`` of the ring at the case that sets
the integer row, as information.

Sources and transfers
---------------------

The loop gain L(s) is the model's (``model.LoopGain``), with the Tref/2 sampling delay. Noise at
the detector input reaches the output as N² times the squared magnitude of L/(1 + L), and noise of
the free-running ring as the squared magnitude of 1/(1 + L). Every density is one-sided, in rad²/Hz, and the jitter is
sqrt(∫S_φ df)/(2π f_out) by the trapezoid rule on 401 log points.

Ring
   The ring's phase noise at the lock band and voltage, from its impulse sensitivity and the
   device noise at the cycle's bias points (Ring page, ``stofrac.measurements.ringnoise``), high-passed by the
   loop. The always-on bypass is held from the supply, so its noise current enters vring with the
   header's. The noise deck prints the bypass's own part of vring's noise, and the bypass is taken
   as a source of its own with vring's impulse sensitivity. Its part of the ring's term is printed
   beside it (``its bypass`` in each case line, ``of which the ring's bypass`` in the budget
   report) and is not added to the device noise a second time.

Pump and bias
   ``benches/pumpnoise.sp`` holds the bias and the pump at the case's trim code with the output at
   the lock voltage, both currents steered into the dummy and ``cal`` low. A steering pump passes
   its current noise to the filter only while both switches point at it, which in lock is the
   detector's reset pulse. With both switches steered to the output, no DC point holds the balance
   amplifier, because the balance is an average over the cycle (its ``pg`` falls to the rail and
   the source runs about ten times the sink). The deck therefore reads the noise at the idle point,
   as the short-circuit noise current that source and sink deliver into their steering node: a
   zero-valued source at the dummy node is the noise input, and ``inoise`` is that current. The
   sweep runs from 1 kHz to 100 GHz. The spectrum at the filter is the sum over the harmonics of
   the reset-pulse window (share d of the period), which gives d times a white level and d² times
   flicker well below the reference. It is referred to the detector input as i_n·2π/Icp.
   Holding the node opens the balance loop, so the low-frequency noise of the sink, which the
   source follows in lock, is counted in full, and the static phase offset, which lengthens one
   side's pulse, is not counted.

R1 and R3
   The resistors are ideal, so their noise is 4kTR at the corner's temperature (the ``.temp`` of
   its model header) through the filter to vtune with the pump's output open, times K_vco/f, and
   high-passed by the loop. The filter's transfers are solved by nodal analysis. They match
   ``.noise`` of ``cells/lf.sp`` at ss to 1e-4 at 1, 10 and 100 MHz (a one-off run, whose three
   figures are kept in ``tests/test_noise.py``).

Reference input, detector and divider
   ``benches/edgenoise.sp`` finds the threshold of the detector's input inverter by a DC sweep of
   its input through 200 Ω and integrates ``.noise`` of its output there from 10 kHz to 1 THz. The
   divider's output inverter is copied into the deck with the cell's sizes, because its input
   inside the mmd is a dynamic TSPC node that no DC point holds at its threshold, and it drives a
   detector input, the logic's 2 fF and 1 fF for the retiming clock gates. The latches are held in
   reset during the sweeps, which keeps them out of the operating point.
   ``benches/edgeslew.sp`` runs the reference through 200 Ω with 15 ps edges and the mmd at the
   lock frequency into the detector and reads each node's slew between 45 and 55 % of the supply.
   The edge jitter of each stage is its threshold noise over its slew, and the three add in power
   to a white jitter σ per comparison, whose one-sided phase density at the detector input is
   8π² f_ref σ². Both decks run once a corner, at N = 21.5. A stage's noise held at its
   threshold overstates what an edge that passes through it collects.

Modulator (fractional mode)
   ``stofrac.models.fracspur.modulator_phase_noise`` gives the output phase density of the noiseless
   event-driven model at the case, with the pump's fitted source and sink levels and so their
   mismatch. It is integrated on its own
   frequency grid, so a narrow line keeps its power, and added in power to the device noise.

Figures
-------

The figures below come from the blocks bench at tt, ss and ff in the sign-off run of commit f773db0
(branch of the half-gain ring, schematic), on the half-gain ring, the doubled pump, R3 at 1.65 kΩ with
C3 at 0.98 pF, and TRIM_K 1646. They are estimates from simulated sensitivities and device noise, in
ps rms from 10 kHz to 100 MHz. The lock points, gains and bandwidths are the model's after its band
search and trim, with the ring's gain measured on the schematic 10 mV either side. The bypass's part
is included in the ring's column.

============  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====
case          band  trim  vtune (V)  K_vco (GHz/V)  f_c (MHz)  ring  of it,   pump  R1    R3    edges  total
                                                                     bypass
============  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====
tt, N = 19    8     3     0.3447     −4.53          3.80       0.34  0.17     0.64  0.87  0.54  0.07   1.25
tt, N = 22    7     4     0.2815     −4.88          3.92       0.32  0.13     0.65  0.80  0.49  0.07   1.19
tt, N = 24    6     4     0.2834     −5.34          3.93       0.30  0.12     0.65  0.80  0.49  0.07   1.19
tt, N = 19.5  8     3     0.3183     −4.90          4.00       0.41  0.15     0.65  0.90  0.56  0.07   2.12
tt, N = 21.5  7     4     0.3066     −5.01          4.11       0.31  0.13     0.64  0.82  0.51  0.08   1.97
tt, N = 23.5  6     4     0.3064     −5.46          4.09       0.30  0.13     0.64  0.82  0.51  0.08   1.86
ss, N = 19    3     5     0.3217     −3.79          3.66       0.47  0.17     0.56  0.93  0.58  0.10   1.32
ss, N = 22    2     6     0.2521     −3.65          3.40       0.46  0.14     0.56  0.80  0.50  0.10   1.20
ss, N = 24    1     6     0.2620     −3.94          3.37       0.45  0.14     0.55  0.80  0.50  0.10   1.19
ss, N = 19.5  3     6     0.2885     −3.70          3.83       0.52  0.16     0.57  0.86  0.54  0.10   1.74
ss, N = 21.5  2     6     0.2850     −3.94          3.71       0.46  0.15     0.56  0.85  0.53  0.10   1.61
ss, N = 23.5  1     6     0.2925     −4.20          3.64       0.46  0.15     0.56  0.84  0.52  0.10   1.54
ff, N = 19    14    1     0.3719     −4.69          3.49       0.28  0.15     0.60  0.76  0.46  0.05   1.10
ff, N = 22    13    2     0.3172     −6.66          4.67       0.23  0.11     0.62  0.80  0.49  0.06   1.15
ff, N = 24    12    2     0.3155     −7.23          4.65       0.25  0.11     0.62  0.80  0.49  0.06   1.15
ff, N = 19.5  14    2     0.3473     −5.48          4.35       0.26  0.12     0.60  0.77  0.47  0.06   2.86
ff, N = 21.5  13    2     0.3365     −6.30          4.52       0.23  0.12     0.61  0.79  0.48  0.06   2.72
ff, N = 23.5  12    2     0.3332     −6.95          4.57       0.25  0.12     0.61  0.79  0.48  0.06   2.55
============  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====

The fractional totals hold the modulator's part of the noiseless model, added in power to the device
noise: 1.67, 1.56 and 1.42 ps at tt, 1.18, 1.03 and 0.93 ps at ss and 2.64, 2.48 and 2.28 ps at ff, at
N = 19.5, 21.5 and 23.5. The run printed ``jitter_integer_ps`` 1.2541 at tt, 1.32132 at ss and 1.15187
at ff, and ``jitter_fractional_ps`` 2.11836, 1.73756 and 2.86336, against the specification's 3 and
14 ps (12 ps stretch) and the stretch row's 1.5 ps for integer jitter. The integer row is set at ss,
N = 19. The ring at the case that sets the integer row of each corner gives −99.37 dBc/Hz at 1 MHz
and a figure of merit of −163.79 dB at tt, −97.39 dBc/Hz and −163.76 dB at ss, and −98.54 dBc/Hz and
−162.69 dB at ff. The edge jitter per comparison is 296 fs at tt, 412 fs at ss and 211 fs at ff, as
on the earlier cells, whose detector and divider are unchanged.

Earlier cells
~~~~~~~~~~~~~

In the CI run of commit a954171, on the ring at its full gain, the pump at half its present levels
and R3 at 3.3 kΩ with C3 at 0.49 pF, the integer row was set at tt, N = 19 (band 9, trim 3,
−8.86 GHz/V, 3.79 MHz): R1 1.73, R3 1.52, pump and bias 0.92, ring 0.35 and edges 0.07 ps, 2.50 ps
in all. At ss, N = 19 gave R1 1.64, R3 1.46, pump and bias 0.79, ring 0.46 and edges 0.10 ps,
2.38 ps in all, and at ff 2.22 ps. Against those, R1 fell to 50 to 57 % at N = 19, R3 to 35 to 40 %
and the pump and bias to 69 to 72 %, while the ring's term stayed where it was. ``jitter_fractional_ps``
was 3.09, 2.59 and 3.54 ps at tt, ss and ff.

The table below is from one run of the blocks bench at ss on the earlier cells (``make budget
CORNER=ss``, that is ``signoff sim signoff/stofrac.toml blocks --corner ss --out build/budget/ss``, on
the schematic of the cells of commit 6410168 with changes in the work tree), the run that drew
``plots/phase_noise_ss.png``. ``make budget`` has not been run on the present cells, so the plot is
still of the earlier ones.

=========  ====  ====  =========  =============  =========  ====  ====  ====  ====  =====  =====
case       band  trim  vtune (V)  K_vco (GHz/V)  f_c (MHz)  ring  pump  R1    R3    edges  total
=========  ====  ====  =========  =============  =========  ====  ====  ====  ====  =====  =====
N = 19     3     6     0.3128     −6.46          3.57       0.46  0.77  1.63  1.45  0.10   2.36
N = 22     1     7     0.3295     −7.45          3.91       0.40  0.77  1.55  1.39  0.10   2.26
N = 24     0     7     0.3284     −7.68          3.71       0.43  0.75  1.51  1.34  0.10   2.20
N = 19.5   3     6     0.2933     −6.21          3.36       0.53  0.74  1.58  1.40  0.09   2.58
N = 21.5   2     7     0.2814     −6.26          3.39       0.46  0.70  1.43  1.27  0.10   2.35
N = 23.5   1     7     0.2760     −6.35          3.16       0.46  0.67  1.38  1.22  0.09   2.21
=========  ====  ====  =========  =============  =========  ====  ====  ====  ====  =====  =====

Its fractional totals hold the modulator's part, 1.17, 1.08 and 0.91 ps at N = 19.5, 21.5 and 23.5.
The pump deck got its 1 TΩ node shunts after this run, because its operating point failed at ff
(−40 °C); at ss they move the pump's noise current by less than 1e-5.

Half-gain ring
--------------

The ring at half its gain (Ring page) was run through the blocks bench at tt, ss and ff (``signoff sim
signoff/stofrac.toml blocks --corner CORNER --out build/blocks_CORNER``, work tree on top of commit
44a44fa), with the pump, filter and TRIM_K of that commit, so the trim codes rose to 7 to 12 to
make up for the lower gain. The bypass's part is included in the ring's column.

===========  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====
case         band  trim  vtune (V)  K_vco (GHz/V)  f_c (MHz)  ring  of it,   pump  R1    R3    edges  total
                                                                    bypass
===========  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====
tt, N = 19   8     9     0.3445     −4.53          3.62       0.34  0.17     0.74  0.90  0.79  0.07   1.45
tt, N = 22   7     10    0.2811     −4.87          3.73       0.32  0.13     0.76  0.83  0.73  0.07   1.38
tt, N = 24   6     10    0.2831     −5.32          3.74       0.30  0.13     0.76  0.83  0.73  0.07   1.37
ss, N = 19   3     11    0.3214     −3.78          3.48       0.47  0.17     0.69  0.97  0.86  0.10   1.54
ss, N = 22   2     12    0.2516     −3.64          3.22       0.46  0.14     0.70  0.84  0.74  0.09   1.40
ss, N = 24   1     12    0.2615     −3.93          3.19       0.45  0.15     0.70  0.83  0.74  0.09   1.39
ff, N = 19   14    7     0.3717     −4.64          3.27       0.29  0.15     0.67  0.78  0.67  0.05   1.26
ff, N = 22   13    8     0.3174     −6.67          4.45       0.23  0.11     0.73  0.83  0.72  0.06   1.34
ff, N = 24   12    8     0.3155     −7.25          4.44       0.25  0.11     0.73  0.83  0.72  0.06   1.34
===========  ====  ====  =========  =============  =========  ====  =======  ====  ====  ====  =====  =====

The runs printed ``jitter_integer_ps`` 1.45321 at tt, 1.54392 at ss and 1.33925 at ff, against 2.50 ps at tt in
the last CI run (commit a954171), where N = 19 gave R1 1.73, R3 1.52, pump and bias 0.92, ring
0.35 and edges 0.07 ps. ``jitter_fractional_ps`` was 2.3864 at tt, 1.92455 at ss and 2.94713 at ff. The ring at
the case that sets the integer row gives −99.39 dBc/Hz at 1 MHz and a figure of merit of
−163.81 dB at tt (−99.15 dBc/Hz and −163.42 dB in the last CI run) and −97.39 dBc/Hz and
−163.77 dB at ss (−97.4 dBc/Hz and −163.8 dB above), and −98.47 dBc/Hz and −162.62 dB at ff. The bypass makes 10 to 28 % of the ring's
term in power. The blocks bench took 1001.9 CPU-seconds at tt, 1718.5 at ss and 947.2 at
ff, against 921.7, 1708.5 and 1005.8 in the last CI run.

Compared with the plan
----------------------

The architecture's Budgets section set, at ss, 2.0 ps for the ring, 0.9 ps for pump and bias,
0.9 ps for R1 and R3 and 0.9 ps for the reference path, 2.55 ps in all, for a ring of 3 GHz/V. The
half-gain ring measures 3.6 to 4.2 GHz/V at the ss lock points of the sign-off run of commit f773db0
and up to 7.2 GHz/V at ff, against 6.2 to 7.7 and up to 12.6 GHz/V on the earlier ring. A source that
reaches the ring through vtune grows with the gain over the pump current at a fixed bandwidth, so
R1 and R3 together give 1.10 ps at ss, N = 19 (2.20 ps on the earlier cells), still above the plan's
0.9 ps. The pump and bias give 0.56 ps against 0.9, and the ring itself, at −97.4 dBc/Hz at 1 MHz
against the plan's −86.5, 0.47 ps in place of 2.0. The plan took the bandwidth at the trim's low edge,
and these cases take the trim that the model sets, with I_cal at its measured ratio.

CPU
---

The estimate adds these ngspice runs to the blocks bench at a corner, measured at ss in the
``make budget CORNER=ss`` run of commit 6410168 on the earlier cells, whose ring pairs were 5 mV either
side. The blocks bench took 1089.8 CPU-seconds there in all. The pairs are now 10 mV either side, and
the counts are the same.

=================================  ==========  ===================
runs                               count       CPU-seconds
=================================  ==========  ===================
``benches/edgenoise.sp``           1           3.2
``benches/edgeslew.sp``            1           6.2
``benches/pumpnoise.sp``           6           0.5 each, 3.1
``benches/ring.sp`` at ± 5 mV      6           2.8 to 3.5 each, 19.3
ring noise (Ring page)             6           21.3 to 22.8 each, 132.1
=================================  ==========  ===================

The ring runs at ± 5 mV are those of the three lock points (N = 22, 19.5 and 23.5) that the loop
rows' cases do not share.
