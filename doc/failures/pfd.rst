Detector failures
=================

Failures met while designing the first cut of ``pfd`` at tt, in the order they were found.

Reset overlap too long
----------------------

Symptom
   The both-high pulse was 61 ps at dt = 20 ps, above the 60 ps limit.

Cause
   The reset delay was three inverters, each built of stacked minimum devices, which took about 13 ps a stage.

Fix
   Fewer stacked stages in the delay. The final delay is described under the last entry.

Complementary outputs misaligned
--------------------------------

Symptom
   upb lagged up by about 3.5 ps on both edges, and dnb lagged dn by the same amount.

Cause
   The always-on pass gate in the up path was faster than the minimum inverter it stands in for on the upb path.

Fix
   The first inverter of the upb and dnb paths was widened to nfin=2. Every crossing now lies within 1.1 ps of its partner.

Time step too small in the phase sweep
--------------------------------------

Symptom
   Four of the nineteen sweep points (dt = 10, 100, 150 and 200 ps) stopped at 17 ns with "Timestep too small" and "trouble with node vrst#branch", although ngspice exited with code 0.

Cause
   The rst input was held by an ideal 0 V source wired straight to the gates of the clear gate. The exact mechanism was not isolated. A 1 ps step or a large rshunt also cleared the point that was tried.

Fix
   rst is driven through 200 ohm like ref and fb in both benches. Every point of the sweep now reaches its stop time, and each bench checks the last time point before it measures.

Reset overlap depends on edge order and leaves the corners
----------------------------------------------------------

Symptom
   With a single four-input NAND detecting the reset, the overlap at tt was 39 ps when ref arrived last, 44 ps when fb arrived last, and 46 ps on coincident edges. At ss the coincident case reached 63.6 ps, while ff gave 31 ps.

Cause
   The late input sees a different stack position on each side, and when both set inputs switch together the internal stack node must discharge as well. The 1.13 ratio across edge order, multiplied by the 1.84 ratio between ss and ff, is wider than the 30 to 60 ps window.

Fix
   The reset is detected in two levels, one NAND2 a side followed by a NOR2 whose two pull-up stacks are mirrored. The delay slows only the edge that starts the reset in each stage (a stacked pull-down, then a stacked pull-up). The overlap is 40.7 to 42.6 ps at tt over dt = -200 to 200 ps, 58.3 to 58.9 ps at ss and 31.3 to 32.0 ps at ff.
