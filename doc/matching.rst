Matching
========

In the mismatch runs every ASAP7 device of the analog cells carries a random threshold offset
with a sigma of 10 mV. The offset is the BSIM-CMG instance parameter ``delvtrand``, drawn for
each device from a fixed seed, and seeds 1 to 16 are run at every corner. The passives are ideal
and carry no mismatch.

Threshold offsets
-----------------

``stofrac/mismatch.py`` writes a seeded deck in which every instance has a private copy of its
subcircuit, so every device of every instance draws its own offset. A subcircuit placed as
``x1`` and ``x2`` becomes ``inv__x1`` and ``inv__x2``, and an instance inside a cell is copied
along its path (``leg__xcp__x3``). Instance names and node paths are kept, so a bench can still
read ``v(xbias.ns)``. Only devices of the cells given on the command line are seeded. Devices
written in the bench itself (loads, switches) stay nominal.

``delvtrand=<volts>`` is appended to every statement of a copy whose instance name begins with
N, after its last continuation line and ahead of any inline comment. The values are drawn from
``numpy.random.default_rng(seed).normal(0, 0.010)`` in the order the copies are written, which is
the order of the instances in the bench, depth first. A seed, a bench and its cells therefore
always give the same offsets. A device that already carries ``delvtrand``, an instance of a
subcircuit that is not given, a cell file with statements outside a subcircuit, and a deck
without any seeded device are refused.

.. code-block:: sh

   python3 -m stofrac.mismatch cells/bias.sp cells/cp.sp cells/calref.sp --seed 4 \
       --bench benches/cal_match.sp --header tt.sp --output seed04.sp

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

Each deck carries a header of four lines: the model file, ``.temp``, and
``.param vdd=... rscale=... cscale=... cw=0.15f``. Each run folder holds a ``.spiceinit`` with
``set num_threads=1`` and the OSDI line.

=================  ==========  =======  ===========  ===============
corner             model file  VDD (V)  temperature  rscale, cscale
=================  ==========  =======  ===========  ===============
tt                 7nm_TT.pm   0.7      25 °C        1.0
cold crossing      7nm_SS.pm   0.665    −40 °C       1.2
fast-hot-low       7nm_FF.pm   0.665    125 °C       0.8
ss                 7nm_SS.pm   0.665    125 °C       1.2
ff                 7nm_FF.pm   0.735    −40 °C       0.8
=================  ==========  =======  ===========  ===============

Every run listed below exited cleanly and printed all of its figures, and every transient reached
its stop time.

Calibration current against the pump
------------------------------------

The trim sets the pump level from a count difference over the gain step ΔV = I_cal·R_d, where
I_cal is the calref replica of the unit current. An error of the pump current against I_cal goes
into the loop bandwidth one for one. About 7.5 % of the bandwidth budget is left for this term.

``benches/cal_match.sp`` holds one bias, one calref and the pump at code 7 with its output at
0.325 V. The pump is placed twice on the same subcircuit, and so with the same offsets, once with
the sink steered to the output and once with the source. The pump current is the mean of the
two. I_cal is (V_B − V_A)/R_d, which is the mean of the PMOS and NMOS replica currents of calref.
Both mirror chains settle to fixed levels, so the bench is one operating point (0.35 s). Without
offsets at tt it gives the same sink and source currents as ``benches/cp.sp`` (41.06 and 41.09
µA) and a ΔV within 0.3 mV of ``benches/calref.sp``. The operating point does not converge at
−40 °C or at ff unless every node has a 10 GΩ shunt (``.option rshunt``), which moves the ratio
by under 0.02 % at tt. For every seed at every corner the bias settles within 2 µV of I_unit·R of
its own start-up transient, so the operating point finds the state that the bias starts into.

The ratio of pump current to I_cal is normalised to the same bench without offsets at the same
corner (4.477 at tt). Offsets are placed on every device of bias, cp and calref. The pump and
I_cal columns are at tt, and the last column is sink against source at tt.

