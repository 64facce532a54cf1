Charge pump and calibration reference
=====================================

The charge pump (``cp``) steers a regulated sink and a balanced source between the filter node
``out`` and a dummy node. The calibration reference (``calref``) drives vtune from a tap while
``cal`` is high and precharges the filter from a tap of its own. The gain taps V_A and V_B are made
by the pump's own currents in R_d, so the calibration current I_cal is the pump current at code 7
and shares every device with it.

Charge pump
-----------

Sink
~~~~

The sink level is set by resistors, not by mirror ratios. A two-stage amplifier holds the source
node ``vs`` of a wide pass device at ``vref`` = 0.117·VDD (0.082 V at tt), so the sink current is
``vref`` times the conductance of the level tree below ``vs``. The tree has a base branch and one
branch for every set of trim bits. A branch conducts when all of its bits are set, through its own
series switches, and its conductance is the base's times the product of 1.11^(2^k) − 1 over its
bits k. The sum over the conducting branches is then the base's times 1.11^code, so 16 geometric
levels come from 16 resistors and 33 switches with no decoder. The level follows VDD/R, so the
product of pump current and filter resistance moves only with the supply, and the bias current
reaches the pump only as amplifier tail currents. ``vref`` carries 10 pF, which with the
divider's 20.7 kΩ makes a low-pass at 0.77 MHz at tt, so the divider's noise stays out of the levels
above it. The capacitor draws no current.

An offset of the sink amplifier scales every level and I_cal alike, so it cancels in the ratios
that the trim relies on. Each branch's switches are sized so that their resistance is 3 % of the
branch at tt, and the base carries an always-on switch of the same share, so a change of switch
resistance with corner or offset scales every branch alike. The resistors are the ideal values
less that 3 %. No switch carries the current of another branch, which keeps the steps even when
the switches run hot and slow.

Source and dummy
~~~~~~~~~~~~~~~~

The source is a two-high PMOS stack on ``pg``. With UP and DN low both currents flow into the
dummy node, and the balance amplifier moves ``pg`` until the dummy sits at ``out``. Source and
sink are then equal at the output voltage, whatever the offsets of their devices, and the dummy is
held at vtune. The amplifier has an NMOS and a PMOS pair in parallel, because neither pair alone
covers 0.20 to 0.45 V at 0.665 V. Each pair has sixteen 1-fin devices a side, whose offsets average
and which keep the NMOS pair in weak inversion at 0.20 V. The PMOS pair works through NMOS mirrors
only (its dummy side pulls ``pg`` down, its out side pulls the PMOS mirror's input down), so no pair
device has its drain on ``pg``, which comes within 60 mV of the PMOS tail at the low end of the
window. ``pg`` carries 2 pF and slews at the tail current whichever side is held. The source has
twice the fins that it had at half the levels, and the capacitor twice the value, so the source's
transconductance over the capacitance on ``pg`` is what it was, and so is the balance loop. In
idle at code 15 the dummy node's impedance with the loop closed lies within 0.88 to 1.02 of the
earlier cell's from 10 MHz to 10 GHz at tt, ss and ff, peaking at 89, 42 and 178 MHz (89, 45 and
178 MHz before), and falls to half of it at 1 kHz, where the doubled transconductance raises the
loop gain (scratch ``.ac`` of ``benches/pumpnoise.sp``; with 1 pF the peak moved up to 133 MHz at
tt). The loop's zero is on the dummy (5 kΩ in series with 2 pF), and 0.3 pF straight on the dummy
holds it through the one-sided pulses of lock. The dummy path of each side has one switch of the
output switch's size, and ``cal`` acts in its gate drive (a NAND of upb and calb on the sink side, a NOR of dn and cal on
the source side), so both paths drop the same voltage. The one-stage amplifier that this replaced
left the dummy 19 to 80 mV off ``out`` at ss, and the pulse pair's charge with it (pump failure
notes).

Calibration current
~~~~~~~~~~~~~~~~~~~

