Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the
specification and the plan. They worked concrete cases through it and reported the faults they
could show. A second round of cases came later from a reading of the plan, with nothing simulated.
Each fault is listed below with what covers it. A cover that names a pending item is not built yet,
and the item stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The 2/3 cells read p as the modulus signal ripples back, 1 to 8 ring cycles after the
       output edge, so p arriving from the logic 3 ring cycles after the edge gives divisions
       that mix old and new bits (about 38 % of them at N = 21.5).
     - blocker
     - A 4-bit TSPC register inside mmd, clocked by the divider's own output edge, retimes p.
       The cells read a settled modulus, and the modulus takes effect one division later in the
       logic, the reference and the loop bench alike.
     - Row ``mmd_retime`` (mmd bench, arrival of p swept over the division period) and rows
       ``lock_typical_count`` and ``lock_count``.
   * - The band search counts at V_M while the range rows are judged at the window edges, so at
       ff the search fails at N = 19 although the loop would settle at 0.41 V (and likewise at
       ss for N = 24).
     - blocker
     - The ring is sized so that the end bands cover the range at V_M with half a band step to
       spare, and a target beyond an end band is extrapolated to the window edge before
       calibration fails.
     - Pending ``logic-band-search`` and ``stofrac:spec:lock_time`` at N = 19 and 24.
   * - Integer-mode jitter reaches 3.1 to 3.3 ps at ss, because the budget was taken at tt.
     - serious
     - Budget at every corner with the bandwidth at the trim's low edge, a ring of about 8 mW
       sized at 125 °C, C1/C2 = 60 and R3 = 3.3 kΩ.
     - Pending ``stofrac:spec:jitter_integer`` at every corner.
   * - A linear trim and single 256-cycle gain counts leave the bandwidth spread near ±28 %.
     - serious
     - Sixteen geometric pump levels 11 % apart, each gain point counted over two 256-cycle
       steps, and I_unit·R held within ±20 %.
     - Pending ``stofrac:spec:bandwidth`` and ``stofrac:spec:phase_margin`` at N = 19, 21.5
       and 24.
   * - A lock detector framed on reference edges counts 63, 64 or 65 divider cycles in lock,
       so LOCK stalls and loss of lock fires in normal operation.
     - serious
     - A Gray-coded divider count sampled on the falling reference edge, an exact compare per
       window and a running signed total.
     - Pending ``logic-lock`` (integer and fractional lock over 10,000 windows, and a 1 %
       frequency error).
   * - A DIVIDER write can cross into the divider clock domain as a torn word and give a
       division by 29.
     - serious
     - Shadow copies of DIVIDER, SEED and frac_en cross by a toggle handshake and load
       together, and p is clamped to 0 to 11.
     - The modulus clamp is in the modulator logic now (``modulator_match``). Pending
       ``logic-registers`` for the write at every phase of the divider clock.
   * - The CI run does not fit its time, and a fallback threshold equal to the loop's budget
       lets ss time out.
     - serious
     - Budget in core-minutes, a loop fixed at 120 reference cycles, one timed tt run with a
       20-minute threshold for the split, and circuit faults aimed at short benches.
     - Each bench prints ``cpu_s``, and the README records the loop's CPU time.
   * - With no detector reset, the pump drives vc to a rail during the band search.
     - minor
     - The detector gets rst, held through calibration and released on a reference edge.
     - Row ``pfd_reset_hold`` (pfd reset bench), and the loop bench, which releases rst on a
       reference edge.
   * - The n_int = 24 guard can be passed through CTRL by setting frac_en afterwards.
     - minor
     - n_int and frac_en are checked together on a write to either register.
     - Pending ``logic-registers``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - The trim sets the pump from ΔV = I_cal·R_d, so any error of the calref replica I_cal
       against the pump current goes into the bandwidth, and the budget has no term for it.
     - serious
     - Held for the plan. Over 16 seeds at tt the pump current against I_cal spans −37.6 to
       +33.5 % (Matching, calibration current against the pump), five times the 7.5 % left.
       The proposed fix takes the calibration current from the pump itself during the gain
       step. It is not built yet.
     - Pending ``review-calibration-current``. calref gets a target for I_cal against the pump
       current, worst of 16 seeds, and the bandwidth row is taken at the worst seed.
   * - The bias is left out of the mismatch runs, though in a beta multiplier I·R is the small
       difference of two gate-source voltages.
     - serious
     - Held for the plan. Over 16 seeds I_unit·R spans −82 to +92 % against ±20 %, and it
       misses without offsets at ss (+32 %) and at the cold crossing (−23 %). Start-up meets
       200 ns at every seed (23.4 ns worst, cold). The proposed fix sets I_unit from a
       fraction of the supply across R through a regulated stage. It is not built yet.
     - Pending ``review-bias-mismatch``. Every bias device is in the seeded runs, with I·R held
       within ±20 % and start-up within 200 ns for the worst seed, cold crossing included.
   * - Four separately gated 256-cycle counts give a gain count error of ±4 or more, twice the
       budget's ±2, and it depends on the ring's phase at each gate edge.
     - serious
     - Not built yet. One gate stays open across both 256-cycle steps of each gain point, with
       its error bound to ±1 count.
     - Pending ``review-gain-count``, with the bandwidth row taken over the worst gate phases.
   * - A new DIVIDER value loaded while locked can settle vtune below the control window with
       LOCK still high, because nothing restarts calibration.
     - serious
     - Not built yet. An accepted change of n_int, frac or frac_en while enabled clears LOCK
       and restarts calibration with the new value latched.
     - Pending ``review-retune``, with a logic bench case of a one-step change of N from lock.
