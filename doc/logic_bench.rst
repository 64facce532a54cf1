Logic bench
===========

The logic bench is a self-checking cocotb testbench (cocotb 2.1.0 on Icarus Verilog 13) around
``stofrac_ctrl``. It drives ref_clk at 250 MHz, rst_n and the APB bus, and it closes the logic's
loops around the loop model. The ring is not simulated in Verilog. Its phase is kept in Python, and
mon_clk and div_clk are made from it as edges at 1 ps resolution with cocotb timers (the simulation
runs with a timescale of 1 ps/1 ps).

``python3 -m stofrac.benches.logicbench`` (``make logic``, and the ``logic`` bench of the sign-off
configuration) runs the testbench, the Icarus reset test of ``rtl/tb_reset.sv`` and the modulator
match against the Python reference, in that order of output lines:

.. list-table::
   :header-rows: 1

   * - line
     - meaning
     - row
   * - ``failures``
     - failed checks of the testbench
     - logic_bench (0)
   * - ``unknown_outputs``
     - outputs unknown after reset in the reset test
     - logic_reset (0)
   * - ``modulator_mismatches``
     - samples where the SystemVerilog modulator differs from the reference
     - modulator_match (0)
   * - ``monitor_error_ppm``
     - worst monitor error over the output range in test mode
     - monitor_accuracy (500 ppm)
   * - ``# case ...``
     - one line for each failed check, with its case and the values found
     -

A check that can't be judged ends the bench with a non-zero exit and no figures. This happens when
the results file of cocotb or the bench's own check file is missing or garbled, when a case did not
finish (an exception in a case is a crash, never a failed check), when a planned case recorded no
check, or when the reset test does not print exactly one ``unknown_outputs`` line. Each case writes
its checks as JSON lines to the file named by ``LOGICBENCH_CHECKS``, after a plan line that lists
every case, so a case that never ran is caught.

Plant
-----

The plant follows the outputs of the logic one reference cycle at a time. The outputs are read 1 ps
after each rising edge of ref_clk.

.. list-table::
   :header-rows: 1

   * - part
     - model
   * - ring frequency
     - the fitted tuning curve of the band that the logic drives, at vtune (``eventloop.ring_hz``,
       continued along its edge slope outside 0.20 to 0.45 V)
   * - vtune while cal is high
     - the tap that sel selects (``model.tap_voltage``), settling through the tap's source resistance
       into C3; the ring runs each reference cycle at its mean frequency over that cycle
   * - vtune after cal falls
     - the event model's filter (``eventloop.Filter``, with the precharge path while pre is high) and
       pump (``model.pump_current`` at the trim code, shaped over the window), one step a reference
       cycle, with the ring retuned at every detector event
   * - detector
     - tristate phase-frequency detector with the fitted reset pulse, held at rest while cal is high
   * - mon_clk
     - the ring divided by 16
   * - div_clk
     - the multi-modulus divider, 16 + p ring cycles a division; p is read at the divider's rising
       edge, so the value that the logic computed on the previous edge sets the division that starts,
       which is the one-division latency of the retiming register
   * - en
     - the ring stops while en is low, and starts when en rises with the model's initial state
       (filter and tap at 0 V, a ring edge on that reference edge)
   * - pulled ring
     - in the cases that ask for it, the ring runs at a fixed frequency whatever band and vtune from
       the reference edge on which cal falls (on the first fall only, or on every fall) until cal
       rises again; the model swaps in a ring table of the same flat curve at the same edges
   * - dropped divider edges
     - in the cases that ask for it, div_clk counts one ring edge in two while the ring runs above a set
       frequency; mon_clk still counts every edge

The divider's own delay (ring edge to div_out) is not applied, so the plant's detector sees the
divider edge at the ring edge. This moves the static phase in lock by the divider latency (60 ps nominal)
and nothing else that the logic sees.

The ring keeps the model's phase at every reference edge through the calibration, so the monitor
counts of the logic and of ``sequence.cold_start`` can be compared count for count. A count is the
number of mon_clk rising edges between the two reference edges that open and close the gate, in both.

Cases
-----

