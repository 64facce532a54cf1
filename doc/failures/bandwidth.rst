Bandwidth after trim
====================

Trim clipped at ff and low at ss
--------------------------------

The first blocks bench on the revised cells gave a trimmed bandwidth of 3.64 to 4.34 MHz at tt, 2.65
to 4.35 MHz at ss and 5.25 to 6.02 MHz at ff, over N = 19, 21.5 and 24 with I_cal at ±5 % of its
design ratio (``signoff sim signoff/stofrac.toml blocks --corner C``, cells of commit a1cfeec, model
fitted to the schematic). The row allows 2.8 to 5.2 MHz.

The revised ring's gain is 5.96 GHz/V (secant between V_A and V_B) at tt and 7.28 GHz/V at ff,
where the pump's 16 levels were planned for 2 to 4 GHz/V. At ff the trim asks for less current
than the lowest level, so it stays at code 0 and the bandwidth stays high (6.02 MHz at N = 19). At
ss the loop at N = 19 settles near 0.25 V, where the ring's local gain is below the secant gain
counted between the two taps, so the trim sets too little current (2.65 MHz with I_cal 5 % high).

This is the first attempt, and the row stands open. A model study on the fitted parameters of
the same runs (``tests/cases/fitted_*.json``), in which every pump level was scaled and TRIM_K
changed and nothing else, gave:

=============================  ================  ================  ================
pump levels, TRIM_K            tt (MHz)          ss (MHz)          ff (MHz)
=============================  ================  ================  ================
as built, 1452                 3.64 to 4.34      2.65 to 4.35      5.25 to 6.02
×0.81, 1786                    3.64 to 4.34      2.64 to 4.33      4.30 to 4.92
×0.73, 2105                    3.93 to 4.72      2.91 to 4.33      4.30 to 4.99
×0.73, 2207                    4.02 to 4.79      2.91 to 4.75      4.30 to 5.44
=============================  ================  ================  ================

Pump levels three steps lower (about 14.6 to 70 µA at tt) with TRIM_K 2105 bring every corner
inside the row in the model, with 0.11 MHz to spare at ss. A ring with less gain over the window
would remove the cause instead, but it would cost range at ss, where band 0 reaches 6.73 GHz
against the 6.0 GHz row.

Pump levels three steps lower
-----------------------------

The second attempt lowers every pump level by 1.11^3 and leaves the ring as it is. The sink
amplifier's reference drops from 0.16·VDD to 0.117·VDD (176.6 kΩ over 23.4 kΩ), so each level is
the same tree conductance times a lower voltage and the steps keep their ratio. R_d rises from
3.86 kΩ to 5.28 kΩ, so ΔV = I_cal·R_d stays 0.16 V with I_cal at code 7 (30.2 µA), and the count
difference of the two gain points keeps its resolution. The blocks bench then measured 14.52 to
69.33 µA at tt with ΔV 0.159 V (``signoff sim signoff/stofrac.toml blocks --corner C``, cells and
bench of commit 1dafba1, schematic, model fitted to it).

The trim constant was first set to 2152, the middle of the window 2100 to 2205 that the model
gave on the old fits scaled by 1/1.11^3. On the fits of those runs the window was 2151 to 2190,
and the constant moved to its middle, 2170. The pump deck then turned out to take the source
current with the wrong sign of the net current (it gave twice the sink less the source), which
mirrored every measured mismatch. With that fixed, the blocks bench ran again (cells and bench of
commit 47e1a81), and the window on its fits is 2072 to 2174
(``python3 -m stofrac.models.sequence --trim-window tests/cases/fitted_*.json``). Below 2072 the case
N = 19 at ss with I_cal 5 % high drops from code 7 to 6 (2.69 MHz), and above 2174 the case
N = 19 at ff with I_cal 5 % low rises from code 1 to 2 (5.44 MHz). TRIM_K is now 2122, the middle
of that window.

