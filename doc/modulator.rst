Modulator
=========

The divider modulus comes from a MASH 1-1-1 modulator with three 20-bit
accumulators, clocked by the divider output (div_clk). Each stage adds the
previous stage's accumulator value (the first adds the fraction) and passes its
carry to the cancellation network, which forms

.. math::

   y = c_1 + (1 - z^{-1})\,c_2 + (1 - z^{-1})^2\,c_3

so that y takes the eight values -3 to +4 and its mean equals frac / 2^20.
The modulus register then holds p = N_int + y - 16, clamped to 0 to 11, so the
instant ratio 16 + p stays within 16 to 27. In integer mode (frac_en low) y is
0 and p = N_int - 16.

The RTL is ``rtl/stofrac_mash.sv`` and ``rtl/stofrac_modulus.sv``. The
bit-exact reference is ``stofrac/reference/mash.py``.

Seed
----

The first accumulator starts from an odd value (the seed) in place of dither.
With a word length above 15 bits an odd initial value stands in for the
irrational initial condition that removes structured tones from a third-order
MASH (Telli and Kale, "Structured Tone Mitigation in 3rd and 4th Order MASH
Delta-Sigma Modulators: Comparative Study", section 2). Bit 0 of the seed is
forced to 1 in hardware, so seeds 2 and 3 give the same sequence.

The seed is loaded synchronously. Reset clears every register, and the first
div_clk edge after reset (and every edge while frac_en is low or hold is high)
loads the first accumulator with the seed and clears the others. The next edge
without hold runs the modulator from the seed, as after a reset. Loading it asynchronously
would need set and reset flops on every bit of the accumulator.

Latency
-------

Period k is the time between the k-th and the (k+1)-th rising edge of div_clk
after reset is released, so period 0 lies before the first edge.

.. list-table::
   :header-rows: 1

   * - period
     - y
     - p
   * - 0
     - 0 (the seed is loaded at the end of this period)
     - 5 (reset value, ratio 21)
   * - 1
     - first output of the seeded modulator
     - clamp(N_int + y[0] - 16)
   * - k
     - y[k]
     - clamp(N_int + y[k-1] - 16)

The divider's retiming register takes p[k] at edge k+1, so the division that
starts at that edge has the ratio 16 + p[k]. ``mash.y_sequence`` and
``mash.p_sequence`` return y[k] and p[k] exactly as defined above, and
``mash.division_ratios`` returns 16 + p[k].
The loop model takes the same ratios, and the transistor divider of the loop
bench counts them (Loop model page, section Modulus sequence).

Example with frac = 0x80000, seed 1 and N_int = 21:

.. list-table::
   :header-rows: 1

   * - period
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - y
     - 0
     - 0
     - 2
     - -1
     - 1
     - 0
     - 2
     - -1
   * - p
     - 5
     - 5
     - 5
     - 7
     - 4
     - 6
     - 5
     - 7

Ports
-----

.. list-table:: stofrac_mash
   :header-rows: 1

   * - port
     - dir
     - width
     - meaning
   * - div_clk
     - in
     - 1
     - divider output, rising edge active
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - frac_en
     - in
     - 1
     - fractional mode; low forces y to 0 and reloads the seed
   * - hold
     - in
     - 1
     - high forces y to 0 and reloads the seed (cal, synchronised to div_clk)
   * - frac
     - in
     - 20
     - fraction of N
   * - seed
     - in
     - 20
     - initial value of the first accumulator, bit 0 forced to 1
   * - y
     - out
     - 4, signed
     - modulator output, -3 to +4 (combinational from the registers)

.. list-table:: stofrac_modulus
   :header-rows: 1

   * - port
     - dir
     - width
     - meaning
   * - div_clk, rst_n
     - in
     - 1 each
     - as above
   * - n_int
     - in
     - 5
     - integer part of N, 19 to 24
   * - y
     - in
     - 4, signed
     - modulator output
   * - p
     - out
     - 4
     - registered modulus minus 16, reset value set by P_RESET (5)

Co-simulation
-------------

``rtl/stofrac_mod_cosim.sv`` wraps the modulator and the modulus register for
the XSPICE ``d_cosim`` model running Icarus. It has exactly one input vector,
din = [div_clk, rst_n], and one output vector, dout = p[3:0]. The first net of
a d_cosim vector is the most significant bit. The divider word, the mode, the
seed and the clock-to-output delay of p are read from plusargs, so one build
serves every run.

.. list-table::
   :header-rows: 1

   * - plusarg
     - default
     - meaning
   * - +n_int=D
     - 21
     - integer part, decimal
   * - +frac=H
     - 80000
     - fraction, hexadecimal
   * - +seed=H
     - 1
     - seed, hexadecimal
   * - +frac_en=D
     - 1
     - fractional mode
   * - +tco_ps=D
     - 150 (parameter TCO_PS)
     - delay from div_clk to p in ps

``make cosim`` (from ``rtl/Makefile.inc``) compiles the image
``build/cosim/stofrac_mod_cosim.vvp``. The lines below were run in ngspice 45
with a 250 MHz pulse clock; p matched ``mash.p_sequence`` over 299 periods for
N_int 21 and 22 in fractional mode and for N_int 23 in integer mode, and p
changed 164 ps after the clock's 50 % crossing (150 ps in the Verilog, the rest
in the bridges). Every bridge must have its delays and edges given in ps,
because the XSPICE defaults are 1 ns.

