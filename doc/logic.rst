Control logic
=============

The control logic is the synthesisable SystemVerilog top ``stofrac_ctrl`` in ``rtl/``. It runs
in three clock domains. The reference (ref_clk, 250 MHz) clocks the APB registers, the start-up
sequencer with the band search and the pump trim, and the lock detector. The divider output
(div_clk) clocks the modulator, the modulus register and the divider's edge count. The ring
divided by 16 (mon_clk) clocks the monitor counter. Every domain has its own reset synchroniser,
so rst_n is asserted asynchronously and released on the second edge of each clock.

.. list-table:: Modules
   :header-rows: 1

   * - module
     - file
     - clock
     - function
   * - stofrac_ctrl
     - rtl/stofrac_ctrl.sv
     - all
     - top
   * - stofrac_reset_sync
     - rtl/stofrac_reset_sync.sv
     - each
     - asynchronous assert, synchronous release
   * - stofrac_sync
     - rtl/stofrac_sync.sv
     - destination
     - two-flop synchroniser
   * - stofrac_regs
     - rtl/stofrac_regs.sv
     - ref_clk
     - APB registers, write checks, irq
   * - stofrac_shadow
     - rtl/stofrac_shadow.sv
     - ref_clk, div_clk
     - shadow copies of DIVIDER, SEED and frac_en
   * - stofrac_mash
     - rtl/stofrac_mash.sv
     - div_clk
     - MASH 1-1-1 modulator
   * - stofrac_modulus
     - rtl/stofrac_modulus.sv
     - div_clk
     - modulus register, p clamped to 0 to 11
   * - stofrac_sequencer
     - rtl/stofrac_sequencer.sv
     - ref_clk
     - start-up sequence, band search, gain points, test counts
   * - stofrac_trim
     - rtl/stofrac_trim.sv
     - ref_clk
     - pump code from the gain count difference
   * - stofrac_monitor
     - rtl/stofrac_monitor.sv
     - ref_clk, mon_clk
     - gated monitor counter and its hand-back
   * - stofrac_lock
     - rtl/stofrac_lock.sv
     - ref_clk, div_clk
     - lock and loss-of-lock detector

The modulator and the modulus register are described in the modulator page. In the top they take
the shadow copies of the divider word, and their reset is the div_clk domain's synchronised reset.

cal reaches the modulator through a two-flop synchroniser on div_clk (reset high), and while it is
high the modulator reloads its seed on every divider edge and drives y = 0, so the modulus is
n_int − 16 through the whole calibration. The band search runs the divider from rings up to
8.51 GHz at ff, and a state made there would otherwise carry into lock. With an even word the
first stage keeps its parity, so a state made even there would bring back the tones that the odd
seed removes. After cal falls, the two synchroniser edges keep the hold, the third divider edge
loads the seed, and the divisions that start from the fifth edge on follow the modulator's
sequence from its seed, exactly as after a reset. The model takes the same divisions (Model page).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - meaning
     - after reset
   * - ref_clk
     - in
     - 1
     - 250 MHz reference
     -
   * - div_clk
     - in
     - 1
     - divider output, modulator clock
     -
   * - mon_clk
     - in
     - 1
     - ring divided by 16
     -
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
     -
   * - paddr
     - in
     - 5
     - APB address, bits 4 to 2 select the register
     -
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB control
     -
   * - pwdata
     - in
     - 32
     - APB write data
     -
   * - prdata
     - out
     - 32
     - APB read data, zero outside a read
     - 0
   * - pready
     - out
     - 1
     - always high, no wait states
     - 1
   * - pslverr
     - out
     - 1
     - high in the access phase of a refused write
     - 0
   * - band
     - out
     - 4
     - band code, higher is slower
     - 0
   * - trim
     - out
     - 4
     - pump code
     - 7
   * - p
     - out
     - 4
     - divider modulus minus 16, on div_clk
     - 5
   * - en
     - out
     - 1
     - analog enable
     - 0
   * - cal
     - out
     - 1
     - calibration drive of vtune; drives the pll's cal and rst
     - 1
   * - sel
     - out
     - 3
     - calibration tap (0 V_M, 1 V_A, 2 V_B, 3 low edge, 4 high edge)
     - 0
   * - pre
     - out
     - 1
     - filter precharge to V_M
     - 0
   * - lock
     - out
     - 1
     - lock, held low while cal_fail is set
     - 0
   * - irq
     - out
     - 1
     - any of the sticky bits lol, cal_fail and lock_fail
     - 0