While ``cal`` is high the sink is steered into ``va`` and the source into ``vb``, and the dummy
switches are open. R_d (4.675 kΩ, two halves of 2.3375 kΩ with the corner's spread) joins ``va``
and ``vb`` through the dummy node, so the balance loop still equalises the two currents and now
holds the middle of R_d at ``out``. During calibration ``out`` is the filter, precharged to V_M,
so V_A and V_B sit ΔV/2 either side of V_M with ΔV = I_cal·R_d. The trim code is 7 through
calibration, so I_cal is the pump current at code 7, and the ratio of the pump current at any code
to I_cal is 1.11^(code − 7) up to the level errors.

Switch drive
~~~~~~~~~~~~

Each steering switch that the detector controls has its own buffer of two inverters in the pump, so
the detector's four outputs see equal loads and the two output switches get matched edges. up drives
the sink's output switch ``Nsku``, upb its dummy switch ``Nskd``, dnb the source's output switch
``Nsru`` and dn its dummy switch ``Nsrd``. Every first stage has 4 fins a side, and every second
stage a quarter of the fins of its switch. At tt a buffer delays an edge by about 14 ps, the output
switch gates swing from 20 to 80 % in about 7 ps, and the dummy gates follow them by 4 to 6 ps
(schematic, scratch copy of ``benches/pump_match.sp`` writing the gate voltages, tt nominal, code 0,
0.325 V). The drive leaves the levels alone. ``benches/pump.sp`` at tt and V_M reads the sink at
8.208, 17.009 and 39.103 µA and the source at 8.201, 17.037 and 39.137 µA at codes 0, 7 and 15, within
0.07 % of the cells of commit 625c2df, and I_cal stays at 17.014 µA (schematic, the deck run directly
with the tt header on both versions of ``cells/cp.sp``).

Driven straight from the detector, dn loaded the 128-fin gate of the source's dummy switch and up the
64-fin gate of the sink's output switch, and the up pulse was 8 to 22 ps wider than dn at tt
(detector failure notes).

The balance is taken where the pulses steer current, as the time the sink output switch's gate
spends above half the supply less the time the source output switch's gate spends below it, with
the reference and divider edges together (matching page). Schematic,
``signoff sim signoff/stofrac.toml matching --corner C --out build/matching_C`` for tt, ss and ff on
the cells and decks of commit 425e7d4, nominal run, up less dn in ps.

======  ======  =======  ======  ======  =======  ======  ===============
corner  code 0                   code 15                  widths (ps)
------  -----------------------  -----------------------  ---------------
\       0.20 V  0.325 V  0.45 V  0.20 V  0.325 V  0.45 V
======  ======  =======  ======  ======  =======  ======  ===============
tt      +1.0    +0.1     −0.9    +1.0    +0.1     −0.9    42.9
ss      +2.5    +1.4     +0.4    +2.5    +1.4     +0.4    61.1 to 61.2
ff      +0.3    −0.2     −0.8    +0.3    −0.1     −0.8    30.9 to 31.0
======  ======  =======  ======  ======  =======  ======  ===============

The row allows 5 ps. The code hardly matters. The balance falls by 1.1 to 2.2 ps from 0.20 to 0.45 V,
most likely because the switches' gate charge depends on how far their channels are on, and ss sits
about 1.4 ps above tt and ff. Over seeds 1 to 16 at tt it spans −3.5 to +4.6 ps (matching page).

The net charge of the pulse pair into the held output is larger than the width difference
suggests. Over the pump level at code 0 it is +2.6, −5.4 and −14.1 ps at tt at 0.20, 0.325 and
0.45 V, −9.3, −21.2 and −33.3 ps at ss (−0.45 fC at 0.45 V) and +4.1, +1.8 and −15.1 ps at ff, and
at code 15 within −5.7 to +2.4 ps at every corner (same runs). A negative figure means that the
source delivers more than the sink. A width difference of 1 ps is 0.016 fC at code 0 at tt. The
charge comes from the pump's internal nodes (pump failure notes).

Sizes
~~~~~

=============================  ========================  ==============================================
device                         size                      reason
=============================  ========================  ==============================================
``Rrt``, ``Rrb``               176.6 kΩ, 23.4 kΩ         ``vref`` = 0.117·VDD, the lowest at which
                                                         the amplifier keeps its gain at ss (pump
                                                         failure notes), so the tree sets the levels
``Cvref``                      10 pF                     the divider's noise filtered above 0.77 MHz
``Nsar1`` to ``Nsas4``         8 × 1 fin                 PMOS input for 0.11 V, four devices a side so
                                                         that offsets average, dense enough to keep
                                                         70 mV across them at ss
``Nsld``, ``Nslm``             16 fins, 10 kΩ each       degenerated load, offset small against the pair
``Nsc``, ``Rsc``               32 fins, 5 kΩ             second stage at the load's density, so the
                                                         first stage has no systematic offset
``Nsl1``, ``Nsl2``             4 fins, two high          output resistance for the second stage's gain
``Cc``, ``Rc``                 0.5 pF, 20 kΩ             Miller compensation
``Nsink``                      432 fins                  doubled with the levels, so ``ng`` keeps the
                                                         headroom it had at half the current, top
                                                         level 103.2 µA at ff
``Rbm`` … ``Rb3210``           4.82 kΩ at the base       16.42 µA at code 0 at tt, every resistor half
                                                         of its value at the earlier levels
``Nbm_0`` … ``Nb3210_3``       2 to 54 fins, about 3 %   switch resistance scales every branch alike,
                               of each branch            twice the fins of the earlier levels, so
                                                         leakage stays the same share of each level
``Nsku``, ``Nskd``             64 fins each              sink steering, equal drop on both paths
switch drive, first stages     4 fins a side             equal loads on the detector's outputs, its
                                                         reset pulse above 30 ps at ff
switch drive, second stages    16 fins                   a quarter of the switch's fins; the dummies'
                                                         first stages are a NAND (sink) and a NOR
                                                         (source) with ``cal``
``Nsra``, ``Nsrb``             96 fins each              the density of the earlier 48 fins at half
                                                         the current (103 µA used at ff)
``Nsru``, ``Nsrd``             64 fins each              source steering, equal drop on both paths
``Nska``, ``Nsrv``             32 fins                   steering into R_d at code 7 (34.0 µA at tt)
``Rda``, ``Rdb``               2.3375 kΩ each            ΔV = 0.16 V at 34.0 µA
balance pairs                  16 × 1 fin a side         offsets averaged, NMOS pair in weak
                                                         inversion at 0.20 V; 1-fin tails from ``nb``
                                                         and ``pb``
balance mirrors                two strings of two        gain and four devices a side
                               stacked 2-fin devices
``Cpg``                        2 pF                      ``pg`` slews at the tail current whichever
                                                         side is held; twice the earlier 1 pF for a
                                                         source of twice the fins
``Rdz``, ``Cdummy``,           5 kΩ, 2 pF, 0.3 pF        the balance loop's zero on the dummy, and the
``Cdhold``                                               dummy held through switching kicks
=============================  ========================  ==============================================

The cell holds 168 devices.

Calibration reference
---------------------

V_M follows the ring header's gain peak rather than the supply alone. The header's local gain peaks
between triode and weak inversion, and on the ring's sweeps the peak (and the V_M that gives the trimmed
loops their least spread) moves about 0.3 mV/K with temperature and 0.8 V/V with the supply, because the
header's threshold rises at −40 °C and its gate drive is VDD − vtune. A fixed ratio of VDD left the lock
range of −40 °C above the peak, where the local gain fell to a quarter of the secant that the trim counts.
A PMOS diode stack (two devices of 64 fins) over an NMOS diode stack (two of 2 fins) sits about 0.25 V
under VDD, in weak inversion, and rises with temperature. A divider of 0.665 (26.8 kΩ over 53.2 kΩ)
takes V_M from it, which gives 0.300 V at tt, 0.313 V at ss, 0.300 V at ff and 0.263 V at −40 °C and
0.665 V (``benches/taps.sp``). The divider draws a sixth of the diodes' current, so the resistors' spread
moves V_M by about 1 mV, and the corners' mobility by less than 3 mV. The circuit is two units of four
devices, so their offsets average.