Cycle 0 of a cold start is the first reference cycle with en high, which is cycle 0 of
``sequence.cold_start``. The cold start cases compare the logic with the model cycle for cycle:
band, trim (against the model's pump code), cal, pre, sel, LOCK and irq on every cycle, the monitor
counts handed to the sequencer, and the final band, trim and cal_fail read through STATUS.

The cases of the failure paths make the same comparison over every cycle that they trace, through
each restart. The bench writes OVERRIDE so that the access phase ends on a chosen edge, reads the
cycle on which it landed, and gives the model that cycle, so a restart one cycle early or late
shows as a difference. The model's run (``sequence.cold_start`` with ``events``, ``auto_recal``,
``pull_hz`` and ``until``) also returns its restarts, which must fall on the cycles at which the
sequencer's timer starts RESET again. A gate cut short by a restart hands back a count in both. The model is run
with the same parameters, seed 1 and ``model.TRIM_K``, and the case ``trim_constant`` checks that
the RTL's TRIM_K parameter has that value.

.. list-table::
   :header-rows: 1

   * - case
     - set-up
     - checks
   * - cold_start_C_nN_ir_X (27)
     - cold start at corner C (tt, ss, ff), N = 19, 21.5 and 24, I_unit·R nominal, +20 % (high) and
       −20 % (low); ΔV, V_A, V_B, the pump currents and I_cal are scaled by I_unit·R
     - the comparison above, LOCK high with lol low within 3,655 cycles of enable
   * - unreachable_slow_ring
     - N = 24 on the tt ring scaled so that band 0 at the V_LO tap runs 5 % below the target
     - the comparison above, cal_fail, LOCK low and irq high 1,500 cycles after the close, band 0, and
       the ring at least as fast as band 0 at V_LO
   * - unreachable_fast_ring
     - N = 19 on the tt ring scaled so that band 15 at the V_HI tap runs 5 % above the target
     - as above, with band 15 and the ring at most as fast as band 15 at V_HI
   * - bad_writes
     - n_int 18 and 25 through DIVIDER, n_int 24 through DIVIDER with frac_en set, frac_en through
       CTRL with n_int 24
     - pslverr, STATUS.n_error, DIVIDER and CTRL read back unchanged, n_error cleared by its write;
       a legal write and n_int 24 in integer mode are accepted
   * - divider_write_phase
     - ring held at 5.4321 GHz, 160 DIVIDER writes in integer mode (n_int 19, 20, 23 and 24 in turn,
       24 to 40 cycles after the write), then 64 writes of random words in fractional mode
     - every p is the old or the new n_int − 16 with a single change a write, the writes fall in all
       16 sixteenths of the division period, and every p lies in 0 to 11
   * - lock_hold_fractional
     - cold start at N = 21 + 0x5A5A5/2^20 (tt), 200 windows of 64 cycles in the closed loop, then
       10,000 windows with the ring held
     - no fall of LOCK in either part, lol and irq low
   * - lock_loss_one_percent
     - cold start at N = 21.5 (tt), then the loop broken and the ring held 1 % fast
     - LOCK falls within 8 windows, lol and irq high
   * - retune_one_step
     - cold start at N = 21.5 (tt), then frac raised by one step (2^−20)
     - LOCK clears within 32 cycles, cal rises, LOCK rises again within 3,655 cycles
   * - override_in_S (7)
     - auto_recal on; OVERRIDE forces band 15 at a cycle inside state S and is written back to
       0x700 300 cycles later: RESET at cycle 40 (tt, N = 21.5), BAND at 74 (tt, N = 19.25), FIFTH
       at 1300 (ss, N = 24), EDGE at 1300 (N = 19 on the tt ring scaled so that band 15 at V_M runs 2 % above the target), GAIN_A at 1400, GAIN_B at 1900 and CLOSE at
       2220 (tt, N = 21.5)
     - the comparison through both restarts, the first write landing in S, RESET on the cycle after
       each write, LOCK within 3,655 cycles of the last restart, STATUS with lock and cal_done and no
       sticky bit, irq low
   * - lock_timeout_pulled_ring
     - tt, N = 21.5, auto_recal off; the ring pulled to 1.025·N·250 MHz at every close
     - the comparison, lock_fail from cycle 3112, no restart, no cal_fail, LOCK low, lock_fail and
       irq in STATUS; then the clear below
   * - lock_timeout_pulled_ring_auto_recal
     - as above with auto_recal on
     - the comparison, exactly one recalibration at cycle 3112, the second lock failure left
       flagged; then the clear below
   * - lock_timeout_pulled_once_auto_recal
     - as above with the ring pulled at the first close only
     - the comparison, one recalibration at cycle 3112, then LOCK with lock_fail still set; then the
       clear below, with LOCK held
   * - dropped_divider_edges
     - tt, N = 21.5, auto_recal off; div_clk drops every other ring edge above 0.98·N·250 MHz
     - no restart, irq within two cycles of the lock timeout at cycle 3111, the ring above that
       frequency at the end, no cal_fail, LOCK low, lock_fail and irq in STATUS; then the clear below,
       with the sequencer left in DETECT
   * - dropped_divider_edges_auto_recal
     - as above with auto_recal on
     - the same checks with exactly one recalibration, at cycle 3112
   * - unreachable_slow_ring_auto_recal
     - the ring of unreachable_slow_ring (N = 24), auto_recal on
     - the comparison, no restart, lock_fail from cycle 3656, cal_fail, LOCK low and irq; then the
       clear below
   * - forced_band_auto_recal
     - OVERRIDE band 15 written before enable, tt, N = 24, auto_recal on
     - the comparison, every search count below the target of 384, no restart, lock_fail from cycle
       3656, cal_fail, LOCK low and irq; then the clear below
   * - override_after_close_auto_recal
     - tt, N = 21.5, auto_recal on; OVERRIDE forces band 15 at cycle 2400, in SETTLE
     - the comparison, the write landing in SETTLE, no restart, no recalibration, lock_fail from
       cycle 3112 with no cal_fail; then the clear below
   * - disable_after_lock
     - cold start at tt, N = 21.5, enable cleared after LOCK, then set again
     - cal_done and LOCK clear with enable, no sticky bit, en and irq low, the clear below over 4
       windows, and LOCK with cal_done again after enable
   * - disable_after_cal_fail
     - the ring of unreachable_slow_ring, enable cleared after the lock timeout
     - cal_done clears while cal_fail and lock_fail stay and hold irq, then the clear below
   * - monitor_range
     - test mode with enable low, ring held at 26 frequencies from 4.75 to 6.0 GHz in 50 MHz steps and
       at 4.7713, 5.1234, 5.5555 and 5.9871 GHz, each count read through MONITOR once valid
     - each count within 2 of the ring frequency times 4096/(16 × 250 MHz) and MONITOR.gate 4096; the
       worst error is the figure ``monitor_error_ppm``
   * - monitor_short_gate
     - test mode with short_gate, ring held at 4.75, 5.0123, 5.375, 5.6789, 6.0 and 8.27 GHz; then at
       5.4321 GHz short_gate cleared while test mode runs
     - each count within 1 of the ring frequency times 256/(16 × 250 MHz) with MONITOR.gate 256; every
       valid read after the change within 2 of the ideal count of the gate it is labelled with, and
       the last labelled 4096
   * - modulator_seed_ff_even_word
     - cold start at ff, N_int 21, frac 0x80000 (an even word), seed 1, every divider edge recorded
     - every division through the search takes n_int after the DIVIDER word has loaded (within 16
       divisions of en), and the 256 divisions after cal falls equal
       ``eventloop.released_ratios``: three held divisions, then the reference modulator from the seed
   * - modulator_seed_ss_odd_seed
     - as above at ss, N_int 23, frac 0xC0DE1, seed 0x2F0C5, with SEED written before DIVIDER
     - as above

