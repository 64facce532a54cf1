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
reaches the pump only as amplifier tail currents.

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
covers 0.20 to 0.45 V at 0.665 V. Its output drives 4 pF through 5 kΩ, which gives the loop an
integrator and a zero, and the dummy carries 2 pF so that it holds through the one-sided pulses of
lock. The dummy path of each side has two switches of twice the fins of the output switch, so the
source drain sees the same drop in both states.

Calibration current
~~~~~~~~~~~~~~~~~~~

While ``cal`` is high the sink is steered into ``va`` and the source into ``vb``, and the dummy
switches are open. R_d (5.28 kΩ, two halves of 2.64 kΩ with the corner's spread) joins ``va``
and ``vb`` through the dummy node, so the balance loop still equalises the two currents and now
holds the middle of R_d at ``out``. During calibration ``out`` is the filter, precharged to V_M,
so V_A and V_B sit ΔV/2 either side of V_M with ΔV = I_cal·R_d. The trim code is 7 through
calibration, so I_cal is the pump current at code 7, and the ratio of the pump current at any code
to I_cal is 1.11^(code − 7) up to the level errors.

Sizes
~~~~~

=============================  ========================  ==============================================
device                         size                      reason
=============================  ========================  ==============================================
``Rrt``, ``Rrb``               176.6 kΩ, 23.4 kΩ         ``vref`` = 0.117·VDD, which puts the levels
                                                         three steps below 0.16·VDD for a ring of
                                                         about 6 GHz/V
``Nsar1`` to ``Nsas4``         8 × 1 fin                 PMOS input for 0.11 V, four devices a side so
                                                         that offsets average, dense enough to keep
                                                         70 mV across them at ss
``Nsld``, ``Nslm``             16 fins, 10 kΩ each       degenerated load, offset small against the pair
``Nsc``, ``Rsc``               32 fins, 5 kΩ             second stage at the load's density, so the
                                                         first stage has no systematic offset
``Nsl1``, ``Nsl2``             4 fins, two high          output resistance for the second stage's gain
``Cc``, ``Rc``                 0.5 pF, 20 kΩ             Miller compensation
``Nsink``                      384 fins                  stays regulated at 121 µA with ``out`` at
                                                         0.20 V, above the 92 µA top level at ff
``Rbm`` … ``Rb3210``           5.43 kΩ at the base       14.5 µA at code 0 at tt
``Nbm_0`` … ``Nb3210_3``       1 to 47 fins, 3 % of      switch resistance scales every branch alike
                               each branch
``Nsku``, ``Nskd``, ``Nskc``   64, 128, 128 fins         sink steering, equal drop on both paths
``Nsra``, ``Nsrb``             48 fins each              source up to 127 µA at ff (92 µA used)
``Nsru``, ``Nsrd``, ``Nsrc``   64, 128, 128 fins         source steering, equal drop on both paths
``Nska``, ``Nsrv``             32 fins                   steering into R_d at code 7
``Rda``, ``Rdb``               2.64 kΩ each              ΔV = 0.16 V at 30.2 µA
balance pairs and loads        1 to 2 fins               tails from ``nb`` and ``pb``, about 1 µA each
``Rz``, ``Cpg``, ``Cdummy``    5 kΩ, 4 pF, 2 pF          loop crossover near 20 MHz, dummy held through
                                                         switching kicks
=============================  ========================  ==============================================

The cell holds 70 devices.

Calibration reference
---------------------

One ladder of 40 kΩ gives V_HI = 0.608·VDD, V_M = 0.464·VDD and V_LO = 0.305·VDD. The edge taps
stay inside 0.20 to 0.45 V from 0.665 to 0.735 V (V_LO 0.203 to 0.224 V, V_HI 0.404 to 0.447 V)
and, being ratios of one kind of resistor, do not move with I_unit·R. A second ladder of 24 kΩ
gives the precharge tap ``vp`` at the same ratio, so filling C1 from 0 V never loads the tap that
drives vtune during a count. The transmission-gate tree below selects the tap on ``sel[2:0]`` and
connects it to vtune while ``cal`` is high. The series switch from ``vf`` to vtune is open while
``cal`` is high, and the precharge gate connects ``vp`` to ``vc`` while ``pre`` is high.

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
fins a side, so the V_M drive has about 18 kΩ at vtune and settles the ring header's 0.3 pF in
about 6 ns. The precharge path has about 7 kΩ, so with R1 the filter charges with a time constant
near 0.8 µs, against about 9 µs from reset to the close of calibration. The ports ``pb`` and
``nb`` are kept in the port list and are not used inside the cell. The cell holds 40 devices.

Levels
~~~~~~

Schematic, ``benches/pump.sp`` without offsets at ``out`` = V_M, from the blocks bench runs
(``signoff sim signoff/stofrac.toml blocks --corner C``, cells and decks of commit 47e1a81).
Currents in µA, steps in %.

====  ======  ======  =====  ======  =====  ======  =====
code  tt                     ss             ff
----  ---------------------  -------------  -------------
\     sink    source  step   sink    step   sink    step
====  ======  ======  =====  ======  =====  ======  =====
0     14.55   14.58          11.77          19.15
1     16.15   16.18   10.97  13.04   10.76  21.26   10.99
2     17.92   17.95   10.97  14.44   10.76  23.59   10.99
3     19.89   19.92   10.97  16.00   10.77  26.18   10.99
4     22.07   22.10   10.98  17.72   10.74  29.06   11.00
5     24.49   24.52   10.97  19.63   10.77  32.26   10.99
6     27.18   27.21   10.97  21.74   10.77  35.80   10.99
7     30.16   30.19   10.97  24.08   10.78  39.74   10.99
8     33.46   33.49   10.95  26.65   10.66  44.10   10.98
9     37.13   37.16   10.97  29.53   10.79  48.94   10.99
10    41.20   41.23   10.97  32.71   10.78  54.32   10.99
11    45.72   45.75   10.97  36.24   10.79  60.29   10.99
12    50.74   50.76   10.97  40.14   10.77  66.92   11.00
13    56.30   56.32   10.97  44.47   10.78  74.27   10.99
14    62.48   62.48   10.97  49.26   10.78  82.44   10.99
15    69.33   69.33   10.97  54.58   10.79  91.50   10.99
====  ======  ======  =====  ======  =====  ======  =====

I_cal is 30.16 µA at tt, 24.09 µA at ss and 39.74 µA at ff. Without offsets, sink against source
stays within 2.4 % (ss, code 0, source high) at every code at V_M, and I_cal against its design
ratio within 2.7 % (ss) over the codes at V_M and code 7 over the window, at the three corners. The levels scale as VDD/R, so they are
21 % lower at ss and 32 % higher at ff than at tt. The steps lie within 10.66 to 10.79 % at ss
and 10.95 to 11.00 % at tt and ff.

The first levels were three steps higher (19.9 to 95.2 µA at tt, ``vref`` = 0.16·VDD, R_d 3.86 kΩ).
With the revised ring's gain near 6 GHz/V the trim sat at its lowest code at ff and the bandwidth
missed there (bandwidth failure note).

Matching
~~~~~~~~

The matching bench runs the pump with a threshold offset on every device, and its figures are on
the matching page. The sink amplifier's offset adds to ``vref``, so it moves every level and I_cal
alike and cancels in the ratios that the trim relies on. With ``vref`` at 0.082 V the same offset
is a larger share of each level than it was at 0.112 V, which shows in the absolute
levels, not in the ratios.

Taps at the corners
~~~~~~~~~~~~~~~~~~~

Schematic, ``benches/taps.sp`` without offsets, cells of commit 1dafba1. Voltages in V,
resistances in kΩ. The crossings are ss devices at −40 °C (cold), ff devices at 0.665 V and
125 °C (fast-hot-low), and ss and ff devices with the passives of the other corner (ss, low R and
ff, high R).

====================  =====  =====  =====  =====  =====  =====  ==========  =========
corner                V_M    V_A    V_B    V_LO   V_HI   ΔV     V_M source  precharge
====================  =====  =====  =====  =====  =====  =====  ==========  =========
tt                    0.325  0.249  0.408  0.213  0.426  0.159  17.6        6.8
ss                    0.309  0.245  0.394  0.203  0.404  0.148  22.7        8.0
ff                    0.341  0.260  0.428  0.224  0.447  0.168  13.2        5.4
cold                  0.309  0.237  0.386  0.203  0.404  0.149  23.1        7.9
fast-hot-low          0.309  0.242  0.395  0.203  0.404  0.153  14.8        5.6
ss, low R             0.309  0.237  0.390  0.203  0.404  0.153  18.8        6.0
ff, high R            0.341  0.261  0.429  0.224  0.447  0.169  17.2        7.5
====================  =====  =====  =====  =====  =====  =====  ==========  =========

V_A and V_B are centred on the filter voltage plus the balance amplifier's offset, which is 4 mV
at tt and 10 mV at ss.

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

``benches/pump.sp`` runs bias and cp at ``.param code`` and ``.param vout``. It holds ``cal`` high
with code 7 and ``out`` at V_M for 200 ns and takes I_cal = (V_B − V_A)/R_d from the last 19 ns.
It then sets the code and ``out`` = vout, waits 200 ns, steers both currents out for 10 ns and up
alone for 10 ns. The sink is the output current with up alone, the net current with both out is
source less sink, and the source is their sum, which is the difference the loop sees in lock.
``mismatch_pct`` is sink against source, and ``ical_ratio_error_pct`` compares the mean of source
and sink with I_cal·1.11^(code − 7). A run takes 5 to 8 CPU-seconds.

``benches/taps.sp`` runs bias, cp at code 7 and calref with ``cal`` and ``pre`` high, the filter's
C2, R3 and C3 and 0.3 pF on vtune. It reads V_M at 99 ns, draws 1 µA from vtune and 10 µA from vc
between 100 and 150 ns to get the two source resistances, and then steps sel through 1 to 4 every
100 ns. A run takes about 15 CPU-seconds.
