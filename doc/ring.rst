Ring oscillator
===============

The ring (``cells/vco.sp``) is three single-ended inverters on a supply set by a PMOS header. Each inverter is two devices high on both sides, because flicker noise sets the ring's phase noise and the longer channel lowers it. The header is two stacked PMOS devices with their gates on vtune. An always-on stacked PMOS bypass in parallel carries part of the current, so the ring is only lightly starved and its range comes from the band bank. The bypass is small enough that every band still gains more than half a step between V_M and the low edge of the window. A higher vtune weakens the header, so the ring runs slower. A higher band code adds capacitance, so the ring runs slower too. The output ``out`` is the ring node x2 restored to full swing by an ac-coupled, self-biased inverter and a NOR gate that holds it low while ``en`` is low.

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

===========================  ====  ==============================================
device                       fins  reason
===========================  ====  ==============================================
ring inverters, each device  1466  about 8 mW at tt, stacked two high for flicker
header, each of two stacked  3570  sets the tuning curve together with the bypass
bypass, each of two stacked  952   half a band step between V_M and 0.20 V at ss
enable switch in the header  7330  drops about 12 mV at the ring's current
stop device on x0            92    wins only once the header is off
===========================  ====  ==============================================

The ring supply vring carries 6.5 pF (times cscale), which filters the ring's own ripple on vring.

Band bank
---------

Each ring node carries a fixed capacitor and 15 switched capacitors. The capacitors are set so that every band is slower than the one before by the same ratio, about 7.8 % at tt and V_M, and band 0 runs 3.1 times as fast as band 15 there. Binary weights cannot give equal ratios, so the code is decoded inside the cell.

The three low bits (b2 b1 b0, value m) are decoded into seven thermometer lines. Segment m of every node (m from 1 to 7) is grounded when the low bits reach m. Each segment has a second capacitor on a plate that joins the segment through a series switch gated by b3, so with b3 high a segment takes its upper size. A further segment, switched by b3 alone, carries the sum of the lower sizes. Band 8 + m then has exactly the capacitance of band 8 plus the upper sizes of segments 1 to m, and every band from 0 to 15 has its own capacitance with 15 switches per node.

The decoder is six resistor-loaded NMOS gates (200 kOhm loads, 14 devices) and one resistor-loaded inverter for b3. Its outputs drive PMOS switches to vdd, so no output needs a second inverter. The loads are slow but the outputs are static between band changes. A step from band 7 to band 8, which turns every segment over, settled to within 0.02 % of the final frequency 10 ns after the step at tt (a 70 ns run of the ring deck with the band inputs stepped at 5 ns), well inside the 16 reference cycles (64 ns) that the band search waits. Segment 4 follows b2 directly through NMOS switches. Every switch has one fin for each 1.5 fF it grounds. Each floating plate and decoder node has 1 GOhm to its rail, which lets the operating point converge at ff and -40 C. The vco holds 91 devices.

=======  ====================  =========================  ==================
segment  capacitor to plate p  capacitor to plate q (b3)  switch fins (p, q)
=======  ====================  =========================  ==================
fixed    146.0 fF              none                       none
1        76.1 fF               81.2 fF                    105, 54
2        78.6 fF               74.9 fF                    102, 50
3        81.9 fF               70.8 fF                    102, 47
4 (b2)   78.6 fF               55.4 fF                    89, 37
5        89.3 fF               72.8 fF                    108, 49
6        94.2 fF               75.6 fF                    113, 50
7        100.1 fF              80.8 fF                    121, 54
b3       686.8 fF              none                       458
=======  ====================  =========================  ==================

Every capacitor scales with cscale. The values were set by iterating on the band frequencies at tt and V_M (0.325 V), from ``benches/ring.sp``, until every step lay between 7.8 and 8.0 %.

Tuning
------

The tuning figures below come from ``python3 -m stofrac.ringsweep run --corner CORNER``, which runs ``benches/ring.sp`` for every band at 0.20, 0.25, 0.30, 0.35, 0.40 and 0.45 V, on the schematic with junction areas and 0.15 fF wire loads. The overlap of two adjacent bands is the frequency range that both reach over the window, as a share of their step at the window centre. A band's tuning below and above V_M is its frequency at 0.20 V against its frequency at V_M, and its frequency at V_M against its frequency at 0.45 V, and the least over all bands is given. Each must exceed half a step, because the band search leaves the target up to half a step on either side of the chosen band at V_M. The gain near 4.75 GHz is the mean slope between V_M and the window edge on the side where a band reaches 4.75 GHz, the least over such bands.

