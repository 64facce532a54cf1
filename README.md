# stofrac

stofrac is a fractional-N clock synthesizer IP for the core clock of a many-core accelerator. It multiplies a
250 MHz reference to 4.75 to 6.0 GHz on the ASAP7 predictive 7 nm FinFET PDK (low-threshold devices, 0.7 V ±5 %,
−40 to 125 °C). A charge-pump loop with a third-order passive filter steers a three-stage inverter ring through a
PMOS supply header, and a 4-bit capacitor bank sets the ring's band. A MASH 1-1-1 modulator with 20-bit
accumulators drives a multi-modulus divider of four 2/3 TSPC cells. Its first accumulator starts from an odd value
in place of dither, because above 15 bits an odd initial value stands in for an irrational initial condition.

```
 ref ──► pfd ──► cp ──► lf ──► calref ──► vco ──┬──► clkbuf ──► clk_out (20 fF)
          ▲        ▲            ▲                ├──► mmd ──► div_out ──┬──► pfd (fb)
          │      bias ──────────┘                │     ▲ p[3:0]         └──► modulator clock
          │                                      └──► div16 ──► mon_out ──► monitor counter
          └──────────────── fb ◄──────────────────────
      logic: band[3:0] trim[3:0] p[3:0] rst cal sel[2:0] pre en
```

The design is pre-layout. Every analog block is a hand-written SPICE subcircuit in `cells/`, the logic is
SystemVerilog in `rtl/`, and the benches, measurements, reference modulator and the loop model are Python in
`stofrac/`. `cells/pll.sp` joins the cells for the loop decks.

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors in ngspice) or the
model. Unless a table says otherwise, the figures below come from one run of `bash .ci/run` (whole
`signoff run signoff/stofrac.toml`) on a clean clone of commit f1603d7, whose cells, benches and model are those
of the present commit, with TRIM_K 3037. That run ended SIGNOFF OPEN with 31 of 35 rows met; the four that
failed are the flow's rows, which stand in `signoff/pending`. Rows of the specification that are not met yet are listed in `signoff/pending`, which
CI prints with every other open item.

### Closed loop on transistors, N = 21.5

The loop bench (`make loop`) runs the whole transistor deck for 120 reference cycles from preset codes and
voltages, with the divider edge 250 ps behind the reference, and then the same start in the loop model. Where the
whole deck takes over 30 CPU-minutes two runs serve in its place: a settling run with the ring and dividers
behavioural, fitted at the corner, and ten reference cycles on transistors alone, started from the same 250 ps
error. ss runs the whole deck. ff runs the split, because its whole deck took 33.5 CPU-minutes (cells of commit
93bae1c), and so does tt, whose whole deck with the pump's switch buffers took 41.0 CPU-minutes alone with its
probe (commit 86af325).

| row | limit | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| lock_frequency | ≤ 100 ppm | 44.2 ppm | 12.5 ppm | 44.3 ppm | ss whole deck; tt, ff settling run | schematic (tt, ff: ring and dividers behavioural) |
| lock_phase | ≤ 50 ps | 1.0 ps | 44.1 ps | 2.1 ps | ss whole deck; tt, ff settling run | schematic (tt, ff: ring and dividers behavioural) |
| lock_count | 0 | 0 of 10 | 0 of 120 | 0 of 10 | ss whole deck; tt, ff transistor run | schematic |
| power_analog (tt) | ≤ 30 mW | 8.32 mW | | | tt transistor run | schematic |
| model_agreement | ≤ 20 % | 3.3 % | 2.1 % | 3.3 % | same start in the model | model against schematic |
| wrong-sign corrections (own figure) | | 0 of 9 | 24 of 117 | 0 of 8 | ss whole deck; tt, ff transistor run | schematic |

