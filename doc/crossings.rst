Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not reach. Each block's
shortest bench was run once at six crossings, outside CI, on the schematic with junction areas and
0.15 fF wire loads:

=====================  ===========  ========  =========  ========
crossing               devices      supply    temp       passives
=====================  ===========  ========  =========  ========
slow-cold              ss           0.665 V   −40 °C     ×1.2
typical-cold-low       tt           0.665 V   −40 °C     ×1.0
fast-cold-low          ff           0.665 V   −40 °C     ×0.8
fast-hot-low           ff           0.665 V   125 °C     ×0.8
ss, passives low       ss           0.665 V   125 °C     ×0.8
ff, passives high      ff           0.735 V   −40 °C     ×1.2
=====================  ===========  ========  =========  ========

The benches put each corner's model card (``7nm_TT.pm``, ``7nm_SS.pm`` or ``7nm_FF.pm``), temperature,
supply and passive scale in front of the cells (``stofrac/benches/crossings.py``). Nothing here is judged
by the sign-off command, and each crossing's figures are kept as a row of the tables below. Every block
works at every crossing that was run. The ring's gain bends by more than 8 % over the lock range at
every corner and crossing, which stands in ``signoff/pending``, while the trimmed bandwidth lies inside
its row at all of them.

Ring
----

The range needs band 0 at 0.20 V above 6.0 GHz and band 15 at 0.45 V below 4.75 GHz, every pair of adjacent
bands overlapping by at least 20 % of their step, and the tuning from V_M to either window edge larger than
half the corner's largest step. The figures below come from ``python3 -m stofrac.benches.ringsweep figures``
on the ring table of each corner's blocks bench (the window's four even steps and V_A, V_M and V_B, ring deck
``benches/ring.sp`` with the loop's loads, schematic), with V_M from ``benches/taps.sp`` at the corner. The
tables of tt, ss and ff come from the blocks benches of commit cdb7456 and those of the crossings from the
crossings' blocks benches on the same cells; the ring is that of commit f773db0. The tuning from V_M is read by linear
interpolation on that table.

=====================  ===============  ================  ===========  ============  ===============
corner                 band 0 at        band 15 at        smallest     steps (%)     tuning from V_M
                       0.20 V (GHz)     0.45 V (GHz)      overlap (%)                to the edges (%)
=====================  ===============  ================  ===========  ============  ===============
tt                     10.80            2.33              88           8.2 to 10.0   7.1, 10.1
ss                     6.81             1.40              65           8.5 to 10.7   7.1, 8.7
ff                     17.26            4.14              127          7.7 to 10.3   7.2, 10.9
slow-cold              7.55             1.45              58           8.8 to 11.5   6.2, 11.0
typical-cold-low       10.40            2.18              77           9.1 to 10.7   6.2, 11.1
fast-cold-low          14.32            3.37              82           8.0 to 11.3   6.2, 11.1
fast-hot-low           13.14            3.32              87           7.3 to 10.3   6.9, 8.4
ss, passives low       8.43             2.03              69           7.8 to 11.1   6.9, 8.8
ff, passives high      14.09            2.87              89           5.7 to 10.5   7.4, 10.9
=====================  ===============  ================  ===========  ============  ===============

Slow-cold has the least tuning to spare, 6.2 % from V_M down to 0.20 V against half of its largest step,
5.75 %. The local gain over each lock range comes from ``python3 -m stofrac.benches.ringsweep lock`` on the
same tables (Ring page, Local gain over the lock range), with a ring run 10 mV either side of each point.
The flatness is the worst over every band the search can pick for N = 19 to 24, and k is ``|df/dV|/f`` at
the lock points of N = 19, 21.5 and 24.

=====================  =============  =============  ======================
corner                 k (1/V)        flatness (%)   lock bands (N = 19,
                                                     21.5, 24)
=====================  =============  =============  ======================
tt                     0.89 to 0.95   −12.3          8, 7, 6
ss                     0.66 to 0.80   −13.1          3, 2, 1
ff                     1.04 to 1.20   −10.5          15, 14, 12
slow-cold              0.98 to 1.14   −18.3          4, 3, 2
typical-cold-low       1.04 to 1.23   −15.7          8, 7, 5
fast-cold-low          1.24 to 1.34   −12.0          12, 11, 10
fast-hot-low           0.87 to 0.93   −9.7           12, 11, 9
ss, passives low       0.74 to 0.78   −9.5           6, 5, 3
ff, passives high      1.11 to 1.28   −11.0          11, 10, 9
=====================  =============  =============  ======================

k_max/k_min is 2.05 over the 27 lock points. The gain holds within 8 % over the lock range at no corner,
which stands in ``signoff/pending``.

Loop after trim
---------------

``python3 -m stofrac.benches.crossings --crossing NAME`` runs the blocks bench at a crossing in
``build/crossings/NAME``: the ring on the same grid as at the sign-off corners (the window's four even
steps and the taps), the model's band search and trim for N = 19 to 24 in quarters and for the targets
on both sides of each band change of the search, with I_cal at ±5 %, and the ring's gain measured 10 mV
either side of each lock point. Its cases give the trimmed bandwidth and the phase margin at the
crossing. The pump bench is not run at the crossings. Its bandwidth row reads the N = 21.5 case at V_M
with I_cal at nominal, and the blocks bench's two N = 21.5 cases take the same case with I_cal 5 %
either side of nominal, at the lock point, so they stand for it. Bandwidth and margin are model figures
on the schematic's pump levels and measured gain.