Every output except prdata and pslverr comes straight from a flop (lock is the AND of two flops).
The parameter TRIM_K (default 1716) is the trim constant in Q12.

Registers
---------

The registers sit on the APB bus on ref_clk. Every access takes the two APB phases with no wait
state. Addresses 0x18 and 0x1C read as zero and ignore writes.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - reset value
   * - 0x00
     - CTRL
     - 0x00000000
   * - 0x04
     - DIVIDER
     - 0x01580000 (n_int 21, frac 0x80000)
   * - 0x08
     - SEED
     - 0x00000001
   * - 0x0C
     - OVERRIDE
     - 0x00000700
   * - 0x10
     - STATUS
     - 0x00000700
   * - 0x14
     - MONITOR
     - 0x00000000

.. list-table:: Fields
   :header-rows: 1

   * - register
     - bits
     - field
     - access
     - meaning
   * - CTRL
     - 0
     - enable
     - rw
     - runs the sequence from RESET when set, idles the analog when clear
   * - CTRL
     - 1
     - frac_en
     - rw
     - fractional mode
   * - CTRL
     - 2
     - auto_recal
     - rw
     - loss of lock restarts at RESET, and a lock failure may calibrate once more (see Failure paths)
   * - CTRL
     - 3
     - test_mode
     - rw
     - repeated 4096-cycle monitor counts into MONITOR
   * - CTRL
     - 4
     - start
     - w, reads 0
     - writing 1 with enable set restarts at RESET
   * - CTRL
     - 5
     - short_gate
     - rw
     - test counts use a 256-cycle gate in place of 4096
   * - DIVIDER
     - 24:20
     - n_int
     - rw
     - integer part of N, 19 to 24
   * - DIVIDER
     - 19:0
     - frac
     - rw
     - fraction of N in 2^-20
   * - SEED
     - 19:0
     - seed
     - rw
     - first-stage initial value, bit 0 reads 1
   * - OVERRIDE
     - 3:0
     - band
     - rw
     - band driven while band_ovr is set
   * - OVERRIDE
     - 4
     - band_ovr
     - rw
     - band output from OVERRIDE.band
   * - OVERRIDE
     - 11:8
     - trim
     - rw
     - pump code driven while trim_ovr is set (reset 7)
   * - OVERRIDE
     - 12
     - trim_ovr
     - rw
     - trim output from OVERRIDE.trim
   * - STATUS
     - 0
     - lock
     - r
     - the lock output
   * - STATUS
     - 1
     - lol
     - r, w1c
     - loss of lock seen since last cleared
   * - STATUS
     - 2
     - cal_done
     - r
     - the loop is closed after calibration; clears at a restart and when enable drops
   * - STATUS
     - 3
     - cal_fail
     - r, w1c
     - a calibration failed since last cleared
   * - STATUS
     - 7:4
     - band
     - r
     - the band output
   * - STATUS
     - 11:8
     - trim
     - r
     - the trim output
   * - STATUS
     - 15:12
     - state
     - r
     - sequencer state, see below
   * - STATUS
     - 16
     - n_error
     - r, w1c
     - a write was refused
   * - STATUS
     - 17
     - lock_fail
     - r, w1c
     - LOCK did not rise within 8 lock windows of a calibration, since last cleared
   * - MONITOR
     - 15:0
     - count
     - r
     - last test-mode count of mon_clk
   * - MONITOR
     - 16
     - valid
     - r
     - a count has been taken since test_mode was set
   * - MONITOR
     - 29:17
     - gate
     - r
     - gate length of that count in reference cycles, 4096 or 256

A write to DIVIDER or CTRL that would leave n_int outside 19 to 24, or n_int at 24 with frac_en
set, is refused. pslverr is asserted in its access phase, n_error is set and no field of the
register changes (a refused CTRL write does not start the sequence either). The check uses the
new n_int with the present frac_en for DIVIDER, and the present n_int with the new frac_en for
CTRL.