Loop bench of the CI run of commit f1603d7. The lock_typical rows take the tt figures. The wrong-sign
corrections in the table come from the earlier runs on commit b7eaa37 (tt) and 86af325 (ss and ff). In the
split's settling run the stand-in ring's net is now digital and the run takes a 30 ps step, which cut its CPU
about 3.3 times; its frequency is fitted to the ring cycles counted up to each division edge (Loop bench page).
Against the old settling run the figures moved by 9 ppm and 0.2 ps at tt and 11 ppm and 1.8 ps at ff, about
what the step alone moves them. The whole deck at tt, run alone on commit 86af325, gave 57.8 ppm, 4.4 ps, 0 count
errors in 120 divisions, 8.28 mW and a model agreement of 7.2 %. At ss the loop settles 44.3 ps late, because the
pump leaves 0.66 fC on the filter at each pair of coincident edges, although the pulses at its switch gates
agree within 2.5 ps. The model carries that charge, measured at the preset, and agrees within 2.4 % at ss where
it missed with 21.4 % without it. At tt and ff the same measurement predicts a lag that the transistors do not
show, and the model's figure on the whole deck at tt rose from 3.0 to 7.2 %. The charge stands in
`signoff/pending`. The Loop bench page has the definitions and the earlier runs.

![lock transient](plots/lock_tt.png)

### Blocks bench

The blocks bench (`make model`) measures every block at the corner, fits the model to those measurements and
runs it: the range rows from the ring's 16 bands over the control window, the loop rows from the model's band
search and trim at N = 19, 21.5 and 24 with I_cal at ±5 % of its design ratio, and the lock time from a cold
start with C1 at 0 V. The loop rows take the ring's gain measured on the schematic at each case's lock band and
voltage, from a ring run 5 mV either side, and never the slope of a fitted curve. Blocks bench of the CI run
of commit f1603d7. The information rows below the table come from the earlier runs on commit a69fc5b.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| range_low | ≤ 4.75 GHz | 2.39 GHz | 1.46 GHz | 4.21 GHz | schematic |
| range_high | ≥ 6.0 GHz | 10.88 GHz | 6.79 GHz | 17.63 GHz | schematic |
| band_overlap | ≥ 20 % | 271 % | 224 % | 342 % | schematic |
| phase_margin | ≥ 55° | 66.8° | 63.8° | 67.7° | model on the measured gain |
| bandwidth | 2.8 to 5.2 MHz | 3.79 MHz | 3.39 MHz | 3.62 MHz | model on the measured gain |
| lock_time | ≤ 15 µs | 11.42 µs | 12.51 µs | 12.51 µs | model |
| reference_spur (ss) | ≤ −35 dBc | | −83.1 dBc | | schematic detector and pump, with the ring's measured gain |
| fractional_spur | ≤ −35 dBc | −59.5 dBc | −63.5 dBc | −73.4 dBc | model with the fitted pump and the measured detector pulses |
| jitter_integer | ≤ 3 ps | 2.35 ps | 2.37 ps | 2.21 ps | estimate from simulated sensitivities and device noise |
| jitter_fractional | ≤ 14 ps (stretch 12) | 3.06 ps | 2.58 ps | 3.51 ps | estimate, with the modulator's part from the model |
| ring_slope_agreement (own row) | ≤ 3 % | 0.69 % | 0.84 % | 0.60 % | model against schematic |
| bandwidth over the six cases (information) | | 3.79 to 4.19 MHz | 3.40 to 4.08 MHz | 3.62 to 4.30 MHz | model on the measured gain |
| closed-loop −3 dB, peaking (information) | | 5.75 MHz, 0.89 dB | 5.36 MHz, 0.73 dB | 5.20 MHz, 1.31 dB | model on the measured gain |

The bandwidth is the unity-gain frequency of the open loop, as the locked limits define it. The closed-loop
−3 dB frequency of the case that sets the row and its peaking are printed beside it as information. Over the
18 cases the −3 dB frequency runs 1.44 to 1.66 times the crossover, with 0.64 to 1.31 dB of peaking.
ring_slope_agreement is the project's row on the model's spline through the ring table against the ±5 mV pairs
at the lock points.

