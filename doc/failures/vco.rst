Ring oscillator failures
========================

Failures met while sizing the first cut of ``vco`` and ``clkbuf`` at the typical corner.

Ring collapses at the top of the control window
-----------------------------------------------

Symptom
   With the header alone, the ring ran at 9.6 GHz at vtune = 0.325 V and fell to 4.5 GHz at 0.45 V, and the gain at the window centre was about 1.4 times the frequency per volt.

Cause
   At 0.45 V the header has only 0.25 V of gate drive and leaves strong inversion, so the ring is starved and its current falls steeply.

Fix
   An always-on stacked PMOS bypass in parallel with the header carries part of the ring current. The bypass-to-header ratio (1463 to 4928 fins) sets the gain to 3.0 GHz/V at the window centre in band 7 and keeps every band between 2.3 and 3.8 GHz/V.

Operating point fails to converge
---------------------------------

Symptom
   Some runs stopped with "Transient solution failed" after gmin stepping failed, reporting a singular matrix at an internal node of a restorer device, and every measure failed.

Cause
   Only x0 was held by ``.ic``, and the self-biased restorer and the header nodes had no useful starting guess.

Fix
   The bench holds the header nodes, the ring nodes and the restorer input near their running values in ``.ic``. The operating point then converges directly.

Control voltage kicked at start-up
----------------------------------

Symptom
   With ``uic``, vtune jumped from 0.325 V to 0.50 V at the first time step. It took more than 10 ns to recover, so a 10 ns run read band 7 at 5.38 GHz where the settled ring runs at 5.48 GHz.

Cause
   Under ``uic`` the device charges start out of balance with the initial node voltages, and the header nodes start near 0 V. The header gate couples the resulting step into vtune, which can only recover through 3.3 kOhm against 0.5 pF plus the header gate (about 0.2 pF small-signal), a time constant near 2.3 ns.

Fix
   The bench solves an operating point with the ``.ic`` nodes held and runs without ``uic``. The overshoot on vtune is now under 3 mV, and a 10 ns run agrees with a 30 ns run within 0.1 %.

Output rests at mid-rail when disabled
--------------------------------------

Symptom
   With the ring stopped, the ac-coupled restorer input settled at the first inverter's own threshold, which would leave ``out`` near VDD/2, drawing crowbar current and open to noise.

Cause
   The feedback resistor biases the first restorer inverter at its threshold whenever no signal is coupled in.

Fix
   The output stage is a NOR with the inverted enable, and a clamp pulls the restorer input low while ``en`` is low. With ``en`` low, ``out`` is held at 0 V within 0.3 ns and the cell draws 17 uA. The ring restarts within 0.25 ns of ``en`` rising.

Band bank too narrow for the corners
------------------------------------

Symptom
   At N = 21.5 band 0 needed vtune = 0.025 V at ss and band 15 needed 0.593 V at ff, both outside the control window of 0.20 to 0.45 V.

Cause
   At a fixed band and control voltage the ring runs 2.4 times faster at ff than at ss, half of it from the ±20 % spread of the ideal capacitors. The binary bank spanned only 1.95 times from band 15 to band 0, and binary weights cannot give equal frequency steps, so a wider binary bank would have made its top step too coarse to overlap.

Fix
   The bank was rebuilt for equal frequency ratios over 3.3 times (steps of 8.1 to 8.4 % at tt and V_M). The three low bits are decoded into seven thermometer segments per node, and b3 both switches a segment holding the sum of the lower ones and, through a series switch on each segment, raises every segment to its upper size. Each of the 15 capacitors per node was set from the measured tuning at tt. The fixed capacitor fell from 453.5 fF to 140.8 fF, so band 0 runs faster, and the ring devices now make up most of band 0's load.

Junction areas slow the ring
----------------------------

Symptom
   Once every device carried its junction areas, band 0 at 0.20 V fell from 7.94 GHz to 6.93 GHz at tt and from 5.01 GHz to 4.40 GHz at ss.

Cause
   The drains of the 1232-fin ring devices and of the band switches add junction capacitance to every ring node.

Fix
   The fixed capacitor absorbs the junctions. It was set after the junction areas were in place, and the bank was tuned with them.

First time step fails at ss and -40 C
-------------------------------------

Symptom
   With junction areas, every run at ss devices and -40 C stopped at its first time step with "Timestep too small" on a band input node, and later at tt on the supply node.

Cause
   The testbench held the header nodes, the ring supply and all three ring nodes in ``.ic``. Once released, the header and ring nodes jumped from held values that did not match the running ring, and the time step collapsed.

