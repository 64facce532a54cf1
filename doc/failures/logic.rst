Control logic failures
======================

Failures met while building ``stofrac_ctrl`` with the directed testbench and the logic bench, or
found by the design review, in the order they were found.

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

A forced band left the loop silently unlocked
---------------------------------------------

Symptom
   At N = 19.25 with auto_recal, OVERRIDE forced band 15 two cycles into the band search and was
   released after the first count. The search ended two bands from the one N needs, and the logic
   sat with cal_done 1, cal_fail 0, LOCK 0 and no irq for 8,000 cycles.

Cause
   The sequencer never looked at OVERRIDE, and loss of lock is only declared after LOCK, so nothing
   ended an acquisition that never locked.

Fix
   A change of any OVERRIDE field in RESET to CLOSE restarts the sequence, and LOCK not reached
   within 8 lock windows of DETECT sets the sticky lock_fail, which raises irq.

auto_recal could repeat a calibration forever
---------------------------------------------

Symptom
   With band 15 held by OVERRIDE at N = 24 (tt), or a ring that can't reach N, a lock failure that
   restarts the calibration fails again in the same way, every 12.6 µs plus the timeout, and a
   clear of cal_fail is undone within one round.

Cause
   A recalibration on every lock failure, and a cal_fail that each new calibration cleared and set
   again.

Fix
   A lock failure is recalibrated only after a calibration without cal_fail and with no override
   set, and once for each start or new divider word. lock_fail stays set for software.

Status after disable
--------------------

Symptom
   After enable fell, cal_done read 1 with the loop open, and cal_fail and irq stayed set with no
   way to clear them short of calibrating again.

Cause
   cal_done cleared only at a restart, and STATUS.cal_fail was the sequencer's own flag.

Fix
   cal_done clears with enable. cal_fail is now a sticky bit beside lol and lock_fail, set when the
   sequencer's flag rises and cleared by writing 1, while the sequencer's flag still holds LOCK low.

A restart in RESET was missed by the logic bench
------------------------------------------------

Symptom
   In override_in_reset the check of restarts read RESET at cycle 341 only, against 41 and 341 in
   the model, although every output and count agreed cycle for cycle.

Cause
   The bench took a restart from the state entering RESET, and a restart in RESET leaves the state
   as it is.

Fix
   The bench takes a restart from the sequencer's step timer reading zero in RESET.

The override case in EDGE lost its state after the refit
--------------------------------------------------------

Symptom
   On the fits of the half-gain ring (tests/cases of the sign-off run of commit f773db0) the logic bench
   read one failure: in override_in_edge the OVERRIDE write at cycle 1300 landed in GAIN_A, not EDGE.

Cause
   The case ran at ff and N = 19, where band 15 of the earlier ring still ran above the target at V_M,
   so the search ended at band 15 and passed through EDGE. The re-placed bank spans more, band 15 at ff
   now runs below 4.75 GHz, and no case of the three corners reaches an end band.

Fix
   The case runs the tt ring scaled so that band 15 at V_M runs 2 % above the N = 19 target, which the
   search reaches through EDGE from cycle 1152 to 1424 and the loop can still lock, so the write at cycle
   1300 lands in EDGE whatever the corners' fits give. Its checks are unchanged.


The datasheet check missed the logic's power after the refit
------------------------------------------------------------

Symptom
   The clean-clone CI run of commit d31bcc9 ended `SIGNOFF PASS` and then failed its datasheet check on
   one figure: power_logic at tt read 0.5584 mW against the datasheet's 0.5582.

Cause
   The datasheet had been generated from the sign-off run of commit f773db0, whose tests/cases still held
   the fits of the earlier cells. The flow bench reads the fastest ring that the band search visits at ff
   from the committed ff fit (8.27 GHz then, 8.13 GHz on the refit) for the power run's monitor clock, so
   the refit moved the logic's power in its fourth digit while every other figure stayed the same.

Fix
   The datasheet is generated from that CI run, which ran on the refit, and the next CI run checks it.
