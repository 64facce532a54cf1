Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not reach. Each block's
shortest bench was run once at four crossings, outside CI, on the schematic with junction areas and
0.15 fF wire loads:

=====================  ===========  ========  =========  ========
crossing               devices      supply    temp       passives
=====================  ===========  ========  =========  ========
slow-cold              ss           0.665 V   −40 °C     ×1.2
fast-hot-low           ff           0.665 V   125 °C     ×0.8
ss, passives low       ss           0.665 V   125 °C     ×0.8
ff, passives high      ff           0.735 V   −40 °C     ×1.2
=====================  ===========  ========  =========  ========

The runs put each corner's model card (``7nm_SS.pm`` or ``7nm_FF.pm``), temperature, supply and
passive scale in front of the cells by hand. Nothing here is judged by the sign-off command. Every
block works at every crossing that was run. On the half-gain ring the ring's gain bends by more than
8 % over the lock range at every corner and crossing, and the blocks bench can't run at slow-cold
(detector deck); both stand in ``signoff/pending``. The doubled pump's deck keeps its source within
1.62 % of the sink at every corner and crossing (Pump page).

Ring
----

Ring deck (``benches/ring.sp``) through ``python3 -m stofrac.benches.ringsweep run``, with the loop's loads,
on the half-gain ring (Ring page). The range needs band 0 at 0.20 V above 6.0 GHz and band 15 at 0.45 V below
4.75 GHz, every pair of adjacent bands overlapping by at least 20 % of their step, and the tuning from V_M to
either window edge larger than half the corner's largest step. Every corner and crossing was swept at 0.20, 0.25,
0.30, V_M, 0.35, 0.40 and 0.45 V on the cell of commit f773db0 (schematic).

=====================  ===============  ================  ===========  ============  ===============
corner                 band 0 at        band 15 at        smallest     steps (%)     tuning from V_M
                       0.20 V (GHz)     0.45 V (GHz)      overlap (%)                to the edges (%)
=====================  ===============  ================  ===========  ============  ===============
tt                     10.79            2.33              88           8.2 to 10.0   9.3, 7.8
ss                     6.81             1.40              65           8.5 to 10.7   6.7, 9.0
ff                     17.25            4.14              127          7.7 to 10.3   11.3, 6.8
slow-cold              7.55             1.45              58           8.8 to 11.5   11.2, 6.0
fast-hot-low           13.13            3.32              87           7.3 to 10.3   6.6, 8.6
ss, passives low       8.43             2.03              69           7.8 to 11.1   6.7, 8.9
ff, passives high      14.09            2.87              89           5.7 to 10.5   11.4, 6.9
=====================  ===============  ================  ===========  ============  ===============

Slow-cold has the least tuning to spare, 6.0 % above V_M against half of its largest step, 5.75 %.
The local gain over each lock range comes from ``python3 -m stofrac.benches.ringsweep lock`` on the same
sweeps (Ring page, Local gain over the lock range), with a ring run 10 mV either side of each point.
The flatness is the worst over every band the search can pick for N = 19 to 24, and k is
``|df/dV|/f`` at the three lock points.

=====================  =============  =============  ======================
corner                 k (1/V)        flatness (%)   lock bands (N = 19,
                                                     21.5, 24)
=====================  =============  =============  ======================
tt                     0.89 to 0.95   -24.0          8, 7, 6
ss                     0.65 to 0.80   -14.0          3, 2, 1
ff                     0.96 to 1.21   -27.9          14, 13, 12
slow-cold              0.49 to 0.83   -75.3          3, 2, 1
fast-hot-low           0.87 to 0.93   -8.5           12, 11, 9
ss, passives low       0.74 to 0.78   -10.0          6, 5, 3
ff, passives high      1.04 to 1.29   -32.5          11, 9, 8
=====================  =============  =============  ======================

k_max/k_min is 2.64 over the 21 lock points (1.99 on the earlier ring, whose k ran 1.16 to 2.30/V). The
gain holds within 8 % over the lock range at no corner, which stands in ``signoff/pending``.

Loop after trim
---------------

