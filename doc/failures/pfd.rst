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

Reset overlap too long with junction areas
------------------------------------------

Symptom
   With junction areas on every device the both-high pulse in ``benches/pfd.sp`` (dt = 20 ps) grew from 42 to 52.1 ps at tt and
   from 58.6 to 73.5 ps at ss, above the 60 ps limit. ff gave 38.5 ps.

Cause
   The junction capacitance slows every node of the latch, the reset detector and the delay by about a fifth.
   The first delay stage had a stacked pull-down (2 and 1 fins) on top of the stacked pull-up of the second.

Fix
   The first stage pulls down through a single nmos_lvt of 3 fins. In ``benches/pfd.sp`` (dt = 20 ps) the
   pulse is 41.6 ps at tt, 58.7 ps at ss and 30.4 ps at ff, and 49.3 and 40.1 ps at the slow-cold and
   fast-hot-low crossings. The ratio of ss to ff is 1.93 against the 2.0 of the window, so little margin is left at
   either end. Removing the second stage's stacks as well gave 1.89, which does not widen the margin
   noticeably.

Operating point fails at the cold crossing
------------------------------------------

Symptom
   ``benches/pfd.sp`` stopped at the initial time point at ss and −40 °C with "Timestep too small" and
   ``trouble with node "rst"``, and printed no figure.

Cause
   The latches stall the operating point at −40 °C, as already seen on the reset bench.

Fix
   The bench sets ``rshunt=1e10``, like ``benches/pfd_reset.sp``.

Time step too small at ss with a 2 ps step
------------------------------------------

Symptom
   A trial sizing of the delay (4 fins in the first stage) stopped at 7 ns at ss with "Timestep too small" on
   ``vdd#branch``, although the same deck ran at every other corner.

Cause
   Not isolated. The kit's models need a small step on fast edges, and the failure moved with the sizing.

Fix
   ``benches/pfd.sp`` runs with a 1 ps step. It reaches its stop time at every corner and crossing, at about
   16 CPU-seconds a run.

Time step too small with the pump's switches as load
----------------------------------------------------

Symptom
   The first matching deck, with the detector driving the pump's switches and calref joined, stopped
   20 to 50 ps after a detector edge with "Timestep too small" at tt. The reported node was ``en`` or
   ``xbias.enb``, far from the detector. It failed with trap and with gear, with 15 ps and 100 ps input
   edges, with trtol 0.5 and 1, and with maximum steps of 20, 50 and 100 ps. A 10 ps maximum step passed.

Cause
   The steps grew to 9.6 ps (1.2, 2.4, 4.8, 9.6 ps) while dnn was falling through the middle of the
   supply, and the next step did not converge. The reported node is not where the iteration fails.

Fix
   ``benches/pump_match.sp`` keeps the step at 5 ps. To keep that affordable each run starts from an
   operating point and lasts 7.5 ns, in place of a 200 ns gain step and 200 ns of settling.

Operating point fails at ff with the pump
-----------------------------------------

Symptom
   ``benches/pump_match.sp`` found no operating point after the release at ff (−40 °C), code 0 and
   0.20 V, with ``rshunt=1e12``, and the matching bench stopped.

Cause
   The latches stall the operating point at −40 °C, as on the detector's own benches.

Fix
   ``rshunt=1e10``, as in ``benches/pfd.sp``. The tt figures moved by less than 0.01 points.

Up and dn pulses unequal at zero phase error
--------------------------------------------

Symptom
   With the pump's switches as load the up pulse was 8 to 22 ps wider than the dn pulse on coincident
   edges at tt without offsets (32.6 ps at worst over seeds 1 to 16), 35.7 ps at ss and 16.1 ps at ff
   (matching bench on commit 8a49ef6).

Cause
   dn drove the 128-fin gate of the pump's source dummy switch, and up the 64-fin gate of the sink's
   output switch, from the same nfin=3 driver. A further 64-fin gate on up brought the difference at
   code 8 and 0.325 V from 10.0 to 1.5 ps (scratch copy of the matching deck, tt, nominal), but a fixed
   load only shifts a difference that runs from 8.3 ps at 0.20 V to 21.2 ps at 0.45 V.

Fix
   The pump buffers each switch gate with two inverters (switch drive, pump page), and the balance is
   now taken at the output switch gates, where the pulses steer current. Up less dn there is −0.9 to
   +0.9 ps at tt, +0.4 to +2.5 ps at ss and −0.8 to +0.2 ps at ff, at codes 0 and 15 and 0.20, 0.325
   and 0.45 V (matching bench, nominal run), and the row allows 5 ps. Before the buffers the same gates
   read −9.0 to +1.2 ps over these points (scratch copy of the earlier deck, nominal, tt, ss and ff).

   Four sizings were tried on scratch copies of the pump, at code 0 and the three voltages, nominal at
   tt, ss and ff, with the pair of edges measured after the holds as the earlier deck did.

   ========================  ==========================  =============================================
   first stages, second      up less dn at the switch    note
   stages (fins)             gates (ps)
   ========================  ==========================  =============================================
   4 and 12, 8 and 24        −1.2 to +2.2
   4 and 16, 8 and 32        −0.9 to +2.6                dn width in ``benches/pfd.sp`` 29.6 ps at ff
   4 and 20, 8 and 40        −1.1 to +2.8
   6 and 24, 12 and 48       −1.2 to +1.6                1.5 times the area, dn loaded by 24 fins
   ========================  ==========================  =============================================

   In each pair the first figure is for the output switches and the second for the dummies. The first
   stages on the dummies loaded upb and dn with up to twice the gates of up and dnb, which narrowed dn
   in ``benches/pfd.sp`` at ff from 30.4 to 29.6 ps, below the 30 ps of the reset pulse's window. Every
   first stage is now 4 fins, the detector's four outputs carry equal loads, and ``benches/pfd.sp``
   reads 41.4, 58.5 and 30.2 ps at tt, ss and ff. The detector decks load up, upb, dn and dnb with
   copies of these first stages in place of the 4-fin switch gates they used.

First reset after rst runs long
-------------------------------

Symptom
   In a version of the matching deck whose only pair of coincident edges came 0.5 ns after rst fell,
   both pulses were 54 ps wide at tt, against 43 ps on a pair that follows another reset.

Cause
   The stacked pull-ups of the reset path leave ``delay2p``, ``both_u`` and ``both_d`` at their leakage
   level (0.05 V at tt) while rst holds the latches, and these nodes charge to the supply only on the
   first reset (scratch copy of the matching deck, tt, nominal, node voltages written out).

Fix
   None in the detector, since the first pair after rst is longer on up and dn alike. The matching deck
   measures the second of two pairs.