The clear writes 1 to the sticky bits that are set and checks that STATUS reads them clear, that
irq is low two cycles later and that irq does not rise again over 40 windows (2,560 cycles).

The modulator cases record the modulus that the logic drives at every divider edge from en, as the
plant's divider takes it. Without the modulator's hold through calibration, the divisions after the
close would continue whatever state the search left, and with an even word an even first stage would
bring the tones back. The planted fault ``modulator_hold_run`` (``tests/faults``) leaves the hold out of
the run flag; on a copy of the RTL with it, both modulator cases failed their check after the close
(division 4: 23 against 21 at ff, 26 against 23 at ss), while the cold start at tt, N = 21.5 and
lock_hold_fractional passed.

Divider that drops edges
------------------------

A divider that misses ring edges where the ring can run halves the feedback frequency, so the detector
asks for a faster ring and the loop runs away to the rail. The two dropped_divider_edges cases set the
divider's limit 2 % below the target, so the loop can't lock once the ring crosses it, and check that the
start ends flagged with lock_fail and irq, after one recalibration at most. The search is not touched,
because it counts mon_clk. These cases are not compared with ``sequence.cold_start``, whose divider has no
limit. The filter of the plant is linear, so vtune runs below 0 V and the ring's curve is extrapolated
there; that moves the ring's final frequency and not the sequence that the logic follows.

