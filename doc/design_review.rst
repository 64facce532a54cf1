Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the
specification and the plan. They worked concrete cases through it and reported the faults they
could show. A second round of cases came later from a reading of the plan, with nothing simulated,
and a third from the first loop that locked on transistors.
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
     - The logic bench's cold starts at N = 19 and 24 on each corner's parameters and its two
       unreachable-ring cases, and row ``lock_time`` at N = 19 and 24.
   * - Integer-mode jitter reaches 3.1 to 3.3 ps at ss, because the budget was taken at tt.
     - serious
     - Budget at every corner with the bandwidth at the trim's low edge, a ring of about 8 mW
       sized at 125 °C, C1/C2 = 60 and R3 = 3.3 kΩ.
     - Pending ``stofrac:spec:jitter_integer`` at every corner.
   * - A linear trim and single 256-cycle gain counts leave the bandwidth spread near ±28 %.
     - serious
     - Sixteen geometric pump levels 11 % apart, each gain point counted over two 256-cycle
       steps, and I_unit·R held within ±20 %.
     - Rows ``bandwidth`` and ``phase_margin`` at N = 19, 21.5 and 24 (model, blocks bench).
   * - A lock detector framed on reference edges counts 63, 64 or 65 divider cycles in lock,
       so LOCK stalls and loss of lock fires in normal operation.
     - serious
     - A Gray-coded divider count sampled on the falling reference edge, an exact compare per
       window and a running signed total.
     - The logic bench's cases of fractional lock over 10,000 windows and of a 1 % frequency
       error (row ``logic_bench``). The 10,000 windows run with the ring held at N times the
       reference after 200 windows of the closed loop.
   * - A DIVIDER write can cross into the divider clock domain as a torn word and give a
       division by 29.
     - serious
     - Shadow copies of DIVIDER, SEED and frac_en cross by a toggle handshake and load
       together, and p is clamped to 0 to 11.
     - ``modulator_match`` for the clamp, and the logic bench's case of a DIVIDER write at every
       phase of the divider clock. Note that a zero-delay simulation can't tear a word by skew
       between its bits, so that case shows whole words and one change a write.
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
     - The logic bench's bad-write case, through DIVIDER and through CTRL.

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
     - Built: I_cal is the pump's own current steered into R_d during the gain step. Row
       ``matching_ical`` (worst of 16 seeds at tt), and the bandwidth row taken with I_cal at
       ±5 % of its design ratio.
   * - The bias is left out of the mismatch runs, though in a beta multiplier I·R is the small
       difference of two gate-source voltages.
     - serious
     - Held for the plan. Over 16 seeds I_unit·R spans −82 to +92 % against ±20 %, and it
       misses without offsets at ss (+32 %) and at the cold crossing (−23 %). Start-up meets
       200 ns at every seed (23.4 ns worst, cold). The proposed fix sets I_unit from a
       fraction of the supply across R through a regulated stage. It is not built yet.
     - Built: the beta multiplier's matched devices are split and its diode gate is tapped from
       an ideal divider. Rows ``matching_iunit_r`` and ``matching_startup``, with the crossings on
       the Crossings page.
   * - Four separately gated 256-cycle counts give a gain count error of ±4 or more, twice the
       budget's ±2, and it depends on the ring's phase at each gate edge.
     - serious
     - Not built yet. One gate stays open across both 256-cycle steps of each gain point, with
       its error bound to ±1 count.
     - Built: one 512-cycle gate a gain point. The logic bench compares every monitor count with
       the model's count for count in its cold starts.
   * - A new DIVIDER value loaded while locked can settle vtune below the control window with
       LOCK still high, because nothing restarts calibration.
     - serious
     - Not built yet. An accepted change of n_int, frac or frac_en while enabled clears LOCK
       and restarts calibration with the new value latched.
     - Built. The logic bench's case of a one-step change of N from lock.

Third round
-----------