``python3 -m stofrac.benches.crossings --crossing NAME`` runs the blocks bench at a crossing in
``build/crossings/NAME``: the ring on the same grid as at the sign-off corners (the window's four even
steps and the taps), the model's band search and trim for N = 19, 21.5 and 24 with I_cal at ±5 %, and
the ring's gain measured 10 mV either side of each lock point. Its six cases give the trimmed
bandwidth, the phase margin and the jitter at the crossing. The pump bench is not run at the
crossings. Its bandwidth row reads the N = 21.5 case at V_M with I_cal at nominal, and the blocks
bench's two N = 21.5 cases take the same case with I_cal 5 % either side of nominal, at the lock
point, so they stand for it. Bandwidth and margin are model figures on the schematic's pump levels and gain.

The sign-off corners' rows come from the sign-off run of commit f773db0 and the crossings' from
``python3 -m stofrac.benches.crossings --crossing NAME`` on the same cells (clone of commit 2f10c4b, schematic,
TRIM_K 1646, which was chosen on the three corners and not on these runs). At slow-cold the bench stopped on the
detector deck, whose operating point fails at -40 °C on slow devices (it failed there on the earlier cells too),
so slow-cold has no figures on these cells; that stands in ``signoff/pending``.

=====================  ================  ==============  ==============  ===========  ===========  ==========
corner                 bandwidth (MHz)   phase margin    gain at lock    trim codes   lock time    jitter,
                                         (°)             (GHz/V)                      (µs)         integer (ps)
=====================  ================  ==============  ==============  ===========  ===========  ==========
tt                     3.80 to 4.52      62.8            4.53 to 5.34    3 to 5       11.42        1.25
ss                     3.37 to 4.01      60.0            3.79 to 3.94    5 to 7       12.51        1.32
ff                     3.49 to 4.65      65.3            4.69 to 7.23    1 to 2       11.42        1.15
slow-cold              not run                                                                      
fast-hot-low           3.83 to 4.48      65.5            4.41 to 5.30    4 to 5       11.42        1.18
ss, passives low       3.62 to 4.02      65.8            3.70 to 4.46    5 to 6       11.42        1.11
ff, passives high      3.54 to 4.62      57.2            5.67 to 6.49    1 to 2       11.42        1.44
=====================  ================  ==============  ==============  ===========  ===========  ==========

Every case lies inside the row's 2.8 to 5.2 MHz and above the specification's 55° of margin. The margin
at ff with large passives (57.2° at N = 19, I_cal −5 %, trim 2) is under the stretch row's 60°. On the
model with that crossing's fitted parameters R3 at 3.3 kΩ and C3 at 0.49 pF would give 60.9° there, and
that choice stands open in ``signoff/pending``. Each crossing's blocks bench took 12.2 to 13.9
CPU-minutes (fast-hot-low 730.7, ss with small passives 759.5 and ff with large passives 833.9
CPU-seconds, three crossings side by side with other runs).

The earlier cells (commit 8a49ef6, TRIM_K 3037, gain read 5 mV either side) gave 3.27 to 4.82 MHz over the
seven, margins of 60.8 to 67.7° and gains of 6.26 to 12.55 GHz/V at the lock points.

Static offset
-------------

``python3 -m stofrac.benches.crossings --crossing NAME --bench offset`` runs the offset bench's nominal
points at a crossing in its own run folder, ``build/crossings/NAME/offset``, at most ``--jobs`` ngspice
runs at a time (two by default). The crossing's header and the offset bench's seven cells (bias, pfd,
cp, lf, calref, vco and clkbuf) are written there as for the blocks bench, and the offset bench's own
code does the rest, as at a sign-off corner (Pump page, Testbenches): the taps, the band
search and trim for N = 19, 21.5 and 24, the ends of each case's lock range, every point screened
with its trim's charge slope, and the worst point run again at the full step. The command prints the
offset bench's lines for the crossing, ``static_offset_NAME_ps`` and ``static_offset_signed_NAME_ps``
among them, then the crossing's signed static offset and ``cpu_s``. Any failed run fails the command.

No seeds are run at the crossings. The sign-off's seeds go to the worst of tt, ss and ff, chosen by
the bench from its nominal figures, and a crossing's figure is on the nominal devices alone, so it
reads against the 30 ps row only with the seed spread of that worst corner in mind.

The four crossings were run on the half-gain ring and the doubled pump (schematic, ``python3 -m
stofrac.benches.crossings --crossing NAME --bench offset --jobs 2`` in a clone of commit 2f10c4b, whose
cells are those of commit f773db0, the four side by side beside a run of the whole deck).

