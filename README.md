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
model. The runs were made on the cells of commit 47e1a81, whose circuits are those of the present commit. Rows
of the specification that are not met yet are listed in `signoff/pending`, which CI prints with every other open
item.

`bash .ci/run` with an empty HOME on a clean clone of commit f77850a gave the same figures in every row below,
passed its 286 tests and ended `SIGNOFF OPEN`, with only the rows of `signoff/pending` open (the spurs, the jitter
and the logic's flow, not built yet). It took 37 minutes on 8 cores.

### Closed loop on transistors, N = 21.5

The loop bench (`make loop`) runs the whole transistor deck for 120 reference cycles from preset codes and
voltages, with the divider edge 250 ps behind the reference, and then the same start in the loop model. The
whole deck took 30.0 CPU-minutes at tt, 26.4 at ss and 33.5 at ff in one timed batch of the three corners side by
side (cells of commit 93bae1c), so ff runs the split (fixed in the bench): a settling run with the ring and
dividers behavioural, fitted at ff, and ten reference cycles on transistors alone, started from the same 250 ps
error.

| row | limit | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| lock_frequency | ≤ 100 ppm | 0.13 ppm | 25.4 ppm | 16.9 ppm | whole deck; ff settling run | schematic (ff: ring and dividers behavioural) |
| lock_phase | ≤ 50 ps | 6.3 ps | 21.9 ps | 2.9 ps | whole deck; ff settling run | schematic (ff: ring and dividers behavioural) |
| lock_count | 0 | 0 of 120 | 0 of 120 | 0 of 10 | whole deck; ff transistor run | schematic |
| power_analog (tt) | ≤ 30 mW | 8.19 mW | 5.25 mW | 13.49 mW | whole deck; ff transistor run | schematic |
| model_agreement | ≤ 20 % | 8.3 % | 15.1 % | 4.9 % | same start in the model | model against schematic |
| wrong-sign corrections (own figure) | | 0 of 94 | 0 of 118 | 0 of 9 | whole deck; ff transistor run | schematic |

Runs of `signoff sim signoff/stofrac.toml loop --corner C`, bench of commit 47e1a81, whose trim constant was 2170;
the present constant 2122 gives the same preset trim (4, 7 and 1) at every corner. The lock_typical rows take the
tt figures. The loop CPU time of these runs was 30.7 minutes at tt and 26.3 at ss with the probes. The whole deck
also locked at ff in an earlier run of the first pump levels (5.4 ppm, 1.2 ps, 0 of 120, model error 6.4 %, 37.7
CPU-minutes for the deck and its probes), which the split does not replace as a timing. The Loop bench page has
the definitions, the timings and the runs.

![lock transient](plots/lock_tt.png)

### Blocks bench

The blocks bench (`make model`) measures every block at the corner, fits the model to those measurements and
runs it: the range rows from the ring's 16 bands over the control window, the loop rows from the model's band
search and trim at N = 19, 21.5 and 24 with I_cal at ±5 % of its design ratio, and the lock time from a cold
start with C1 at 0 V. Runs of `signoff sim signoff/stofrac.toml blocks --corner C` on the cells and bench of
commit 47e1a81 (trim constant 2170), whose model figures were taken again from the same measurements with the
model of commit 9666455 (trim constant 2122).

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| range_low | ≤ 4.75 GHz | 2.46 GHz | 1.54 GHz | 4.14 GHz | schematic |
| range_high | ≥ 6.0 GHz | 9.88 GHz | 6.73 GHz | 14.01 GHz | schematic |
| band_overlap | ≥ 20 % | 178 % | 132 % | 244 % | schematic |
| phase_margin | ≥ 55° | 65.6° | 60.9° | 67.2° | model |
| bandwidth | 2.8 to 5.2 MHz | 4.72 MHz | 2.96 MHz | 5.00 MHz | model |
| lock_time | ≤ 15 µs | 11.42 µs | 12.51 µs | 12.51 µs | model |

The bandwidth missed at ss (2.65 MHz) and ff (6.02 MHz) with the first pump levels. Its second attempt lowered
the 16 levels by three steps and set the trim constant to the middle of the window of constants that meets the
row at all three corners (Bandwidth failure note); the margins are now 5.7 % at ss and 3.9 % at ff.

![ring tuning at tt](plots/ring_tuning_tt.png)

### Matching

The matching bench runs seeds 1 to 16 of 10 mV threshold offsets, drawn for every device of every instance of
bias, pfd, cp and calref, at tt, and the decks without offsets at ss and ff. Runs of `signoff sim
signoff/stofrac.toml matching --corner C` on the cells and decks of commit 9d502aa. These are the project's own
rows.

| row | target | tt, worst seed | ss | ff | from |
|---|---|---|---|---|---|
| matching_pump (sink against source over the window) | ≤ 5 % | 1.38 % | 3.05 % | 0.15 % | schematic |
| matching_ical (I_cal against its design ratio) | ≤ 5 % | 0.95 % | 1.98 % | 0.22 % | schematic |
| matching_iunit_r (I_unit·R against design) | ≤ 20 % | 7.87 % | 3.26 % | 0.30 % | schematic |
| matching_startup (bias from 0 V) | ≤ 200 ns | 3.63 ns | 3.34 ns | 2.90 ns | schematic |

The up pulse is 8 to 21 ps wider than the dn pulse at zero phase error without offsets at tt (34 ps at ss), which
stands in `signoff/pending` as a fault of the detector found by this bench (Matching page).

### Logic

The logic bench (`make logic`) runs the control logic in Icarus under cocotb with its loops closed around the
loop model, the reset test and the modulator match. Run of `python3 -m stofrac.logicbench` at commit 9666455, on
the model's parameters fitted to the blocks bench at tt, ss and ff (`tests/cases/fitted_*.json`, written by
`python3 -m stofrac.fit` from the runs of commit 47e1a81).

