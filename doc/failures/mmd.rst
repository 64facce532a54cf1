Divider design failures
=======================

These notes cover the failures met while designing mmd and div16 at the typical corner.

Operating point of the TSPC cells
---------------------------------

Symptom
   The first transient of the mmd stopped at its initial point with "Timestep too small" on the input net, after gmin and source stepping had failed.

Cause
   The dynamic TSPC nodes have no well-defined DC state, so the operating point does not converge.

Fix
   The divider benches start the transient with uic, from every node at 0 V. The cells reach a legal state within the first division, and the mmd post script skips that division.

False clock edge from a coupled dynamic node
--------------------------------------------

Symptom
   At 9 GHz with p = 0, cell 1 gave a count of 3, then 0, then 3 where 4 was expected, and the output period wandered between 8 and 18 input cycles.

Cause
   In the first stage of the u flip-flop the mo device sat next to the output node ua. When mo rose just after the clock edge, its gate-drain capacitance lifted the floating ua to 0.27 V. That is near the threshold of an lvt device, so the precharged node of the second stage drained slowly and u rose half-way.

Fix
   The p device was placed above the mo device in the pull-down stack. With p low the rising mo now couples only into the node between the two devices. Every ratio from 16 to 31 then counts correctly at 9 GHz.

Register output riding on out
-----------------------------

Symptom
   The retiming register outputs, which drive the cells directly, moved between -0.19 V and 0.16 V while out was low.

Cause
   The third TSPC stage floats while its clock is low, and the clock device couples the edges of out into it. Out is low for most of each division.

Fix
   The inverter that had sat at the register input was moved to its output. The floating node now drives only that inverter, and the p lines into the cells are static.

One input frequency for every corner
------------------------------------

Symptom
   With junction areas and the widened ring, the mmd bench had to run at 1.2 times band 0 at the low window edge, which is 17 GHz at ff. At that frequency the mmd miscounted 30 of 62 divisions at tt and stalled for hundreds of input cycles at ss, and at 12 GHz it still miscounted 30 divisions at ss.

Cause
   The TSPC cells at ss and 125 C are slower by about a factor of two than at ff and -40 C, and the fastest ring frequency that each corner can reach differs by the same factor. A single frequency is either too low for ff or too high for ss.

Fix
   The bench sets its input frequency from the supply, which tells the three corners apart: 17 GHz at ff, 12 GHz at tt and 8.1 GHz at ss, each at least 1.2 times that corner's band 0 at 0.20 V. The crossings were run by hand at their own frequencies.

Divide-by-16 miscounted after start-up
--------------------------------------

Symptom
   At ff and 9 GHz the div16 bench read a mean ratio of 15.25, while 5, 7, 8, 10, 12, 15 and 18 GHz read 16.

Cause
   The bench starts from every node at 0 V and took the ratio as a mean from the second output edge, which still fell inside the start-up of the toggle stages. A mean also hides a short period next to a long one.

Fix
   The bench skips four output periods and checks each of the next eight on its own, printing the smallest and largest ratio. With that, 9 GHz at ff reads 16 in every period.

Miscounts at twice the wire load at a test frequency
----------------------------------------------------

Symptom
   With 0.30 fF on every net (make wireload, clean clone of f1603d7) the mmd bench miscounted 28 of 53
   divisions at ff, where it counted all of them at the estimated 0.15 fF. At the estimated load the mmd
   already miscounted at 17 GHz at tt and at 12 GHz at ss.

Cause
   The bench ran at 17 GHz at ff, 1.2 times band 0 at the window's low edge, a band that the loop never
   reaches at ff. The dividers must count up to 1.2 times the fastest ring that the loop can reach at the
   corner: the bands that the band search counts at V_M, and the lowest band that it chooses, at the low
   window edge. At ff that is band 8 at V_M (8.27 GHz), so the requirement is 9.9 GHz. The bench judged a
   frequency 1.7 times too high and showed no margin at the one that matters.

