Ring oscillator
===============

The ring (``cells/vco.sp``) is three single-ended inverters on a supply set by a PMOS header. The header is two stacked PMOS devices with their gates on vtune, and an always-on stacked PMOS bypass with its gates on vss carries the rest of the current from the enable switch to the ring supply vring. A higher vtune weakens the header, so the ring runs slower. A higher band code adds capacitance, so the ring runs slower too. The output ``out`` is the ring node x2 restored to full swing by an ac-coupled, self-biased inverter and a NOR gate that holds it low while ``en`` is low.

The header's gain peaks where it leaves triode (below the peak) and where it enters weak inversion (above it). The ring's inverters are single devices, so the ring runs at about 0.52 V and the header stays out of triode further down the window. The header is sized against the bypass for about half the gain of the earlier ring (2100-fin header, 750-fin bypass), because at a fixed loop bandwidth the filter resistors' noise reaches the output in proportion to the gain over the pump current. Half the gain doubles the control voltage that half a band step takes, so the local gain no longer holds within 8 % over the lock range at any corner. The peak moves with the header's gate drive and threshold, from about 0.32 V at tt, ss and ff to 0.27 V at −40 °C and 0.665 V, so V_M, at which the band search counts and about which the trim reads the gain, follows it (Pump page, Calibration reference). Over the lock range about V_M the gain then falls by 9 to 13 % at tt, ss and ff and by up to 18 % at slow-cold (Local gain over the lock range).

Ports
-----

======  ===  ==============================================================
port    dir  function
======  ===  ==============================================================
vdd     in   supply
vss     in   ground
vtune   in   control voltage, 0.20 to 0.45 V in the loop
en      in   enable, the ring stops with x0 low and out low while it is low
b0..b3  in   band code, band 0 fastest and band 15 slowest
out     out  ring clock at full swing, into clkbuf, mmd and div16
======  ===  ==============================================================

Sizes
-----

===========================  ==========  ====================================================
device                       fins        reason
===========================  ==========  ====================================================
ring inverters, each device  1092        about 8 mW at tt with the header and bypass
header, each of two stacked  1300        with the bypass, half the gain of the earlier ring
bypass, each of two stacked  1000        carries the current the smaller header gives up
enable switch in the header  7330        drops about 12 mV at the ring's current
stop device on x0            92          wins only once the header is off
===========================  ==========  ====================================================

The ring supply vring carries 6.5 pF (times cscale), which filters the ring's own ripple on vring. The bypass is a device, not a resistor, so the ring's gain does not follow the resistors' spread (failure note on the resistor bypass). It is a stack of two, twice the minimum length, because its flicker noise reaches the ring directly. At the tt lock point of N = 19 it makes 55 % of the ring's phase-rate noise at 4.75 kHz and 32 % of its phase noise at 1 MHz (Phase noise).

Band bank
---------

Each ring node carries a fixed capacitor and 15 switched capacitors. The capacitors are set so that every band is slower than the one before by about the same ratio, 9.1 to 9.6 % at tt and V_M, and band 0 runs 3.86 times as fast as band 15 there. Binary weights cannot give equal ratios, so the code is decoded inside the cell.

The three low bits (b2 b1 b0, value m) are decoded into seven thermometer lines. Segment m of every node (m from 1 to 7) is grounded when the low bits reach m. Each segment has a second capacitor on a plate that joins the segment through a series switch gated by b3, so with b3 high a segment takes its upper size. A further segment, switched by b3 alone, carries the sum of the lower sizes. Band 8 + m then has exactly the capacitance of band 8 plus the upper sizes of segments 1 to m, and every band from 0 to 15 has its own capacitance with 15 switches per node.

The decoder is six resistor-loaded NMOS gates (200 kOhm loads, 14 devices) and one resistor-loaded inverter for b3. Its outputs drive PMOS switches to vdd, so no output needs a second inverter. The loads are slow but the outputs are static between band changes. A step from band 7 to band 8, which turns every segment over, settled to within 0.02 % of the final frequency 10 ns after the step at tt (a 70 ns run of the ring deck with the band inputs stepped at 5 ns), well inside the 16 reference cycles (64 ns) that the band search waits; that step was run on the previous ring, whose decoder is the present one, with switches 10 to 17 % smaller. Segment 4 follows b2 directly through NMOS switches. Every switch has one fin for each 1.5 fF it grounds. Each floating plate and decoder node has 1 GOhm to its rail, which lets the operating point converge at ff and -40 C. The vco holds 85 devices.

