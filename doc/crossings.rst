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
block works at every crossing. The pump deck reads the source more than 5 % off the sink at code 0
at ss and slow-cold, and the ring's gain bends by more than 8 % over the lock range at five of the
seven corners; both stand in ``signoff/pending``.

Ring
----

Ring deck (``benches/ring.sp``) through ``python3 -m stofrac.benches.ringsweep run``, with the loop's loads,
on the single-device ring. The range needs band 0 at 0.20 V above 6.0 GHz and band 15 at 0.45 V below
4.75 GHz, each with half a band step to spare, and every pair of adjacent bands overlapping by at least
20 % of their step. Every corner and crossing was swept at 0.20, 0.25, 0.30, V_M, 0.35, 0.40 and 0.45 V.

=====================  ===============  ================  ===========  ============  ===============
corner                 band 0 at        band 15 at        smallest     steps (%)     tuning from V_M
                       0.20 V (GHz)     0.45 V (GHz)      overlap (%)                to the edges (%)
=====================  ===============  ================  ===========  ============  ===============
tt                     10.89            2.39              271          7.5 to 9.5    15.3, 16.8
ss                     6.79             1.46              224          7.3 to 9.8    10.4, 18.3
ff                     17.63            4.21              342          6.8 to 9.8    18.7, 14.8
slow-cold              7.50             1.46              228          7.9 to 10.7   20.3, 13.4
fast-hot-low           13.37            3.45              261          6.3 to 9.7    10.2, 17.6
ss, passives low       8.57             2.11              217          6.5 to 10.5   10.3, 18.2
ff, passives high      14.14            2.93              274          4.9 to 9.8    19.0, 14.9
=====================  ===============  ================  ===========  ============  ===============

The local gain over each lock range comes from ``python3 -m stofrac.benches.ringsweep lock`` on the same
sweeps (Ring page, Local gain over the lock range), with a ring run 5 mV either side of each point.
The flatness is the worst over every band the search can pick for N = 19 to 24, and k is
``|df/dV|/f`` at the three lock points.

=====================  =============  =============  ======================
corner                 k (1/V)        flatness (%)   lock bands (N = 19,
                                                     21.5, 24)
=====================  =============  =============  ======================
tt                     1.68 to 1.87   -5.4           9, 7, 6
ss                     1.16 to 1.37   -14.9          3, 2, 0
ff                     2.00 to 2.19   -10.1          15, 14, 12
slow-cold              1.64 to 2.12   -23.2          3, 2, 0
fast-hot-low           1.49 to 1.68   -6.2           13, 12, 10
ss, passives low       1.18 to 1.37   -11.0          7, 5, 4
ff, passives high      2.07 to 2.30   -11.2          11, 10, 8
=====================  =============  =============  ======================

k_max/k_min is 1.99 over the 21 lock points. The gain holds within 8 % only at tt and fast-hot-low.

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

The table below is from the cells of commit 8a49ef6 with TRIM_K 3037, which was chosen on the three
corners and not on these runs, and the gain was then read 5 mV either side of each lock point. The
blocks bench has not yet been run at the four crossings on the half-gain ring, the doubled pump and
TRIM_K 1646; those four runs are still to come, and their figures will replace the table's.

=====================  ================  ==============  ==============  ===========  ===========
corner                 bandwidth (MHz)   phase margin    gain at lock    trim codes   lock time
                                         (°)             (GHz/V)                      (µs)
=====================  ================  ==============  ==============  ===========  ===========
tt                     3.79 to 4.19      66.8            8.86 to 10.09   3 to 5       11.42
ss                     3.40 to 4.08      63.8            6.26 to 7.69    6 to 8       12.51
ff                     3.62 to 4.31      67.7            9.65 to 12.55   1 to 2       12.51
slow-cold              3.53 to 4.82      60.8            10.00 to 11.38  3 to 5       12.51
fast-hot-low           3.71 to 4.12      67.7            7.97 to 9.40    4 to 6       11.42
ss, passives low       3.27 to 4.12      67.4            6.30 to 7.36    6 to 7       11.42
ff, passives high      3.58 to 4.31      62.9            10.93 to 12.45  1 to 2       11.42
=====================  ================  ==============  ==============  ===========  ===========

Every case lies inside the row's 2.8 to 5.2 MHz. The window of constants that keeps every case of
all seven inside the row is 2542 to 3340 (``python3 -m stofrac.models.sequence --trim-window`` on the
seven fitted files), and 3037 lies inside it. The interpolant's slope agreed with the ±5 mV pairs
within 0.6 % at every crossing. Each crossing took 8.6 to 10.2 CPU-minutes.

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

Fast-hot-low was run once on the half-gain ring and the doubled pump (schematic, ``taskset -c 6-7
python3 -m stofrac.benches.crossings --crossing fast_hot_low --bench offset --jobs 2`` on commit
4c19226, whose cells are those of commit f773db0). Slow-cold, ss with small passives and ff with
large passives have not been run on these cells; those three runs are still to come.

=====================  ===========  ===============  ===================  =========  =======
crossing               static       where            lock ranges from     preset     CPU
                       offset (ps)  (trim, vtune)    V_M (mV)             (ps)       (s)
=====================  ===========  ===============  ===================  =========  =======
fast-hot-low           +19.31       4, 0.3537 V      −47.0 to +45.1       +8.43      295
=====================  ===========  ===============  ===================  =========  =======

Every case takes trim 4 (bands 12, 11 and 9 for N = 19, 21.5 and 24), whose charge slope reads
27.16 µA on the screening step and 30.58 µA at the full step. The largest is a screened figure, at
the high end of N = 19's lock range. The worst screened point, the high end of N = 21.5's range at
0.3535 V (+20.45 ps), reads +9.43 ps at the full step. A scratch script that ran the offset bench's
full-step secant at the N = 19 point on the same cells (two ripple runs, 41 CPU-seconds) read
+13.89 ps there, so at this crossing the screen reads 5 to 11 ps high. The run took 3:40 of wall
time on two cores.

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

``benches/pump.sp`` at the 16 codes at V_M and at codes 0, 7 and 15 at 0.20 and 0.45 V, and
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