OVERRIDE only replaces the band and trim outputs. The sequencer goes on with its own codes, so a
calibration run under an override counts the overriding band. A write that changes any OVERRIDE
field while the sequencer is in RESET to CLOSE restarts the sequence (see Restarts).

Writing 1 to a sticky bit of STATUS (lol, cal_fail, n_error, lock_fail) clears it, and writing 0
leaves it. An event in the same cycle as the clear wins, so no event is lost. irq is registered
from lol, cal_fail and lock_fail and falls the cycle after the last of them is cleared. n_error
raises no interrupt, because pslverr already answers the refused write on the bus. Every sticky
bit survives a restart and a clear of enable.

Calibration sequence
--------------------

Setting enable (or writing start while enabled) begins the sequence at RESET. The sequencer takes
its own copy of n_int, frac and frac_en at that moment, and the band search compares every count
with

    target = 16·n_int + ((frac + 2^15) >> 16)

where the second term counts only when frac_en is set. Each count is the number of mon_clk rising
edges in a gate of 256 reference cycles (512 for a gain point).

Every count step lasts 16 + 256 cycles (16 + 512 for a gain point). The first 8 cycles of a step
hand the previous step's count back to ref_clk with the previous codes still applied. The new
codes are applied at cycle 8 and settle for 8 cycles, and the gate is open from cycle 16 to the
end of the step. The step after RESET keeps the reset codes for its first 8 cycles in the same
way. The steps are:

#. RESET, 64 cycles with en, cal and pre high, sel 0, band 0 and trim 7.
#. BAND, four steps at sel 0 with the bits 8, 4, 2 and 1 in turn. Each tries band = b | bit. A
   count above target (ring too fast) keeps the bit and becomes count_lo, otherwise it becomes
   count_hi.
#. FIFTH, only when no bit was kept. Band 0 is counted at sel 0 and the count becomes count_lo.
#. EDGE, only when b is 0 and count_lo is below target, or when b is 15. Band 0 is counted at sel
   3, or band 15 at sel 4. cal_fail is set when band 0 still counts below target, or band 15 still
   counts above it.
#. The nearer band takes no cycles. When count_hi exists, the band becomes b + 1 if
   (target − count_hi) < (count_lo − target), else it stays b.
#. GAIN_A at sel 1 and GAIN_B at sel 2, each one gate of 512 cycles at the chosen band.
   delta = count_A − count_B.
#. CLOSE, 16 cycles. The hand-back of count_B takes cycles 0 to 7 at sel 2, sel returns to 0 at
   cycle 8 and the trim is applied at cycle 13. cal and pre fall together on the ref_clk edge that
   ends the 16 cycles, which releases the detector.
#. SETTLE, 375 cycles with the loop closed.
#. DETECT, the lock detector's 64-cycle windows, with the lock timeout (see Failure paths).

A count of zero in any step sets cal_fail, and so does delta ≤ 0. cal_fail never shortens the
sequence. The trim is then 7, the band is the one the search reached, and the loop still closes.
The sequencer keeps its own cal_fail for the calibration in progress, which holds LOCK low and is
cleared at every restart, and sets STATUS.cal_fail when it rises.

The trim code is the number of j in 1 to 15 with target·TRIM_K ≥ delta·TH[j], where
TH[j] = round(2^12·1.11^(j − 0.5)). The thresholds rise with j, so stofrac_trim finds the code by
successive approximation in four cycles with one multiplier. delta is limited there to
DELTA_MAX = ⌊511·TRIM_K / TH[1]⌋ + 1 (204 at TRIM_K 1716, 8 bits), which changes no code: any 9-bit
target gives target·TRIM_K < DELTA_MAX·TH[1], so every delta from DELTA_MAX up gives code 0. The
limit keeps the multiplier at 8 by 15 bits. At the earlier TRIM_K of 3037 (9 bits) it cut the
synthesised logic by 7 % against a limit of 4095 (Logic flow page).

