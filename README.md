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
model. The runs below were made on the cells of commit a69fc5b (the reworked ring, the pump levels placed for
its gain and each pump switch gate driven through its own buffer), whose circuits are those of the present
commit, with TRIM_K 3037. Rows of the specification that are not met yet are listed in `signoff/pending`, which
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
| lock_frequency | ≤ 100 ppm | 35.4 ppm | 11.9 ppm | 54.9 ppm | ss whole deck; tt, ff settling run | schematic (tt, ff: ring and dividers behavioural) |
| lock_phase | ≤ 50 ps | 0.8 ps | 44.3 ps | 3.9 ps | ss whole deck; tt, ff settling run | schematic (tt, ff: ring and dividers behavioural) |
| lock_count | 0 | 0 of 10 | 0 of 120 | 0 of 10 | ss whole deck; tt, ff transistor run | schematic |
| power_analog (tt) | ≤ 30 mW | 8.32 mW | 5.70 mW | 13.07 mW | ss whole deck; tt, ff transistor run | schematic |
| model_agreement | ≤ 20 % | 3.3 % | 2.4 % | 3.3 % | same start in the model | model against schematic |
| wrong-sign corrections (own figure) | | 0 of 9 | 24 of 117 | 0 of 8 | ss whole deck; tt, ff transistor run | schematic |

Runs of `signoff sim signoff/stofrac.toml loop --corner C` on commit b7eaa37 (tt) and 86af325 (ss and ff, whose
bench differs only in running tt whole), with presets band 7, 2 and 14 and trim 4, 7 and 2. The lock_typical
rows take the tt figures. The whole deck at tt, run alone on commit 86af325, gave 57.8 ppm, 4.4 ps, 0 count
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
voltage, from a ring run 5 mV either side, and never the slope of a fitted curve. Runs of `signoff sim
signoff/stofrac.toml blocks --corner C` on the cells and bench of commit a69fc5b with TRIM_K 3037.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| range_low | ≤ 4.75 GHz | 2.39 GHz | 1.46 GHz | 4.21 GHz | schematic |
| range_high | ≥ 6.0 GHz | 10.89 GHz | 6.79 GHz | 17.63 GHz | schematic |
| band_overlap | ≥ 20 % | 271 % | 224 % | 342 % | schematic |
| phase_margin | ≥ 55° | 66.8° | 63.8° | 67.7° | model on the measured gain |
| bandwidth | 2.8 to 5.2 MHz | 3.79 MHz | 3.40 MHz | 3.62 MHz | model on the measured gain |
| lock_time | ≤ 15 µs | 11.42 µs | 12.51 µs | 12.51 µs | model |
| reference_spur (ss) | ≤ −35 dBc | | −82.4 dBc | | schematic detector and pump, with the ring's measured gain |
| ring_slope_agreement (own row) | ≤ 3 % | 0.61 % | 0.60 % | 0.60 % | model against schematic |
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
the highest spur, −82.4 dBc at the reference at N = 21.5, sits 47 dB inside the limit (Reference spur page).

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
| mmd | no count error in 61 divisions at 12 GHz with p arriving over the whole period (17 GHz at ff) | `benches/mmd.sp` |
| div16 | ratio 16 every period at 17 GHz | `benches/div16.sp` |

### CPU time

| bench | CPU a corner |
|---|---|
| loop, whole deck at ss | 31.0 min (bench, including its probes) |
| loop, split at tt and ff | 22.0 min at tt, 21.2 at ff |
| blocks | 11.6 min at tt, 20.7 at ss (9.6 of them for the reference spur), 12.3 at ff |
| matching | 13.8 min at tt (6.9 min on two cores), 1.3 at ss, 1.1 at ff |
| logic | 2.1 min, no corners |
| mmd | 2.5 min |
| pfd_reset | 22 to 27 s |

The whole sign-off run (`signoff run signoff/stofrac.toml`) adds up to about 146 CPU-minutes from the runs named
on this page (the mmd figure comes from earlier runs of the same cells), against about 180 that CI can afford on
a machine of two cores in its 120 minutes. Most of these runs shared the eight cores with up to five other
benches. `signoff run` runs as many benches at once as the machine has cores, so on 8 cores the loop at ss,
about 30 minutes, sets the wall time.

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