The reference spur is estimated at ss from the joined detector, pump, filter and calibration reference at each
lock point, with the trimmed pump level and the divider edge at the loop's static offset. The ripple on vtune at
the reference and its first four harmonics is taken to sidebands by narrowband FM with the ring's gain measured at
the lock point. The nominal devices and the worst of seeds 1 to 16 (chosen by its static offset) were run, and
the highest spur, −83.1 dBc at the reference at N = 21.5, sits 48 dB inside the limit (Reference spur page).
The seed screens now run at a 5 ps step, and the chosen seed's runs are made again at the full step.

The fractional spur is the largest line over 64 words (16 near 0 and 16 near 1 in steps of 2⁻¹⁴, 16 around
0.5 with 0x80000, 16 drawn from a fixed seed) at N_int = 21, each 2¹⁶ reference cycles of the event-driven model
after 4096 cycles of settling, with the pump's fitted source and sink and the detector's measured pulses. A line
counts when it stands 12 dB over a running median of the spectrum. At tt the worst is a line at 62.5 MHz with
0x80000 (12.4 dB over the floor). The sweep takes 15 to 17 CPU-seconds a corner, about 30 times less than the
same model stepped in plain Python (7 to 8 s a word, `make spurs`). With the sink 16 to 17 % below the source the
row would be missed (model, scratch runs). Fractional spur page.

The jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise
analysis. The ring's phase noise comes from 20 charge kicks in one transient (its impulse sensitivity at x0, x1,
x2 and the header node) and `.noise` at its bias points, and the pump, R1 and R3 and the reference path from
`.noise` or 4kTR, each carried through the linear loop at its case's lock point with the ring's measured gain.
At ss (N = 19) R1 and R3 give 1.63 and 1.45 ps, the pump and bias 0.77, the ring 0.46 and the reference path
0.10 ps, so the filter's resistors set the row through the ring's gain of 6.2 to 7.7 GHz/V, against the plan's
3. The modulator's part in fractional mode is 0.9 to 2.8 ps (model, noiseless). The ring reads −98.5, −96.7 and
−99.8 dBc/Hz at 1 MHz at tt, ss and ff at N = 21.5 (figure of merit −164.1, −163.9 and −163.3 dB). The kit's
model cards carry no noise parameters, so these rest on the BSIM-CMG defaults, and that stands in
`signoff/pending`. `make budget CORNER=ss` prints the table by source and writes the plot below (Jitter estimate
page, from the run of `make budget CORNER=ss` on commit 6410168 with this work in the tree).

![phase noise by source at ss](plots/phase_noise_ss.png)

The ring's measured gain at the lock points is 8.86 to 10.09 GHz/V at tt, 6.26 to 7.69 at ss and 9.65 to 12.55
at ff. TRIM_K 3037 is the middle of the window of constants that kept every case inside the row on the first
blocks runs of the reworked ring (cells of commit b783290, window 2457 to 3754). On the runs above the window is
2419 to 3568, and the same constant keeps 21 % of the row free at both ends. At the four crossings, which the
constant was not chosen on, the bandwidth lies inside the row too (Crossings page). The row missed on the
measured gain with the earlier ring (5.82 MHz at ff), and its third attempt reworked the ring and placed the
pump levels for its gain (Bandwidth failure note).

![ring tuning at tt](plots/ring_tuning_tt.png)

### Matching

The matching bench runs seeds 1 to 16 of 10 mV threshold offsets, drawn for every device of every instance of
bias, pfd, cp and calref, at tt, and the decks without offsets at ss and ff. Runs of `signoff sim
signoff/stofrac.toml matching --corner C` on the cells and decks of commit 63ff462 (made on its parent with the
same changes in the work tree). These are the project's own rows.