======  ====================  ==================  ==================
corner  bandwidth (MHz)       worst case          phase margin (°)
======  ====================  ==================  ==================
tt      4.02 to 4.72          4.72, N = 21.5      65.6
ss      2.96 to 4.79          2.96, N = 19        60.9
ff      4.31 to 5.00          5.00, N = 24        67.2
======  ====================  ==================  ==================

These are model figures on the parameters fitted to the blocks bench runs of commit 47e1a81, with
TRIM_K 2122. The row is met at every corner, with 5.7 % to spare at ss and 3.9 % at ff.

The window is narrow because the trim's 11 % steps round each case on its own. The ratio of the
largest to the smallest bandwidth over the corners, N and the I_cal bound is 1.69 against the
row's 1.86, and most of it is the ring's curvature at ss: N = 19 locks 0.06 V below V_M, where
the local gain is 0.68 of the secant gain that the trim counts. The constant can't widen that
window. Only a ring with a flatter gain over half a band step either side of V_M, or gain points
closer to the lock point, would.

Missed again on the measured gain
---------------------------------

The second attempt's figures rest on the slope of a cubic fitted through the ring table. Once the
blocks bench took the ring's gain from ring runs 5 mV either side of each lock point, the same cells
(commit 41beb1a, bench of commit 34077e8) gave 4.78 MHz at tt, 2.87 MHz at ss and 5.82 MHz at ff,
and no trim constant kept every case inside the row. The ring's local gain at ff was 9.0 to
9.8 GHz/V, and at N = 19 the trim already sat at code 0 with I_cal 5 % high (5.27 MHz). Across the
corners the normalized gain ``|df/dV|/f`` spread by more than 4, more than the pump's 16 levels can
cover with a step to spare at each end.

Third attempt: a ring with an even gain and levels placed for it
----------------------------------------------------------------