Fix
   Holding only x0 at 0 V, with the other nodes given as ``.nodeset`` guesses, cured those runs, but in the sweeps one run in about 100 still failed the same way or, after source stepping, never started the ring. The benches now hold x0 at a quarter of the supply, near enough to its switching threshold that its release is gentle but far enough for the ring to start within a few cycles, and add 1 TOhm from every node to ground (``rshunt``). Every run of the sweeps at every corner and crossing then reached its stop time. A 5 ns run agrees with a 14 ns run within 0.15 % at ss (bands 0 and 15 at 0.45 V).

Operating point fails at ff and -40 C
-------------------------------------

Symptom
   With the new bank the operating point failed at ff and -40 C ("Transient op failed").

Cause
   The plates of the off segments and the inner nodes of the decoder are held only by the leakage of off devices, which is negligible at -40 C.

Fix
   Each floating plate and decoder node has 1 GOhm to its switch's rail. This adds no device and no measurable load (a time constant near 100 us against a period under 1 ns).

Too little tuning between V_M and the low edge
----------------------------------------------

Symptom
   After the bank was widened, the bands near 4.75 GHz gained only 3.5 to 3.7 % from V_M down to 0.20 V at ss and at ss with small passives, about 1.6 GHz/V, while the band search can leave the target up to half a step (about 4.8 % at ss) above a band's frequency at V_M.

Cause
   At the bottom of the window the header is fully on, and the always-on bypass of 1463 fins carried so much of the current that the ring supply sat close to vdd. Lowering vtune further then changed the ring current little.

Fix
   The bypass was cut to 800 fins and the header to 3000, which made those bands gain 6.2 to 7.0 % over the same range. The ring then drew 6.7 mW at tt, so the ring devices, header, bypass, enable switch, supply capacitor and the whole bank were scaled by 1.19 to return to about 8 mW. The bank was retuned for the new tuning curves, and its span fell to 3.1 times because the wider tuning of each band needs less span.

Ring reported stopped while running
-----------------------------------

Symptom
   Band 11 at 0.20 V at ff with large passives printed "ring did not run", although the waveforms show the ring and its output toggling throughout. Two earlier sweep runs at 0.20 V (band 11 at ff, band 10 at tt) printed the same message and were not examined.

Cause
   The deck refused a first measured edge earlier than the start of the measurement window. When an edge fell exactly on the window start, the interpolated crossing came out a few femtoseconds early, and the run was refused.

Fix
   The deck now refuses only a failed measure (its sentinel of -1), and the testbenches of the vco and clkbuf got the same change.

Tuning gain bends over the lock range
-------------------------------------

Symptom
   The local gain at the lock point ran 0.68 to 1.2 times the secant between the calibration's gain points. On ring runs every 20 mV in band 7, the gain (from their differences) over V_M ± half a band step ran from 0.60 to 1.27 times its value at V_M at fast-hot-low, 0.70 to 1.24 at ss and 0.74 to 1.13 at ff and 0.76 to 1.17 at tt. Slow-cold came closest, 0.92 to 1.01. The normalized gain k = ``|df/dV|/f`` ran from 0.45/V (ss, N = 24) to 1.9/V (ff, band 15), a spread over 4 that the pump's 16 levels can't cover with a step to spare at each end.

Cause
   The stacked ring ran at 0.56 to 0.62 V, within 0.1 V of the supply, so below V_M the header sat in triode and the supply conductance saturated, and the gain fell towards 0.20 V. Above its peak the header enters weak inversion and the bypass carries the ring, so the gain falls there too. The peak lay at 0.36 to 0.38 V at tt, ss, ff and the other crossings, 20 to 70 mV above V_M, and near V_M only at slow-cold.

Fix
   The ring's inverters are single devices (1092 fins), which run the ring at about 0.52 V, so the header stays out of triode further down the window and the peak moves down and widens at the hot corners. The header went to 2100 fins a device and the stacked bypass to 750, which places the peak near V_M at tt, ss and ff. The fixed capacitor went from 146.0 to 432.6 fF and the switched bank was scaled by 1.17 to keep the span and the frequencies. The vco lost 6 devices (85). The gain at -40 °C still peaks below V_M, and the light bands at ss peak above it (Ring page, Tuning).

Attempts, each on band 7 at ss, slow-cold, fast-hot-low and ff, ring runs every 25 mV, the gain over V_M ± half a band step as a share of its value at V_M (from the 25 mV differences, so a first look) and k at V_M:

======================================================  ===================  ==============  =====================================
change from the stacked ring (header 3570, bypass 952)  gain over the range  k at V_M (1/V)  what it showed
======================================================  ===================  ==============  =====================================
source resistor 10 or 20 Ohm on the header              0.21 to 1.75         0.32 to 1.09    peak moved up; worse
header 2000 or 1400, stacked bypass 1400 or 1700        0.07 to 1.11         0.28 to 0.82    k down to 0.28/V, too low to tune
single ring devices 1466, header 2000, bypass 1400      0.70 to 1.15         0.92 to 1.27    hot within 9 %, cold peak 50 mV low
single ring 1000, header 5000, bypass 500               0.81 to 1.17         1.9 to 4.9      cold within 7 %, hot peak high
nmos diode bypass (gate on the supply) instead          0.84 to 1.09         1.8 to 11       k far too high at -40 °C
single ring 1300, header 2500, bypass 1300 fins         0.75 to 1.12         1.05 to 1.58    hot within 10 %, slow-cold 25 % low
single ring 1300, header 2500, bypass 20 Ohm            0.83 to 1.13         1.26 to 2.27    built; resistors' spread moved k
single ring 1600, header 4500, bypass 800 fins          0.92 to 1.07         2.2 to 3.9      within 8 %, but gain 3 times the plan
======================================================  ===================  ==============  =====================================

The header sets the limit. Its gain peaks between triode and weak inversion, and at -40 °C its threshold moves that peak about 50 mV below where it sits at 125 °C (0.26 against 0.31 V in band 7 of the chosen ring at slow-cold and ss), while V_M (0.464·VDD) is the same at both. Within 8 % the peak is about 80 mV wide at ss and 55 mV at slow-cold, so a lock range of ±4.2 % in frequency fits inside it only with the peak on V_M and k of at least about 1.1/V hot and 1.5/V cold. Making the header dominate moves the cold peak up to V_M, as in the last row, but k then reaches 2.2 to 3.9/V, and resistor noise through vtune would rise about threefold against the plan's 3 GHz/V.

Resistor bypass ties the gain to the passives
---------------------------------------------

Symptom
   With the bypass an ideal 23.8 Ohm resistor (single ring 1092, header 2100), the lock checks gave k = 0.60 to 0.70/V at ss with small passives and 3.0 to 3.4/V at ff with large passives, a spread of 5.6 over the lock points against the 3.5 that the pump's levels can cover. The gain over the lock range held within 7 % at tt and fast-hot-low, but fell 11 to 13 % at ss, 8 to 9 % at ff, 21 to 24 % at slow-cold, 7 to 11 % at ff with large passives and 9 to 17 % at ss with small passives.

Cause
   The header is not degenerated, so its current does not scale with rscale, while the bypass current does. Resistors 20 % low give the bypass 25 % more current and the header a smaller share of the ring's current, which lowers k; resistors 20 % high do the reverse. The crossings pair small passives with slow devices and large passives with fast ones, which moves k the same way as the devices do.

Fix
   The bypass is a stacked PMOS pair again (750 fins a device, gates on vss), which follows the devices only. In band 8 at V_M (±5 mV pairs, 1000 fins a device) k then read 1.05/V at ss with small passives and 1.66/V at ff with large ones, against 0.60 to 0.70 and 3.0 to 3.4/V at the lock points of the resistor bypass. The band capacitors rose by 10 % and the fixed ones by 4 % so that band 15 at 0.45 V stays under 4.75 GHz at ff, where the device bypass is strongest.

Gain bends further at half the gain
-----------------------------------

Symptom
   With the header at 1300 fins a device and the bypass at 1000, the gain at the lock points fell to 0.45 to 0.63 of the earlier ring's (2100 and 750 fins) at every corner and crossing but slow-cold, as planned. The gain over the lock range then fell by 24 % at tt, 14 % at ss, 28 % at ff and 33 % at ff with high passives towards one edge, and by up to 75 % at slow-cold, against 5, 15, 10, 11 and 23 % for the earlier ring. At slow-cold the lock point of N = 19 moved to 55 mV above V_M, where k is 0.49/V, so k_max/k_min over the lock points rose from 1.99 to 2.64.

Cause
   Half the gain takes twice the control voltage for half a band step, about ±50 mV at tt instead of ±25 mV. The header's gain peak between triode and weak inversion is about as wide as before, so a lock range twice as wide reaches well down both of its sides. At -40 °C the header's threshold moves the peak about 50 mV below where it sits at 125 °C while V_M stays put, which no sizing of header and bypass alone removes.

Fix
   None within this topology. The ring keeps the plain header (1300 fins) and bypass (1000 fins), which meet the range rows with margin at every corner, and the flatness of ±8 % stays open with the figures above (Ring page, Local gain over the lock range). A header whose peak moves less with temperature, or more bands of smaller steps so that half a step takes fewer millivolts, would be needed to close it.