=======  =========  ==========  =====  ======  ========  =======  ======  ======  ============
seed     pump (µA)  I_cal (µA)  ratio  tt (%)  cold (%)  fhl (%)  ss (%)  ff (%)  up-dn tt (%)
=======  =========  ==========  =====  ======  ========  =======  ======  ======  ============
nominal       41.1        9.18  4.477       0         0        0       0       0          -0.1
1             57.6       13.08  4.402    -1.7      -1.4     -1.1    -0.9    -2.4          -6.3
2             85.5       15.59  5.483   +22.5     +27.9    +18.3   +18.0   +25.5          -3.7
3             77.9       13.04  5.977   +33.5     +45.7    +22.6   +22.1   +43.4         +29.8
4              7.9        2.83  2.794   -37.6     -56.8    -21.4   -22.4   -52.6         -34.9
5             69.5       13.99  4.969   +11.0     +15.0     +8.4    +7.7   +14.1         -15.0
6             76.0       14.18  5.362   +19.8     +26.4    +14.7   +14.0   +23.9         -18.6
7             28.7        7.19  3.997   -10.7     -12.0     -9.0    -9.8   -10.6         -11.1
8             48.1       12.24  3.929   -12.2     -15.7     -7.9    -7.6   -16.0         -28.4
9             38.3        9.67  3.963   -11.5     -15.1     -7.5    -7.5   -15.0          +0.1
10            32.5        7.12  4.560    +1.9      +3.2     +1.5    +1.8    +2.1         +15.9
11            17.5        5.33  3.292   -26.5     -35.5    -18.2   -19.0   -34.3          -0.1
12            48.2        9.76  4.939   +10.3     +14.4     +6.8    +6.3   +14.7         -30.0
13            20.4        5.57  3.655   -18.3     -26.3    -12.1   -12.6   -22.9          -9.7
14            72.9       15.63  4.664    +4.2      +4.0     +6.6    +6.5    +0.5         +36.0
15            46.4       15.02  3.086   -31.1     -36.5    -23.5   -23.8   -36.3          -7.2
16            18.3        5.37  3.411   -23.8     -34.4    -14.4   -15.1   -32.3         -52.9
worst                                   -37.6     -56.8    -23.5   -23.8   -52.6         -52.9
sigma                                    20.6      28.0     14.2    14.3    26.3          22.9
=======  =========  ==========  =====  ======  ========  =======  ======  ======  ============

The match is not met. At tt the worst seed (4) is 37.6 % low, and the 16 seeds span −37.6 to
+33.5 % with a sigma of 20.6 %, against about 7.5 %. At the cold crossing and at ff the worst
seeds reach −56.8 % and −52.6 %.

A +10 mV offset on each device in turn at tt (130 runs) puts 23.5 % rss of the ratio in cp,
8.4 % in calref and 6.6 % in bias. The largest single terms are the nr diode (Nnra −10.3 %, Nnrb
−6.9 %), the p1 diode (Np1a −8.2 %, Np1b −5.4 %), the fine segment f0 (Nf0a +7.8 %, Nf0b
+5.3 %), and the coarse segment c0, the sink and the sink replica (about +5.7 % each). Every
mirror runs close to weak inversion, where 10 mV moves a copy by 10 to 20 %. The pump copies the
unit current through three mirror stages (fine, coarse and sink) and calref through one, and no
device is common to both. Resizing the replica cannot close that gap, because the offset does
not shrink with the fin count.

The proposed fix is to take the calibration current from the pump itself. During the gain step
the pump's sink and source at the trial code would be steered into R_d, so ΔV = I_cp·R_d, and
only the passive ratio R_d/R1 and the step from the trial code to the chosen code would remain
between measurement and loop.

The same runs put ΔV at 49 to 272 mV at tt, against 160 mV nominal, so seed 4 cuts the count
difference to about a third. The V_M tap moves as well, from 275 to 341 mV (324 mV nominal),
because the difference of the PMOS and NMOS replica currents flows into the ladder. V_A falls
below the 0.20 V edge of the control window on eight seeds, down to 110 mV (seed 14). Sink
against source reaches −52.9 % at tt (seed 16), well beyond the pump's own 5 %, and is set
mostly by the sink against its replica (Nska, Nrka) and the source against its replica (Nsrb,
Nrrb).

Bias under mismatch
-------------------

In the beta multiplier I_unit·R is the difference of the gate-source voltages of the 1:4 NMOS
pair, 56.8 mV at tt. An offset on the pair or on the PMOS mirror adds to it almost directly. A
+10 mV offset on each of the eight devices of pair and mirror moves I_unit·R by 6 to 12 % (Nref1
−12.2 %, Nbig1 +10.6 %, Nbig2 +10.1 %, Npm1 +9.8 %, Npd1 −9.6 %, Nref2 −8.5 %, Npm2 +6.6 %, Npd2
−6.4 %), which is 26.6 % rss. The target is I_unit·R within ±20 % of the tt nominal (45.4 to
68.1 mV) over corners, crossings and seeds, and a start-up from en to 95 % of the final current
within 200 ns for the worst seed.

The runs use ``benches/bias.sp`` unchanged, with offsets on the 19 devices of bias. The mirror
copies and loads of the bench stay nominal. The percentages are against 56.8 mV, and the start-up
is in ns from en rising.