| row | target | tt, worst seed | ss | ff | from |
|---|---|---|---|---|---|
| matching_pump (sink against source over the window) | ≤ 5 % | 2.80 % | 4.01 % | 0.24 % | schematic |
| matching_ical (I_cal against its design ratio) | ≤ 5 % | 1.00 % | 2.20 % | 0.28 % | schematic |
| matching_iunit_r (I_unit·R against design) | ≤ 20 % | 7.87 % | 3.26 % | 0.30 % | schematic |
| matching_startup (bias from 0 V) | ≤ 200 ns | 3.63 ns | 3.34 ns | 2.90 ns | schematic |
| matching_pulse_balance (up less dn at the output switch gates, nominal) | ≤ 5 ps | 0.93 ps | 2.53 ps | 0.81 ps | schematic |

Each pump switch gate has its own two-inverter buffer, so the detector's four outputs see equal loads and the two
output switches get matched edges. Before, up drove the 64-fin gate of the sink's output switch and dn the
128-fin gate of the source's dummy switch, and the pulses differed by up to 35.7 ps. Over the 16 seeds at tt the
difference reaches 5.66 ps (seed 5, information). With the edges together the pump still leaves a net charge on
the filter, up to 2.8 fC at ss at code 0 and 0.20 V, from its own internal nodes as the output switches take
over. It sets the loop's static offset at ss and stands in `signoff/pending` (Matching page, cp failure notes).

### Logic

The logic bench (`make logic`) runs the control logic in Icarus under cocotb with its loops closed around the
loop model, the reset test and the modulator match. Run of `signoff sim signoff/stofrac.toml logic` at commit
86af325 (TRIM_K 3037), on the model's parameters fitted to the blocks bench at tt, ss and ff
(`tests/cases/fitted_*.json`, written by `python3 -m stofrac.fit` from the blocks runs above).

| row | limit | figure | from |
|---|---|---|---|
| logic_bench | 0 | 0 failed of 674 checks in 51 cases | logic bench |
| logic_reset | 0 | 0 unknown outputs | Icarus reset test |
| modulator_match | 0 | 0 mismatches in 14 cases of 100,000 cycles | SystemVerilog against the Python reference |
| monitor_accuracy | ≤ 500 ppm | 140.8 ppm over 4.75 to 6.0 GHz | logic bench, model ring |

Every calibration ends locked or flagged. A change of OVERRIDE during calibration restarts it, and a lock not
reached within 8 windows of lock detection sets the sticky STATUS bit lock_fail and irq. With auto_recal the
logic calibrates again once for each start or DIVIDER write, and only after a calibration that ended without
CAL_FAIL and with no override set. cal_done clears with enable, and lol, cal_fail, n_error and lock_fail are
cleared by writing 1. The logic bench has cases of each path (Logic bench page).

The tone comparison at input 0.5 (Welch estimate of 16 Hann segments of 32768 samples, 50 % overlap) gives
tones at 0.25 and 0.5 cycles a sample without a seed, none above the criterion with the odd seed, and a tone at
0.25 (and a weaker one at 0.5) with dither on the last stage only. The modulator reference page gives the
criterion and the figures.

![modulator spectra](plots/mash_tones.png)

### Blocks and crossings

The block pages (Ring, Pump, Matching, Junction areas) carry each block's figures at tt, ss and ff. Each
block's shortest bench was also run once at four crossings of the specification's ranges (slow-cold,
fast-hot-low supply, and passives against transistors), outside CI, and every block works there (Crossings
page). Two figures miss there and stand in `signoff/pending`: the ring's gain bends by more than 8 % over the
lock range at ss, ff and three crossings, and the pump deck reads the source 6.6 % (ss) and 10.1 % (slow-cold)
above the sink at code 0 and 0.20 V.

