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
block works at every crossing, and no case had to be kept as a row.

Ring
----

Ring deck (``benches/ring.sp``) through ``python3 -m stofrac.ringsweep run``, with the loop's loads,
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

The local gain over each lock range comes from ``python3 -m stofrac.ringsweep lock`` on the same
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

Dividers and buffer
-------------------

The mmd runs at 1.2 times band 0 at about 0.20 V, the fastest ring that the band search visits.
Its crossing frequencies were set by hand, because the bench picks its input frequency from the
supply and can't tell fast-hot-low from ss. div16 was checked over 8 periods at 17 GHz, and clkbuf
at 6 GHz into 20 fF.

=====================  ==========  ============  ==============  =================
corner                 mmd input   mmd errors    div16 ratio     clkbuf slower
                       (GHz)                                     edge, duty
=====================  ==========  ============  ==============  =================
tt                     12          0 of 61       16 every period 8.1 ps, 49.5 %
ss                     8.1         0 of 61       16 every period 13.8 ps, 48.9 %
ff                     17          0 of 61       16 every period 4.9 ps, 49.6 %
slow-cold              9.5         0 of 61       16 every period 10.7 ps, 49.2 %
fast-hot-low           12.5        0 of 61       16 every period 6.8 ps, 49.7 %
ss, passives low       8.9         0 of 61       16 every period 10.5 ps, 49.4 %
ff, passives high      15.5        0 of 61       16 every period 6.3 ps, 49.6 %
=====================  ==========  ============  ==============  =================

The mmd miscounts at 17 GHz at tt and at 12 GHz at ss, so its margin above the fastest band is
thin.

Pump and calibration reference
------------------------------

``benches/pump.sp`` at nine points over the window and ``benches/taps.sp``, without offsets, on the
cells and decks of commit 47e1a81 (levels three steps below the first ones). Level steps must lie within 10.5
to 11.5 %, sink against source and I_cal against its design ratio within 5 %.

=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================
corner                 steps (%)     mismatch   I_cal     V_M      V_A      V_B      V_LO     V_HI     ΔV       V_M source,
                                     (%)        error (%) (V)      (V)      (V)      (V)      (V)      (V)      precharge (kΩ)
=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================
tt                     10.95–10.97   −0.78      −0.41     0.325    0.249    0.408    0.213    0.426    0.159    17.6, 6.8
ss                     10.68–10.81   −4.33      +3.71     0.309    0.245    0.394    0.203    0.404    0.148    22.7, 8.0
ff                     10.97–11.00   +1.15      −0.56     0.341    0.260    0.428    0.224    0.447    0.168    13.2, 5.4
slow-cold              10.97–10.99   +0.21      −0.21     0.309    0.237    0.386    0.203    0.404    0.149    23.1, 7.9
fast-hot-low           10.59–10.76   −3.08      +2.48     0.309    0.242    0.395    0.203    0.404    0.153    14.8, 5.6
ss, passives low       10.76–10.84   −1.92      −1.73     0.309    0.237    0.390    0.203    0.404    0.153    18.8, 6.0
ff, passives high      10.97–11.00   +0.76      −0.39     0.341    0.261    0.429    0.224    0.447    0.169    17.2, 7.5
=====================  ============  =========  ========  =======  =======  =======  =======  =======  =======  ================

Mismatch is sink less source. The worst is at code 0 (11.6 µA) with the output at 0.20 V at ss,
125 °C. The lowest level is the one most exposed to leakage and to the balance amplifier's error,
and lowering the levels made it larger (the cause was not isolated further). It stays inside 5 %, and so does I_cal (+3.71 % at ss). The smallest step,
10.59 % at fast-hot-low, is 0.09 % above the bound. The figures before the pump deck's source was
taken right had the sign of every mismatch reversed.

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
ends.
