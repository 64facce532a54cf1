Bias failures
=============

Failures met while redesigning ``bias`` for matching and temperature, in the order they were found. Every
figure below is from the schematic with junction areas, in ``benches/startup.sp`` unless stated otherwise.

I_unit·R far outside ±20 % over seeds and temperature
-----------------------------------------------------

Symptom
   The first cut gave I_unit·R from −82 to +92 % of its design value over 16 seeds and the corners, and
   +32 % at ss and −23 % at the cold crossing without offsets.

Cause
   The 1:4 nmos pair and the pmos mirror were single stacks, so each 10 mV offset reached the 56.8 mV of
   I_unit·R almost whole. The nb diode ran at 1.15 µA a fin, close to weak inversion, where an offset moves a
   copy by about 2 % a millivolt. The gate-source difference of a weak-inversion pair is proportional to
   absolute temperature, which alone spans ±26 % from −40 to 125 °C.

Fix
   The pair is now pmos, weak on both sides, and split into six stacks a side. Its diode's gate is tapped from
   its drain by an ideal divider, which adds 0.3 of the diode's Vsg to I_unit·R and cancels most of the
   temperature slope. The nb diode is six one-fin stacks at about 5 µA each. The result is within −3.0 to
   +5.0 % over the corners and crossings and within −6.3 to +7.9 % over seeds 1 to 16 at tt.

The tapped diode made the loop oscillate
----------------------------------------

Symptom
   With a 1 MΩ and 300 kΩ divider the unit current swung between 4.9 and 17.7 µA at 14 MHz and never settled.

Cause
   The divider's output resistance and the gate capacitance of the diode stacks add a pole inside the loop.

Fix
   The divider is 100 kΩ and 30 kΩ. A 200 fF capacitor across the tap resistor only slowed the ringing down.

Start-up stalls at slow-cold under a heavy load
-----------------------------------------------

Symptom
   With 200 fF on nb and on pb in place of the 20 fF stand-in, the bias at ss, 0.665 V and −40 °C settled at
   0.05 µA with the kick still on.

Cause
   The kick pulled pd towards nb, so it weakened as nb rose, and the four-fin detector released it once nb
   reached about 0.26 V. Below about 1 µA the divider current into pd holds the pmos pair off, so the core
   fell back to zero current.

Fix
   The kick pulls pd to ground, and the detector is a one-fin stack of two, which holds the kick until nb is
   near its working level. With 200 fF the worst start-up is 9.3 ns over the corners and crossings.

Copy current alternates under trap
----------------------------------

Symptom
   The copy current read through its 0 V source changed by 0.7 % from one time step to the next while every
   node voltage was steady, so a ripple check on it reported a fault that was not there.

Cause
   The trapezoidal rule rings on the branch current of a source that drives device capacitance.

Fix
   The deck averages the current over its last 20 ns and reads any oscillation as the peak-to-peak of nb.
