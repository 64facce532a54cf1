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
inside the row in the model, with 0.11 MHz to spare at ss. That is not built. It scales the pump
linearly, and the same change must hold I_cal's design ratio and ΔV. A ring with less gain over
the window would remove the cause instead.