| block | figure at tt | testbench |
|---|---|---|
| vco | band 0 to 15 at the window edges: 10.89 to 2.39 GHz, steps 7.5 to 9.5 %, gain 8.9 to 10.1 GHz/V at the lock points, 8.09 mW | `benches/ring.sp`, `benches/vco.sp` |
| clkbuf | slower edge 8.1 ps into 20 fF at 6 GHz, duty 49.5 % | `benches/clkbuf.sp` |
| pfd | reset pulse 41.4 ps into the pump's switch buffers, no dead zone, up and dn held low while rst is high | `benches/pfd.sp`, `benches/pfd_reset.sp` |
| cp | 16 levels 8.21 to 39.10 µA at V_M, steps 10.95 to 10.98 % | `benches/pump.sp` |
| bias | start-up 3.1 ns, I_unit·R +0.9 % | `benches/startup.sp` |
| calref | V_M 0.325 V, ΔV 0.158 V, V_LO 0.213 V, V_HI 0.426 V | `benches/taps.sp` |
| mmd | no count error in 53 divisions at 12 GHz with p arriving over the whole period (17 GHz at ff) | `benches/mmd.sp` |
| div16 | ratio 16 every period at 17 GHz | `benches/div16.sp` |

### Planted faults

Two circuit faults are planted by the sign-off run, each a patch in `tests/faults/` applied to a copy.

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| `pump_branch_scale` | the pump's b3 branch resistor at half its value, so every level from code 8 up carries twice its largest segment and the trim can't see it | bandwidth (model) | 5.79 to 8.54 MHz over the corners |
| `reset_gate_input` | the reset gate's two rst inputs tied to vss, so rst never holds the detector's latches | pfd_reset_hold | 0 at tt, ss and ff |

The figures come from the faults check of the CI run of commit f1603d7, which caught both (2 of 2, 713 s of wall
time). The detector's fault is aimed at the reset bench and not at the blocks bench,
because a second rerun of the blocks bench at three corners would add about 41 CPU-minutes and take the
sign-off run over the 180 that CI affords on two cores. A band segment capacitor at twice its value, caught by
band_overlap (0.90 % at tt), was tried for that place and is not planted.

### Wire loads

`make wireload` reruns the specification's rows with every local net at 0.30 fF, twice the estimated 0.15 fF,
in a copy of the tree, and prints each row's limit, figure and margin at both loads (Wire loads page). The
table below pairs the CI run of commit f1603d7 (estimated load) with the doubled-load half of the same script
run on a clean clone of that commit (`signoff run --only spec` in its copy, 715 decks each checked at its load).
Both are schematic, model or logic figures as in the tables above. The script's own estimated half was not run,
because the CI run gave that half.

