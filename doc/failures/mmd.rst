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