=======  ====================  =========================  ==================
segment  capacitor to plate p  capacitor to plate q (b3)  switch fins (p, q)
=======  ====================  =========================  ==================
fixed    385.0 fF              none                       none
1        96.1 fF               126.8 fF                   149, 85
2        101.0 fF              121.3 fF                   148, 81
3        106.9 fF              119.1 fF                   151, 79
4 (b2)   104.6 fF              100.1 fF                   136, 67
5        120.5 fF              128.6 fF                   166, 86
6        129.2 fF              136.5 fF                   177, 91
7        139.7 fF              148.2 fF                   192, 99
b3       901.8 fF              none                       601
=======  ====================  =========================  ==================

Every capacitor scales with cscale. At half the gain each band tunes over about half as much, so the bank must span more to keep the range at every corner: band 0 at 0.20 V at ss and band 15 at 0.45 V at ff set the span, and at a given band and voltage the ring runs about 2.3 times as fast at ff as at ss. The capacitors come from those of the previous bank (steps of 8.2 % at tt). The capacitance that each band adds over band 0 was scaled, band by band, from a law of 8.2 % steps to one of 10 % steps, the b3 segment was lowered by 25 fF to even out the step from band 7 to band 8, and the whole bank, the fixed capacitor included, was scaled by 0.89 to place band 0 at 0.20 V at ss 3 % above its 6.6 GHz bound. The switches' own junctions narrow the steps, so they come out at 9.1 to 9.6 % at tt and V_M.

Tuning
------

The tuning figures below come from ``python3 -m stofrac.benches.ringsweep run --corner CORNER --voltages 0.20,0.25,0.30,V_M,0.35,0.40,0.45 --workers 4 --folder build/ring_work``, which runs ``benches/ring.sp`` for every band at those voltages, on the schematic with junction areas and 0.15 fF wire loads. The overlap of two adjacent bands is the frequency range that both reach over the window, as a share of their step at the window centre. A band's tuning below and above V_M is its frequency at 0.20 V against its frequency at V_M, and its frequency at V_M against its frequency at 0.45 V, and the least over all bands is given. Each must exceed half a step, because the band search leaves the target up to half a step on either side of the chosen band at V_M. The gain near 4.75 GHz is the mean slope between V_M and the window edge on the side where a band reaches 4.75 GHz, the least over such bands.

=========================================  ========  ========  ========
figure                                     tt        ss        ff
=========================================  ========  ========  ========
band 0 at 0.20 V (GHz)                     10.79     6.81      17.25
band 15 at 0.45 V (GHz)                    2.33      1.40      4.14
band 0 against band 15 at V_M              3.86      4.10      3.44
smallest step (%)                          8.2       8.5       7.7
largest step (%)                           10.0      10.7      10.3
smallest overlap (% of step)               88        65        127
least tuning from V_M to 0.20 V (%)        9.3       6.7       11.3
least tuning from 0.45 V to V_M (%)        7.8       9.0       6.8
gain near 4.75 GHz (GHz/V)                 3.29      3.09      3.61
CPU time of one run, mean and largest (s)  3.5, 5.2  3.6, 7.4  4.6, 9.7
=========================================  ========  ========  ========

Band 0 at 0.20 V must exceed 6.0 GHz and band 15 at 0.45 V must stay below 4.75 GHz at every corner. With the wire load at 0.15 fF the ss corner sets the first (6.81 GHz, 13 % above 6.0 GHz) and the ff corner the second (4.14 GHz, 13 % below 4.75 GHz), and the smallest overlap is 65 % at ss against 20 %. The figures come from ``python3 -m stofrac.benches.ringsweep run`` at each corner on the work tree on top of commit b796646 with the cell of this page (schematic with junction areas). Those runs drove vtune through the earlier R3 and C3 (3.3 kOhm, 0.49 pF), which only filter vtune in the deck and set no DC level, and took V_M at 0.464·VDD, so their three rows of tuning from V_M and gain near 4.75 GHz are of that V_M. The tuning curves at tt are plotted in ``plots/ring_tuning_tt.png`` from ``build/ring_work/sweep_tt.csv`` by ``python3 -m stofrac.benches.ringsweep plot``.