The precharge tap ``vp`` comes from its own copy (four units and a divider of 13.4 kΩ over 26.6 kΩ, at the
same loading), so filling C1 from 0 V never loads the tap that drives vtune during a count. The gain
points V_A and V_B lie I_cal·R_d/2 either side of ``vc``, which the precharge holds at ``vp``, so they
move with V_M. A ladder of 40 kΩ gives V_HI = 0.608·VDD and V_LO = 0.305·VDD, which stay inside 0.20
to 0.45 V from 0.665 to 0.735 V (V_LO 0.203 to 0.224 V, V_HI 0.404 to 0.447 V) and, being ratios of
one kind of resistor, do not move with I_unit·R. The transmission-gate tree below selects the tap on
``sel[2:0]`` and connects it to vtune while ``cal`` is high. The series switch from ``vf`` to vtune is
open while ``cal`` is high, and the precharge gate connects ``vp`` to ``vc`` while ``pre`` is high.

===  ============================
sel  tap on vtune while cal is high
===  ============================
0    V_M
1    V_A, from ``va``
2    V_B, from ``vb``
3    V_LO
4    V_HI
5–7  V_M
===  ============================

The tree is three levels deep (sel0, sel1, sel2) and the cal gate is a fourth, each gate of four
fins a side, so the V_M drive has about 26 kΩ at vtune at tt and settles the ring header's 0.3 pF
in about 8 ns. The precharge path has about 9 kΩ, so with R1 the filter charges with a time constant
near 0.9 µs, against about 9 µs from reset to the close of calibration. The ports ``pb`` and
``nb`` are kept in the port list and are not used inside the cell. The cell holds 64 devices.