=====================  ===========  ===============  ===================  =========  =======
crossing               static       where            lock ranges from     preset     CPU
                       offset (ps)  (trim, vtune)    V_M (mV)             (ps)       (s)
=====================  ===========  ===============  ===================  =========  =======
slow-cold              −12.61       3, 0.2607 V      −50.0 to +81.0       +0.62      425
fast-hot-low           +19.31       4, 0.3537 V      −47.0 to +45.1       +8.43      275
ss, passives low       +9.24        5, 0.3600 V      −55.7 to +53.9       +4.05      311
ff, passives high      −11.23       1, 0.3099 V      −39.3 to +49.0       +2.34      315
=====================  ===========  ===============  ===================  =========  =======

The CPU column is the user and system time of each command. At fast-hot-low the figure repeats that of
an earlier run of commit 4c19226 on the same cells.

Every case takes trim 4 (bands 12, 11 and 9 for N = 19, 21.5 and 24), whose charge slope reads
27.16 µA on the screening step and 30.58 µA at the full step. The largest is a screened figure, at
the high end of N = 19's lock range. The worst screened point, the high end of N = 21.5's range at
0.3535 V (+20.45 ps), reads +9.43 ps at the full step. A scratch script that ran the offset bench's
full-step secant at the N = 19 point on the same cells (two ripple runs, 41 CPU-seconds) read
+13.89 ps there, so at this crossing the screen reads 5 to 11 ps high.

Dividers and buffer
-------------------

The mmd was run at 1.2 times band 0 at about 0.20 V of the earlier ring. Its crossing frequencies
were set by hand, because the bench picks its input frequency from the supply and can't tell
fast-hot-low from ss. div16 was checked over 8 periods at 17 GHz, and clkbuf at 6 GHz into 20 fF.
These runs were made on the cells before the ring's rework. The dividers did not change, and on the
reworked ring's sweeps the fastest ring that the band search visits for N = 19 to 24 is band 0 at
V_LO at ss (about 6.7 GHz) and slow-cold (about 7.4 GHz), band 4 at V_M at tt (6.83 GHz), and
band 8 at V_M at ff (8.27 GHz), each under the mmd's input here divided by 1.2. The fastest band
at 0.20 V (17.6 GHz at ff) is reached only outside calibration, before vtune has settled.

=====================  ==========  ============  ================  =================
corner                 mmd input   mmd errors    div16 ratio       clkbuf slower
                       (GHz)                                       edge, duty
=====================  ==========  ============  ================  =================
tt                     12          0 of 61       16 every period   8.1 ps, 49.5 %
ss                     8.1         0 of 61       16 every period   13.8 ps, 48.9 %
ff                     17          0 of 61       16 every period   4.9 ps, 49.6 %
slow-cold              9.5         0 of 61       16 every period   10.7 ps, 49.2 %
fast-hot-low           12.5        0 of 61       16 every period   6.8 ps, 49.7 %
ss, passives low       8.9         0 of 61       16 every period   10.5 ps, 49.4 %
ff, passives high      15.5        0 of 61       16 every period   6.3 ps, 49.6 %
=====================  ==========  ============  ================  =================

The mmd miscounts at 17 GHz at tt and at 12 GHz at ss, so its margin above the fastest band is
thin. The mmd bench now finds its own requirement from the ring's runs and prints its
highest counting input (Ring page); the crossings were not run again with it.

Pump and calibration reference
------------------------------

The doubled pump's figures at the corners and crossings (steps 10.52 to 11.02 %, source within 1.62 %
of the sink, I_cal within 2.38 % of its design ratio) are on the Pump page. The tables below are of the
earlier pump. ``benches/pump.sp`` at the 16 codes at V_M and at codes 0, 7 and 15 at 0.20 and 0.45 V, and
``benches/taps.sp``, without offsets, on the schematic of the cells and decks of commit 8a49ef6
(levels set by the tree with ``vref`` at 0.117·VDD, pump failure notes). Each corner got the header of ``stofrac/benches/crossings.py``
and ran two decks at a time through ``stofrac.benches.bench.Runs`` from a scratch script in
``build/pump_corners``. Level steps must lie within 10.5 to 11.5 %, sink against source and I_cal
against its design ratio within 5 %. Mismatch and I_cal error are the worst over the 22 pump runs.

