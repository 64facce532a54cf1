Loop model
==========

The loop model is a phase-domain model of the synthesizer in ``stofrac/models/``. It has a linear part
(``model.py``) for margin, bandwidth and the small-signal step response, an event-driven part
(``eventloop.py``, compiled with numba) that steps the loop one reference edge at a time, the
calibration sequence of the control logic run on that event model (``sequence.py``), and the fit that
turns the block testbenches' figures into model parameters (``fit.py``). The blocks bench fits the
model at each corner and prints the model's rows from it.

Sign convention
---------------

A higher vtune weakens the ring's PMOS header, so the ring gain Kvco (the local slope of the band's
tuning curve) is negative. The detector's UP (reference leading, divider late) drives the pump's sink
and lowers vtune, which speeds the ring up. The phase error is the divider edge minus the nearest
reference edge at the detector's inputs, positive when the divider is late. A ring whose frequency
rises with vtune gives the loop the wrong sign. The linear part then reports a negative phase margin
and the event model runs vtune out of the window.

Linear part
-----------

The pump drives vc, the node of C2, from which R1 in series with C1 and R3 in series with C3 branch
off. vtune is the node of C3. The filter's transimpedance is

.. math::

   Z(s) = \frac{1}{1 + s R_3 C_3}\cdot
          \frac{1}{s C_2 + \dfrac{s C_1}{1 + s R_1 C_1} + \dfrac{s C_3}{1 + s R_3 C_3}}

and the open-loop gain is

.. math::

   L(s) = -\frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{N s}\, e^{-s T_{ref}/2}

with I_cp the mean of the pump's source and sink at the trim code (scaled by their measured shape at
the lock point's vtune) and K_vco in Hz/V. The bandwidth is the unity-gain frequency of L, and the phase
margin is 180° plus the phase of L there. The phase is followed continuously from low frequency, where
a loop of the right sign sits at −180°. ``model.open_loop`` evaluates both at a lock point, which
``model.lock_vtune`` finds on the band's interpolant.

K_vco at a lock point is the gain measured on the schematic there when the parameters carry it
(``ring_lock_gains``, one entry a band and vtune, used when the lock point lies within 1 mV of it in the
same band), and otherwise the slope of the band's interpolant. ``open_loop`` returns which of the two it
took (``kvco_source``, ``schematic`` or ``interpolant``), and the blocks bench prints it for every case.

The bandwidth is the open loop's crossover, as the limits define it. ``model.closed_loop_figures`` also
gives the −3 dB frequency and the peaking of the closed loop L/(1 + L), which are printed beside it as
information, and no row reads either figure. In the nominal loops at tt (``python3 -m
stofrac.models.sequence --nominal tt``) the −3 dB frequency lies 1.5 to 1.6 times above the crossover with
0.7 to 0.9 dB of peaking. For the second-order loop (no C2,
R3 or delay) both agree with the closed form (``model.second_order_closed_loop``), whose −3 dB point is
ωn·sqrt(1 + 2ζ² + sqrt((1 + 2ζ²)² + 1)).

``model.step_response`` gives the detector phase error after a step of the divider phase, from
1/(1 + L) with a fourth-order Padé delay, sampled at the reference edges. It treats the pump as a
continuous current, so in the first cycles after a step it lags the event model. At tt (band 7, N = 21,
code 6) the two differ by 1.9 % of the step rms and 8.3 % at most over 120 cycles. The event model is
the one compared with transistors.

Event model
-----------

``eventloop.advance`` holds the filter's three node voltages, the ring's accumulated phase in cycles,
the phase at which the current division ends, the detector's UP and DN and any pending reset or divider
edge. Between events the pump current is constant and the filter is updated exactly from its modal
form (the eigenvectors of the RC network, one eigenvalue of which is zero while the precharge is off).
The ring phase over an interval is the integral of the band's interpolant along the exact vtune, by
four-point Gauss-Legendre quadrature, and the ring edge that ends a division is found by Newton steps
with a bisection guard. The divider's output edge follows that ring edge by the measured latency.

The events are:

* reference edge: UP rises unless rst (cal) holds the detector;
* divider edge: DN rises; the edge is also recorded as the cycle's phase error;
* both UP and DN high: both fall after the measured reset pulse, and the pulse pair's own charge is
  placed on vc;
* a pump output turns on a dead zone after its input rises, so a pulse shorter than the dead zone
  delivers no charge.

The source and sink currents are the fitted levels at the cycle's code, each scaled by its measured
ratio to its value at V_M at the present vc. The pulse pair's charge (``pulse_charge_c``) is what a
pair of coincident edges leaves on the filter on the schematic, beyond the currents' mismatch over the
reset pulse. It comes from the pump's internal nodes as its output switches take over from the dummy
path, sets most of the loop's static offset at ss, and is measured on ``benches/refspur.sp`` at zero
lag: by the loop bench at its preset codes and voltage, and by the blocks bench at the lock point of
N = 21.5 at the highest trim that the loop rows' cases set there. A fit whose measurements carry no
such run takes 0 and says so in its source. Each division's ratio comes from the reference MASH 1-1-1,
as described below.

While cal is high the series switch is open and vtune follows the selected tap through the tap's source
resistance into C3 (C3 carries the header's gate). The filter's own node vf is left on R3. While pre is
high vc is charged from the precharge tap at V_M through the precharge resistance, which loads no
other tap. The detector is released just after the reference edge at which cal falls, so that edge is
not seen.

``eventloop.run(p, n_int, frac, frac_en, seed, band, code, vtune0, phase0_s, cycles)`` starts with every
filter node at vtune0 and the first divider edge phase0_s after the first reference edge, and returns a
``Trace`` of per-cycle arrays: phase error (s), vtune (V), ring frequency (Hz), accumulated ring cycles,
vc (V) and divider edges nearest each reference edge. Compilation takes about 3.5 CPU-seconds once a
process; 65,536 cycles of fractional lock then take 0.22 CPU-seconds. Nothing is cached on disk.

Modulus sequence
~~~~~~~~~~~~~~~~

The modulus register is clocked by div_clk and loads p = clamp(N_int + y − 16) from the modulator's
present output. The mmd's retiming register takes p on the next divider edge, and the division that
starts at that edge has the ratio 16 + p. Divisions are numbered from the first divider edge after the
modulator's reset, so division k starts at edge k + 1 and has the ratio 16 + p[k], where p[0] is the reset
value 5 and p[k] = clamp(N_int + y[k − 1] − 16) with y as defined on the Modulator page. The modulator
loads its seed on the first edge, so y[0] is 0 and division 1 has the ratio N_int.
``eventloop.division_ratios`` returns exactly ``mash.division_ratios``. ``eventloop.run`` takes
``first_division``, the number of divider edges after the modulator's reset that come before the run's
first edge, for a run that starts after the modulator has already clocked some divisions. In the loop
bench two divider edges pass between the logic's reset and the fall of rst.

The transistor divider takes the same sequence. The table gives the first divisions of the whole
transistor deck of the loop bench (N_int 21, frac 0x80000, seed 1), with p as the logic drives it through
d_cosim just before each divider edge and the ring's rising edges counted between divider edges.

.. list-table::
   :header-rows: 1

   * - division
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - p taken at its first edge
     - 5
     - 5
     - 5
     - 7
     - 4
     - 6
     - 5
     - 7
   * - ring cycles counted at tt and ss
     - 21
     - 21
     - 21
     - 23
     - 20
     - 22
     - 21
     - 23
   * - ``eventloop.division_ratios``
     - 21
     - 21
     - 21
     - 23
     - 20
     - 22
     - 21
     - 23

Every division from the logic's reset to the end of the run agrees: 121 of 121 at tt and at ss, 11 of 11
in the ten-cycle transistor run at ff and 121 of 121 in the ff settling run, whose divider is behavioural.
``bench.modulus_alignment`` finds division 2 at each corner, which is the number of divider edges it
counts before rst falls, so the search moves nothing. These figures were taken from the saved waveforms
of the loop bench's runs in CI at commit e721fdf by ``measure.division_counts`` and
``bench.modulus_alignment`` with the sequence described here. The waveforms of the loop bench at commit
1dafba1 (``signoff sim signoff/stofrac.toml loop --corner tt`` and ``ss``) give the same result. The bench
itself was not rerun with this sequence. Its comparison with the model is unchanged by it, because
the search hands ``eventloop.run`` the same ratios as before.

In a cold start the model holds the modulator as the logic does while cal is high. Every division
takes n_int, except the first four after en, which keep the reset ratio of 21 until the DIVIDER word
written before en has crossed the shadow handshake (``eventloop.held_ratios``). At the reference edge
where cal falls, ``Sequencer.release_modulator`` gives the divisions from the next divider edge on
the ratios of ``eventloop.released_ratios``: two more held divisions for cal's synchroniser, a third
for the seed load, then the sequence from the seed as after a reset. When cal rises again for a
restart, the divisions from the fifth divider edge on take n_int again (``Sequencer.hold_modulator``).
The logic bench checks the logic's moduli against both functions at ff and ss. The held ratios
assume that DIVIDER is the first word to cross after en. A SEED written before DIVIDER crosses
first, so n_int arrives some divisions later (division 11 in the bench's ss case); the model does not
follow that, which moves only the divider's phase during calibration, while the detector is held.

Parameters
----------

Every field of ``model.Parameters`` carries its unit and its source. ``model.nominal(corner)`` builds
them from the architecture's figures, and ``fit.from_measurements`` from the blocks bench.
``Parameters.lines()`` prints each one as a ``# name = value unit (source)`` line.

.. list-table::
   :header-rows: 1

   * - parameter
     - fitted from
     - nominal at tt
   * - ring tuning curves, the measured table a band
     - ``benches/ring.sp`` over 0.20 to 0.45 V
     - 16 bands 8.5 % apart, band 7 at 5.599 GHz and −6.25 GHz/V at V_M
   * - ring gain at the lock points
     - ``benches/ring.sp`` at the lock band and vtune ±10 mV
     - none (the interpolant's slope)
   * - pump source and sink at V_M, a code
     - ``benches/pump.sp``
     - 14.6 µA × 1.11^code over rscale
   * - pump shape over the window
     - ``benches/pump.sp`` at one code
     - flat
   * - I_cal and its ratio error
     - ``benches/ical.sp``, against the levels of ``benches/pump.sp``
     - the level at code 7 (30.2 µA), 0
   * - V_M, V_A, V_B, V_LO, V_HI, ΔV
     - ``benches/taps.sp``
     - 0.464·VDD, V_M ∓ 0.08 V, 0.31·VDD, 0.60·VDD, 0.16 V
   * - tap source resistance at vtune
     - ``benches/taps.sp``
     - 8 kΩ (estimate)
   * - precharge resistance into vc
     - ``benches/taps.sp``
     - 10 kΩ (estimate)
   * - detector reset pulse, dead zone
     - ``benches/detector.sp``
     - 40 ps, 0
   * - divider latency
     - ``benches/divider_latency.sp``
     - 60 ps (estimate)
   * - pulse pair's charge
     - ``benches/refspur.sp`` at zero lag
     - 0
   * - R1, C1, C2, R3, C3
     - the corner's rscale and cscale
     - 4.7 kΩ, 67 pF, 1.1 pF, 1.65 kΩ, 0.98 pF

The ring is a not-a-knot cubic spline through every point of a band's measured table, so it passes
through each measurement and smooths nothing. It is continued along its edge slope outside the
table, which spans the control window. ``Parameters`` builds the spline from ``ring_vtune_v`` and
``ring_frequency_hz`` whenever it is made or replaced, and stores it as piecewise coefficients
(``ring_coefficients``, band by interval by power of vtune − knot) that ``eventloop.ring_hz`` evaluates
under numba. Two points a band give a line and three a parabola. A table whose voltages do not rise, or
a band row of the wrong length or with a value that is not finite, is refused. A band whose row is
absent has no curve, and the model refuses it.

The nominal ring runs 0.64 times as fast at ss and 1.54 times at ff as at tt, which puts band 0 at V_M
above 6.0 GHz at ss and band 15 at V_M below 4.75 GHz at ff. The nominal pump and I_cal scale as
1/rscale because the bias holds I_unit·R, so ΔV stays 0.16 V.

The fit refuses a garbled dict with ``ValueError``: a missing key, a list of the wrong length, a value
that is not a finite number, a non-physical value (a negative current or resistance, taps out of order,
a control-voltage grid that does not run from 0.20 to 0.45 V), a ring that does not fall as vtune rises
or as the band code rises, and a pump that does not rise with its code. It accepts the loop bench's
subset, one band and one code, and the model then refuses any other band or code.

``python3 -m stofrac.models.fit MEASUREMENTS OUT`` writes a corner's fitted parameters as JSON, stamped with
the generator and the run named in the measurements. The file holds the ring's measured table and the
measured lock-point gains, not the spline, which is built again when the file is read. A lock point in the
measurements (``lock_points``, written by the blocks bench) is refused when a field is missing or not a
number, its band is absent from the table or its pair of runs does not fall as vtune rises. ``tests/cases/fitted_tt.json``,
``fitted_ss.json`` and ``fitted_ff.json`` were written by ``python3 -m stofrac.models.fit`` from the
measurements of the blocks bench at each corner (cells of commit 41beb1a, bench of the work tree
over it), and each names that run. Each carries the three lock-point gains of its corner.
They are read back by ``fit.read``. ``python3 -m stofrac.models.fit --nominal CORNER`` writes the nominal
parameters in the same form.

Calibration sequence
--------------------

``sequence.cold_start(p, n_int, frac, frac_en, seed)`` runs the control logic's sequence on the event
model from a cold filter (C1 at 0 V) and returns the band, the trim, cal_fail, the cycle at which LOCK
rises, the counts, the lock detector's windows, the trace and the per-cycle controls. The target count
is 16·N_int + ((frac + 2^15) >> 16), with frac counted only in fractional mode.

Every count step begins with 8 cycles in which the previous count is handed back under the old codes.
The new band and sel then settle for 8 cycles before the 256-cycle (or 512-cycle) gate. The count is
the number of ring/16 rising edges in the gate, taken from the ring's accumulated phase.

.. list-table::
   :header-rows: 1

   * - step
     - codes
     - reference cycles
   * - reset
     - cal, pre, sel 0, band 0, trim 7
     - 64, then 8 of hand-back
   * - band search, bits 8, 4, 2, 1
     - band b | bit at sel 0; kept if the count exceeds the target
     - 4 × 272
   * - fifth step, only if no bit was kept
     - band 0 at sel 0
     - 272
   * - end band, if band 0 is short of the target or every bit was kept
     - band 0 at sel 3, or band 15 at sel 4
     - 272
   * - gain points A and B
     - sel 1, then sel 2, at the chosen band
     - 2 × 528
   * - close
     - sel 0; the trim code appears 5 cycles after the hand-back
     - 8 of hand-back and 8
   * - settle
     - cal and pre low from the same edge
     - 375
   * - lock detect
     - windows of 64 cycles
     - 4 × 64

The nearer of the last two bands is taken after the search (band b + 1 if target − count_hi is less than
count_lo − target). A zero count, a gain difference of zero or less, or an end-band count on the wrong
side of the target sets cal_fail, which keeps trim 7 and the band the search reached and keeps LOCK low.
The trim code is the number of j in 1 to 15 with target·TRIM_K ≥ delta·TH[j], TH[j] = round(2^12·1.11^(j −
0.5)). The lock detector's windows hold the divider edges between falling edges of ref_clk a cycle and a
half before each window's rising edges, as the logic's two sampling flops give. LOCK rises after four
consecutive windows of exactly 64 edges, and in lock a running total of the differences of 2 or more, or
a window off by 2 or more, is a loss of lock. From a cold start without a fifth step or end band LOCK
rises at cycle 2,855 (11.42 µs). Each of the two extra steps adds 272 cycles.

A run in which LOCK has not risen after LOCK_TIMEOUT_WINDOWS (8) windows of lock detection sets
lock_fail, as the logic does. The options ``auto_recal``, ``override``, ``events``, ``pull_hz`` and
``until`` of ``cold_start`` follow the logic's restarts on an OVERRIDE change and its single
recalibration after a lock failure (Control logic page), and the result carries ``lock_fail_cycle``,
``restarts`` and the irq timeline.

Trim constant
-------------

TRIM_K = 1716 (Q12). It is set on the fitted parameters with the ring's gain measured at the lock
points, not on the nominal ones, because the local gain where the loop locks differs from the secant
gain between V_A and V_B that the trim counts. Every trimmed bandwidth rises with TRIM_K, so
``sequence.trim_window`` finds by bisection the smallest constant at which the lowest bandwidth of the
row's cases (N = 19 to 24 in quarters and both sides of each band change, I_cal at ±5 %) reaches 2.8 MHz
and the largest at which the highest stays at 5.2 MHz, over the fitted tt, ss and ff parameters.
``sequence.trim_constant`` takes the geometric middle of that window, so either edge lies the same ratio
away. ``python3 -m stofrac.models.sequence --trim-window FITTED...`` prints the window, and for every case
of every file the lock band, the lock voltage, the ring gain with its source, and the bandwidth and
margin at the built constant. The band, the lock voltage and the trim code do not depend on K_vco in the
linear part, so a fitted file that carries the gains measured at its lock points gives every case the
schematic's gain at any constant.

With V_M on the header's gain peak the window on the first blocks runs at tt, ss and ff (the cells of
commit cdb7456, run in a work tree on top of commit 688f6f4 with TRIM_K 1646) was 1522 to 1935, and TRIM_K was set to its middle, 1716. The
crossings' fits, on which it was not chosen, give 1422 to 1919 (slow-cold, typical-cold-low,
fast-cold-low and fast-hot-low) and 1362 to 2085 (the two passive crossings), and both hold it. In the
sign-off run of commit a8fb929 every case of the three corners lay within 3.18 to 4.68 MHz (schematic
gain, model), against the row's 2.8 to 5.2 MHz, and the fits of the blocks runs of commit cdb7456 are in
tests/cases. Those cases span a ratio of 1.47, and the stretch row's 3.4 to 4.6 MHz only 1.35, so with
the trim's 11 % steps and I_cal at ±5 % no constant places every case inside the stretch row
(bandwidth-stretch in the pending list).

With V_M at 0.464·VDD the half-gain ring and the doubled pump took 1646, the middle of 1434 to 1890 on
their first blocks runs (commit f773db0), judged at N = 19, 21.5 and 24 alone.

The earlier ring and pump took 3037. On the first blocks runs of the reworked ring (cells of commit
b783290) the window was 2457 to 3754, and TRIM_K was set to its middle, 3037. On the fits then in
tests/cases (cells of commit 8a49ef6, with the pump's levels set by the tree) the window was 2419 to 3568. Its middle, 2938, would have left ss at
3.09 MHz after the trim's rounding, while 3037 kept every case of the three corners within 3.40 to
4.31 MHz, so the constant was kept. On the later fits (the balanced pump of commit
9c2a17d) the window was 2854 to 3585, with its middle at 3199, and 3037 lay inside it. On the seven
fitted files of the corners and the crossings of those cells the window was 2542 to 3340 (Crossings
page). The bandwidth failure note records the constants chosen on the way.

Rows
----

The blocks bench prints these from the fitted parameters.

.. list-table::
   :header-rows: 1

   * - figure
     - function
     - definition
   * - phase_margin_deg
     - ``sequence.loop_figures``
     - least phase margin after the band search and trim on the event model from a cold filter,
       over N = 19, 21.5 (frac 0x80000) and 24 with the gain taps moved for I_cal at −5 % and +5 % of
       its design ratio (the measured ratio error taken out first), with the fitted pump levels
   * - bandwidth_mhz
     - ``sequence.loop_figures``
     - of the same six loops, the unity-gain frequency farthest from 4 MHz, on the ring gain
       measured at each lock point
   * - closed_loop_3db_mhz, peaking_db
     - ``sequence.loop_figures``
     - −3 dB frequency and peaking of the closed loop of the case that sets bandwidth_mhz
       (information, no row)
   * - ring_slope_error_pct
     - ``bench.slope_agreement``
     - largest magnitude over the lock points of the interpolant's slope against the gain measured on
       the schematic at ±10 mV, as a share of the measured gain
   * - lock_time_us
     - ``sequence.lock_time_us``
     - latest LOCK over the same three N from a cold start with C1 at 0 V (infinite if LOCK never
       rises)
   * - model_error_pct
     - ``model.model_error_pct``
     - rms difference of the per-cycle detector phase errors of transistors and model as a share of
       the 250 ps step

Figures from nominal parameters
-------------------------------

These figures come from the model with ``model.nominal(corner)``, not from a fit to any bench, and were
made by ``python3 -m stofrac.models.sequence --nominal CORNER`` (about 5 CPU-seconds a corner, most of it
numba's compilation).

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (worst)
     - bandwidth (farthest from 4 MHz)
     - lock time (worst)
   * - tt
     - 65.5° (N = 21.5, I_cal −5 %)
     - 4.75 MHz (N = 21.5, I_cal −5 %)
     - 11.42 µs
   * - ss
     - 61.9° (N = 24, I_cal −5 %)
     - 4.56 MHz (N = 24, I_cal −5 %)
     - 12.51 µs (N = 24, fifth step)
   * - ff
     - 67.4° (N = 24, I_cal −5 %)
     - 4.82 MHz (N = 24, I_cal −5 %)
     - 11.42 µs

The nominal ring's gain is 6.25 GHz/V everywhere in the window, so these figures carry none of the
fitted rings' curvature. The rows come from the fitted parameters (blocks bench).

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - checks
   * - ``tests/test_model.py``
     - second-order loop (no C2, R3 or delay) against the closed form for natural frequency, damping,
       unity-gain frequency, phase margin, step, closed-loop −3 dB frequency and peaking; the
       interpolant passes through every point, returns the slope of an exponential within 0.1 % and a
       cubic exactly, continues along its edge slope and refuses 8 garbled tables; measured lock gains
       are taken within 1 mV and refused when garbled; nominal tt loop near Icp·R1·Kvco/(2πN); a swapped ring
       sign gives a negative margin; the delay costs ω·T/2; taps, pump codes, ring curves and corners;
       parameter lines; model_error_pct known answers and refusals
   * - ``tests/test_model_event.py``
     - the event model against a fixed-step plain-Python loop (within 0.5 ps over 10 cycles); numba
       against the same code interpreted; a swapped ring sign fails to lock; fractional lock has no
       mean error; steps are linear and symmetric; a weak sink moves the lock phase by its share of the
       reset pulse; the modulus sequence against the logic's p and the transistor divider's counts
   * - ``tests/test_fit.py``
     - the fit returns the curves it was given, carries the measured lock gains, keeps source and sink
       apart, accepts the loop bench's subset, and refuses 32 garbled dicts; export and the committed nominal files read back
   * - ``tests/test_sequence.py``
     - target counts; thresholds and trim codes; TRIM_K; the count of a fixed 5.12 GHz ring (327 or
       328); a mid-range ring locks at cycle 2,855 with the logic's code-change cycles; the fifth step;
       rings out of reach at either end set cal_fail and keep LOCK low; an end band that reaches does
       not fail; a cold filter gives the warm filter's band; fractional lock holds; worst picks in both
       orders; the rows at tt; the rows take a measured gain at their lock points; lock points are
       distinct
   * - ``tests/test_lock_points.py``
     - the interpolant through each committed ring table (``tests/cases/lock_points_*.json``, written by
       the blocks bench runs named in them) lies within 3 % of the schematic's ±10 mV gain at every
       lock point of tt, ss and ff