Note that a zero-delay simulation can't tear a word by skew between its bits, so
``divider_write_phase`` shows that every modulus comes from a whole old or new word and changes
once for each write. A word copied into the div_clk domain without the handshake would pass it too.

In ``lock_hold_fractional`` the closed loop would cost about 2.5 CPU-minutes for 640,000 cycles (at the
cold starts' cost a cycle), so
after LOCK the ring is held at exactly N times the reference and keeps dividing by the modulus that
the logic drives. The lock detector then sees the divider pattern of the modulator's own sequence
without the loop's response to it, and mon_clk is stopped. The windows up to LOCK and the 200 windows
after it come from the closed loop.

Results
-------

The logic's and the model's TRIM_K is 1716, placed for V_M on the header's gain peak. The logic bench of
the sign-off run of commit a8fb929 ran on the fits that ``tests/cases`` holds (the blocks benches of
commit cdb7456 at each corner, ``python3 -m stofrac.models.fit``) and gave 0 failed checks, 0 unknown
outputs, 0 modulator mismatches and a monitor error of 140.8 ppm (144.2 CPU-seconds). The tables of
cases below are of earlier fits and TRIM_K 3037.

``signoff sim signoff/stofrac.toml logic``, which runs ``python3 -m stofrac.benches.logicbench``, on commit
86af325, TRIM_K 3037, one core. The parameter files ``tests/cases/fitted_tt.json``, ``fitted_ss.json``
and ``fitted_ff.json`` hold the parameters fitted to the blocks bench at each corner (``signoff sim
signoff/stofrac.toml blocks --corner C`` on the cells and bench of commit a69fc5b, with the pump's
switch buffers, exported with ``python3 -m stofrac.models.fit``), so the figures below come from the model
fitted to the schematic. The tables of cases below come from a first run on commit 625c2df with the
failure paths in the work tree and the fits of commit 8a49ef6. The run on 86af325 gave the same four
figures, and its case lines were not compared with those tables.

The logic and the model agreed on every cycle (irq included) and every count in all 29 cold starts
(the 27 cold start cases and the two unreachable rings) and in the 13 traced runs of the failure
paths (the seven override_in cases, the three pulled rings, the unreachable ring and the forced
band with auto_recal, and the override after the close), restarts included. Band and trim are the
same for both.

.. list-table:: Cold starts (band, trim at I_unit·R nominal / high / low, cycle of LOCK after enable)
   :header-rows: 1

   * - corner
     - N = 19
     - N = 21.5
     - N = 24
   * - tt
     - band 9, trim 3 / 2 / 5, cycle 2855
     - band 7, trim 4 / 3 / 6, cycle 2855
     - band 6, trim 4 / 3 / 6, cycle 2855
   * - ss
     - band 3, trim 6 / 5 / 8, cycle 2855
     - band 2, trim 7 / 5 / 9, cycle 2855
     - band 0, trim 7 / 6 / 9, cycle 3127 (fifth step)
   * - ff
     - band 15, trim 1 / 0 / 3, cycle 3127 (end band at V_HI)
     - band 14, trim 1 / 0 / 3, cycle 2855
     - band 12, trim 1 / 0 / 3, cycle 2855

With I_unit·R 20 % high the trim reaches its lowest code at ff at every N, so the pump's lowest
level is the limit there. Every case still calibrates and locks.

.. list-table:: Other cases
   :header-rows: 1

   * - case
     - result
   * - unreachable_slow_ring
     - cal_fail, band 0, trim 7, LOCK low, irq high
   * - unreachable_fast_ring
     - cal_fail, band 15, trim 7, LOCK low, irq high
   * - bad_writes
     - all four writes refused with pslverr and n_error, old values kept
   * - divider_write_phase
     - no torn word, every sixteenth of the division period hit, no modulus outside 0 to 11
   * - lock_hold_fractional
     - no loss of lock in 200 windows of the closed loop and 10,000 windows with the ring held
   * - lock_loss_one_percent
     - LOCK fell 196 cycles after the ring went 1 % fast, lol and irq set
   * - retune_one_step
     - LOCK cleared, calibration restarted and LOCK rose again
   * - override_in_S (7)
     - each write landed in its state, RESET followed each of the two writes by one cycle, and LOCK
       rose 2,855 cycles after the last restart (3,127 at ss, N = 24 and ff, N = 19) with no sticky
       bit set; every write back, and the forcing writes in FIFTH, EDGE, GAIN_A and GAIN_B, cut a gate
       short, and its count came back equal in the logic and the model
   * - lock_timeout_pulled_ring
     - lock_fail from cycle 3112, no restart, LOCK low; after the clear irq stayed low
   * - lock_timeout_pulled_ring_auto_recal
     - one recalibration at cycle 3112 with the same counts, band 7 and trim 4 as the first, a
       second lock failure left flagged; after the clear irq stayed low and the sequencer stayed in
       DETECT
   * - lock_timeout_pulled_once_auto_recal
     - one recalibration at cycle 3112, LOCK at cycle 5967 with lock_fail still set; after the
       clear irq stayed low and LOCK held
   * - dropped_divider_edges
     - irq from cycle 3113, no restart, no cal_fail, the ring at 9.21 GHz with vtune at −0.35 V;
       after the clear irq stayed low and the sequencer stayed in DETECT
   * - dropped_divider_edges_auto_recal
     - one recalibration at cycle 3112, then the same end (9.24 GHz at −0.35 V)
   * - unreachable_slow_ring_auto_recal
     - cal_fail, lock_fail from cycle 3656, no restart; after the clear irq stayed low
   * - forced_band_auto_recal
     - band 15 counted 184 or 185 in every search step against 384, cal_fail from the end band,
       lock_fail from cycle 3656, no restart; after the clear irq stayed low
   * - override_after_close_auto_recal
     - no restart, lock_fail from cycle 3112 with no cal_fail and no recalibration; after the clear
       irq stayed low
   * - disable_after_lock
     - STATUS read 0x00700 after enable fell (cal_done, LOCK and every sticky bit clear), LOCK and
       cal_done again after enable
   * - disable_after_cal_fail
     - STATUS read 0x20708 after enable fell (cal_done clear, cal_fail and lock_fail kept, irq
       high), 0x00700 after the clear, and irq stayed low
   * - monitor_range
     - worst error 140.8 ppm, no count off by more than 1

.. list-table:: Figures
   :header-rows: 1

   * - line
     - value
   * - failures
     - 0 of 674 checks in 51 cases
   * - unknown_outputs
     - 0
   * - modulator_mismatches
     - 0 in 14 cases of 100,000 cycles
   * - monitor_error_ppm
     - 140.8
   * - cpu_s
     - 127.0

The modulator and short-gate cases were added with the modulator's hold and CTRL.short_gate, and the
whole bench was run by ``python3 -m stofrac.benches.logicbench`` on the work tree on top of commit 88f14c1: 0 of
705 checks in 56 cases failed, the other three figures as above (monitor_error_ppm 140.8), 142.7
CPU-seconds. Their results: every division through the search took n_int (from division 0 at ff, where
n_int is the reset's 21, and from division 11 at ss, where SEED crossed first), the 256 divisions after
the close matched the reference in both, and the short counts read 304, 320, 344, 363, 384 and 529
against ideals of 304.00, 320.79, 344.00, 363.45, 384.00 and 529.28.

The two dropped_divider_edges cases were added later and run with the rest by ``signoff sim
signoff/stofrac.toml logic`` on the work tree on top of commit efe2ded: 0 of 694 checks in 53 cases
failed, with the same other figures and 118.4 CPU-seconds. No check failed, so no case stands as a
listed miss. Before these changes the bench gave 0 of 416
checks in 36 cases with the same other figures (118.5 CPU-seconds through ``signoff sim``, 98.4
through ``python3 -m stofrac.benches.logicbench`` on commit c4900a9), and an earlier run on the nominal
parameters of the architecture (commit e0473d2) gave the same four figures.

The new cases were checked against faults planted one at a time in a copy of the RTL, each run on
the cases that aim at it: without the OVERRIDE restart, override_in_band and override_in_gain_b
failed 9 of 15 checks each; without the once-only limit, lock_timeout_pulled_ring_auto_recal failed
7 of 19; with recalibration after cal_fail, unreachable_slow_ring_auto_recal failed 8 of 17; with
recalibration under an override, override_after_close_auto_recal failed 7 of 18 (forced_band_auto_recal
passed, because its cal_fail also stops the recalibration); with cal_done kept after enable falls,
both disable cases failed one check; and with no timeout, lock_timeout_pulled_ring failed 2 of 19.
