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
