Fractional spurs
================

The fractional spur row is read from the event-driven loop model (``stofrac/models/fracspur.py``), because
a line 15 kHz from the carrier needs 2¹⁶ reference cycles of lock, far beyond any transistor run.
Every word runs through the same model that the lock rows use, with the pump's fitted source and
sink levels, their separate shapes over the window, the detector's reset pulse and dead zone, the
divider's latency and the pulse pair's charge, as the corner's fit carries them. The largest spur
over 64 words is printed by the blocks bench at every corner as ``fractional_spur_dbc``.

Locked start
------------

Each word runs at N_int = 21, so N lies between 21 and 22 (5.25 to 5.5 GHz), the middle of the
range. The model's own band search and trim (``sequence.trimmed_loop``) pick the band and pump code
at the word's target count, and the loop starts in that band at the voltage where the band's
interpolant runs at N times the reference, with the divider edge on the reference edge. The
modulator starts from the SEED register's reset value, 1. The first 4096 cycles (16 µs, about 50
time constants of R1·C1) are dropped, and the next 2¹⁶ are analysed. A cycle that holds no divider
edge or two fails the word, since the loop is then not locked.

Output phase
------------

The output phase is the ring's accumulated phase against N times the reference, read at every
reference edge from the event model's ring cycle count and taken in radians. It is positive when
the ring leads, so a ring running fast gives a rising phase. Divider edge j leaves the ring at
S_j, the sum of the first j division ratios, and reaches the detector e_j after its reference edge
(after the divider's latency τ). At that instant the ring leads by

.. math::

   \varphi_j = 2\pi\left[(S_j - N j) - N f_\mathrm{ref}\,(e_j - \tau)\right],

which is the modulator's accumulated quantization less the detector's error in ring cycles. Both
forms are tested against each other. The edge form samples the phase at the divider edges rather
than the reference edges, so it differs by the ring's frequency deviation during the pump pulse
(about 7 % of the rms phase) and agrees within 0.4 dB on the close-in lines.

Spectrum
--------

The record's mean is removed and a periodic Hann window is applied. Hann resolves the lowest
near-integer line, which lies four bins out (15.26 kHz on bins of 3.815 kHz), because its main
lobe spans ±2 bins and its leakage from DC is zero beyond the first bin. A flat-top or
Blackman-Harris window would merge that line with DC. The bin powers are scaled so that a line of
phase amplitude β sums to (β/2)² over its main lobe. The level of a line is that sum over ±2 bins
around its peak bin, in dBc, which holds to 0.01 dB wherever the line falls between bins, so
scalloping needs no correction.

A peak bin is a spur when it is the largest within ±2 bins and its main-lobe sum stands 12 dB or
more above the running median of the main-lobe sums over 257 bins (0.98 MHz). The median follows the
shaped floor without bias and ignores the lines. Records of 2¹⁶ samples of Gaussian noise through
(1 − z⁻¹)² reach 8.0 dB over the median in the median record and 10.6 dB in the highest of 300, and
the modulator's own accumulated quantization reaches 8.7 dB in the six words tried, so 12 dB keeps
the shaped floor out. The search runs from 10 kHz to the reference's Nyquist frequency. A word with
no line over the rule reports its highest main-lobe sum as a bound, since no hidden line can exceed
it. The row takes the largest spur over the words, or that bound if no word shows a line.

Words
-----

=========  ==============================================  ===================================
group      words (frac, 20 bits)                           lowest spur offset
=========  ==============================================  ===================================
near 0     64·k for k = 1 to 16 (k·2⁻¹⁴)                   k·15.26 kHz
near 1     2²⁰ − 64·k for k = 1 to 16                      k·15.26 kHz
near 0.5   0x80000 + 32·j for j = −7 to 8, with 0x80000    \|j\|·15.26 kHz (second harmonic)
drawn      16 words drawn uniformly by numpy's default      none in particular
           generator from seed 20261221, distinct from
           the others
=========  ==============================================  ===================================

Modulator phase noise
---------------------

``modulator_phase_noise(parameters, n_int, frac, cycles=2**16)`` returns the offsets (Hz) and the
one-sided PSD (rad²/Hz) of the same noiseless output phase, from the first bin at or above 10 kHz
to the reference's Nyquist frequency, on bins of f_ref/cycles. The sum of the PSD times the bin
step is the phase's mean square in that band, so it is integrated on its own grid.
``integrated_jitter_s`` gives the rms jitter of such a PSD from 10 kHz to 100 MHz. This is the
modulator's contribution through the noiseless model, which the fractional-mode jitter estimate
adds to the device noise. It is never random jitter. The phase is sampled at the reference edges,
so content above 125 MHz folds into the band.

make spurs
----------

``make spurs FRAC=0x80000`` (CORNER defaults to tt) runs the sweep on the corner's committed fit in
``tests/cases/`` and prints the run that made the fit, the sweep's lines and figure, the named
word's largest lines with their offsets, its modulator jitter, and the CPU time of the compiled
sweep of 64 words against one word run with ``eventloop.run(..., plain=True)``. That path runs the
step's outer loop in Python while the ring and filter helpers that it calls stay compiled, so the
ratio understates a wholly interpreted step. It writes the word's spectrum to
``plots/fracspur.png``.

Results
-------

Model figures of the blocks bench at tt, ss and ff in the sign-off run of commit f773db0 (branch of the
half-gain ring), on the pump levels, detector pulses and pulse-pair charge that the bench measured on
the schematic of the half-gain ring and doubled pump (0.208, 0.231 and 0.329 fC as the model takes it).
The earlier cells' figures from the blocks bench of the CI run of commit a954171 (0.146, 0.145 and
0.157 fC) stand beside them. The row is met at every corner by 29 dB or more.

