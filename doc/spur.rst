Reference spur
==============

The reference spur is the sideband that the control ripple at the reference rate puts on the
ring. The blocks bench estimates it at ss, the corner the specification sets it at, from the
detector and pump on the schematic with the ring's gain measured at each lock point. The ring's
own output spectrum is never simulated, because a spur near −80 dBc would need a transient far
longer and cleaner than the loop deck allows.

Ripple deck
-----------

``benches/refspur.sp`` joins bias, pfd, cp, lf, calref and vco as in ``cells/pll.sp``. The logic's
outputs sit at their lock levels through 200 Ω (trim code, band, ``cal``, ``sel`` and ``pre`` low,
``en`` high), the filter and vtune start at the lock voltage and the ring runs, so vtune carries
the header's own gate as its load. The ring's output carries 2 fF for the divider, monitor and
buffer inputs. The reference and the divider edge are 250 MHz sources through 200 Ω with 15 ps
edges, the divider edge delayed by ``offset``. The filter's ground return runs through a 0 V
source, so its current is every charge that reaches C1, C2 and C3. The deck prints
``charge_fc``, the mean net charge a cycle over every cycle after the first, each taken from
0.5 ns before its reference edge, and writes vtune, vc and that current to ``ripple.txt``.

Lock point
----------

The cases are the lock points of the loop rows, as the blocks bench finds them: the model's band
search and trim at N = 19, 21.5 and 24 with I_cal at ±5 %. Each distinct band and voltage runs
once, at the highest trim code that any of its cases sets, with the ring's gain measured 5 mV either
side of it (Blocks bench page). In lock the loop moves the divider edge until the pump leaves no
net charge, so each case first finds that static offset:

1. a two-cycle run at zero offset gives the charge Q0,
2. a second two-cycle run at Q0/I, with I the pump level of the code (mean of source and sink at
   V_M, from the pump deck), gives Q1,
3. the run of eight cycles is made at the lag where the line through the two runs crosses zero
   charge.

Where a case has the band, trim and voltage of the blocks bench's charge run (the lock point of
N = 21.5), that run is the first of the three and is not made again. The charge of the eight-cycle run,
divided by I, is printed as the residual offset. What is left ramps the filter, so the ramp is taken
out before the harmonics are read. It is estimated from the means of the first and last analysed
cycles, which a periodic ripple leaves equal.

Spur
----

The last four cycles of vtune are resampled evenly, 400 points a cycle, and the peak amplitude
A_k of each harmonic k = 1 to 5 of the reference is read by its Fourier sum. A sinusoidal ripple
of amplitude A_k moves the ring by K_vco·A_k, so its phase swings by β = K_vco·A_k/(k·f_ref) and
each sideband lies at

.. math::

   \mathrm{spur}_k = 20\log_{10}\frac{|K_\mathrm{vco}|\,A_k}{2\,k\,f_\mathrm{ref}}\ \mathrm{dBc}.

The loop suppresses the spur by |1 + G(j2πkf_ref)|, under 0.1 dB at 250 MHz with a 4 MHz
crossover, which is left out. The ring's gain is the static one from the ±5 mV pair. The header's
output node filters the ripple before it reaches the ring's stages, so the static gain can only
overstate the spur.

``reference_spur_dbc`` is the highest spur over the harmonics, the lock points and the seeded
run, and ``reference_spur_harmonic`` and ``reference_spur_seed`` (0 for the nominal devices)
say where it was found.

Mismatch
--------

At the lock point with the highest nominal spur the zero-offset run is repeated for seeds 1 to
16 of 10 mV threshold offsets on every device of every instance (Matching page). The seed whose
first estimate of the static offset is the largest in magnitude is taken as the worst, and runs
the rest of the sequence. The other 15 seeds get no eight-cycle run, so a seed whose spur is
higher at a smaller offset would not be seen.

Results
-------