Fix
   The mmd bench is now a command bench (``python3 -m stofrac.benches.mmdbench``). It runs the ring through the
   band search at 0.464 VDD for N_int 19 to 24 and the lowest chosen band at 0.20 V, takes 1.2 times the
   fastest of these as the requirement, runs the retiming deck there (49 launches, 51 divisions) and then
   two geometric bisection steps of 12 launches, each counting every modulus 16 to 27 once, between 1 and
   2 times the requirement (0.5 and 1 where the retiming run miscounts). The row mmd_margin holds the
   highest ratio that counted. Every corner counts every division at its requirement at both loads, so the
   cell was not changed.

The figures below come from the schematic, work tree on top of commit efe2ded, with
``signoff sim signoff/stofrac.toml mmd --corner C`` (and ``STOFRAC_WIRE_LOAD=0.3f`` for the doubled load).
The points marked (s) are single runs of 12 launches at that input, made with the bench's own functions
outside the sign-off tool on the same cells and decks. div16 was run with its own deck at 1, 1.19 and
1.41 times the requirement at the doubled load and read a ratio of 16 in every period at each.

.. list-table:: Highest counting input against the requirement (GHz)
   :header-rows: 1

   * - corner, wire load
     - fastest ring reached
     - requirement
     - counted up to
     - first miscount
     - mmd_margin
     - CPU-seconds
   * - tt, 0.15 fF
     - band 6 at 0.20 V, 6.868
     - 8.242
     - 13.861
     - none tried above
     - 1.68
     - 208.6
   * - ss, 0.15 fF
     - band 0 at 0.20 V, 6.791
     - 8.149
     - 9.691
     - 10.568 (s)
     - 1.19
     - 174.5
   * - ff, 0.15 fF
     - band 8 at V_M, 8.274
     - 9.928
     - 16.697
     - none tried above
     - 1.68
     - 166.2
   * - tt, 0.30 fF
     - band 6 at 0.20 V, 6.860
     - 8.231
     - 10.674 (s)
     - 11.641
     - 1.19
     - 205.6
   * - ss, 0.30 fF
     - band 0 at 0.20 V, 6.773
     - 8.128
     - 8.128
     - 8.864 (s)
     - 1.00
     - 193.8
   * - ff, 0.30 fF
     - band 8 at V_M, 8.260
     - 9.912
     - 15.286 (s)
     - 16.669
     - 1.41
     - 174.3

The retiming run miscounted none of its 51 divisions at any of the six requirements. The slow corner
at twice the wire load keeps less than 9 % above its requirement, so a layout whose
loads exceed twice the estimate may miscount there first.

Margin read by two bisection steps
----------------------------------

Symptom
   At ss with 0.30 fF on every net (make wireload, clean clone of 84c5505) mmd_margin read exactly 1.00.
   The mmd counted at its requirement of 8.13 GHz and miscounted at 11.50 and 9.67 GHz, the only two
   steps of its bisection.

Cause
   Two geometric steps between 1 and 2 times the requirement leave the highest counting input anywhere
   up to 2^(1/4) (1.19) times the figure, so a reading of 1.00 could stand for a margin of 19 %.

Fix
   The bisection goes on while an input that miscounted lies more than 2^(1/8) above the highest input
   that counted, which takes a third step wherever a step has miscounted. The highest counting input
   then lies less than 9 % above the figure. Where the retiming run and both steps count, no third step
   is made and the figure of 1.68 bounds the margin from below.

At ss with 0.30 fF the third step, at 8.864 GHz (1.09 times the requirement), miscounts 6 of its 13
divisions as well, so the margin there is 1.00 and lies below 1.09. In each of the three steps the
same six divisions count one short. They carry the six odd moduli, which a step launches at the early
arrivals 1 to 6 of 13, so a step can't tell a slow p0 cell from a late retiming of early arrivals. The
retiming run counts all 51 divisions at 8.128 GHz. This comes from
``signoff sim signoff/stofrac.toml mmd --corner ss`` with ``STOFRAC_WIRE_LOAD=0.3f``, work tree on top
of commit 72a174c.