=======  =======  ======  =======  =========  ========  =========  ========  =======  ========  ======  ======
seed     tt (mV)  tt (%)  tt (ns)  cold (mV)  cold (%)  cold (ns)  fhl (mV)  fhl (%)  fhl (ns)  ss (%)  ff (%)
=======  =======  ======  =======  =========  ========  =========  ========  =======  ========  ======  ======
nominal     56.8    +0.0      3.4       43.8     -22.8        4.9      76.4    +34.5       2.7   +32.1   -18.7
1           74.9   +31.9      2.8       62.6     +10.3        3.7      93.7    +65.1       2.3   +62.7   +14.0
2           90.7   +59.9      2.3       78.6     +38.6        3.0     109.3    +92.5       2.0   +90.7   +41.4
3           69.5   +22.4      2.7       56.4      -0.7        3.7      88.6    +56.1       2.3   +52.0    +5.2
4           24.1   -57.5      8.2       10.2     -82.1       23.4      43.9    -22.7       4.8   -25.5   -75.6
5           80.9   +42.6      2.2       68.3     +20.4        2.7     100.0    +76.2       1.9   +72.1   +25.5
6           88.1   +55.2      2.3       75.6     +33.2        2.9     107.1    +88.7       2.0   +86.7   +36.9
7           43.4   -23.6      5.1       30.0     -47.2        9.0      63.5    +11.8       3.6   +10.4   -44.0
8           64.1   +12.8      3.0       51.0     -10.2        4.1      83.3    +46.7       2.5   +43.2    -4.8
9           61.5    +8.4      4.1       48.4     -14.7        6.3      81.8    +44.0       3.1   +42.6   -12.1
10          53.0    -6.6      3.5       39.6     -30.2        5.2      73.2    +29.0       2.8   +27.3   -26.8
11          37.4   -34.2      5.3       23.3     -59.0       10.4      58.0     +2.2       3.6    +1.0   -57.2
12          57.8    +1.8      3.5       43.9     -22.6        5.2      78.6    +38.4       2.7   +34.9   -18.0
13          49.8   -12.2      3.3       36.9     -34.9        4.7      69.5    +22.4       2.7   +20.3   -30.3
14          87.0   +53.3      2.3       74.2     +30.6        2.9     106.0    +86.7       2.0   +84.8   +33.8
15          73.8   +30.0      2.5       61.0      +7.5        3.2      92.7    +63.3       2.1   +60.1   +12.6
16          36.8   -35.2      4.4       22.1     -61.0        7.7      58.1     +2.3       3.2    +0.5   -56.7
worst       90.7   +59.9      8.2       10.2     -82.1       23.4     109.3    +92.5       4.8   +90.7   -75.6
=======  =======  ======  =======  =========  ========  =========  ========  =======  ========  ======  ======

I_unit·R is not met. It moves by about 20 mV sigma at every corner, so the 16 seeds at tt span
24.1 to 90.7 mV (−57.5 to +59.9 %) and 11 of them lie outside ±20 %. Over corners, crossings and
seeds the range is 10.2 mV (cold crossing, seed 4, −82.1 %) to 109.3 mV (fast-hot-low, seed 2,
+92.5 %). Without offsets the cold crossing (−22.8 %), the fast-hot-low crossing (+34.5 %) and
ss (+32.1 %) miss the target as well, because the gate-source difference is close to PTAT.

The start-up is met. The worst seed starts in 23.4 ns (cold crossing, seed 4), and no seed stays
at zero current. After start-up the sense node sits below 35 mV for seeds 4, 11 and 16 at tt and
at the cold crossing, so the kick device is off and these low currents are operating points of
the multiplier itself. The margin is small. Seed 4 at the cold crossing leaves 0.79 µA, and the
same seed with its offsets scaled by 1.25 collapses to 0.16 µA. The start-up figure of the bench
follows 95 % of whatever final current it finds and reports that collapse as a 44 ns start, so
the start-up must be judged together with the final current.

The proposed fix is to set I_unit from a fixed fraction of the supply across R through an
amplifier-regulated voltage-to-current stage. I_unit·R then follows VDD (±5 %) and the input
offset of the amplifier, roughly 15 mV rss against 0.2 V, and has no temperature slope.

Runs
----

The tables come from the tree at 969284c with the matching files added, run in
``/tmp/stofrac/match``. Each run folder holds the seeded decks (``nominal.sp``, ``seed01.sp`` to
``seed16.sp``) and their logs.

=========================  ==================================================  ==================
figure                     runs                                                folder
=========================  ==================================================  ==================
calibration table          cal_match, nominal and seeds 1 to 16, five corners  ``cal/<corner>/``
bias table                 bias, nominal and seeds 1 to 16, five corners       ``bias/<corner>/``
sensitivities              cal_match at tt, +10 mV on one device a run         ``sens/``
sense node after start-up  bias with the sense node printed, seeds 4, 11, 16   ``diag/``
calref taps at tt          cal_match with the taps printed, seeds 1 to 16      ``diag/``
collapse margin            bias at the cold crossing, seed 4, 12.5 to 20 mV    ``stretch/``
sign of delvtrand          one-device deck, gate swept                         ``probe/``
=========================  ==================================================  ==================

Not met
-------

==================================  ================  =============================================
item                                target            worst over 16 seeds
==================================  ================  =============================================
pump current against I_cal, tt      about ±7.5 %      −37.6 % (seed 4)
pump current against I_cal, cold    about ±7.5 %      −56.8 % (seed 4)
I_unit·R over corners and seeds     ±20 % of 56.8 mV  +92.5 % (fhl, seed 2), −82.1 % (cold, seed 4)
I_unit·R without offsets            ±20 % of 56.8 mV  +34.5 % (fhl), −22.8 % (cold)
sink against source at 0.325 V, tt  5 %               −52.9 % (seed 16)
V_A at tt                           0.20 V or more    110 mV (seed 14)
==================================  ================  =============================================