The ring was reworked (Ring page, and the vco failure notes) so that its normalized gain at the
lock points spreads by 2.0 over tt, ss, ff and the four crossings, with 1.16 to 2.30 per volt. Its
gain is higher than before, 8.9 to 10.1 GHz/V at tt. The pump's levels were then placed for the
gain measured at the lock points: the current that gives 4 MHz ranges from 9.4 µA (ff with large
passives, in tt units, which take out the levels' 1/rscale) to 20.6 µA (ss, N = 21.5), so code 0
was set to 8.2 µA at tt, 1.14 steps below the least, and code 15 to 39.1 µA. R_d went to
9.35 kΩ so that ΔV stays near 0.16 V. The tree's resistors carry the change, because a lower
reference left the sink amplifier without headroom at ss (pump failure notes).

TRIM_K is 3037, the middle of the window 2457 to 3754 on the first blocks runs of the reworked
ring (cells of commit b783290). The runs of the final cells (commit 8a49ef6, bench of c4900a9)
give this window 2419 to 3568, whose geometric middle, 2938, would put ss at 3.09 MHz after
rounding, so the constant was kept.

======  ====================  ==================  ==================
corner  bandwidth (MHz)       worst case          phase margin (°)
======  ====================  ==================  ==================
tt      3.79 to 4.19          3.79, N = 19        66.8
ss      3.40 to 4.08          3.40, N = 21.5      63.8
ff      3.62 to 4.31          3.62, N = 19        67.7
======  ====================  ==================  ==================

These are model figures on the ring's gain measured on the schematic at the lock points
(``signoff sim signoff/stofrac.toml blocks --corner C``). The row is met at every corner with at
least 21 % to spare at both ends. The gain still bends over the lock range by more than the
budget's 8 % at ss, ff and three crossings, which the trim constant absorbs here but which stands
in ``signoff/pending``.

Low at −40 °C and 0.665 V between the three N
---------------------------------------------

Symptom
   With the row taken over N = 19 to 24 in quarters and both sides of every band change of the
   search, the trimmed bandwidth fell to 2.05 MHz with typical devices at −40 °C and 0.665 V
   (N = 22.53, band 5, 0.365 V, 2.91 GHz/V), 2.30 MHz with fast devices there (N = 23.03, band 9,
   0.358 V, 3.61 GHz/V) and 1.18 MHz at slow-cold (N = 23.16, band 1, 0.390 V, 1.70 GHz/V, margin
   down to 55.8°). At tt the least was 3.05 MHz (N = 22.09, band 6, 0.377 V), against 3.80 MHz at
   the three N alone. These are model figures on the schematic's measured gain, from the blocks bench
   at tt (``signoff sim signoff/stofrac.toml blocks``) and at the crossings (``python3 -m
   stofrac.benches.crossings``), bench of commit 688f6f4 on the cells of commit f773db0, TRIM_K 1646.

Cause
   V_M was a fixed ratio of the supply (0.464·VDD), and the gain points sat either side of it. The
   header's gain peaks between triode and weak inversion, and that peak moves with the header's gate
   drive (VDD − vtune) and its threshold: on ring runs every 12.5 mV it lay near 0.32 V at tt, ss and
   ff but at 0.268 V at −40 °C and 0.665 V for every process, where 0.464·VDD is 0.309 V. The loop
   locks up to half a band step (about ±45 mV) from V_M, so at −40 °C and 0.665 V the upper part of
   the lock range reached where the header enters weak inversion, and the local gain fell to a
   quarter of the secant that the trim counted between V_A and V_B.

Fix
   V_M follows the header's gain peak. In ``calref`` a PMOS diode stack in weak inversion over a weaker
   NMOS diode stack sits about 0.25 V under VDD and rises about 0.45 mV/K, and a divider of 0.665
   takes V_M from it: 0.300 V at tt and ff, 0.313 V at ss and 0.263 V at −40 °C and 0.665 V (Pump page,
   Calibration reference). The precharge tap comes from its own copy, and the gain points move with
   it, so the trim counts the gain around the voltages where the loop then locks. Header, band bank,
   pump trim and the two-count trim are unchanged. The law was chosen on ring sweeps at 21 voltages
   (``python3 -m stofrac.benches.ringsweep run``, every band at tt and the three cold low-supply
   corners, the bands the search picks at ss, ff and fast-hot-low), read by a scratch script that
   repeated the search, the lock voltage and the secant: over N = 19 to 24 the local gain against the
   secant spread 4.08 times over tt, ss and the three cold low-supply corners with V_M at 0.464·VDD,
   and 1.24 times with the V_M that the circuit gives.

   On the schematic with TRIM_K 1646 the bandwidth then ran 3.45 to 4.39 MHz at tt, 3.03 to 3.96 MHz at
   ss, 3.65 to 4.66 MHz at ff and 3.35 to 4.67 MHz at the three cold low-supply crossings, with the
   least margin 59.0° (ff with large passives). TRIM_K is now 1716, the middle of the window 1522 to
   1935 on those runs at tt, ss and ff (``python3 -m stofrac.models.sequence --trim-window``). The
   windows of the six crossings, on which it was not chosen, are 1422 to 1919 (the three cold
   low-supply crossings and fast-hot-low) and 1362 to 2085 (the two passive crossings), and both hold
   1716. In the sign-off run of commit a8fb929 (``make signoff`` on a clean clone, TRIM_K 1716) the row
   reads 3.50 to 4.53 MHz at tt, 3.18 to 4.10 MHz at ss and 4.00 to 4.68 MHz at ff, with the least
   margin 59.6° at ss, and the crossings' cases at TRIM_K 1716 lie within 3.35 to 4.68 MHz and above
   58.0° (Crossings page). Those runs took the TRIM_K 1646 figures above in a work tree on top of commit
   688f6f4 with the cells of commit cdb7456. The row was met on this first attempt.
