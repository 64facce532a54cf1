Monitor read-back
=================

``make bist CORNER=tt`` reads the monitor's frequency code back as a tester would, through the
register bus in test mode. The read runs on the transistor ring and div16 at the corner with the
256-cycle gate, and on the model with the 4096-cycle gate over the output range. The command
prints the code, the frequency that it means and the ring's frequency from the same run, and exits
non-zero when either part fails or a run does not complete. ``CORNER`` takes tt, ss or ff. A run
that exits 0 leaves ``provenance.txt`` in its folder for the datasheet.

Bus sequence
------------

The tester (``rtl/tb_bist.sv``) holds stofrac_ctrl and drives its APB port, changing the
bus signals on the falling edge of ref_clk. It runs the following sequence:

#. rst_n is held low for 8 reference cycles and released, followed by 4 idle cycles.
#. CTRL is written with test_mode (bit 3) and short_gate (bit 5), and enable low. No calibration
   runs, so the ring stays where the deck holds it. pslverr must stay low.

On silicon a tester sets enable and reads once the loop has locked, since test mode counts in the
sequencer's DETECT state as well as in IDLE and SETTLE, and with enable low the logic's en output
stops the ring. The deck holds the ring at the lock point in place of the locked loop and does not
connect the logic's band, cal and en outputs, so the tester writes enable low to keep the sequencer
in IDLE. The read through the bus, the monitor's gate and hand-back are those of the logic either way.
#. CTRL is read back and must hold 0x28.
#. MONITOR is read until valid (bit 16) is set, at most 200 times.
#. The word, its count (bits 15:0), valid and gate length (bits 29:17) are printed.

The tester also prints the times at which the sequencer's gate rises and falls, so the ring's
frequency can be taken over the same window. The lines go to the ngspice log as ``bist:`` lines,
and ngspice's progress lines can run into them, so they are found anywhere on a line. The divider
is not in the deck, so the tester clocks the logic's divider domain from ref_clk. With enable low
nothing in that domain reaches MONITOR. The image is built by ``make build``
(``build/cosim/tb_bist.vvp``) with Icarus at ``-g2012 -Wall``.

Deck
----

``benches/bist.sp`` holds the ring (``cells/vco.sp``) with the clock buffer and its 20 fF load, the
mmd's 8-fin clock input, div16 (``cells/div16.sp``) on the ring net, and a 2 fF monitor pin on
mon_out. The band and control voltage are static, the latter through the loop filter's last section.
The 250 MHz reference is an ideal pulse. The reference and mon_out enter the logic through one
adc_bridge at half the supply with 1 ps delays, and the logic runs in d_cosim under Icarus with a
1 ps output delay. The deck runs with trap, one thread and the ring deck's time step (about 50 steps
a ring cycle), for 1.22 µs. It saves v(ring) and v(mon_out) and prints its stop time, whether it
reached it and its CPU seconds.

``python3 -m stofrac.benches.bist --corner tt`` writes the corner's model card, temperature, supply and
passive scale in front of the deck and holds the ring at the corner's N = 21.5 lock point from the
committed lock points (``tests/cases/lock_points_CORNER.json``, from the blocks bench on the cells of
commit a69fc5b). The held points are:

======  =====  ===========  ==================
corner  band   vtune (V)    lock point (GHz)
======  =====  ===========  ==================
tt      7      0.3271       5.3751
ss      2      0.2816       5.3747
ff      14     0.3401       5.3756
======  =====  ===========  ==================

The ring's operating point is started from a running ring with its header settled, as in the loop
deck, because the ring deck's start left the operating point unsolved once div16 loaded the ring.

Judgement
---------

The run must reach its stop time, and ngspice must report no error. The CTRL write must not raise
pslverr, and CTRL must read back as written. The MONITOR word must be valid with a gate of 256 or
4096 cycles, and the printed fields must agree with the word. The gate window is the last gate that
closed before the read, and it must span exactly its gate length in reference cycles.

The frequency that the code means is count·16·250 MHz / gate. The ring's frequency is taken from the
rising edges of v(ring) at half the supply within the gate window, and the expected count is that
frequency / 16 · gate / 250 MHz. One count of the short gate is about 3,300 ppm, so the transistor
read passes when the code lies within one count of the expected count.

The model part runs the test-mode step of the calibration sequence mirror
(``sequence.test_count``), with the gate opening 16 cycles into the step, 4096 cycles long, and the
count reaching MONITOR 8 cycles into the next step. The ring is held at each of 26 frequencies from
4.75 to 6.0 GHz in 50 MHz steps, with a seeded phase and a start of 1 to 8 cycles after test_mode.
Each code is converted back to a frequency, and the worst difference is held to the specification's
500 ppm.

The result, with every figure and its source, is written to ``bist.json`` in the run folder
(``build/bist/CORNER``). ``--reuse`` judges the run already in the folder again, provided that its
deck matches the one that the corner gives.

Results
-------

Each corner was run once by ``make bist CORNER=...`` on a clean clone of commit 92d284e, the three
corners side by side and beside the wire-load run and the release run, so the wall times are long.
The CPU is the ngspice run's own. The same reads were made earlier, one at a time, on commits
0a7ba41 (tt and ff) and bfe26ac (ss) of the same deck and logic, with the same codes and ring
frequencies in 1253 to 1352 CPU-seconds.

======  ====  ======  =========  ==========  ==========  ========  =====  =====
corner  code  gate    code       ring        expected    counts    CPU    wall
              cycles  (GHz)      (GHz)       count       off       (s)    (min)
======  ====  ======  =========  ==========  ==========  ========  =====  =====
tt      345   256     5.3906     5.3813      344.40      +0.60     1159   37.2
ss      344   256     5.3750     5.3738      343.92      +0.08     1270   40.9
ff      345   256     5.3906     5.3876      344.81      +0.19     1296   41.5
======  ====  ======  =========  ==========  ==========  ========  =====  =====

Every read lies within one count of the ring. In every run CTRL read back as 0x28, MONITOR was valid
after 93 polls, and div16 gave as many edges over the gate window as the code it returned.

The model's 4096-cycle test gate over the 26 frequencies gives a worst difference of 157.8 ppm, at
4.95 GHz, against the specification's 500 ppm. One count of that gate is 206 ppm at 4.75 GHz and
163 ppm at 6.0 GHz.