.. list-table:: TH[j]
   :header-rows: 1

   * - j
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - TH
     - 4315
     - 4790
     - 5317
     - 5902
     - 6551
     - 7272
     - 8072
     - 8959
     - 9945
     - 11039
     - 12253
     - 13601
     - 15097
     - 16758
     - 18601

The table below gives the ref_clk cycle, counted from the first cycle of RESET, from which each
setting holds in a cold start without the fifth step and end band. The fifth step and the end band
each insert one count step of 272 cycles after the fourth band step.

.. list-table:: Cold-start schedule
   :header-rows: 1

   * - cycle
     - setting
   * - 0
     - RESET codes
   * - 72 + 272·(k − 1)
     - band step k (k = 1 to 4), gate from 8 cycles later for 256 cycles
   * - 1160
     - GAIN_A band and sel 1, gate 1168 to 1679
   * - 1688
     - sel 2, gate 1696 to 2207
   * - 2216
     - sel 0
   * - 2221
     - trim
   * - 2224
     - cal and pre low (2,224 cycles of calibration)
   * - 2599
     - first lock window begins
   * - 2855
     - LOCK (11.42 µs)
   * - 3111
     - lock timeout judged if LOCK is still low (STATUS.lock_fail from 3112)

.. list-table:: STATUS.state
   :header-rows: 1

   * - state
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - name
     - IDLE
     - RESET
     - BAND
     - FIFTH
     - EDGE
     - GAIN_A
     - GAIN_B
     - CLOSE
     - SETTLE
     - DETECT

The state names the codes that are applied, so it changes at cycle 8 of a step. In IDLE en is low,
cal is high, pre is low, sel is 0, band is 0 and trim is 7.

Restarts
--------

The sequence returns to RESET when start is written with enable set, when loss of lock is
detected with auto_recal set, when a lock failure is recalibrated (see Failure paths), when an
OVERRIDE write changes a field while the sequencer is in RESET, BAND, FIFTH, EDGE, GAIN_A, GAIN_B
or CLOSE, and when a new n_int, frac or frac_en reaches the div_clk domain while enabled. RESET
begins on the cycle after the one in which the cause is seen, so an OVERRIDE write whose access
phase ends on edge k gives new band and trim outputs and RESET from edge k + 1. A gate cut short
by a restart still hands its count back, and the sequencer ignores it. OVERRIDE changes in SETTLE
and DETECT reach the outputs without a restart.

The restart for a new divider word happens on the cycle in which the shadow load is acknowledged,
and only when the loaded word differs from the sequencer's copy and still equals the registers.
A word that was overtaken by a later write before it loaded is therefore left to the later load,
and words written while the ring was stopped cause no restart once it runs. A change of SEED alone
loads without a restart. Clearing enable returns to IDLE at once and clears cal_done.

Failure paths
-------------

Every calibration ends with LOCK high or with a sticky bit in STATUS and irq high, so software
can wait on irq and LOCK without a time-out of its own.

.. list-table::
   :header-rows: 1

   * - failure
     - raised
     - flag
     - with auto_recal
   * - target beyond the ring, zero count, delta ≤ 0
     - at the hand-back of the count that shows it
     - cal_fail, and lock_fail after the timeout since LOCK is held low
     - no recalibration
   * - LOCK not reached
     - 8 windows (512 cycles) after DETECT begins
     - lock_fail
     - one recalibration, under the conditions below
   * - loss of lock after LOCK
     - at the end of the window that shows it
     - lol
     - restart at RESET, as before