Attempts, each on band 7 at tt, ss, ff and slow-cold, ring runs every 25 mV from 0.20 to 0.45 V on the previous bank, with the gain over V_M ± 50 mV as the deviation from its value at V_M (from the 25 mV differences, so a first look), k at V_M against the earlier ring's, and the tuning from V_M to 0.20 V at ss and from V_M to 0.45 V at ff, each of which must exceed half a band step (about 5 %) in every band, and band 7 runs 1 to 2 points above the least band:

====================================================  ==============  ====================================  ==============  ====================================
header, degeneration, bypass (fins a device)          k against the   gain over V_M ± 50 mV (%),            tuning (%), ss  what it showed
                                                      earlier ring    tt, ss, ff, slow-cold                 low, ff high
====================================================  ==============  ====================================  ==============  ====================================
2100, none, 750 (the earlier ring)                    1               -18, -15, -27, -43                    12.6, 16.4      the bend of the wider range alone
1050, none, 1100                                      0.37 to 0.45    -22, -8, -31, -45                     6.4, 5.6        too little tuning
1050, none, 1500                                      0.25 to 0.30    -19, -7, -35, -44                     4.3, 3.8        too little tuning
1400, none, 1200                                      0.43 to 0.49    -19, -8, -30, -45                     6.7, 6.6        12 % more current
1300, none, 1000                                      0.50 to 0.58    -21, -7, -31, -45                     8.0, 7.6        built
2100, 2100 in series, 1100                            0.55 to 0.56    -14, -16, -24, -39                    6.8, 8.8        13 % more current
2100, 700 in series, 1000                             0.45 to 0.48    -16, -20, -19, -33                    5.4, 7.7        ss tuning below V_M too short
4200, 700 in series, 1000                             0.46 to 0.62    -31, -30, -25, -24                    4.8, 10.8       peak moved up, too far at ss
2100, 800 in series, 900                              0.53 to 0.56    -14, -20, -19, -34                    6.5, 9.0        ss tuning below V_M too short
2800, 700 in series, 900                              0.53 to 0.61    -21, -25, -16, -30                    6.0, 10.1       ss tuning below V_M too short
650 plain beside 1100 with 280 in series, 1000        0.47 to 0.50    -15, -13, -25, -38                    6.4, 7.5        ss tuning below V_M too short
500 plain beside 1400 with 350 in series, 950         0.49 to 0.51    -13, -15, -23, -36                    6.5, 8.0        ss tuning below V_M too short
====================================================  ==============  ====================================  ==============  ====================================

The degeneration is a PMOS with its gate on vss between the enable switch and the header. It moves the header's peak up in vtune, which flattens the upper side at tt and ff by 5 to 12 points but takes the tuning below V_M at ss down to 5.4 to 6.8 % in band 7, within about a point of half the largest step once the bank spans enough for the range. A plain header beside a degenerated one widens the peak a little, with the same loss of tuning at ss. The slow-cold figure stays at -24 to -45 % in every attempt.

Ring settles instead of running in one sweep point
--------------------------------------------------

Symptom
   In the slow-cold sweep of the half-gain ring, band 0 at 0.40 V reached its stop time without a single edge after 2 ns, and the sweep stopped. The same band ran at 0.35, 0.4002 and 0.45 V (6.57, 6.44 and 6.41 GHz).

Cause
   The transient starts from an operating point with x0 held at a quarter of the supply. At that one point the released ring sat close enough to its balanced state that trap integration, which adds no noise, never left it.

Fix
   The sweep runs a ring that did not run once more from x0 at 0.30 of the supply, at the same voltage (``.param start`` of ``benches/ring.sp``). Band 0 at 0.40 V then ran at 6.437 GHz, against 6.437 GHz at 0.4002 V. Any other failure, or a second one, still stops the sweep.

Impulse run without an operating point at twice the wire load
--------------------------------------------------------------

Symptom
   In the wire-load run of commit fc819fd (every local net at 0.30 fF) the blocks bench at ff stopped on
   the ring's impulse deck (``benches/isf.sp``) at band 12 and 0.3327 V, the lock point of N = 23.5:
   "Timestep too small; initial timepoint: trouble with node b0". The same point ran at 0.15 fF.

Cause
   The impulse deck starts from an operating point with x0 held at a quarter of the supply. At -40 °C on
   fast devices that point found no solution at this one voltage, as the ring deck's once did at ss and
   -40 °C (first time step note above).

Fix
   An impulse run that ends without an initial time point is run once more with x0 held at 0.30 of the
   supply (``.param start``), in its own run folder named ``_isf_restart``, which the jitter lines print.
   A scratch copy of the failed deck with that start ran (13.6 mW, reached its stop). Any other failure,
   or a second one, still stops the bench, and a run that starts at a quarter of the supply is unchanged.