The sign-off corners' rows come from the blocks bench (``signoff sim signoff/stofrac.toml blocks``) on the
cells of commit cdb7456 with TRIM_K 1716. The crossings' blocks benches ran on the same cells (a work tree
on top of commit 688f6f4) with TRIM_K 1646, before the constant was moved, and their bandwidth, margin, gain and trim columns are the model's
cases at TRIM_K 1716 on those runs' fitted parameters and measured lock-point gains (``python3 -m
stofrac.models.sequence --trim-window`` prints every case at the built constant). Lock time and jitter
are the crossing runs' own, at TRIM_K 1646. TRIM_K was chosen on tt, ss and ff and not on these runs.

=====================  ================  ==============  ==============  ===========  ===========  ==========
corner                 bandwidth (MHz)   phase margin    gain at lock    trim codes   lock time    jitter,
                                         (°)             (GHz/V)                      (µs)         integer (ps)
=====================  ================  ==============  ==============  ===========  ===========  ==========
tt                     3.50 to 4.53      62.8            4.44 to 5.46    3 to 5       11.42        1.25
ss                     3.18 to 4.10      59.6            3.37 to 4.30    5 to 7       12.51        1.28
ff                     4.00 to 4.68      65.2            5.09 to 7.26    1 to 3       11.42        1.20
slow-cold              3.35 to 4.44      58.0            4.75 to 6.48    2 to 4       11.42        1.56
typical-cold-low       3.61 to 4.61      62.5            5.24 to 6.70    2 to 4       11.42        1.44
fast-cold-low          3.93 to 4.68      65.3            5.96 to 7.75    1 to 2       11.42        1.34
fast-hot-low           3.55 to 4.51      65.4            4.22 to 5.30    3 to 5       11.42        1.18
ss, passives low       3.57 to 4.49      65.5            3.44 to 4.46    5 to 7       11.42        1.11
ff, passives high      3.58 to 4.42      58.1            5.54 to 7.12    0 to 2       11.42        1.50
=====================  ================  ==============  ==============  ===========  ===========  ==========

Every case lies inside the row's 2.8 to 5.2 MHz and above the specification's 55° of margin, so the
bandwidth spans 3.18 MHz (ss, N = 22.09, band 1, 0.377 V) to 4.68 MHz (ff, N = 22, and fast-cold-low,
N = 21.25) over the nine. The least margins, at slow-cold (58.0°, N = 23.25, I_cal −5 %, trim 4), ff with
large passives (58.1°, N = 23.25, trim 2) and ss (59.6°, N = 23.25, trim 7), are under the stretch row's
60°, which stands in ``signoff/pending``. With V_M at 0.464·VDD the same benches (bench of commit 688f6f4 on
the cells of commit f773db0, TRIM_K 1646) gave 3.05 to 4.52 MHz at tt, 2.05 to 4.83 MHz at
typical-cold-low, 2.30 to 5.15 MHz at fast-cold-low and 1.18 to 4.91 MHz at slow-cold, the margin down
to 55.8° (Bandwidth failure notes). Each crossing's blocks bench took 16.2 to 22.5 CPU-minutes, side by
side with other runs.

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

The six crossings were run on the cells of commit cdb7456 (schematic, ``python3 -m
stofrac.benches.crossings --crossing NAME --bench offset --jobs 1`` in its work tree, TRIM_K 1716, side by
side with other runs).

=====================  ===========  ===============  ===================  =========  =======
crossing               static       where            lock ranges from     preset     CPU
                       offset (ps)  (trim, vtune)    V_M (mV)             (ps)       (s)
=====================  ===========  ===============  ===================  =========  =======
slow-cold              −11.33       3, 0.2272 V      −49.8 to +46.0       −7.71      574
typical-cold-low       −28.37       3, 0.2221 V      −41.1 to +39.9       −23.02     598
fast-cold-low          −16.28       2, 0.2419 V      −33.9 to +33.2       +1.45      624
fast-hot-low           +18.18       4, 0.3566 V      −46.6 to +45.3       +17.52     524
ss, passives low       +8.15        6, 0.3600 V      −55.4 to +54.0       +3.80      518
ff, passives high      +6.57        1, 0.3367 V      −41.0 to +38.0       +4.36      538
=====================  ===========  ===============  ===================  =========  =======

The CPU column is the user and system time of each command. V_M now sits on the header's gain peak, so
at −40 °C and 0.665 V the lock ranges lie 30 to 40 mV lower than with V_M at 0.464·VDD, down to 0.22 V,
where the pump's output switches leave more charge. The largest figures are screened ones: at
typical-cold-low the worst screened point, the low end of N = 21.5's range at 0.2227 V (−28.82 ps), read
−5.27 ps at the full step, and the figure printed is the next screened point, the low end of N = 24's
range at 0.2221 V, which was not run at the full step. A crossing has no seeds, so its figure reads
against the 30 ps row only with the seed spread of the worst sign-off corner in mind.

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
earlier pump and of the earlier calibration reference, whose V_M was 0.464·VDD. With V_M on the header's
gain peak ``benches/taps.sp`` gives V_M 0.300, 0.313 and 0.300 V at tt, ss and ff, 0.264, 0.263 and
0.263 V at slow-cold, typical-cold-low and fast-cold-low, 0.312 V at fast-hot-low, 0.311 V at ss with
small passives and 0.301 V at ff with large passives, with ΔV 0.152 to 0.173 V (cells of commit cdb7456,
the runs of the tables above). ``benches/pump.sp`` at the 16 codes at V_M and at codes 0, 7 and 15 at 0.20 and 0.45 V, and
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