.. code-block:: spice

   aclk [clk rst] [clkd rstd] adc_in
   .model adc_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
   amod [clkd rstd] [p3d p2d p1d p0d] modcosim
   .model modcosim d_cosim simulation="ivlng" delay=1e-12
   + sim_args=["build/cosim/stofrac_mod_cosim.vvp" "+n_int=22" "+frac=12345" "+seed=2f0c5"]
   aout [p3d p2d p1d p0d] [p3 p2 p1 p0] dac_out
   .model dac_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35
   + input_load=1f t_rise=20p t_fall=20p

The path in sim_args is taken relative to the folder ngspice runs in. rst_n
must be driven low at the start of the run, because the registers only reset
on its falling edge.

Tones
-----

``python3 -m stofrac.reference.tones`` compares three schemes at input 0.5 (frac =
0x80000), each from its first clock: no seed, odd seed (1), and dither on the
last stage's quantizer with no accumulator seed. The spectra are Welch
estimates of 16 Hann segments of 32768 samples, 50 % overlapped (278528
samples). Frequency is in cycles a sample, so 0.25 is a quarter of the div_clk
rate and 0.5 is Nyquist. The comparison paper does not state its
normalisation, but its tone lists (0.25 and 0.5 at input 0.5, 0.2 and 0.4 at
input 0.6, multiples of 0.125 up to 0.5 for the fourth order) are complete
harmonic sets only in cycles a sample, so the same unit is used here.

A tone is a bin more than 10 dB above the running median of its 257
neighbours. With about 30 degrees of freedom a bin, a Gaussian floor passes
4.8 dB above its median only once in a thousand spectra. The seeded
modulator's floor is not Gaussian and its largest bin reaches 7.4 dB, so the
criterion leaves 2.6 dB of margin. Bins 0 to 2 (DC and its window lobe) are
not judged.

The last-stage dither follows the comparison paper (section 2, figures 11 and
12), where a random sequence of mean 0 and variance 0.05 is added to the
input of the last stage's single-bit quantizer. That quantizer gives 0 below 1
and 1 from 1 up, so its step of 1 is the accumulator modulus 2^20 and the
variance is 0.05 x 2^40 LSB squared (rms 0.2236 x 2^20 = 234469 LSB). The
paper gives the sequence only by its mean and variance, which are the
parameters of the Gaussian random-number block of the Simulink models it was
built with, so the dither is Gaussian. It is drawn from numpy's
``default_rng(20091)`` and rounded to integers (measured variance 0.0501).

The dither is added to the third stage's sum (acc3 + acc2), and the carry is
decided on the dithered sum. The carry stays single-bit as in the paper, and
acc3 keeps the dithered sum minus the carry without wrapping. This variant
exists only in the reference (``tones.mash_last_stage_dithered``), because the
RTL has no dither. With the dither set to zero it gives exactly the output of
``mash.mash_free``.

.. list-table:: Tones at input 0.5 (``python3 -m stofrac.reference.tones --plot plots/mash_tones.png``)
   :header-rows: 1

   * - scheme
     - tones (cycles a sample)
     - rise above the floor
     - PSD at the line
   * - no seed
     - 0.25 and 0.5
     - 283.4 dB and 289.4 dB (floor at rounding noise)
     - 37.4 dB and 43.4 dB
   * - odd seed
     - none
     - 7.4 dB at the largest bin
     -
   * - last-stage dither
     - 0.25 and 0.5
     - 26.6 dB and 13.9 dB
     - 27.7 dB and 22.8 dB

Without a seed the output repeats every four clocks (0, 2, -1, 1), which gives
the lines at 0.25 and 0.5. The last-stage dither leaves the tone at 0.25, as in
the comparison paper's figure 12. It also leaves a line at 0.5, 4.9 dB lower in
PSD and 3.9 dB above the criterion, which the paper does not report. The dither
reaches y through (1 - z^-1)^2, so its floor rises by 40 dB a decade instead of
60 dB. Dither seeds 1 to 5 give the line at 0.25 within 0.2 dB of the same rise
and the one at 0.5 between 12.7 dB and 14.1 dB, and a uniform dither of the
same variance gives both within 1 dB. This agrees with Hematipour and
Sadatnoori ("Design of DDSM Modulator without Unwanted Tones with Effective
Random Dither", section 3), where dither on the third stage's input does not
reduce the tones unless its sequence is very long.

Both the single-bit carry and the scale matter. With a wrapping 20-bit
accumulator, the same dither makes carries of -1 and 2, and no bin rises more
than 3.8 dB. Read as a standard deviation of 0.05 steps, the dither gives no
tone either (6.5 dB at the largest bin). A one-LSB dither, which is all that
``mash.mash_free`` accepts, changes no carry within the record and gives the
unseeded output. ``tests/test_tones.py`` checks each of these cases.

.. image:: ../plots/mash_tones.png

Logic bench
-----------

``python3 -m stofrac.benches.logicbench`` (``make logic``) builds
``rtl/tb_mash.sv`` with the modulator and modulus register in Icarus, runs
100000 div_clk cycles for each case and compares y and p with the reference.
It works in ``$SIGNOFF_DIR``, or in a new folder under ``build/``, and exits
non-zero without printing the figure when Icarus is missing, the build fails
or an output file is missing, short or garbled.

.. list-table::
   :header-rows: 1

   * - cases
     - words
   * - fractional, N_int 21
     - 0x80000 (seeds 1 and 0x2F0C5), 0x00001, 0x00010, 0xFFFFF, 0xFFFF0, 0x12345
   * - fractional, other N_int
     - 0x5A5A5 at 19, 0xC0DE1 at 23, 0x3F00F at 22 with an even seed
   * - clamp
     - 0xC0000 at 24 (p reaches 11), 0x40000 at 16 (p reaches 0)
   * - integer mode
     - N_int 21 and 24

One run of all 14 cases (1.4 million samples) gave ``modulator_mismatches = 0``
with ``cpu_s = 23.6``.