Levels
~~~~~~

Schematic, ``benches/pump.sp`` and ``benches/ical.sp`` without offsets on the cells and decks of commit
6dead3f, run by a scratch script that writes the header of ``stofrac/benches/crossings.py`` for each
corner and runs the decks two at a time through ``stofrac.benches.bench.Runs``, 0.15 fF on every net.
Currents in µA, steps in %, at ``out`` = V_M.

====  ======  ======  =====  ======  =====  ======  =====
code  tt                     ss             ff
----  ---------------------  -------------  -------------
\     sink    source  step   sink    step   sink    step
====  ======  ======  =====  ======  =====  ======  =====
0     16.42   16.44          13.30          21.61
1     18.23   18.25   10.97  14.73   10.75  23.98   10.99
2     20.22   20.25   10.96  16.32   10.75  26.62   10.98
3     22.44   22.46   10.97  18.07   10.76  29.54   10.99
4     24.90   24.93   10.97  20.01   10.72  32.79   11.00
5     27.64   27.66   10.97  22.16   10.77  36.40   10.99
6     30.67   30.69   10.96  24.55   10.75  40.39   10.98
7     34.03   34.06   10.97  27.19   10.77  44.84   11.00
8     37.75   37.78   10.94  30.09   10.64  49.75   10.97
9     41.90   41.92   10.97  33.33   10.78  55.22   10.99
10    46.49   46.51   10.96  36.92   10.77  61.29   10.98
11    51.59   51.61   10.97  40.90   10.78  68.02   10.99
12    57.25   57.28   10.98  45.30   10.76  75.51   11.00
13    63.53   63.55   10.97  50.18   10.77  83.80   10.99
14    70.49   70.52   10.96  55.58   10.77  93.01   10.98
15    78.22   78.25   10.97  61.56   10.77  103.23  10.99
====  ======  ======  =====  ======  =====  ======  =====

The same runs over the 16 codes at 0.20 V, V_M and 0.45 V give the figures below at the corners and
crossings. Source against sink is the source less the sink over their mean, and the ratio error is
the mean of the two against I_cal·1.11^(code − 7). Each worst figure has its code and voltage.

====================  =====  ===========  ============  ======================  ======================
corner                I_cal  steps at     steps over    source against sink     I_cal ratio error
                      (µA)   V_M (%)      0.20–0.45 V   (%)                     (%)
====================  =====  ===========  ============  ======================  ======================
tt                    34.03  10.94–10.98  10.94–10.98   −0.42 (15, 0.45 V)      −0.44 (15, 0.45 V)
ss                    27.19  10.64–10.78  10.62–10.78   +0.38 (0, 0.20 V)       +1.84 (0, 0.45 V)
ff                    44.83  10.97–11.00  10.97–11.00   −1.62 (15, 0.45 V)      −0.89 (15, 0.45 V)
slow-cold             27.06  10.97–11.00  10.97–11.00   −0.16 (15, 0.45 V)      −0.19 (15, 0.45 V)
fast-hot-low          40.76  10.55–10.74  10.52–10.74   +0.65 (0, 0.20 V)       −2.38 (15, 0.45 V)
ss, small passives    40.77  10.72–10.84  10.71–10.84   +0.42 (0, 0.20 V)       +1.58 (0, 0.45 V)
ff, large passives    30.17  10.96–11.02  10.96–11.02   −0.73 (15, 0.45 V)      −0.43 (15, 0.45 V)
====================  =====  ===========  ============  ======================  ======================