| row | limit | unit | worst at 0.15f | where | margin | share | worst at 0.3f | where | margin | share | margin move |
|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 4.75 | GHz | 4.212 | ff | 0.5381 | 11.3 % | 4.211 | ff | 0.5389 | 11.3 % | 0.00083 |
| range_high | at least 6 | GHz | 6.791 | ss | 0.7909 | 13.2 % | 6.773 | ss | 0.7734 | 12.9 % | -0.01753 |
| band_overlap | at least 20 | % | 224 | ss | 204 | 1020.0 % | 224.9 | ss | 204.9 | 1024.7 % | 0.935 |
| reference_spur | at most -35 | dBc | -83.12 | ss | 48.12 |  | -84.01 | ss | 49.01 |  | 0.8878 |
| fractional_spur | at most -35 | dBc | -59.53 | tt | 24.53 |  | -59.54 | tt | 24.54 |  | 0.0068 |
| phase_margin | at least 55 | deg | 63.76 | ss | 8.763 | 15.9 % | 63.84 | ss | 8.842 | 16.1 % | 0.0794 |
| bandwidth | 2.8 to 5.2 | MHz | 3.393 | ss | 0.5932 | 21.2 % | 3.363 | ss | 0.563 | 20.1 % | -0.03021 |
| jitter_integer | at most 3 | ps | 2.374 | ss | 0.6263 | 20.9 % | 2.403 | ss | 0.5968 | 19.9 % | -0.02949 |
| jitter_fractional | at most 14 | ps | 3.508 | ff | 10.49 | 74.9 % | 3.571 | ff | 10.43 | 74.5 % | -0.0631 |
| jitter_fractional_stretch | at most 12 (stretch) | ps | 3.508 | ff | 8.492 | 70.8 % | 3.571 | ff | 8.429 | 70.2 % | -0.0631 |
| lock_time | at most 15 | us | 12.51 | ss | 2.492 | 16.6 % | 12.51 | ss | 2.492 | 16.6 % | 0 |
| monitor_accuracy | at most 500 | ppm | 140.8 | tt | 359.2 | 71.8 % | no figure |  |  |  |  |
| power_analog | at most 30 | mW | 8.32 | tt | 21.68 | 72.3 % | 8.342 | tt | 21.66 | 72.2 % | -0.02164 |
| power_logic | at most 5 | mW | no figure |  |  |  | no figure |  |  |  |  |
| model_agreement | at most 20 | % | 3.33 | ff | 16.67 | 83.3 % | 3.393 | ff | 16.61 | 83.0 % | -0.06278 |
| lock_typical_frequency | at most 100 | ppm | 44.21 | tt | 55.79 | 55.8 % | 43.66 | tt | 56.34 | 56.3 % | 0.557 |
| lock_typical_phase | at most 50 | ps | 1.005 | tt | 48.99 | 98.0 % | 0.03083 | tt | 49.97 | 99.9 % | 0.9745 |
| lock_typical_count | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |
| lock_frequency | at most 100 | ppm | 44.25 | ff | 55.75 | 55.7 % | 43.66 | tt | 56.34 | 56.3 % | 0.5979 |
| lock_phase | at most 50 | ps | 44.1 | ss | 5.9 | 11.8 % | 46 | ss | 4.005 | 8.0 % | -1.895 |
| lock_count | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |
| logic_bench | at most 0 |  | 0 | tt | 0 |  | no figure |  |  |  |  |
| logic_reset | at most 0 |  | 0 | tt | 0 |  | no figure |  |  |  |  |
| modulator_match | at most 0 |  | 0 | tt | 0 |  | no figure |  |  |  |  |
| timing_setup | at least 0 | ns | no figure |  |  |  | no figure |  |  |  |  |
| timing_hold | at least 0 | ns | no figure |  |  |  | no figure |  |  |  |  |
| routing | at most 0 |  | no figure |  |  |  | no figure |  |  |  |  |
| ring_slope_agreement | at most 3 | % | 0.8429 | ss | 2.157 | 71.9 % | 2.475 | ff | 0.5246 | 17.5 % | -1.632 |
| pfd_reset_hold | at least 1 |  | 1 | tt | 0 | 0.0 % | 1 | tt | 0 | 0.0 % | 0 |
| mmd_retime | at most 0 |  | 0 | tt | 0 |  | 28 | ff | -28 |  | -28 |
| mmd_retime_divisions | at least 50 |  | 53 | tt | 3 | 6.0 % | 53 | ss | 3 | 6.0 % | 0 |
| matching_pump | at most 5 | % | 4.009 | ss | 0.991 | 19.8 % | 4.04 | ss | 0.96 | 19.2 % | -0.031 |
| matching_ical | at most 5 | % | 2.197 | ss | 2.803 | 56.1 % | 2.196 | ss | 2.804 | 56.1 % | 0.001 |
| matching_iunit_r | at most 20 | % | 7.865 | tt | 12.13 | 60.7 % | 7.865 | tt | 12.13 | 60.7 % | 0 |
| matching_startup | at most 200 | ns | 3.63 | tt | 196.4 | 98.2 % | 3.683 | tt | 196.3 | 98.2 % | -0.053 |
| matching_pulse_balance | at most 5 | ps | 2.527 | ss | 2.473 | 49.5 % | 2.768 | ss | 2.232 | 44.6 % | -0.241 |

