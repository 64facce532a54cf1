Ring oscillator
===============

The ring (``cells/vco.sp``) is three single-ended inverters on a supply set by a PMOS header. The header is two stacked PMOS devices with their gates on vtune, and an always-on stacked PMOS bypass with its gates on vss carries the rest of the current from the enable switch to the ring supply vring. A higher vtune weakens the header, so the ring runs slower. A higher band code adds capacitance, so the ring runs slower too. The output ``out`` is the ring node x2 restored to full swing by an ac-coupled, self-biased inverter and a NOR gate that holds it low while ``en`` is low.

The header's gain peaks where it leaves triode (below the peak) and where it enters weak inversion (above it). The ring's inverters are single devices, so the ring runs at about 0.52 V and the header stays out of triode further down the window. That widens the peak at the hot corners, and the header against the bypass places the peak near V_M at tt. The local gain holds within 8 % of its value at V_M over the range where the loop can lock at tt and fast-hot-low only. At ss the light bands' peak lies above V_M, and at -40 °C the header's higher threshold puts it below the lock range, so the gain falls by 9 to 23 % at one edge (Local gain over the lock range, and the failure note on the bending gain). The single devices give up the stacking that was chosen to lower the ring's flicker noise, and the ring's phase noise has not been run on them.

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
header, each of two stacked  2100        with the bypass, places the gain's peak near V_M
bypass, each of two stacked  750         more bypass lowers the gain and moves its peak down
enable switch in the header  7330        drops about 12 mV at the ring's current
stop device on x0            92          wins only once the header is off
===========================  ==========  ====================================================

The ring supply vring carries 6.5 pF (times cscale), which filters the ring's own ripple on vring. The bypass is a device, not a resistor, so the ring's gain does not follow the resistors' spread (failure note on the resistor bypass).

Band bank
---------

Each ring node carries a fixed capacitor and 15 switched capacitors. The capacitors are set so that every band is slower than the one before by about the same ratio, 7.9 to 8.7 % at tt and V_M, and band 0 runs 3.27 times as fast as band 15 there. Binary weights cannot give equal ratios, so the code is decoded inside the cell.

The three low bits (b2 b1 b0, value m) are decoded into seven thermometer lines. Segment m of every node (m from 1 to 7) is grounded when the low bits reach m. Each segment has a second capacitor on a plate that joins the segment through a series switch gated by b3, so with b3 high a segment takes its upper size. A further segment, switched by b3 alone, carries the sum of the lower sizes. Band 8 + m then has exactly the capacitance of band 8 plus the upper sizes of segments 1 to m, and every band from 0 to 15 has its own capacitance with 15 switches per node.

The decoder is six resistor-loaded NMOS gates (200 kOhm loads, 14 devices) and one resistor-loaded inverter for b3. Its outputs drive PMOS switches to vdd, so no output needs a second inverter. The loads are slow but the outputs are static between band changes. A step from band 7 to band 8, which turns every segment over, settled to within 0.02 % of the final frequency 10 ns after the step at tt (a 70 ns run of the ring deck with the band inputs stepped at 5 ns), well inside the 16 reference cycles (64 ns) that the band search waits; that step was run on the previous ring, whose decoder is the present one, with switches 10 to 17 % smaller. Segment 4 follows b2 directly through NMOS switches. Every switch has one fin for each 1.5 fF it grounds. Each floating plate and decoder node has 1 GOhm to its rail, which lets the operating point converge at ff and -40 C. The vco holds 85 devices.

=======  ====================  =========================  ==================
segment  capacitor to plate p  capacitor to plate q (b3)  switch fins (p, q)
=======  ====================  =========================  ==================
fixed    432.6 fF              none                       none
1        89.2 fF               95.3 fF                    123, 64
2        92.2 fF               87.8 fF                    120, 58
3        96.0 fF               83.1 fF                    120, 55
4 (b2)   92.2 fF               65.0 fF                    105, 43
5        104.7 fF              85.4 fF                    127, 57
6        110.4 fF              88.7 fF                    132, 58
7        117.4 fF              94.7 fF                    142, 64
b3       805.3 fF              none                       537
=======  ====================  =========================  ==================