Every sink level is twice its figure in the sign-off run of commit a954171 within 0.1 % (pump
bench, codes 0, 7 and 15 at tt, ss and ff), and so is I_cal against the earlier sweep's figures
(Testbenches below). The smallest step at
V_M is still the one from code 7 to 8 at ss, 10.64 % against the row's 10.5 %, and the smallest over
the window is 10.52 % at fast-hot-low (code 7 to 8 at 0.45 V), where the earlier cells read 10.54 %
in the same sweep. The source lies closer to the sink than at the earlier levels, whose worst in this
deck was 2.2 % at ff. With ``Cpg`` at 1 pF the doubled pump read the source 3.18 % low at ff, code 15
and 0.45 V, so the larger capacitor also steadies the source through this deck's 10 ns pulses. The
matching bench, which reads each current where the balance amplifier has settled, gives the rows.
The levels scale as VDD/R, so they are 19 % lower at ss and 32 % higher at ff than at tt.

The levels were moved down twice. The first ones were 19.9 to 95.2 µA at tt (``vref`` = 0.16·VDD,
R_d 3.86 kΩ), and the second 14.55 to 69.33 µA (``vref`` = 0.117·VDD, R_d 5.28 kΩ, bandwidth
failure note). For the flat ring (8.9 to 10.1 GHz/V at tt at the lock points) they were then set to
0.565 of the second ones, 8.21 to 39.10 µA with R_d 9.35 kΩ. Lowering ``vref`` to 0.066·VDD for
this left the sink amplifier without headroom (pump failure notes), so the tree's resistance was
raised instead. The present levels are twice those, for a ring of half the gain. Every tree resistor
was halved and every tree switch, the base's always-on switch, the pass device and the source stack
doubled, with ``vref`` kept at 0.117·VDD, so the tree's ratios and each switch's share are as
before. R_d was halved to 4.675 kΩ, which keeps ΔV near 0.16 V at twice I_cal.

Matching
~~~~~~~~

The matching bench runs the pump with a threshold offset on every device, and its figures are on
the matching page. The sink amplifier's offset adds to ``vref``, so it moves every level and I_cal
alike and cancels in the ratios that the trim relies on. With ``vref`` at 0.082 V the same offset
is a larger share of each level than it was at 0.112 V, which shows in the absolute
levels, not in the ratios.

Noise
~~~~~

The pump's noise enters the jitter as the short-circuit noise current that source and sink deliver
into the held dummy node (noise page, Pump and bias). Below 1 MHz almost all of it comes from the
balance amplifier, whose noise on ``pg`` reaches the source through the source's transconductance.
That transconductance doubles with the source's fins and current, so twice the levels alone leave
the noise per ampere where it was. ``Cpg`` at twice its earlier value halves the impedance on
``pg`` where the capacitor sets it, which lowers the noise per ampere by about 40 % at 1 MHz at tt
and leaves it within 2.5 % at 10 and 100 kHz. The divider and the sink amplifier together set
under 0.5 % of the noise power at tt and under 4 % at ss at 1 MHz and below, and the 10 pF on
``vref`` removes the divider's share at 10 MHz.

Schematic, a scratch copy of ``benches/pumpnoise.sp`` at V_M with four ``.noise`` sweeps, each 1 %
wide around its frequency, whose summaries give every device's share of the noise power, and the
level from ``benches/pump.sp`` at the same code and voltage. Before is the cells of commit b796646
(code 3 at 11.23 µA and code 7 at 17.02 µA at tt), after the cells of commit 6dead3f (22.45 and
34.04 µA at tt). Noise current over the level in ppm/√Hz.

======  ====  ======  ======  ======  ======  ======  ======  ======  ======
corner  code  10 kHz          100 kHz         1 MHz           10 MHz
------  ----  --------------  --------------  --------------  --------------
\       \     before  after   before  after   before  after   before  after
======  ====  ======  ======  ======  ======  ======  ======  ======  ======
tt      3     35.65   35.58   16.71   16.33   8.64    5.17    1.145   0.614
tt      7     33.42   33.34   15.66   15.26   7.90    4.68    1.035   0.560
ss      3     14.16   14.14   6.65    6.58    4.17    2.82    0.774   0.498
ss      7     16.67   16.64   7.82    7.68    4.38    2.75    0.718   0.472
======  ====  ======  ======  ======  ======  ======  ======  ======  ======

The shares of the noise power at code 7 after the change, in %, are below. The groups that no
column reaches 0.1 % in (tree switches, pass device, steering and R_d) are left out.