Schematic, blocks bench at ss in the sign-off run of commit f773db0 (branch of the half-gain ring), on
the half-gain ring, the doubled pump, R3 at 1.65 kΩ with C3 at 0.98 pF, and TRIM_K 1646, with the
ring's gain measured 10 mV either side of each lock point. The row is met by 53 dB.

==============  ==========  ======  ============  =========  ========  =============  ===============
case            band, trim  vtune   gain (GHz/V)  static     residual  ripple at      spur at
                (level)                           offset               f_ref (µV)     f_ref (dBc)
==============  ==========  ======  ============  =========  ========  =============  ===============
N = 19          3, 6        0.3217  3.787         +7.08 ps   +0.93 ps  1.37           −99.7
                (24.57 µA)
N = 21.5        2, 6        0.2850  3.936         +9.41 ps   −3.08 ps  5.00           −88.1
                (24.57 µA)
N = 24          1, 7        0.2620  3.942         +5.96 ps   −1.43 ps  3.80           −90.5
                (27.21 µA)
N = 21.5,       2, 6        0.2850  3.936         −11.08 ps  −0.10 ps  2.03           −95.9
seed 2
==============  ==========  ======  ============  =========  ========  =============  ===============

``reference_spur_dbc`` is −88.1 dBc, at the reference itself on the nominal devices at N = 21.5. The
harmonics 2 to 5 lie 18 to 39 dB lower there. The first estimates of the static offset over the 16 seeds
at that lock point run from −11.6 to +11.0 ps, and seed 2 has the largest magnitude. Its spur is 7.8 dB
below the nominal one.

In the CI run of commit a954171, on the earlier cells, the same bench read −87.6, −82.1 and −89.1 dBc at
N = 19, 21.5 and 24 (static offsets +10.1, +10.7 and +11.1 ps, ripple 3.20, 6.29 and 2.29 µV at the
gains of 6.51, 6.26 and 7.69 GHz/V) and −95.1 dBc for seed 2, so the row read −82.1 dBc. At N = 21.5
the lower gain takes 4.0 dB off the sideband for the same ripple, and the ripple's fall from 6.29 to
5.00 µV another 2.0 dB.

Earlier cells
~~~~~~~~~~~~~

Schematic, ``signoff sim signoff/stofrac.toml blocks --corner ss`` on the cells and bench of commit
a69fc5b, with the ring's gain measured at each lock point. The row is met by 47 dB.

==============  ==========  =====  ===============  =========  ========  =============  ===============
case            band, trim  vtune  gain (GHz/V)     static     residual  ripple at      spur at
                                                    offset                f_ref (µV)     f_ref (dBc)
==============  ==========  =====  ===============  =========  ========  =============  ===============
N = 19          3, 7        0.313  6.53             +36.2 ps   −1.0 ps   4.12           −85.4
N = 21.5        2, 7        0.282  6.26             +53.2 ps   −3.6 ps   6.02           −82.4
N = 24          0, 8        0.329  7.69             +29.0 ps   −1.3 ps   2.07           −90.0
N = 21.5,       2, 7        0.282  6.26             +75.6 ps   −1.5 ps   2.92           −88.7
seed 6
==============  ==========  =====  ===============  =========  ========  =============  ===============

``reference_spur_dbc`` is −82.4 dBc, at the reference itself on the nominal devices at N = 21.5. The
harmonics 2 to 5 lie 12 to 45 dB lower. The first estimates of the static offset over the 16 seeds
at that lock point run from −32 to +98 ps, and seed 6 has the largest. Its spur is 6 dB below the
nominal one, so the static offset alone does not rank the seeds. The 27 spur runs took 9.6 CPU-minutes
of the bench's 20.7 at ss.

The static offset of the nominal devices, 29 to 53 ps, is far wider than the 0.4 to 2.5 ps by which
the pulses at the switch gates differ at ss (Matching page). It is the net charge that the pump itself
leaves on the filter as its output switches take over from the dummy path, which stands in
``signoff/pending`` as pump-charge-doublet.