======  ===================  =======================  ==================  ==========  =========  ===================
corner  fractional_spur_dbc  set by                   largest spur near   modulator   sweep CPU  earlier cells: row,
                                                      0, 0.5 and 1 (dBc)  jitter at   (s)        set by
                                                                          21.5 (ps)
======  ===================  =======================  ==================  ==========  =========  ===================
tt      −76.5                0xffc80 at 213.62 kHz    none, none, −76.5   1.56        18.0       −78.7, 0xffc80
ss      −64.9                0x80000 at 62.5 MHz      −78.2, −64.9,       1.03        18.5       −64.2, 0x80000
                                                      −74.4
ff      −66.7                0xffd40 at 167.85 kHz    −76.3, −80.0,       2.48        17.9       −62.5, 0xffe00
                                                      −66.7
======  ===================  =======================  ==================  ==========  =========  ===================

The modulator's part of the fractional jitter at N = 21.5 was 1.75, 1.07 and 2.77 ps on the earlier
cells. No drawn word shows a line at any corner. The runs below, on the earlier cells' fits, have not
been made again on the fits of the half-gain ring.

Earlier cells
~~~~~~~~~~~~~

Model figures, from ``make spurs CORNER=tt FRAC=0x80000`` and ``python3 -m stofrac.models.fracspur --corner
ss`` and ``--corner ff`` (the same program without the plot) on the committed fits of the blocks
bench at commit a69fc5b. The fits of the last sign-off run's block measurements give the same
figures. The row is met at every corner by 24 dB or more.

======  ======================  =========================  ==================  ==========  ==========  ===========
corner  fractional_spur_dbc     set by                     largest spur near   modulator   sweep CPU   one word in
                                                           0 and near 1 (dBc)  jitter at   (s)         plain
                                                                               21.5 (ps)               Python (s)
======  ======================  =========================  ==================  ==========  ==========  ===========
tt      −59.5                   0x80000 at 62.5 MHz        −77.1, −73.0        1.75        15.2        7.1
ss      −61.3                   0xffe00 at 122.07 kHz      −65.2, −61.3        1.08        17.0        8.0
ff      −73.4                   0xffc80 at 213.62 kHz      −75.6, −73.4        2.77        16.9        7.5
======  ======================  =========================  ==================  ==========  ==========  ===========

The near-integer lines sit at the expected offsets, k·15.26 kHz, and come from the pump's fitted
mismatch: with the sink set equal to the source and flat shapes over the window, no near-integer
word at tt shows a line. The line of 0x80000 at a quarter of the reference (−59.5 dBc at tt, 12.4 dB
over the floor, −63.5 dBc at ss) stays with a matched pump, and the modulator's accumulated
quantization alone has no line there. It comes from the loop's own nonlinearity (the ring
integrates the control voltage over a pump pulse whose width follows the error), and it lies close
enough to the rule that a small change can drop it, which would leave tt at −73.0 dBc. The drawn
words show no line at any corner.

The figures below come from ``fracspur.report`` on the committed fits with the parameters changed as
stated, in runs that the project does not keep. At N_int = 19 and 23 the sweep reads −59.4 and −71.9
dBc at tt, −60.9 and −63.8 at ss, and −73.3 and −74.2 at ff, within 0.4 dB of N_int = 21 or below
it, so N_int = 21 stands for the range.

The row moves with the pump's mismatch. With every sink level lowered on the tt fit (source kept),
the sweep reads −43.7 dBc at 6 %, −37.8 at 12 %, −35.5 at 16 %, −33.3 at 20 % and −29.1 at 30 %,
and ss and ff read within 0.7 dB of tt at 6 % and 30 %. The row is therefore missed once sink and
source differ by about 17 %.

The blocks fits carry no pulse-pair charge (the blocks bench does not measure it), and the pump's
shape over the window is measured at code 7 and applied to every code. With the charge that the
matching bench reports at code 0 and 0.20 V (−0.68 fC at tt, −2.8 fC at ss), the sweep reads
−58.3 and −64.7 dBc.
