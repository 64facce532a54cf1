Loop bench
==========

The loop bench (``stofrac/loopbench.py``, bench ``loop`` of the sign-off configuration) runs the
closed loop of ``cells/pll.sp`` in ngspice at N = 21.5 (n_int 21, frac 0x80000, seed 1), with
the modulator and modulus register in Icarus under d_cosim. It is run by ``make loop``.

Start
-----

The bench first runs the band search that the logic makes, on the transistor ring with clkbuf and
the divider inputs as its load: binary from the most significant bit at vtune = V_M, then the
nearer of the last two bands. Two ring runs at V_M ∓ 40 mV give the ring's gain, and two secant
steps give the control voltage at which the ring runs at N times the reference. The pump level is
the one nearest to a 4 MHz bandwidth, Icp = 2π·4 MHz·N/(R1·Kvco). A control voltage outside the
window of 0.20 to 0.45 V stops the bench, since the loop can't lock there.

The run starts from an operating point in which the preset control voltage is held on vc, the
R1-C1 node, vf and vtune, and the ring is held in one state of its cycle by initial conditions
that are released at time zero. The TSPC dividers have floating nodes at dc, so every node carries
10 GΩ to ground (rshunt), which lets the operating point converge. rst holds the detector for
10 ns while the dividers settle. A probe run of the same deck finds the first divider edge after
that, and the reference is then placed so that its edge leads that divider edge by 250 ps. rst is
released half a reference cycle before it, and the loop runs for 120 reference cycles from the
release.

The reference is a 250 MHz pulse with 20 ps edges through 200 Ω. Every logic input of the analog
blocks is driven through 1 kΩ, the modulus through an XSPICE buffer of 150 ps (the logic's clock
to output) and a dac_bridge with 20 ps edges, and clk_out carries 20 fF.

Figures
-------

================================  ==========================================================
figure                            definition
================================  ==========================================================
``frequency_error_ppm``           clk_out frequency over the last 32 reference cycles, from a
                                  straight-line fit of its rising edges, against N times the
                                  reference
``phase_error_ps``                magnitude of the mean of (divider edge − nearest reference
                                  edge) at the detector's inputs over the last 32 cycles
``count_errors``                  divisions from the release on whose count of ring edges
                                  differs from 16 + p, with p read at the division's first edge
``power_mw``                      mean power from the one supply of every analog block
``correction_sign_errors``        comparisons with more than 20 ps of phase error whose step
                                  on vc has the wrong sign (vc must fall when the divider lags)
``cpu_s``                         CPU seconds of the closed-loop ngspice runs
================================  ==========================================================

Split
-----

The whole transistor deck took 24.3 to 27.3 CPU-minutes for 120 reference cycles at tt, over the
20-minute threshold, so the bench runs two shorter runs in its place, and each figure names its
run. The settling run has the ring and dividers behavioural: an XSPICE oscillator whose table of
frequency against vtune is measured at eight control voltages on the transistor ring in the preset
band at the corner, and a divider in the logic model with the same latency as the mmd. The bias,
detector, pump, filter and calref stay transistors. It gives ``frequency_error_ppm`` and
``phase_error_ps``. The transistor run is ten reference cycles on transistors alone, started in
lock, and gives ``count_errors``, ``correction_sign_errors`` and ``power_mw``.
``STOFRAC_LOOP_RUN=full`` (``make loop-full``) runs the whole deck instead.

Swap sequence
-------------

The loop was closed on behavioural stand-ins first (``benches/behavioural``) and the blocks were
then swapped for transistors, with the loop locked at every step. The first two steps used the
stand-in ring's own table (3 GHz/V through 6.0 GHz at 0.20 V) in place of a ring bench. All runs
are at tt, with ``STOFRAC_BEHAVIOURAL`` naming the stand-ins.

=====================================  ===========  =========  ===========  ========  =======
stand-ins                              ring preset  frequency  phase error  count     CPU
                                                    (ppm)      (ps)         errors    (s)
=====================================  ===========  =========  ===========  ========  =======
all nine                               stand-in     −44.0      9.7          0 of 120  8
pfd, lf, vco, mmd, div16, clkbuf       stand-in     −44.2      9.9          0 of 120  282
vco, mmd, div16, clkbuf                stand-in     −34.3      8.8          0 of 120  451
mmd, div16, clkbuf                     ring bench   −48.6      11.4         0 of 120  804
div16, clkbuf                          ring bench   −50.4      10.5         0 of 120  1483
clkbuf                                 ring bench   −50.6      10.3         0 of 120  1669
none (``make loop-full``)              ring bench   −49.1      10.5         0 of 120  1635
=====================================  ===========  =========  ===========  ========  =======

With the stand-in clkbuf the frequency is taken at the stand-in's output. The runs of the last
four rows were made side by side on one machine, which puts their CPU times above a run made
alone (1461 s for the whole deck). The first three rows ran before the stand-in divider's 25 ps
delay moved from Verilog into the event simulator. The frequency error left over the last 32
cycles is of the size that the slow tail of the filter zero near 0.5 MHz leaves after 120 cycles,
but it has not been separated from other causes.