| row | limit | figure | from |
|---|---|---|---|
| logic_bench | 0 | 0 failed of 416 checks in 36 cases | logic bench |
| logic_reset | 0 | 0 unknown outputs | Icarus reset test |
| modulator_match | 0 | 0 mismatches in 14 cases of 100,000 cycles | SystemVerilog against the Python reference |
| monitor_accuracy | ≤ 500 ppm | 140.8 ppm over 4.75 to 6.0 GHz | logic bench, model ring |

The tone comparison at input 0.5 (Welch estimate of 16 Hann segments of 32768 samples, 50 % overlap) gives
tones at 0.25 and 0.5 cycles a sample without a seed, none above the criterion with the odd seed, and a tone at
0.25 (and a weaker one at 0.5) with dither on the last stage only. The modulator reference page gives the
criterion and the figures.

![modulator spectra](plots/mash_tones.png)

### Blocks and crossings

The block pages (Ring, Pump, Matching, Junction areas) carry each block's figures at tt, ss and ff. Each
block's shortest bench was also run once at four crossings of the specification's ranges (slow-cold,
fast-hot-low supply, and passives against transistors), outside CI, and every block works there (Crossings
page).

| block | figure at tt | testbench |
|---|---|---|
| vco | band 0 to 15 at the window edges: 9.88 to 2.46 GHz, steps 7.1 to 8.9 %, 8.04 mW | `benches/ring.sp` |
| clkbuf | slower edge 8.1 ps into 20 fF at 6 GHz, duty 49.5 % | `benches/clkbuf.sp` |
| pfd | reset pulse 41.6 ps, no dead zone, up and dn held low while rst is high | `benches/pfd.sp`, `benches/pfd_reset.sp` |
| cp | 16 levels 14.55 to 69.33 µA at V_M, steps 10.95 to 10.98 % | `benches/pump.sp` |
| bias | start-up 3.1 ns, I_unit·R +0.9 % | `benches/startup.sp` |
| calref | V_M 0.325 V, ΔV 0.159 V, V_LO 0.213 V, V_HI 0.426 V | `benches/taps.sp` |
| mmd | no count error in 61 divisions at 12 GHz with p arriving over the whole period (17 GHz at ff) | `benches/mmd.sp` |
| div16 | ratio 16 every period at 17 GHz | `benches/div16.sp` |

### CPU time

| bench | CPU a corner |
|---|---|
| loop, whole deck | 33 min at tt, 29 min at ss (bench, including its probes) |
| loop, split at ff | 18 min |
| blocks | 9.4 min |
| matching | 12 min at tt (6 min on two cores), under 1 min at ss and ff |
| logic | 1.7 min, no corners |
| mmd | 2.5 min |
| pfd_reset | 22 s |

## Setting up and running

The project needs the `signoff` command, which is the project's sign-off tool and is installed on the machine
with ngspice 45 (with d_cosim), Icarus Verilog 13 and the ASAP7 PDK under `PDK_ROOT`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, `make setup` installs the Python packages, and then:

| command | what it does |
|---|---|
| `make loop` | builds the modulator for d_cosim and runs the loop bench at tt (`CORNER=ss` or `ff` for the others), the whole transistor deck at tt and ss and the split at ff |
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