The lock timeout counts cycles from the first cycle of DETECT. On the cycle after the eighth
window, the cycle in which LOCK from that window is first seen, the sequencer judges the timeout:
if LOCK (the detector's lock with cal_fail low) is still low, it sets lock_fail. The count stops
at LOCK, so a loss of lock after LOCK never raises lock_fail. Without a recalibration the
sequencer stays in DETECT and the detector keeps running, so a LOCK that comes later still rises,
and lock_fail stays set.

With auto_recal set, a lock failure restarts at RESET on the next cycle only when all of these
hold:

* the calibration ended without cal_fail
* no OVERRIDE field has been set since the calibration began, and none is set at the timeout
* no lock failure has been recalibrated since the last write of start, the last rise of enable
  or the last restart for a new divider word

A part that can't reach N, or a band held by OVERRIDE, is therefore calibrated at most once more
and then left flagged, and a write of 1 to the sticky bits keeps irq low from then on. The
recalibration does not clear lock_fail, so software sees that it happened.

Band and trim are held from calibration, and nothing tracks temperature or supply afterwards. A
later change of either moves the ring's frequency at a given vtune, and can leave the target outside
the held band's reach and end in loss of lock. Software must calibrate again (write start) after the
temperature or the supply has moved.

The timeout is the constant LOCK_TIMEOUT_WINDOWS, 8, in ``rtl/stofrac_sequencer.sv`` and in
``stofrac.models.sequence``, and a test compares the two. It was chosen from the model's cold starts
(``python3 -m stofrac.models.sequence --acquisition`` on the fitted parameter files). At tt, ss and ff
(``tests/cases/fitted_*.json``) and at the four crossings, N = 19 to 24 in steps of 0.25 with I_cal
at −5, 0 and +5 %, all 441 cold starts reach LOCK on the fourth window, the earliest possible, and
so do the 27 cold starts of the logic bench with I_unit·R at ±20 %. The crossings were fitted for
this by ``python3 -m stofrac.benches.crossings`` on commit 625c2df. The pump and detector cells were edited
in the same work tree while these four runs went on, so their fits don't stand for one fixed
netlist, and the committed tt, ss and ff fits alone give the same result. Eight windows leave four
windows spare, twice the slowest acquisition seen. A failed acquisition is flagged 3,112 cycles
(12.45 µs) after enable, or 3,656 cycles (14.62 µs) with the fifth step and end band.

Monitor
-------

A gate flop on ref_clk opens for exactly 256, 512 or 4096 reference cycles. The gate crosses into
mon_clk through two flops, and the counter counts every mon_clk rising edge at which the
synchronised gate is high, so a count is within one of the true number of edges in the gate. The
16-bit counter saturates at 65535. The synchronised gate also comes back through two ref_clk
flops. Once it has been seen high and then low after the gate closed, the count has been still for
at least one ref_clk cycle and is taken as a whole word.

The sequencer reads the count on the eighth cycle after the gate closes. The hand-back is complete
by then when mon_clk runs above 150 MHz (a ring above 2.4 GHz), which leaves a mon_clk cycle for
each synchroniser to resolve. A count that has not come back, for example from a stopped ring,
reads as zero, which sets cal_fail. In Icarus, with no metastability, every one of 20 hand-backs
at a mon_clk period of 9 ns was complete in time, and 8 of 20 at 10 ns were not.

With test_mode set, and while no calibration needs the monitor (IDLE, SETTLE and DETECT), the
sequencer repeats steps of 16 + 4096 cycles and writes each count to MONITOR.count with valid.
The output frequency is count·16·250 MHz / gate, so with the 4096-cycle gate one count is
206 ppm at N = 19 and the uncertainty of one count at each end of the gate is 411 ppm. valid
clears with test_mode.

With short_gate also set, the steps are 16 + 256 cycles. One count of that gate is 3,290 ppm at
4.75 GHz, so a short count is read in counts, not in ppm. It lets a tester, or a transistor-level
run, read the ring in about 280 reference cycles. The sequencer takes short_gate on the first
cycle of each step and returns the gate length with the count in MONITOR.gate, so a count is
never labelled with a gate it did not run.

Lock detector
-------------

A Gray-coded 8-bit count of div_clk rising edges is sampled on the falling edge of ref_clk,
which in lock lies half a reference period from every divider edge, and passes through a second
falling-edge flop. A window is 64 reference cycles. Its figure is d = (divider edges in the
window) − 64, taken between the samples of falling edges 64 cycles apart. Because of the second
flop, the sample used at a window boundary is that of the falling edge 1.5 cycles before it. The
first window starts on entry to DETECT, and the windows run back to back.

* LOCK rises at the end of the fourth consecutive window with d = 0. Any other window restarts
  the run of four.
* In lock, a signed running total S of d starts from zero. Loss of lock is declared at the end of
  a window where ``|d| ≥ 2`` or ``|S| ≥ 2``. LOCK falls, STATUS.lol is set (it stays set until written
  with 1) and irq rises.
* Without auto_recal the detector starts again from its run of four. With auto_recal the
  sequence restarts at RESET.
* cal_fail keeps LOCK low and raises irq through STATUS.cal_fail. The detector still runs.

An 8-bit count can't alias below 256 divider edges a window (a divider above 1 GHz), so every
possible frequency error gives d ≠ 0.

Clock domains and crossings
---------------------------

.. list-table::
   :header-rows: 1

   * - from
     - to
     - signals
     - method
   * - rst_n
     - each domain
     - reset
     - stofrac_reset_sync, asynchronous assert, release on the second edge
   * - ref_clk
     - div_clk
     - n_int, frac, seed, frac_en
     - hold copy and toggle request through two flops, the word loads together on div_clk
   * - div_clk
     - ref_clk
     - load acknowledge
     - toggle through two flops
   * - ref_clk
     - mon_clk
     - gate
     - two flops
   * - mon_clk
     - ref_clk
     - gate echo, count
     - echo through two flops, count taken while still
   * - div_clk
     - ref_clk (falling)
     - divider edge count
     - Gray code through two falling-edge flops

The shadow copy takes a new word only while no transfer is in flight, so the hold copy stays
still from the request toggle to the acknowledge and the div_clk side never sees a torn word.
The modulus register clamps p to 0 to 11 whatever the word.

The flow must treat the first flop of every synchroniser as the end of a false path, and must
bound the skew of the three buses that are taken as whole words (the hold copy into div_clk, the
monitor count into ref_clk and the Gray count into the falling ref_clk edge) to less than one
period of the receiving clock.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - command
     - result
   * - reset test (Icarus)
     - ``make logic-reset``
     - ``unknown_outputs = 0``
   * - directed testbench (Icarus)
     - ``make logic-selfcheck``
     - ``failures = 0``
   * - synthesis (yosys with read_slang)
     - ``make synth-check``
     - no latch, no error, 4,010 generic cells
   * - modulator image for d_cosim
     - ``make cosim``
     - builds

The reset test (``rtl/tb_reset.sv``) drives every input unknown, then holds rst_n low with the
clocks and the bus toggling between unknown and random values, then drives every input and
releases reset. It samples every output for 100 ns starting 100 ns after the release, during a
read of every address, and for 400 ns after enable is written. It prints ``unknown_outputs = N`` and one line
``# NAME`` for each output that was ever unknown. A copy with the reset of band_ovr removed gave
``unknown_outputs = 2`` (prdata and band).

The directed testbench (``rtl/tb_ctrl.sv``) runs a made-up ring with equal band ratios of 1.085
and a gain of 2 to 4 GHz/V, whose mon_clk and div_clk follow band and sel. Once cal falls its
divider edges follow the reference by 0.3 to 1.8 ns at random, as in fractional lock. It checks:

* refused writes to DIVIDER and CTRL, n_error and its clearing
* the shadow load as one word and p from the loaded n_int
* cold starts at N = 19, 21.5, 22.138 and 24, each with the nearest band, the trim against the
  formula for the counted delta, cal falling at cycle 2224 and LOCK at cycle 2855
* a target beyond band 0 inside the low edge (fifth step and end band, LOCK at cycle 3399) and
  beyond it (cal_fail, trim 7, LOCK low)
* a target beyond band 15 inside the high edge (end band, LOCK at cycle 3127) and beyond it
  (cal_fail)
* a stopped ring, which reads zero counts, sets cal_fail and runs the whole sequence
* every calibration count within one of the number of mon_clk edges in its gate (74 counts)
* a 4096-cycle test count within one of the ring's rate
* loss of lock with the divider 1 % fast, with and without auto_recal, and the restart on a new
  fraction

One run (``make logic-selfcheck``, Icarus 13.0) gave ``failures = 0`` in 1.2 s of CPU time. The
same testbench, compiled and run by hand with the commands of that target after the lock timeout,
the OVERRIDE restart and the write-1-to-clear bits were added, again gave ``failures = 0`` (56
checks), and the reset test gave ``unknown_outputs = 0``. The testbench has no case of its own for
those paths, which the logic bench covers.