=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================
corner                 steps (%)     mismatch   I_cal     V_M      V_A      V_B      V_LO     V_HI     ΔV       V_M source,
                                     (%)        err. (%)  (V)      (V)      (V)      (V)      (V)      (V)      precharge (kΩ)
=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================
tt                     10.95–10.98   +1.08      −0.41     0.325    0.252    0.409    0.213    0.426    0.158    17.6, 6.8
ss                     10.66–10.79   −6.63      +3.49     0.309    0.250    0.400    0.203    0.404    0.150    22.7, 8.0
ff                     10.97–11.00   +1.24      −0.58     0.341    0.261    0.429    0.224    0.447    0.168    13.2, 5.4
slow-cold              10.97–11.00   −10.14     +5.37     0.309    0.241    0.386    0.203    0.404    0.146    23.1, 7.9
fast-hot-low           10.55–10.75   −4.17      +2.84     0.309    0.247    0.400    0.203    0.404    0.153    14.8, 5.6
ss, passives low       10.73–10.85   +3.13      −1.63     0.309    0.242    0.393    0.203    0.404    0.151    18.8, 6.0
ff, passives high      10.96–11.02   +0.76      −0.41     0.341    0.262    0.430    0.224    0.447    0.168    17.2, 7.5
=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================

Levels in µA at V_M, sink and source:

=====================  ============  ============  ============
corner                 code 0        code 7        code 15
=====================  ============  ============  ============
tt                     8.21, 8.21    17.01, 17.05  39.10, 39.14
ss                     6.64, 6.89    13.58, 13.65  30.78, 30.83
ff                     10.80, 10.87  22.42, 22.53  51.61, 51.80
slow-cold              6.52, 6.61    13.53, 13.54  31.14, 31.14
fast-hot-low           9.99, 10.10   20.37, 20.48  45.99, 46.09
ss, passives low       9.94, 9.87    20.38, 20.44  46.28, 46.31
ff, passives high      7.27, 7.31    15.08, 15.15  34.73, 34.85
=====================  ============  ============  ============

Mismatch is sink less source. Three figures miss. At ss the source reads 6.6 % above the sink at
code 0 and 0.20 V (3.8 % at V_M), and at slow-cold 10.1 % at code 0 and 0.20 V, where I_cal against
its design ratio reads +5.37 %. Both are at the lowest level, 6.5 to 6.6 µA. At slow-cold the sink
stays within 0.05 % over the window and the misses come from the source, which reads +1.56 % at
code 7 and 0.20 V, the other sign. A scratch copy of the deck that prints ``pg`` (slow-cold, code 0,
0.20 V) shows the balance loop still moving ``pg`` by 11 mV in the last 100 ns before the both-out
step, with the dummy 6 mV above ``out``, so the deck reads the source before the loop has settled at
the lower current. The pump was not changed for it (pump failure notes). The smallest step, 10.55 % at fast-hot-low, is 0.05 % above the bound.

With ``vref`` at 0.066·VDD (commit b783290 as committed) the steps fell to 9.94 to 10.31 % at ss.
The first pump network dropped to 10.29 % steps at ss with low passives. Every level branch then got
its own switches and the sink amplifier more gain at ss (see the pump's failure notes).

Bias and detector
-----------------

``benches/startup.sp`` (I_unit·R within ±20 %, start-up within 200 ns) and ``benches/pfd.sp``
(reset pulse 30 to 60 ps). ``benches/pfd_reset.sp`` held UP and DN low under rst at every corner and
crossing.

=====================  ===========  ==============  ===========
corner                 start-up     I_unit·R error  reset pulse
                       (ns)         (%)             (ps)
=====================  ===========  ==============  ===========
tt                     3.10         +0.9            41.6
ss                     3.34         +3.3            58.7
ff                     2.90         −0.3            30.4
slow-cold              4.28         −0.8            49.3
fast-hot-low           2.31         +2.7            40.1
ss, passives low       2.59         +5.0            58.7
ff, passives high      6.36         −3.0            30.4
=====================  ===========  ==============  ===========

The detector's reset pulse spans 30.4 to 58.7 ps against 30 to 60 ps, so its margin is thin at both
ends. These runs load the detector with the pump's switches as they were before each switch gate got
its own buffer. With the buffers' 4-fin first stages as the load, ``benches/pfd.sp`` reads 41.4, 58.5
and 30.2 ps at tt, ss and ff (Pump page); the four crossings have not been run again with them.