=========================================  ========  ========  ========
figure                                     tt        ss        ff
=========================================  ========  ========  ========
band 0 at 0.20 V (GHz)                     9.88      6.73      14.01
band 15 at 0.45 V (GHz)                    2.46      1.54      4.14
band 0 against band 15 at V_M              3.11      3.42      2.63
smallest step (%)                          7.1       7.3       6.0
largest step (%)                           8.9       9.7       8.5
smallest overlap (% of step)               178       132       244
least tuning from V_M to 0.20 V (%)        7.7       5.5       8.7
least tuning from 0.45 V to V_M (%)        14.5      14.3      13.3
gain near 4.75 GHz (GHz/V)                 3.87      2.80      7.03
CPU time of one run, mean and largest (s)  4.4, 7.1  3.8, 6.6  4.7, 7.3
=========================================  ========  ========  ========

Band 0 at 0.20 V must exceed 6.0 GHz and band 15 at 0.45 V must stay below 4.75 GHz, each by half of the corner's largest step, at every corner. The ss corner sets the first (6.73 GHz against 6.29 GHz) and the ff corner the second (4.14 GHz against 4.56 GHz). The tuning from V_M to the window edges must exceed half of the largest step, which it does by 0.7 % at ss. The tuning curves at tt are plotted in ``plots/ring_tuning_tt.png`` from ``build/ring/sweep_tt.csv`` by ``python3 -m stofrac.ringsweep plot``.

The tuning is steepest at the top of the window, where the header leaves strong inversion, and flattest at 0.20 V. The gain that the loop sees therefore rises from band 0 to band 15 and from ss to ff. At ff the bands near 4.75 GHz reach 7 GHz/V, which the pump trim must cover.

With wire loads doubled (``.param cw=0.3f``) band 0 at 0.20 V reads 6.71 GHz at ss and band 15 at 0.45 V reads 4.14 GHz at ff, because the band capacitors dwarf the wire loads. An extracted layout would slow every band further, which this schematic margin does not cover.

At tt the ring draws 8.04 mW at 5.42 GHz (band 7 at V_M, ``benches/vco.sp``), and the restorer output has a duty cycle of 51.3 %.

Testbench
---------

``benches/ring.sp`` runs the ring at ``.param band`` and ``.param vtune``, with vtune driven through the filter's R3 (3.3 kOhm) and C3 (0.49 pF), clkbuf loaded by 20 fF on ``out``, and an inverter with as many fins as the first stages of mmd and div16 present to the ring net. For the operating point it holds x0 at a quarter of the supply and guesses the other ring nodes, and 1 TOhm from every node to ground (``rshunt``) keeps that point well conditioned. The ring starts within a few cycles without a kick on vtune. The run lasts 5 ns and the frequency is taken over the whole cycles after 2 ns, which agrees with a 14 ns run within 0.15 % at ss. The time step is limited to about 1/50 of a cycle at ff. The deck prints ``frequency_ghz``, ``cpu_s`` and ``reached``, and prints no frequency when the ring has not run.

Dividers and output buffer
--------------------------

The ring drives mmd, div16 and clkbuf directly. The dividers must count at 1.2 times the fastest ring that the band search can reach, which is band 0 at the low window-edge tap (0.20 V or a little above) at each corner. The mmd testbench (``benches/mmd.sp`` with ``stofrac/mmd_post.py``) sweeps the arrival of p across each division and counts every division against its retimed modulus. It picks its input frequency from the supply. The div16 testbench runs at 17 GHz at every corner and checks the ratio of each of eight output periods. The clkbuf testbench drives 20 fF from a 6.0 GHz clock through an inverter sized as the ring's restorer output. All three are schematic runs with junction areas.

======  =========  ===============  ==================  =================
corner  mmd input  mmd errors       div16 at 17 GHz     clkbuf edge, duty
======  =========  ===============  ==================  =================
tt      12 GHz     0 of 61 (150 s)  16 in every period  8.1 ps, 49.5 %
ss      8.1 GHz    0 of 61 (140 s)  16 in every period  13.8 ps, 48.9 %
ff      17 GHz     0 of 61 (156 s)  16 in every period  4.9 ps, 49.6 %
======  =========  ===============  ==================  =================

The mmd figures come from ``signoff sim signoff/stofrac.toml mmd --corner CORNER``, with the CPU time in brackets. The div16 and clkbuf figures come from ngspice runs of their testbenches with the corner's models, temperature and parameters put in front by hand. The edge is the slower of the 20 to 80 % rise and fall times. At 17 GHz the mmd miscounts at tt and at 12 GHz at ss, so the margin above 1.2 times band 0 is small at tt and ss.
