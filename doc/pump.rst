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
node ``vs`` of a wide pass device at ``vref`` = 0.16·VDD (0.112 V at tt), so the sink current is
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
switches are open. R_d (3.86 kΩ, two halves of 1.93 kΩ with the corner's spread) joins ``va``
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
``Rrt``, ``Rrb``               168 kΩ, 32 kΩ             ``vref`` = 0.16·VDD, under the 0.13 V that
                                                         leaves the pass device headroom at 0.20 V
``Nsar1`` to ``Nsas4``         8 × 1 fin                 PMOS input for 0.11 V, four devices a side so
                                                         that offsets average, dense enough to keep
                                                         70 mV across them at ss
``Nsld``, ``Nslm``             16 fins, 10 kΩ each       degenerated load, offset small against the pair
``Nsc``, ``Rsc``               32 fins, 5 kΩ             second stage at the load's density, so the
                                                         first stage has no systematic offset
``Nsl1``, ``Nsl2``             4 fins, two high          output resistance for the second stage's gain
``Cc``, ``Rc``                 0.5 pF, 20 kΩ             Miller compensation
``Nsink``                      384 fins                  stays regulated at 121 µA with ``out`` at
                                                         0.20 V
``Rbm`` … ``Rb3210``           5.43 kΩ at the base       20 µA at code 0 at tt
``Nbm_0`` … ``Nb3210_3``       1 to 47 fins, 3 % of      switch resistance scales every branch alike
                               each branch
``Nsku``, ``Nskd``, ``Nskc``   64, 128, 128 fins         sink steering, equal drop on both paths
``Nsra``, ``Nsrb``             48 fins each              source up to 127 µA at ff
``Nsru``, ``Nsrd``, ``Nsrc``   64, 128, 128 fins         source steering, equal drop on both paths
``Nska``, ``Nsrv``             32 fins                   steering into R_d at code 7
``Rda``, ``Rdb``               1.93 kΩ each              ΔV = 0.16 V at 41.5 µA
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

Schematic, ``benches/pump.sp`` without offsets at ``out`` = V_M, cells at commit 9643b3d with the
bias of d97c0d5. Currents in µA, steps in %.

====  ======  ======  =====  ======  =====  ======  =====
code  tt                     ss             ff
----  ---------------------  -------------  -------------
\     sink    source  step   sink    step   sink    step
====  ======  ======  =====  ======  =====  ======  =====
0     19.94   19.91          15.91          26.24
1     22.14   22.10   10.99  17.64   10.89  29.13   10.99
2     24.57   24.54   10.99  19.56   10.87  32.33   11.00
3     27.27   27.24   10.99  21.69   10.89  35.89   10.99
4     30.27   30.23   10.99  24.04   10.86  39.84   11.00
5     33.59   33.56   10.98  26.66   10.88  44.21   10.99
6     37.28   37.25   10.99  29.56   10.87  49.08   11.00
7     41.38   41.35   10.98  32.78   10.88  54.47   10.99
8     45.91   45.89   10.97  36.31   10.79  60.45   10.98
9     50.96   50.94   10.99  40.26   10.89  67.10   10.99
10    56.56   56.55   10.98  44.64   10.87  74.48   10.99
11    62.77   62.77   10.99  49.50   10.88  82.66   10.99
12    69.67   69.67   10.99  54.88   10.87  91.76   11.00
13    77.32   77.34   10.98  60.85   10.88  101.85  10.99
14    85.82   85.85   10.98  67.47   10.88  113.04  10.99
15    95.24   95.29   10.99  74.81   10.88  125.47  10.99
====  ======  ======  =====  ======  =====  ======  =====

I_cal is 41.38 µA at tt, 32.78 µA at ss and 54.47 µA at ff. Without offsets, sink against source
stays within 1.3 % and I_cal against its design ratio within 1.5 % at every code at V_M and at code
7 over the window, at the three corners. The levels scale as VDD/R, so they are 17 % lower at ss
and 32 % higher at ff than at tt.

Matching
~~~~~~~~

``benches/pump.sp`` was run on the bias, cp netlist seeded with ``stofrac/mismatch.py``
(``seeded_deck``, 10 mV on every device of every instance, seeds 1 to 16) at tt, at five points
of code and output voltage. Schematic, cells at commit 9643b3d with the bias of d97c0d5. Figures
are the worst seed at each point, in %.

=====  ========  ===================  ==========================
code   vout (V)  sink against source  I_cal against design ratio
=====  ========  ===================  ==========================
15     0.20      −1.17                +0.84
0      0.45      −1.34                +0.83
7      0.325     −0.66                +0.42
0      0.20      +1.32                −0.97
15     0.45      −1.47                +0.68
=====  ========  ===================  ==========================

The offsets move the absolute level, because the sink amplifier's offset adds to ``vref``. Over
the 16 seeds I_cal spans 35.6 to 48.0 µA against 41.4 µA without offsets (−14 to +16 %), and the
levels at codes 0 and 15 move alike. The ratios do not, since every level and I_cal share that
offset.

Taps at the corners
~~~~~~~~~~~~~~~~~~~

Schematic, ``benches/taps.sp`` without offsets, cells at commit 9643b3d with the bias of
d97c0d5. Voltages in V, resistances in kΩ. The crossings are ss devices at −40 °C (cold), ff
devices at 0.665 V and 125 °C (fast-hot-low), and ss and ff devices with the passives of the other
corner (ss, low R and ff, high R).

====================  =====  =====  =====  =====  =====  =====  ==========  =========
corner                V_M    V_A    V_B    V_LO   V_HI   ΔV     V_M source  precharge
====================  =====  =====  =====  =====  =====  =====  ==========  =========
tt                    0.325  0.248  0.408  0.214  0.426  0.159  17.6        6.8
ss                    0.309  0.243  0.391  0.203  0.404  0.148  22.7        8.0
ff                    0.341  0.259  0.428  0.224  0.447  0.168  13.2        5.4
cold                  0.309  0.235  0.385  0.203  0.404  0.150  23.1        7.9
fast-hot-low          0.309  0.240  0.392  0.203  0.404  0.152  14.8        5.6
ss, low R             0.309  0.237  0.387  0.203  0.404  0.150  18.8        6.0
ff, high R            0.341  0.260  0.429  0.224  0.447  0.170  17.2        7.5
====================  =====  =====  =====  =====  =====  =====  ==========  =========

V_A and V_B are centred on the filter voltage plus the balance amplifier's offset, which is 3 mV
at tt and 8 mV at ss.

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