The tuning from V_M to the window edges must exceed half of the corner's largest step, because the band search leaves the target up to half a step on either side. With V_M on the header's gain peak it reads 7.1 % below and 10.1 % above V_M at tt, 7.1 and 8.7 % at ss and 7.2 and 10.9 % at ff, against half steps of 5.0, 5.3 and 5.2 % (the blocks benches' ring tables of commit cdb7456, read by linear interpolation, Crossings page). Every crossing keeps band 0 at 0.20 V above 6.0 GHz and band 15 at 0.45 V below 4.75 GHz with more margin than the sign-off corners, and slow-cold has the least tuning to spare, 6.2 % from V_M down to 0.20 V against half of its largest step, 5.75 % (Crossings page, Ring). A run at slow-cold (band 0 at 0.40 V) settled at its operating point instead of running, so the sweep now runs such a ring again from x0 at 0.30 of the supply (Testbench).

Band 0 at 0.20 V reaches 17.25 GHz at ff, against 17.63 GHz for the earlier ring. The dividers are specified to 1.2 times the fastest band that the search can visit. The mmd bench on this ring (``signoff sim signoff/stofrac.toml mmd --corner CORNER``, work tree on top of commit 44a44fa) finds the requirement at 8.279 GHz at tt (band 4 at V_M), 7.653 GHz at ss (band 0 at V_M) and 9.758 GHz at ff (band 8 at V_M), against 8.242, 8.149 and 9.928 GHz for the earlier ring. The search for N_int 24 at ss now chooses band 1, so band 0 at 0.20 V no longer sets the requirement there. The mmd counted all 51 divisions at the requirement at each corner, with a margin of 1.68 (the bench's upper reading) at tt and ff and 1.30 at ss, against 1.19 before, in 216, 229 and 200 CPU-seconds. Band 0 at 0.20 V is reached only outside calibration, before vtune has settled, and 1.2 times it (21 GHz at ff) lies above the dividers' tested range (Dividers and output buffer, and the Crossings page).

With the wire load doubled (``--wire 0.3f``, the same sweep into ``build/ring_wire``) band 0 at 0.20 V at ss fell from 6.81 to 6.79 GHz, 13 % above 6.0 GHz, the smallest overlap at ss stayed at 66 %, and band 15 at 0.45 V at ff stayed at 4.14 GHz, 13 % below 4.75 GHz. The least tuning from V_M moved by less than 0.01 points at either corner (6.7 % at ss, 6.8 % at ff).

At tt the ring draws 8.39 mW at 5.29 GHz (band 7 at V_M, ``benches/vco.sp``), 3.7 % more than the 8.09 mW of the earlier ring at 5.40 GHz, and the restorer output has a duty cycle of 51.5 %.

Local gain over the lock range
------------------------------

After the band search the loop can lock anywhere within half a band step of a band's frequency at V_M, so the ring's local gain should hold within 8 % of its value at V_M over that range, for every band that the search can pick for N = 19 to 24, and its normalized gain k = ``|df/dV|/f`` at the lock points must spread by less than about 3.5 over every corner, crossing and N, which the pump's 16 levels cover. ``python3 -m stofrac.benches.ringsweep lock TABLE --workers 2`` reads a tuning table (``sweep_CORNER.csv``), takes V_M from ``benches/taps.sp`` at the corner, takes each band that is the nearest at V_M for some target between 4.75 and 6.0 GHz, finds from the table the voltages where it reaches the geometric midpoints to its neighbours, and runs a pair of rings 10 mV either side of V_M, of those two voltages and of the points halfway between. The flatness is the largest deviation of those five gains from the gain at V_M. For N = 19, 21.5 and 24 it takes the band nearest the target at V_M (the slower on a tie), runs a pair at the voltage where the table reaches the target and steps once along the measured gain to the lock voltage. A pair whose run fails at its first time step is run again 0.2 mV higher. ``python3 -m stofrac.benches.ringsweep spread`` on the results prints k_max/k_min and the worst flatness.

The tables read here are the ring tables of each corner's blocks bench (the window's four even steps and V_A, V_M and V_B), written out as sweep files by a scratch script: tt, ss and ff from the blocks benches of commit cdb7456, the crossings from their blocks benches on the same cells (Crossings page). V_M is 0.300 V at tt and ff, 0.313 V at ss and 0.263 V at −40 °C and 0.665 V.

=====================  ====  ====  ========  ============  =======  ============
corner                 N     band  lock (V)  gain (GHz/V)  k (1/V)  flatness (%)
=====================  ====  ====  ========  ============  =======  ============
tt                     19    8     0.345     4.51          0.95     −9.4
                       21.5  7     0.307     5.01          0.93     −12.0
                       24    6     0.283     5.33          0.89     −12.3
ss                     19    3     0.322     3.78          0.80     −12.7
                       21.5  2     0.285     3.93          0.73     −12.6
                       24    1     0.262     3.93          0.66     −13.1
ff                     19    15    0.296     5.60          1.18     −10.4
                       21.5  14    0.263     5.57          1.04     −10.5
                       24    12    0.316     7.22          1.20     −9.6
slow-cold              19    4     0.260     5.41          1.14     −16.9
                       21.5  3     0.236     5.62          1.05     −16.2
                       24    2     0.227     5.89          0.98     −18.3
typical-cold-low       19    8     0.258     5.84          1.23     −15.7
                       21.5  7     0.230     5.58          1.04     −14.8
                       24    5     0.291     6.65          1.11     −13.7
fast-cold-low          19    12    0.293     5.89          1.24     −11.7
                       21.5  11    0.261     7.20          1.34     −10.4
                       24    10    0.242     7.60          1.27     −12.0
fast-hot-low           19    12    0.313     4.42          0.93     −9.7
                       21.5  11    0.270     4.67          0.87     −9.5
                       24    9     0.324     5.30          0.88     −8.6
ss, passives low       19    6     0.345     3.69          0.78     −9.0
                       21.5  5     0.290     4.02          0.75     −8.9
                       24    3     0.360     4.45          0.74     −9.5
ff, passives high      19    11    0.307     6.10          1.28     −9.9
                       21.5  10    0.284     6.49          1.21     −10.7
                       24    9     0.271     6.63          1.11     −11.0
=====================  ====  ====  ========  ============  =======  ============

k_max/k_min over the 27 lock points is 2.05, from 1.34/V (fast-cold-low, N = 21.5, band 11) to 0.66/V (ss, N = 24, band 1), against 2.64 with V_M at 0.464·VDD, when the lock points of slow-cold sat up to 55 mV above V_M and k fell to 0.49/V there. The runs took 158 to 224 CPU-seconds a corner (36 or 46 runs).

The flatness column is that of the lock band, over its whole lock range. Over every band that the search can pick, the worst is −12.3 % at tt, −13.1 % at ss, −10.5 % at ff, −18.3 % at slow-cold, −15.7 % at typical-cold-low, −12.0 % at fast-cold-low, −9.7 % at fast-hot-low, −9.5 % at ss with low passives and −11.0 % at ff with high passives, each below V_M's gain, so the flatness of ±8 % is not met at any corner. With V_M at 0.464·VDD it was −24.0 % at tt, −27.9 % at ff and −75.3 % at slow-cold, because at −40 °C the peak lay below the lock range. Half a band step spans about ±45 mV at tt, against ±25 mV for the earlier ring, and the header's gain peak is narrower than that, so the gain falls towards both edges. The failure notes on the gain bending further at half the gain, and the Bandwidth failure notes, give the attempts.

A pair 10 mV either side at half the gain spans the same frequency difference as a pair 5 mV either side did on the earlier ring, where neighbouring points that should lie on a smooth curve differed by up to 4 %, so it reads the gain to about 3 % and flatness figures within 3 % of a limit are not decided by these runs.

Phase noise
-----------

The ring's phase noise is estimated from its impulse sensitivity and the device noise at the cycle's bias points (``stofrac.measurements.ringnoise``, Jitter budget page). The noise deck prints the bypass's own part of the noise at vring, which is taken as a source of its own.

=================================  ===============  ===============  ===============
figure                             tt, N = 19       ss, N = 19       tt, N = 19,
                                                                     earlier ring
=================================  ===============  ===============  ===============
band, control voltage              8, 0.3447 V      3, 0.3214 V      9, 0.3055 V
frequency, ring power              4.753 GHz,       4.75 GHz         4.75 GHz
                                   8.18 mW
phase noise at 1 MHz (dBc/Hz)      −99.35           −97.39           −99.15
figure of merit (dB)               −163.76          −163.77          −163.42
bypass's share at 4.75 kHz, 1 MHz  55 %, 32 %       not printed      not printed
=================================  ===============  ===============  ===============

The tt column comes from ``ringnoise.ring_phase_noise`` run by hand at the lock point of the ring sweep's lock check (31.8 and 3.1 CPU-seconds for the impulse and noise decks), the ss column and the blocks bench's tt figures (−99.39 dBc/Hz, −163.81 dB at 0.3445 V) from ``signoff sim signoff/stofrac.toml blocks``, all on the work tree on top of commit 44a44fa, and the earlier ring's from the blocks bench of the last CI run (commit a954171). The ring's flicker corner lies at 0.32 MHz at tt. Half the gain leaves the ring's own noise where it was. The bypass makes a large share of it near the carrier, because its gate is at vss and it runs at the full gate drive.

Testbench
---------

``benches/ring.sp`` runs the ring at ``.param band`` and ``.param vtune``, with vtune driven through the filter's R3 (1.65 kOhm) and C3 (0.98 pF), clkbuf loaded by 20 fF on ``out``, and an inverter with as many fins as the first stages of mmd and div16 present to the ring net. For the operating point it holds x0 at ``.param start`` of the supply (a quarter) and guesses the other ring nodes, and 1 TOhm from every node to ground (``rshunt``) keeps that point well conditioned. The ring starts within a few cycles without a kick on vtune. A ring that settles at its operating point instead (one run in about 1800 of the sweeps on this page) is run again by the sweep from x0 at 0.30 of the supply, at the same voltage. The run lasts 5 ns and the frequency is taken over the whole cycles after 2 ns, which agrees with a 14 ns run within 0.15 % at ss. The time step is limited to about 1/50 of a cycle at ff. The deck prints ``frequency_ghz``, ``cpu_s`` and ``reached``, and prints no frequency when the ring has not run. ``--wire 0.3f`` runs the sweep with that wire load in place of the deck's 0.15 fF.

Dividers and output buffer
--------------------------

The ring drives mmd, div16 and clkbuf directly. The dividers must count at 1.2 times the fastest ring
that the loop can reach at the corner: the bands that the band search visits at V_M for N_int 19 to 24,
and the band it chooses at the low window edge (0.20 V) in closed loop. The mmd bench
(``python3 -m stofrac.benches.mmdbench``) finds that requirement from the ring's own runs. Counts fall with band
code, so the search for N_int 24 visits the fastest band of any search and chooses the lowest band, and
only its four bands at V_M and its chosen band at 0.20 V are run. The bench fails if a higher band code
among them is not slower. It then sweeps the arrival of p across each division at the requirement
(49 launches, 51 divisions) and counts every division against its retimed modulus.

The margin is read by geometric bisection between 1 and 2 times the requirement, or between 0.5 and 1
where the retiming run miscounts. Each step runs 12 launches, which count every modulus from 16 to 27
once, and stops 0.2 ns after its last scheduled divider edge. Two steps are always made. A third is made
wherever an input that miscounted lies more than 2^(1/8) (1.09) above the highest input that counted,
so there the highest counting input lies less than 9 % above the reading. Where the retiming run and
both steps count, the margin reads 1.68 (2^(3/4)) and stands as a lower bound.

The clkbuf testbench drives 20 fF from a 6.0 GHz clock through an inverter sized as the ring's
restorer output. All are schematic runs with junction areas.

======  ===========  ================  ==========================  ===========  =================
corner  requirement  set by            mmd errors at requirement   mmd counts   clkbuf edge, duty
                                                                   up to
======  ===========  ================  ==========================  ===========  =================
tt      8.242 GHz    band 6 at 0.20 V  0 of 51                     13.861 GHz   8.1 ps, 49.5 %
ss      8.149 GHz    band 0 at 0.20 V  0 of 51                     9.691 GHz    13.8 ps, 48.9 %
ff      9.928 GHz    band 8 at V_M     0 of 51                     16.697 GHz   4.9 ps, 49.6 %
======  ===========  ================  ==========================  ===========  =================

The mmd figures come from ``signoff sim signoff/stofrac.toml mmd --corner CORNER`` on the work tree on
top of commit efe2ded, with the cells of that commit. The bench as described above gave the same figures
at tt and ss on top of commit 72a174c, where the third step at ss miscounted at 10.568 GHz. At twice the
wire load (0.30 fF) the mmd still counts at its requirement at every corner, with the least margin at ss
(8.128 GHz counted, the third step at 8.864 GHz missed, margin 1.00). The Divider failure notes give
both loads. div16 gave ratio 16 in every period at 1, 1.19 and 1.41 times the requirement at twice the
wire load (ngspice runs of its testbench by hand). The clkbuf figures come from ngspice runs of its
testbench with the corner's models, temperature and parameters put in front by hand.
