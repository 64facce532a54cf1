Pump and bias design failures
=============================

These notes cover the failures met while designing bias, cp and calref at the typical corner.

Start-up sense current
----------------------

Symptom
   The bias drew 29 uA where 20 uA was expected, and the start-up sense node sat at 0.40 V with the loop running.

Cause
   The sense pull-up was a stack of three single-fin PMOS devices with the gate at 0 V. Even three high it carried about 10 uA against the sense NMOS.

Fix
   The pull-up is a 700 kOhm resistor behind a PMOS enable switch. It draws under 1 uA while nb holds the sense node low, and the sense node still charges in about 1 ns when nb is low.

Source and sink drift over the window
-------------------------------------

Symptom
   Two-high NMOS and PMOS mirrors of 4 fins, copied at 10 uA, gave sink and source currents 7.4 % apart at 0.20 V and 6.3 % apart the other way at 0.45 V.

Cause
   The 21 nm channel has a low output resistance, and the two devices see opposite changes of drain voltage as the output moves.

Fix
   The source gate pg is set by a replica amplifier, which holds a quarter-size source and sink replica at the output voltage. The mismatch is now under 0.8 % over 0.20 to 0.45 V at every code.

Level compression at high codes
-------------------------------

Symptom
   With the ideal fin weights the levels fell from 3.7 % low at code 0 to 10.1 % low at code 15, a spread of 6.4 %.

Cause
   The sink steering switch dropped about 50 mV at 40 uA, so the output stack saw less drain voltage than its diode, and the diode and fine-stage voltages rose with the current.

Fix
   The steering and segment switches were doubled, the nr diode got its own always-on copy of the sink switch, the diode was made larger, and the coarse weights were raised by about 2 % (11, 6, 9 and 14 fins). The bias resistor was then set to 6.2 kOhm for the absolute level. The levels are now within -2.0 % and +0.9 % of nominal at 0.325 V.

Unit current over corners
-------------------------

Symptom
   I_unit times R is 56.8 mV at tt, 75.0 mV at ss (+32 %) and 46.2 mV at ff (-19 %).

Cause
   The beta multiplier runs in moderate inversion, so its gate-source difference is close to PTAT, and the corners pair 125 C with ss and -40 C with ff.

Fix
   Not made yet. A share of current set by a gate-source voltage across a second resistor of the same kind will be added to cancel the temperature slope.

Timestep failure in the calref testbench
----------------------------------------

Symptom
   ngspice stopped with "Timestep too small" about 33 ps after each 15 ps edge on cal or sel, with an exit code of 0.

Cause
   With a step limit of 50 ps or more the solver steps across the end of the edge into the switching of the tap and series switches and cannot recover.

Fix
   The testbench limits the step to 10 ps. It runs only 130 ns, and the 5 us precharge check is made in a separate run with slower edges.

CPU time in the testbenches
---------------------------

Symptom
   Shell commands that read the process time printed nothing or garbled numbers.

Cause
   The ngspice front end expands every dollar sign as its own variable, strips single quotes, takes a greater-than sign as its own redirection and mangles backslashes, and this build keeps no CPU-time vector.

Fix
   The testbenches read /proc through cut, xargs and numfmt, which need none of those characters. The line must not be edited to use them.
