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