The mmd fails at doubled load: at ff the retiming bench counts 28 divisions that differ from the retimed
modulus, so the TSPC cells or the retiming register lose margin at 17 GHz with twice the wire load. It stands
in `signoff/pending` and has not been mended. The logic rows give no figure at doubled load because the logic
bench did not run in the copy (not looked into; the logic has no wire loads). ring_slope_agreement drops to
2.48 % at ff (limit 3) and lock_phase at ss to 46.0 ps (limit 50); every other row moves little.

### CPU time

| bench | CPU a corner |
|---|---|
| loop, whole deck at ss | 24.5 min (bench, including its probes) |
| loop, split at tt and ff | 9.6 min at tt, 10.3 at ff |
| blocks | 11.3 min at tt, 17.8 at ss, 12.3 at ff (2.7 a corner of them for the jitter estimate) |
| matching | 11.3 min at tt, 0.8 at ss, 1.0 at ff |
| logic | 1.8 min, no corners |
| mmd | about 1.6 min (the deck's own runs outside CI) |
| pfd_reset | 22 to 23 s |

These are the benches' own `cpu_s` figures in the CI run of commit f1603d7, which add up to about 106
CPU-minutes. The two planted faults reran the blocks bench at three corners (41.4 CPU-minutes) and the reset
bench (about 1), so the whole sign-off run came to about 149 CPU-minutes, against about 180 that CI can afford on
a machine of two cores in its 120 minutes. `signoff run` runs as many benches at once as the machine has cores,
so on 8 cores the loop at ss, about 25 minutes, sets the wall time of the main run. That CI run took
39.5 minutes on 8 cores, most of it beside another sign-off run at low priority.

## Setting up and running

The project needs the `signoff` command, which is the project's sign-off tool and is installed on the machine
with ngspice 45 (with d_cosim), Icarus Verilog 13 and the ASAP7 PDK under `PDK_ROOT`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, `make setup` installs the Python packages, and then:

| command | what it does |
|---|---|
| `make loop` | builds the modulator for d_cosim and runs the loop bench at tt (`CORNER=ss` or `ff` for the others), the whole transistor deck at ss and the split at tt and ff |
| `make model` | runs the blocks bench at the corner (`CORNER=ff`), which fits the loop model and prints its parameters, each with its source, and its rows |
| `make logic` | runs the logic bench, the reset test and the modulator match |
| `make budget` | runs the blocks bench at the corner (`CORNER=ss`), prints the jitter estimate by source with the run of each line and writes `plots/phase_noise_CORNER.png` |
| `make spurs FRAC=0x80000` | sweeps the 64 fractional words through the model on the corner's committed fit, prints that word's spectrum figures and times the sweep against plain Python |
| `make wireload` | reruns the specification's rows at twice the estimated wire load beside a run at the estimated load and prints each row's margin at both (`ESTIMATED=FOLDER` reuses a finished run) |
| `bash .ci/run` | installs the packages, builds from source and runs `make test` |

`make test` is the test command. It runs pytest, then `signoff run signoff/stofrac.toml`, then prints the
pending list. The Python packages are numpy, scipy, numba, pytest, matplotlib and cocotb 2.1.0.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `pll.sp` |
| `benches/` | the decks that the scripts run and the block testbenches, as plain ngspice decks, and the behavioural stand-ins in `behavioural/` |
| `rtl/` | the control logic `stofrac_ctrl`, the modulator and its d_cosim wrapper, the reset test and the synthesis check |
| `stofrac/` | the blocks, loop, matching and logic benches, the loop model and its fit, the measurements and the reference modulator |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the reference pages of the blocks, benches, model and logic, the design review table and the notes on design failures |
| `plots/` | generated plots, each naming its generator |
| `tests/` | pytest tests and the cocotb logic bench, with inputs written here in `tests/cases/` |