Every capacitor scales with cscale. The switched capacitors and their switches are those of the stacked ring, set by iterating on the band frequencies at tt and V_M (0.325 V) until every step lay between 7.8 and 8.0 %, all scaled by 1.17 for the single-device ring, and the fixed capacitor was raised from 146.0 fF, because the single devices load the ring nodes less than the stacked ones did. Band 0 runs 3.3 times as fast as band 15 at tt and V_M, slightly more than the 3.1 of the stacked ring, which keeps band 15 at 0.45 V below 4.75 GHz at ff.

Tuning
------

The tuning figures below come from ``python3 -m stofrac.benches.ringsweep run --corner CORNER --voltages 0.20,0.25,0.30,V_M,0.35,0.40,0.45 --workers 4 --folder build/ring_work``, which runs ``benches/ring.sp`` for every band at those voltages, on the schematic with junction areas and 0.15 fF wire loads. The overlap of two adjacent bands is the frequency range that both reach over the window, as a share of their step at the window centre. A band's tuning below and above V_M is its frequency at 0.20 V against its frequency at V_M, and its frequency at V_M against its frequency at 0.45 V, and the least over all bands is given. Each must exceed half a step, because the band search leaves the target up to half a step on either side of the chosen band at V_M. The gain near 4.75 GHz is the mean slope between V_M and the window edge on the side where a band reaches 4.75 GHz, the least over such bands.

=========================================  ========  ========  ========
figure                                     tt        ss        ff
=========================================  ========  ========  ========
band 0 at 0.20 V (GHz)                     10.89     6.79      17.63
band 15 at 0.45 V (GHz)                    2.39      1.46      4.21
band 0 against band 15 at V_M              3.27      3.41      2.98
smallest step (%)                          7.5       7.3       6.8
largest step (%)                           9.5       9.8       9.8
smallest overlap (% of step)               271       224       342
least tuning from V_M to 0.20 V (%)        15.3      10.4      18.7
least tuning from 0.45 V to V_M (%)        16.8      18.3      14.8
gain near 4.75 GHz (GHz/V)                 6.48      4.89      7.14
CPU time of one run, mean and largest (s)  3.4, 5.9  3.1, 5.0  3.6, 6.0
=========================================  ========  ========  ========

Band 0 at 0.20 V must exceed 6.0 GHz and band 15 at 0.45 V must stay below 4.75 GHz, each by half of the corner's largest step, at every corner. The ss corner sets the first (6.79 GHz against 6.29 GHz) and the ff corner the second (4.21 GHz against 4.53 GHz). The tuning from V_M to the window edges exceeds half of the largest step by 5.5 % or more. The tuning curves at tt are plotted in ``plots/ring_tuning_tt.png`` from ``build/ring_work/sweep_tt.csv`` by ``python3 -m stofrac.benches.ringsweep plot``.

Band 0 at 0.20 V reaches 17.63 GHz at ff, against 14.01 GHz for the stacked ring, because the single devices load the ring less. The dividers are specified to 1.2 times the fastest band that the search can visit. For N = 19 to 24 that is band 8 at V_M at ff (8.27 GHz), band 4 at V_M at tt (6.83 GHz) and band 0 at V_LO at ss (about 6.7 GHz), all within the frequencies at which mmd and div16 were run, divided by 1.2. Band 0 at 0.20 V is reached only outside calibration, before vtune has settled, and 1.2 times it (21 GHz at ff) lies above the dividers' tested range (Dividers and output buffer, and the Crossings page).

The wire-load check (``.param cw=0.3f``) was run on the stacked ring (band 0 at 0.20 V fell by 0.3 % at ss) and not repeated on this one.

At tt the ring draws 8.09 mW at 5.40 GHz (band 7 at V_M, ``benches/vco.sp``), and the restorer output has a duty cycle of 51.5 %.

Local gain over the lock range
------------------------------

