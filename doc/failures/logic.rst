Control logic failures
======================

Failures met while building ``stofrac_ctrl`` with the directed testbench, in the order they were
found.

Restart from a stale divider word
---------------------------------

Symptom
   A cold start with DIVIDER and CTRL written while the logic was disabled restarted at RESET four
   cycles after it began, so LOCK came at cycle 2859 instead of 2855.

Cause
   div_clk stops while en is low, so the first of the two words stayed in flight. It loaded once
   the ring ran, differed from the sequencer's copy in frac_en, and was taken for a retune,
   although the second word that followed it matched the copy.

Fix
   A load restarts the sequence only when the loaded n_int, frac and frac_en still equal the
   registers. A word already overtaken by a later write is left to the later load.