The third round was held on the first loop that locked on transistors at tt and on the revised plan.
Its cases came from the loop's runs, netlists and CI log. The covering runs are the sign-off benches
named below unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first-cut ring could not reach 5.375 GHz at ss or ff. It spread 2.4 times between those
       corners at V_M while its binary bank spanned 1.95 times.
     - blocker
     - The 4-bit code is decoded inside the vco into 15 segments per node, each band tuning about
       30 % over the window, and the ring tunes at least half a band step below V_M at every
       corner (Ring page).
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` at tt, ss and ff (blocks bench), and
       ``lock_frequency``, ``lock_phase`` and ``lock_count`` at ss and ff (loop bench). The four
       crossings were run outside CI (Crossings page).
   * - The lock rows rested on the split although the whole deck ran in under 30 CPU-minutes.
     - serious
     - The loop bench runs the whole transistor deck by default. The revised deck was timed at every
       corner, and only ff, measured above 30 CPU-minutes, is fixed to the split in the bench.
     - Rows ``lock_frequency``, ``lock_phase`` and ``lock_count`` at every corner, each naming its
       run, and the timing table on the loop bench page.
   * - Pump, calibration current and bias missed their matching targets by far.
     - serious
     - The pump's levels are set by a regulated sink across a switched resistor network, the source
       is balanced against the sink at the dummy node, I_cal is the pump's own current steered into
       R_d, and the beta multiplier's matched devices are split into repeated instances with its
       diode gate tapped from an ideal divider (Pump and Matching pages).
     - Rows ``matching_pump``, ``matching_ical``, ``matching_iunit_r`` and ``matching_startup``
       (matching bench with bias, pfd, cp and calref placed, seeds 1 to 16 at tt, nominal at ss
       and ff).
   * - The seeding tool gave every instance of a subcircuit the same offsets.
     - serious
     - Every instance gets its own copy of its subcircuit before seeding, so each device of each
       instance draws its own offset.
     - The test that two instances of one subcircuit get different offsets (tests of the seeding
       tool).
   * - Precharging C1 through the V_M tap dragged vtune during the first band count.
     - serious
     - calref precharges vc from a second ladder at the same ratio, so the tap that drives vtune is
       never loaded by the precharge. Its source and precharge resistances are measured on the
       taps deck and carried by the model.
     - Row ``lock_time`` (model, cold start with C1 at 0 V) and the logic bench's cold starts, which
       start from C1 at 0 V.
   * - Extrapolating the gain counts to the window edge moves with I_unit·R.
     - serious
     - Two window-edge taps, V_LO and V_HI, are ratios of VDD. An end band is counted once at the
       edge on its side, and CAL_FAIL is decided on that count.
     - The logic bench's cold starts with I_unit·R at ±20 % and its two unreachable-ring cases, and
       row ``lock_time`` at N = 19 and 24.
   * - The bandwidth budget closed at exactly 30 %.
     - minor
     - Level steps within 10.5 to 11.5 % (10.66 to 11.00 % measured) and I_cal within 5 %. The
       levels lie three steps below the first ones, since the revised ring's gain is about
       6 GHz/V, and TRIM_K is the middle of the window of constants that keeps every case inside
       the row on the fitted corners (bandwidth failure note).
     - Row ``bandwidth`` at N = 19, 21.5 and 24 with I_cal at ±5 %, met at tt, ss and ff in the
       second attempt. The margin is about 5 % at ss and 4 % at ff, because the trim's steps round
       each case on its own.
   * - ``make setup loop`` ended with exit 1 because the loop bench printed no model comparison, and
       the layout fault was listed as having no layout.
     - minor
     - The loop bench runs the model from the same start and prints ``model_error_pct``. The layout
       fault is listed with the logic's flow, whose routed layout is the one layout.
     - Row ``model_agreement`` at every corner, and the pending list.
   * - Schematics ran without junction capacitance.
     - serious
     - Every device carries ADEJ, ASEJ, PDEJ and PSEJ from per-fin figures taken from the kit's
       layout rules (Junction areas page).
     - The mmd bench at 1.2 times the fastest band at each corner (rows ``mmd_retime`` and
       ``mmd_retime_divisions``) and the range rows, all with the junction areas.

Fourth round
------------

The fourth round was held on the loop that locked at tt, ss and ff with its band search, trim and
fitted model. Its cases came from a clean-clone CI run, the netlists, the lock transient, a
closed-form computation of the loop from the fitted parameters and ring runs at the lock points,
and a register-bus misuse bench run on the control RTL.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bandwidth row was met on the slope of a least-squares cubic through six points a band.
       At the lock points the ring deck read −9.08 and −9.79 GHz/V at ff where the cubic gave
       −7.52 and −8.69, and with the measured gain the ff crossover was 5.6 to 5.9 MHz.
     - blocker
     - The blocks bench runs the ring deck 5 mV either side of each case's lock band and voltage
       after the model's band search and trim, and the bandwidth and phase margin rows take that
       gain. The model's ring is a not-a-knot spline through every measured point instead of a
       fit (Model page).
     - Rows ``bandwidth`` and ``phase_margin`` at tt, ss and ff on the measured gain, and the
       project row ``ring_slope_agreement`` (interpolant against the ±5 mV pairs, at most 3 %),
       with the tests of the interpolant on a table of known curvature and on the committed lock
       points of each corner (``tests/cases/lock_points_*.json``).
   * - The trim counts the secant gain between V_A and V_B while the loop runs on the local gain
       at its lock point, 0.68 to 1.2 times the secant, which left TRIM_K a window of ±2.4 %.
     - serious
     - The ring runs on single inverters with the header's gain peak placed near V_M, so the
       normalized gain spreads by 2.0 over every corner, crossing and lock point, and the pump's
       levels are placed for that gain. TRIM_K is the middle of the window of constants on the
       three corners' measured gains. The ±8 % flatness target is met at tt and fast-hot-low only
       (Ring page), which stands in ``signoff/pending``.
     - Row ``bandwidth`` at tt, ss and ff, and the same TRIM_K at the four crossings, outside CI
       (Crossings page).
   * - The ring's gain is two to three times the plan's, and every noise and spur that reaches
       it through vtune scales with it.
     - serious
     - The jitter and spur estimates must take the gain measured at the lock point at every
       corner. The reworked ring's gain is higher again (8.9 to 10.1 GHz/V at tt), because a
       flatter peak needed the header to dominate, so this case stays open for the noise
       estimate.
     - Row ``reference_spur`` at ss, on the gain measured at each lock point. Row
       ``jitter_integer``, which is not built yet and stands in ``signoff/pending``.
   * - At zero phase error the detector's up pulse was 8 to 21 ps wider than dn at tt and 34 ps
       at ss, because up drove the 64-fin gate of the sink's output switch and dn the 128-fin
       gate of the source's dummy switch.
     - serious
     - Each of the four switch gates has its own two-inverter buffer in cp, with 4-fin first
       stages, so the detector's outputs see equal loads, and second stages a quarter of their
       switch. Up less dn at the output switch gates is −0.9 to +2.5 ps over codes 0 and 15 at
       0.20, 0.325 and 0.45 V at tt, ss and ff (Matching page). The pair's net charge at the
       window's low end is left open (``pump-charge-doublet`` in ``signoff/pending``).
     - Project row ``matching_pulse_balance`` (at most 5 ps at every corner), and row
       ``reference_spur`` at ss.
   * - DIVIDER 19.25 with auto_recal, and OVERRIDE forcing band 15 two cycles into the band
       search and released after its first count: the search ended two bands from the right
       one, and the logic sat with cal_done 1, cal_fail 0 and LOCK 0 and no irq.
     - serious
     - A change of any OVERRIDE field from RESET to CLOSE restarts the calibration. LOCK not
       reached within LOCK_TIMEOUT_WINDOWS (8) windows of lock detection sets the sticky
       STATUS bit lock_fail, an irq source. Eight windows is twice the slowest acquisition in
       the model's 441 cold starts at tt, ss, ff and the four crossings (Control logic page).
     - Row ``logic_bench``: an OVERRIDE write in each calibration state (restart, then lock),
       a ring pulled after the loop closes with and without auto_recal, and a band forced after
       the close, each compared with the model cycle for cycle (Logic bench page).
   * - After enable dropped, cal_done stayed 1 with the loop open, and cal_fail and irq stayed
       set with no way to clear them short of calibrating again.
     - minor
     - cal_done clears with enable. lol, cal_fail, n_error and lock_fail are write-1-to-clear,
       and irq follows lol, cal_fail and lock_fail.
     - Row ``logic_bench``: disable after lock and disable after CAL_FAIL.
   * - The bandwidth's definition was not printed, and the closed-loop −3 dB frequency is 1.5
       to 1.7 times the crossover.
     - minor
     - The blocks bench prints the closed-loop −3 dB frequency and the peaking of each case
       beside its crossover, and ``closed_loop_3db_mhz`` and ``peaking_db`` for the case that
       sets the row, as information. The README states that the bandwidth is the open loop's
       crossover.
     - The blocks bench's output at every corner, and the test of the −3 dB frequency against
       the closed form of a second-order loop.
   * - At ff the pump had no level low enough: at N = 19 its lowest level gave 5.34 MHz against
       5.2.
     - blocker
     - The levels were moved down for the measured gain, with the lowest more than one step
       below what ff with large passives needs at N = 19 and the highest well above what ss
       needs.
     - Row ``bandwidth`` at ff, and rows ``matching_pump`` and ``matching_ical`` at code 0.
   * - A parabola through three counts can't follow the S-shaped ff tuning curve, and the count
       terms add to about 35 % against 30.
     - serious
     - No third count was built. The ring's gain peak was moved near V_M instead, so the secant
       and the local gain differ less, and the bandwidth is judged on the measured gain.
     - Row ``bandwidth`` at tt, ss and ff on the measured gain.
   * - A second difference of three counts reads the taps' offset from V_M as curvature.
     - serious
     - No trim with a third count was built, so no count is taken at V_M for the trim.
     - Nothing further to cover while the trim uses two counts.
   * - The crossings' rings were swept at three voltages, so the model's gain there was a
       parabola's slope.
     - serious
     - The crossings run the same blocks bench as the corners (``python3 -m stofrac.benches.crossings``),
       with the ring swept on the same grid and its gain measured at each lock point with the
       ±5 mV pair.
     - The bandwidth figures at the four crossings on the Crossings page, outside CI.
   * - With auto_recal, a calibration that can't succeed (OVERRIDE band 15 at N = 24, tt, or a
       ring that can't reach N) set CAL_FAIL, closed the loop, timed out and started again
       without end, so a write-1-to-clear of cal_fail was undone within one round.
     - serious
     - auto_recal acts on a lock failure only when the calibration ended without CAL_FAIL and
       with no override set since it began, and at most once for each start, enable or DIVIDER
       write. lock_fail stays set for software.
     - Row ``logic_bench``: an unreachable ring and a forced band with auto_recal, and a ring
       pulled at every close with auto_recal (one recalibration, then flagged), each ending
       with irq cleared by writing 1 and low for 40 windows.

Fifth round
-----------

The fifth round was held on the loop with its jitter estimate, fractional spur sweep and doubled
wire loads. Its cases came from the clean-clone CI run of commit efe2ded (47.5 minutes on 8 cores,
174.7 CPU-minutes of user time, 31 of 35 rows met), the reference spur bench's screen of the static
offset, and the doubled-load run. A second reading of the specification, the revised plan and the
built files gave the last five cases, which were worked by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, N = 21.5, the static offset read +53.6 ps on the nominal devices and up to +99 ps
       (+75.5 ps at the full step) over seeds 1 to 16, and the whole deck at ss settled 44.1 ps
       late with 24 of 117 corrections of the wrong sign. The balance amplifier held the dummy
       19 to 80 mV off the output, and the switches' internal nodes charged from the output on
       hand-over, about 35 aC for each mV.
     - serious
     - The balance amplifier has two stages, NMOS and PMOS pairs of sixteen 1-fin devices a side,
       the PMOS pair working through NMOS mirrors so that no pair device sits at ``pg``, its zero
       on the dummy, and one dummy switch a side of the output switch's size with ``cal`` in its
       gate drive. A first two-stage attempt with few input devices failed one of the two pump
       decks in every sizing (pump failure notes).
     - Project row ``static_offset`` (offset bench) at tt, ss and ff, and row ``lock_phase`` at
       every corner.
   * - The mmd bench ran at 17 GHz at ff, where the doubled load gave 28 miscounted divisions,
       while the requirement (1.2 times the fastest ring the loop can reach) is about 9.9 GHz and
       was never run at doubled load.
     - serious
     - The mmd bench is a command bench. It finds 1.2 times the fastest ring the loop can reach
       from the ring's own runs (the bands the search visits at V_M and the chosen band at
       0.20 V), counts every division there with the arrival of p swept, and bisects for the
       highest input at which every modulus counts. No corner fell short at twice the load, so
       the cell was not changed (mmd failure notes).
     - Rows ``mmd_retime``, ``mmd_retime_divisions`` and ``mmd_margin`` at both loads in
       make wireload's table, and the logic bench's two cases of a divider that drops edges above
       a frequency, which end with lock_fail and irq.
   * - In the doubled-load copy the logic bench gave no figure, so four rows read as blanks, and
       make wireload had never run as one command.
     - serious
     - Three runs of the logic bench in a doubled copy gave every figure, so the missing figures
       most likely came from a time-out beside another sign-off run. make wireload now fails when a
       built row has no figure at either load, and prints rows listed in ``signoff/pending`` as
       pending. Its first end-to-end run (commit 9c2a17d) lost the blocks and pump rows at tt,
       where ``benches/pump.sp`` stopped under trap integration at 0.30 fF; the pump deck now runs
       under gear from its own operating point (cp failure notes).
     - The end-to-end run of make wireload named in the README.
   * - The clean-clone CI run took 174.7 CPU-minutes against about 180 that CI affords on two
       cores, before the flow and two more faults. The pump fault reran the whole blocks bench at
       three corners (41 CPU-minutes).
     - serious
     - CI's CPU is counted as the user and system time of ``.ci/run``, which the script prints
       at its end. The pump fault is aimed at the short pump bench, whose model row reads the
       bandwidth at one preset band. The pump deck that starts at its own operating point runs in
       about a third of the earlier deck's time; the clean-clone run of commit 84c5505 took
       138.3 CPU-minutes.
     - The CPU time of the clean-clone CI run recorded in the README.
   * - The lock rows at tt and ff come from the split, because the whole deck at tt took
       41 CPU-minutes with the pump's switch buffers.
     - minor
     - Side-by-side runs of the whole deck at tt with and without the switch buffers showed the
       buffers cost 3.9 % and that the rest of the 1.34 came from the load on the machine. The
       whole decks on the present cells measured 32.8 CPU-minutes at tt, 31.5 at ss and 36.0 at
       ff with their probes, beside other runs, so every corner runs the split by the rule and
       the budget (Loop bench page).
     - The timings and figures of the whole deck at each corner on the Loop bench page. tt and
       ff were timed again on a core of their own (44.2 and 47.0 CPU-minutes with their probes,
       the same figures), and both stay on the split; ``make loop-whole`` runs the whole deck at a
       corner for the record, and the datasheet prints it beside the split.
   * - A static offset row judged only at the lock points and by a coarse seed screen would miss
       the larger charge over the lock range (2.8 fC at 0.20 V) and misrank the seeds (+99 ps
       screened against +75.5 ps at the full step).
     - serious
     - The offset bench judges every lock point of N = 19, 21.5 and 24 and both ends of the lock
       range at each case's band and trim, screens the seeds at 5 ps steps and reruns the worst
       nominal point and the three worst seeds at the full step. It prints the offset at the loop
       bench's preset at ss for comparison with the whole deck.
     - Project row ``static_offset``.
   * - The plan's CPU budget did not add up with whole decks at tt and ff and the flow.
     - serious
     - Every corner runs the split, since every whole deck measured over 30 CPU-minutes, and the
       whole deck is run outside CI for the record. The CPU of ``.ci/run`` is printed by the
       script itself.
     - The CPU time of the clean-clone CI run recorded in the README.
   * - Aiming the pump fault at a level-step row alone would leave no circuit fault on a row of
       the model.
     - serious
     - The short pump bench runs the logic's band search and gain counts on the ring at one
       preset band, applies the model's trim and prints that bandwidth as a model row. A slip in
       the upper level branches moved no model row there, because the trim picks codes under 8,
       so the planted fault enters the gain-step resistor at half its value.
     - Fault ``gain_step_resistor``, caught by ``pump_bandwidth`` at every corner.
   * - make bist can't read a short gate on transistors, because test mode counts 4,096 reference
       cycles and one count of a 256-cycle gate is 3,290 ppm.
     - serious
     - A short-gate bit in test mode, with the gate length returned in MONITOR; the transistor
       read is judged in counts.
     - Built in the logic (CTRL.short_gate, MONITOR.gate); the logic bench's case
       monitor_short_gate reads six rings from 4.75 to 8.27 GHz within one count of a 256-cycle
       gate. ``make bist`` reads one short gate through the register bus on the transistor ring
       and div16 at each corner within one count (Monitor read-back page).
   * - div_clk was to be constrained at 2.0 ns while the band search drives the divider up to
       8.27 GHz at ff, and a modulator state corrupted during calibration carries into lock.
     - minor
     - The modulator is held at its seed while cal is high, and div_clk is constrained at
       1.6 ns.
     - The hold is built (cal through a synchroniser on div_clk) and the model mirrors it; the
       logic bench's cases modulator_seed_ff_even_word and modulator_seed_ss_odd_seed check that
       every division through the search takes n_int and that the divisions after the close
       follow the reference modulator from the seed. The 1.6 ns clock is the flow's (Logic flow page).

Sixth round
-----------

The sixth round was held on commit ab96e60, signed off with every row met and all four planted
faults caught. Its cases came from two clean-clone CI runs of that commit, one on eight cores
(191.7 CPU-minutes, 32:31) and one held to two cores (195.2 CPU-minutes, 98:58), from the
netlists and from a closed form of the loop.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The static offset's seeds were screened at ss, while ff is now the worst corner on the
       nominal devices (26.5 ps against 30). At ss the seeds moved the worst point by up to
       +8.6 ps, and the same spread at ff would cross the limit.
     - serious
     - Screen seeds 1 to 16 at the corner whose nominal figure is worst, as the bench finds it
       from its own nominal runs, and rerun the three worst at the full step there.
     - Built. Project row ``static_offset``: the offset bench runs tt, ss and ff in one command and
       screens the seeds at the corner of the largest nominal figure, which it prints (ff on the
       cells of commit a954171, where seed 15 reads 47.1 ps; pump page and pump failure notes). In
       the sign-off run of commit f773db0, on the half-gain ring and doubled pump, the nominal
       figures are 6.2, 13.3 and 8.5 ps at tt, ss and ff, so the seeds ran at ss, and the row reads
       18.2 ps (seed 15) against 30. The project's stretch row ``static_offset_stretch`` (10 ps) is
       unmet and stands in ``signoff/pending``.
   * - CI's CPU was over its budget in four of six measured runs, and the budget was judged on
       the best of them. CPU time swells by a third on a busy machine, and a machine of two
       cores leaves little of CI's 120 minutes.
     - serious
     - Judge the budget on the worse of two clean-clone runs, one on eight cores and one held
       to two: at most 150 CPU-minutes of user and system time, and at most 80 minutes of wall
       time on two cores. Cut the benches where their work repeats, never a row, corner, seed
       or fault.
     - The two timed runs in the README's CPU section. After three rounds of cuts the budget
       is still not met on this machine (``ci-cpu-150`` in ``signoff/pending``).
   * - The jitter's margin rests on the filter's resistors, because the ring's gain at the lock
       points is about three times the plan's (8.9 to 10.2 GHz/V at tt, up to 12.9 at ff). At a
       fixed crossover the resistors' noise at the output grows with the gain over the pump
       current: 2.50 ps at tt, of which R1 gives 1.73 and R3 1.52 ps.
     - serious for the margin
     - Halve the ring's gain at the lock points, place the pump's levels about twice as high
       and lower R3 at a fixed pole where the phase margin keeps 60°.
     - Built: the half-gain ring (header 1300 fins, bypass 1000), the pump's levels doubled
       (16.42 to 78.22 µA at tt) and R3 at 1.65 kΩ with C3 at 0.98 pF. In the sign-off run of
       commit f773db0 integer jitter is 1.32 ps at ss and 1.25 ps at tt (N = 19 at tt: R1 0.87,
       R3 0.54, pump and bias 0.64, ring 0.34 ps), so jitter_integer_stretch is met, and
       phase_margin_stretch is met with 60.01° at ss. bandwidth_stretch is unmet (3.37 to
       4.65 MHz) and stands in ``signoff/pending`` (README, Half the ring's gain and twice the
       pump).
   * - The plots of the lock transient and of the phase noise by source are of earlier cells.
     - minor
     - The datasheet's generator makes every plot again on the final cells, each naming its
       run.
     - ``make datasheet`` (``doc/datasheet.md``) draws the tuning curves, lock transients, phase
       noise by source and routed logic again from the runs that it names, and
       ``make datasheet-check`` holds its table of rows to the CI run in every ``make test``.
   * - At ss at twice the wire load the divider counts at its requirement and miscounts at both
       bisection steps, so mmd_margin reads exactly 1.00, and the true margin lies anywhere from
       1.00 to 1.19.
     - minor
     - A third bisection step wherever an input that miscounted lies more than 2^(1/8) above
       the highest that counted, so the margin is read to within 9 %. At ss at twice the load
       the third step (8.86 GHz) miscounts too, so the margin is 1.00 and lies below 1.09.
     - Row ``mmd_margin`` at both wire loads (mmd bench), whose bisection has tests of its
       resolution on counting functions of known threshold.

Seventh round
-------------

One reviewer read the planned change of the ring and pump (half the ring's gain, twice the pump's
current, R3 at a fixed pole) and the built cells, by reading only. The covers below name the sign-off
run of commit f773db0 (branch of the half-gain ring, schematic), which ended with every row met.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pump's noise may not fall with twice the current: vref's divider and the sink
       amplifier's 1-fin inputs give a noise current in proportion to the level, so halving the
       tree would lower the pump's term by about 7 %, not 29 %.
     - serious
     - Take the doubled pump's term from ``.noise`` by source, lower or filter vref's source and
       widen the amplifier's inputs before counting on it, and keep R3 unless the margin holds
       60° at the worst passives and trim edge.
     - Done by source (Pump page, Noise): the divider and the sink amplifier set under 0.5 % of
       the noise power at tt and under 4 % at ss, and the balance amplifier on ``pg`` sets the
       rest, so ``vref`` got 10 pF and ``pg`` 2 pF and the inputs were left as they were. The
       pump and bias term at N = 19 fell from 0.92 to 0.64 ps at tt and from 0.79 to 0.56 ps at
       ss. R3 was halved, and the phase margin is 60.01° at ss, where the corner's passives are
       at their spread. At the ff-large-passives crossing it reads 57.2° (N = 19, I_cal −5 %,
       trim 2), under the 60° that this case asks for, so the case is not closed: on the model
       R3 back at 3.3 kΩ gives 60.9° there, and ``phase-margin-crossing`` in ``signoff/pending``
       holds the choice until a full run of both values.
   * - Half the gain doubles the lock range in volts, to about ±82 mV at ss, and the ring
       already bent beyond ±8 % at ss, ff and three crossings.
     - serious
     - Adopt the ring only after its six-voltage sweep holds the local gain over V_M ± half a
       band step at every corner and crossing, flatten the header rather than only adding
       bypass, and widen the gain pair to ±10 mV.
     - Partly done. The gain pair is ±10 mV. No sizing held the gain within 8 %: it falls 14 to
       28 % at the corners and up to 75 % at slow-cold (twelve sizings in the vco failure notes,
       ``ring-flatness`` in ``signoff/pending``). The ring was adopted because the bandwidth row
       is met on the gain measured at the lock points (3.37 to 4.65 MHz) and
       ``ring_slope_agreement`` reads at most 1.62 % (ff). At fast-hot-low and the two passive
       crossings every case lies inside the bandwidth row (3.54 to 4.62 MHz); slow-cold has no
       blocks run on these cells (``detector-deck-slow-cold``).
   * - Doubled output and dummy switches would double their charge, so the offset in time would
       stay, and side points at V_M ± 30 mV miss a lock range of about ±53 mV at ff.
     - serious
     - Keep the 64-fin switches and their drivers, take the side points at V_M ± half a band
       step, and screen the seeds at the worst corner.
     - Done. The 64-fin steering switches are kept, and the offset bench takes its side points
       at the ends of each lock band's lock range (34 to 69 mV from V_M in the run). Row
       ``static_offset`` reads 18.2 ps at ss (seed 15), against 26.5 ps at ff on the earlier
       cells.
   * - Raising vref can't double the levels (0.156 V at ss leaves 44 mV at vtune 0.20 V), and
       halving the tree with the same devices doubles each switch's share of the step.
     - serious
     - Halve every tree resistor and double every tree switch and the pass device, keep vref,
       rerun the 16 codes at three voltages at the corners and crossings, and remake the
       gain_step_resistor patch.
     - Done. ``vref`` stays at 0.117·VDD. ``pump_step_min`` reads 10.64 % and ``pump_step_max``
       11.00 %, as before, and the scratch sweep over the corners and crossings gives steps of
       10.52 to 11.02 % and the source within 1.62 % of the sink (Pump page). The remade fault
       ``gain_step_resistor`` is caught at every corner (7.04, 6.40 and 7.24 MHz).
   * - The change has no CPU room: CI held to two cores took 98:58 of its 120 minutes.
     - serious
     - Move the seeds to the worst corner rather than adding one, and take CI past no budget.
     - The seeds moved, in one offset command of 22.5 CPU-minutes over three corners (25.1 in
       three commands before). The benches and faults took 179.1 CPU-minutes in the run of
       commit f773db0, made in a work tree beside other work, against 204.3 in the clean-clone
       CI run of commit a954171. The clean-clone CI runs of these cells took 180.9 (commit
       d31bcc9) and 163.8 CPU-minutes (commit a711e31) on eight cores, against
       208.8 for the earlier cells; that is still over 150, no two-core run was made, and
       ``ci-cpu-150`` stays in ``signoff/pending``.
   * - At −40 °C and 0.665 V the loop locked above the header's gain peak and trimmed to 1.2 to
       2.3 MHz.
     - serious
     - V_M and the gain points follow the peak; N = 19 to 24 is judged.
     - Rows ``bandwidth`` and ``phase_margin``; Crossings page.