After the band search the loop can lock anywhere within half a band step of a band's frequency at V_M, so the ring's local gain must hold within 8 % of its value at V_M over that range, for every band that the search can pick for N = 19 to 24, and its normalized gain k = ``|df/dV|/f`` at the lock points must spread by less than about 3.5 over every corner, crossing and N, which the pump's 16 levels cover. ``python3 -m stofrac.benches.ringsweep lock build/ring_work/sweep_CORNER.csv --workers 4`` reads a sweep, takes each band that is the nearest at V_M for some target between 4.75 and 6.0 GHz, finds from the table the voltages where it reaches the geometric midpoints to its neighbours, and runs a pair of rings 5 mV either side of V_M, of those two voltages and of the points halfway between. The flatness is the largest deviation of those five gains from the gain at V_M. For N = 19, 21.5 and 24 it takes the band nearest the target at V_M (the slower on a tie), runs a pair at the voltage where the table reaches the target and steps once along the measured gain to the lock voltage. A pair whose run fails at its first time step is run again 0.2 mV higher. ``python3 -m stofrac.benches.ringsweep spread build/ring_work/lock_*.json`` prints k_max/k_min and the worst flatness.

=====================  ====  ====  ========  ============  =======  ============
corner                 N     band  lock (V)  gain (GHz/V)  k (1/V)  flatness (%)
=====================  ====  ====  ========  ============  =======  ============
tt                     19    9     0.306     8.86          1.87     -5.1
                       21.5  7     0.327     9.44          1.76     -5.4
                       24    6     0.308     10.07         1.68     -4.8
ss                     19    3     0.313     6.53          1.37     -11.2
                       21.5  2     0.282     6.23          1.16     -11.7
                       24    0     0.329     7.69          1.28     -14.9
ff                     19    15    0.364     9.50          2.00     -10.1
                       21.5  14    0.340     11.78         2.19     -9.8
                       24    12    0.356     12.56         2.09     -9.1
slow-cold              19    3     0.302     10.00         2.10     -19.9
                       21.5  2     0.286     11.38         2.12     -21.2
                       24    0     0.330     9.85          1.64     -23.2
fast-hot-low           19    13    0.327     7.97          1.68     -4.9
                       21.5  12    0.293     8.03          1.49     -6.2
                       24    10    0.312     9.39          1.57     -4.7
ss, passives low       19    7     0.301     6.30          1.33     -8.8
                       21.5  5     0.315     7.35          1.37     -9.5
                       24    4     0.285     7.08          1.18     -11.0
ff, passives high      19    11    0.343     10.94         2.30     -9.9
                       21.5  10    0.325     12.29         2.29     -10.0
                       24    8     0.351     12.43         2.07     -11.2
=====================  ====  ====  ========  ============  =======  ============

The flatness column is that of the lock band, over its whole lock range. Over every band that the search can pick, the worst is -5.4 % at tt, -14.9 % at ss, -10.1 % at ff, -23.2 % at slow-cold, -6.2 % at fast-hot-low, -11.0 % at ss with low passives and -11.2 % at ff with high passives, each below V_M's gain. k_max/k_min over all 21 lock points is 1.99, from 2.30/V (ff with high passives, N = 19, band 11) to 1.16/V (ss, N = 21.5, band 2). The runs took 114 to 229 CPU-seconds a corner (46 runs).

The gain at V_M of a light band at ss rises by 3 to 5 % up to the upper edge and falls 11 to 15 % to the lower edge, because the header's peak sits above V_M there. At -40 °C the header's threshold is higher, its peak lies below the lock range, and the gain falls 9 to 10 % at ff and 20 to 23 % at slow-cold towards the upper edge. The crossings with the passives' spread fall 9 to 11 %. The failure note on the bending gain gives the attempts and the limit of this topology.

A pair 5 mV either side reads the gain to about 3 % (neighbouring points that should lie on a smooth curve differ by up to 4 % in band 15 at ff), so flatness figures within 3 % of the limit are not decided by these runs.

Testbench
---------

``benches/ring.sp`` runs the ring at ``.param band`` and ``.param vtune``, with vtune driven through the filter's R3 (3.3 kOhm) and C3 (0.49 pF), clkbuf loaded by 20 fF on ``out``, and an inverter with as many fins as the first stages of mmd and div16 present to the ring net. For the operating point it holds x0 at a quarter of the supply and guesses the other ring nodes, and 1 TOhm from every node to ground (``rshunt``) keeps that point well conditioned. The ring starts within a few cycles without a kick on vtune. The run lasts 5 ns and the frequency is taken over the whole cycles after 2 ns, which agrees with a 14 ns run within 0.15 % at ss. The time step is limited to about 1/50 of a cycle at ff. The deck prints ``frequency_ghz``, ``cpu_s`` and ``reached``, and prints no frequency when the ring has not run.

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