========================================  =====  =====  =====  =======  =====  =====  =====  =======
source                                    tt                             ss
----------------------------------------  ----------------------------  ----------------------------
\                                         10k    100k   1M     10M      10k    100k   1M     10M
========================================  =====  =====  =====  =======  =====  =====  =====  =======
balance amplifier                         99.79  99.81  99.38  76.01    98.50  98.62  95.71  38.37
sink amplifier inputs                     0.07   0.05   0.23   8.06     0.72   0.53   1.84   12.93
sink amplifier tail, load, second stage   0.01   0.02   0.16   8.81     0.26   0.29   1.49   25.04
``vref`` divider                          0.00   0.02   0.09   0.06     0.03   0.14   0.24   0.02
bias                                      0.11   0.09   0.09   3.39     0.47   0.38   0.48   16.79
source stack                              0.00   0.00   0.03   2.03     0.01   0.02   0.11   3.60
tree resistors                            0.00   0.00   0.03   1.56     0.00   0.02   0.13   2.87
========================================  =====  =====  =====  =======  =====  =====  =====  =======

Over 10 kHz to 4 MHz the noise current at code 7 integrates to 1.44 % of the level before and
1.11 % after at tt, and 0.77 and 0.60 % at ss (the same scratch runs with the deck's full sweep).
Before the change the balance amplifier set 88.9 % of the power at 10 MHz at tt and 66.2 % at ss,
and the divider 2.8 and 3.7 %.

Taps at the corners
~~~~~~~~~~~~~~~~~~~

Schematic, ``benches/taps.sp`` without offsets, on the cells and decks of commit 425e7d4, run one
corner at a time by a scratch script like that of the levels. Voltages in V, resistances in kΩ. The crossings are ss devices at −40 °C (cold), ff devices
at 0.665 V and 125 °C (fast-hot-low), and ss and ff devices with the passives of the other corner (ss,
low R and ff, high R).

====================  =====  =====  =====  =====  =====  =====  ==========  =========
corner                V_M    V_A    V_B    V_LO   V_HI   ΔV     V_M source  precharge
====================  =====  =====  =====  =====  =====  =====  ==========  =========
tt                    0.325  0.247  0.406  0.213  0.426  0.159  17.6        6.8
ss                    0.309  0.236  0.390  0.203  0.404  0.153  22.7        8.0
ff                    0.341  0.259  0.426  0.224  0.447  0.168  13.2        5.4
cold                  0.309  0.234  0.386  0.203  0.404  0.152  23.1        7.9
fast-hot-low          0.309  0.237  0.390  0.203  0.404  0.152  14.8        5.6
ss, low R             0.309  0.237  0.389  0.203  0.404  0.153  18.8        6.0
ff, high R            0.341  0.258  0.427  0.224  0.447  0.169  17.2        7.5
====================  =====  =====  =====  =====  =====  =====  ==========  =========

ΔV is 0.152 to 0.169 V. V_A and V_B are centred on the filter voltage plus the balance amplifier's
offset, which is 2 mV at tt and 4 mV at ss (1 to 5 mV over the corners and crossings), against 6 and
16 mV at half the levels with the source of 48 fins.

Ports
-----

========  ==============================================================================
cell      ports
========  ==============================================================================
cp        vdd vss up upb dn dnb t0 t1 t2 t3 pb nb out cal va vb
calref    vdd vss pb nb cal sel0 sel1 sel2 pre vc vf vtune va vb
pll       vdd vss ref rst en cal sel0 sel1 sel2 pre b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3
          clk_out div_out mon_out ring
========  ==============================================================================

The ports added at the end of ``cp`` and ``calref`` are the calibration current's: ``cal`` steers
the pump into R_d, and ``va`` and ``vb`` carry the gain taps from the pump to the tap tree. In
``pll`` they join the two cells, each with its wire load.

Testbenches
-----------

``benches/pump.sp`` runs bias and cp at ``.param code`` and ``.param vout`` with ``cal`` low. Its
operating point is the steady state there, so it steers both currents out for 10 ns from 5 ns and
up alone for 10 ns from 65 ns, and stops at 75 ns. The sink is the output current with up alone,
the net current with both out is source less sink, and the source is their sum, which is the
difference the loop sees in lock. ``mismatch_pct`` is sink against source. A run takes about
2.4 CPU-seconds.

``benches/ical.sp`` runs bias and cp with ``cal`` high, code 7 and ``out`` at V_M, from that
steady state, and takes I_cal = (V_B − V_A)/R_d over its 20 ns; it fails if the tap difference moves
by more than 1e-4 of itself between the two halves. ``stofrac.benches.bench.calibration_current`` compares
the mean of source and sink at each code with I_cal·1.11^(code − 7) and keeps the worst, signed.

Until commit 9c2a17d one deck did both: it started at code 7 with ``cal`` high, read I_cal in the
first 20 ns, then set the code and ``out``, waited 200 ns and read the pulses (300 ns, 5 to 8
CPU-seconds a run). Two faults ended it. With trap integration it stopped with "timestep too small"
at twice the wire load at tt, at codes 2, 9, 10 and 12 of 16 at V_M (the doubled half of ``make
wireload`` lost its blocks and pump rows at tt); gear ran every code there and moved no reading at
the estimated load by more than 0.07 %. And the 200 ns did not settle the balance loop at code 0 at
0.20 V: against the same deck held 400 ns, the source read 1.8 % high at ss and 1.2 % at slow-cold
(gear, scratch runs through ``stofrac.benches.crossings`` headers). Started at its own operating point, the
pump deck reads within 0.04 % of the 400 ns figures at codes 0 and 15 at tt and ss. Its operating point
is the hard part: without a shunt it failed at 10 of the first 288 points of a sweep of the 16 codes at
0.20 V, V_M and 0.45 V over the seven corners and crossings (ff, codes 0 and 2), and with 10 GΩ on every
node at 2 of the 480 (one reporting trouble at the bias's ``enb``). With the shunt and a ``.nodeset`` of
that node at its logic level (the enable inverter's output, with en tied high) all 480 ran, at 0.15 fF
and, at tt, ss and ff, at 0.30 fF. Against the shunt alone, the node set moved no reading by more than
0.13 % (source at code 8 at ss with small passives) and 471 of the 476 that ran both ways by under
0.01 %; the shunt moved the tt readings at code 0 by 0.01 % against 100 GΩ; twice the wire load moved
none by more than 0.05 %. On the cells of commit 8a49ef6 the 16 steps over that sweep lay
within 10.55 to 11.02 % at every corner and crossing, and the source within 2.2 % of the sink (ff,
code 15 at 0.45 V, and code 0 at 0.20 V). I_cal read 17.01, 13.59, 22.42, 13.53, 20.38, 20.38 and
15.08 µA at tt, ss, ff, slow-cold, fast-hot-low, ss with small passives and ff with large passives,
the same at both loads. The doubled levels (Levels above) ran at all 147 points at
tt, ss and ff at 0.30 fF too, and no reading moved by more than 0.04 % (ff).

The offset bench (``python3 -m stofrac.benches.offsetbench --jobs 2``, bench ``offset``) gives the rows
``static_offset`` (30 ps) and ``static_offset_stretch`` (10 ps, a stretch row that gates nothing), the
divider lag at which the joined detector, pump, filter and calibration reference leave no net charge on
the filter over a reference cycle. A positive offset means that the divider edge must lag.

The bench runs tt, ss and ff itself, because the seeds go to the corner whose nominal figure is the
largest and benches share no results. It is a command bench with ``no_corners``, and its rows are filed
under tt. Each corner has its own run folder and a header written from the corners of the locked limits,
with the cells from the sign-off tool's netlist, and the bench fails if its tt header differs from the
tool's. The three corners' nominal runs go side by side, at most ``--jobs`` ngspice runs at a time over
all of them. At each corner the bench runs ``benches/taps.sp`` for V_M, V_A and V_B, then the logic's
band search, gain counts and trim on the ring deck for N = 19, 21.5 and 24, as the loop bench makes its
preset. Each case's band has a lock range from half a band step below to half a band step above its
frequency at V_M (the geometric midpoints to the neighbouring bands at V_M, as ``stofrac.benches.ringsweep
lock`` takes them). Each end is found on the ring deck: a voltage is interpolated between the band's
measured points, run once, and moved by a secant step to the nearest other measured point (within 0.3 mV
on a test ring whose gain bends by 30 % over the range). The ends are held inside the control window and
printed.

Each case's lock point and both ends of its band's lock range, at the case's band and trim, are run in
``benches/refspur.sp`` at zero lag on the screening step (5 ps), and each trim once more at 20 ps for
its charge slope. The worst nominal point of each corner is run again at the full step, at zero lag and
at its screened offset, and the offset is the secant's zero. The corner of the largest nominal figure
then screens seeds 1 to 16 (10 mV on every device) at its worst nominal point, and runs the three worst
seeds again in the same way. Each corner prints ``static_offset_nominal_C_ps``, ``static_offset_C_ps``
and ``static_offset_signed_C_ps`` (its nominal figure, and the largest with its seeds where it ran them),
``preset_static_offset_C_ps`` for the N = 21.5 case, which is the loop bench's preset before its probe
moves the voltage, and ``cpu_C_s``. The row's figure ``static_offset_ps`` is the largest over the
corners and the seeds. A ripple run that finds no initial time point is run again 10 µV higher, at most
twice, and the bench prints each point so moved.

The bench gives the figures below (schematic, ``signoff sim signoff/stofrac.toml offset --out
build/offset_try`` held to two cores on commit 42e28a8, whose cells are those of commit a954171).

======  ===========  =================================  ===============  =========  =======
corner  nominal      largest (ps)                       where            preset     CPU
        (ps)                                            (trim, vtune)    (ps)       (s)
======  ===========  =================================  ===============  =========  =======
tt      +17.0        +17.0                              3, 0.3055 V      +6.6       403
ss      +14.3        +14.3                              6, 0.3391 V      +6.3       357
ff      +27.3        +47.1 (seed 15), +33.7 (seed 3)    1, 0.3579 V      +16.0      863
======  ===========  =================================  ===============  =========  =======

With V_M on the header's gain peak and TRIM_K 1716 the sign-off run of commit a8fb929 gives the figures
below (schematic, offset bench beside the other benches on eight cores). tt holds the largest nominal
figure, at the low end of a lock range, so the seeds ran there, and seed 2 takes the row to 24.2 ps,
against 18.2 ps (ss, seed 15) with V_M at 0.464·VDD (sign-off run of commit f773db0). The lock points at tt
sit about 25 mV lower than before, at 0.25 V at the low ends, where the output switches leave more charge.

======  ===========  =================================  ===============  =========  =======
corner  nominal      largest (ps)                       where            preset     CPU
        (ps)                                            (trim, vtune)    (ps)       (s)
======  ===========  =================================  ===============  =========  =======
tt      −13.4        −24.2 (seed 2)                     4, 0.2490 V      −0.7       1013
ss      +11.3        +11.3                              6, 0.3756 V      +6.1       375
ff      +11.7        +11.7                              1, 0.2635 V      +0.8       399
======  ===========  =================================  ===============  =========  =======

The table of the earlier cells follows the text below. The half band step reads −21 to +24 mV about V_M at tt, −38 to +33 mV at ss and −16 to +17 mV at ff, so
the side points at V_M ± 30 mV of earlier runs lay outside the lock range at tt and ff. ff holds the
largest nominal figure, at the high end of N = 19's lock range, and seeds 15 and 3 take it over 30 ps
there, so the row is not met on these cells (pump failure notes). The bench took 1,626 CPU-seconds in
13:50 of wall time on two cores (1,503 in an earlier run of commit 23c85f5, with six more ring runs
a corner), against 1,508 for the three corners of the earlier bench in the CI run of commit a954171,
which screened the seeds at ss and the side points at V_M ± 30 mV. The seeds cost about the same at ff
as at ss. The ends of the lock ranges add about 6 ring runs a corner and the distinct side points 2
ripple runs a corner.

The screened offsets differ from the full step by up to 0.1 fC, so only the rerun points are exact, and
the preset figures are screened. The full-step secant reads its slope to about 2 % from run to run at
the same point (ff, 13.87 and 14.17 µA, 27.85 and 27.25 ps in the runs of commits 23c85f5 and 42e28a8),
because its second run sits at the screened offset. At tt the screening slope of trim 3 reads 6.4 µA against 12.1 µA at the full step, so the tt
figure, a screened point of that trim, is high. The whole transistor deck at ss on the present pump
settles at −1.8 ps against the bench's +6.3 ps at the same preset (Loop bench page).

``benches/taps.sp`` runs bias, cp at code 7 and calref with ``cal`` and ``pre`` high, the filter's
C2, R3 and C3 and 0.3 pF on vtune. It reads V_M at 99 ns, draws 1 µA from vtune and 10 µA from vc
between 100 and 150 ns to get the two source resistances, and then steps sel through 1 to 4 every
100 ns. A run takes about 15 CPU-seconds.
