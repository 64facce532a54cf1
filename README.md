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
      logic: band[3:0] trim[3:0] p[3:0] rst cal sel[1:0] pre en
```

The design is pre-layout. Every analog block is a hand-written SPICE subcircuit in `cells/`, the logic is
SystemVerilog in `rtl/`, and the benches, measurements, reference modulator and (later) the loop model are Python
in `stofrac/`. `cells/pll.sp` joins the cells for the loop decks.

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors in ngspice) or the
model. Rows of the specification that are not met yet are listed in `signoff/pending`, which CI prints.

### Closed loop at tt, N = 21.5

The loop bench (`make loop`) starts from preset codes and voltages with the divider edge 250 ps behind
the reference, after a band search at V_M on the transistor ring that sets band 7, pump level 6 and
vtune = 0.3223 V (ring gain 3.05 GHz/V). The whole transistor deck took 24.3 to 27.3 CPU-minutes for its 120
reference cycles at tt in three timed runs, over the 20-minute threshold, so the bench runs the split: a settling run of 120
reference cycles with the ring and dividers behavioural, fitted to the transistor ring bench at the corner,
and ten reference cycles on transistors alone, started in lock. `make loop-full` runs the whole deck.

| row | limit | figure | run | from |
|---|---|---|---|---|
| lock_typical_frequency | ≤ 100 ppm | +22.9 ppm | `make loop`, settling run | schematic, ring and dividers behavioural |
| lock_typical_phase | ≤ 50 ps | 7.1 ps | `make loop`, settling run | schematic, ring and dividers behavioural |
| lock_typical_count | 0 | 0 of 10 divisions | `make loop`, transistor run | schematic |
| power_analog | ≤ 30 mW | 8.02 mW | `make loop`, transistor run | schematic |
| pump corrections of the wrong sign (own figure) | | 0 of 7 | `make loop`, transistor run | schematic |
| lock, whole deck: frequency, phase, count, power | as above | −49.1 ppm, 10.5 ps, 0 of 120, 8.02 mW | `make loop-full` | schematic, every block on transistors |

The split run took 11.1 CPU-minutes at tt, and `signoff sim` ends it with exit 1 while the bench's
model_agreement row has no figure, since the model is not built yet. At ss and ff no band reaches 5.375 GHz inside the control
window, because the first-cut ring spreads 2.4 times between the corners while its four band bits span
1.95, so the bench stops after the band search there and those rows stand open.

![lock transient](plots/lock_tt.png)

### Modulator

| row | limit | figure | run | from |
|---|---|---|---|---|
| modulator_match | 0 | 0 mismatches in 14 cases of 100,000 cycles | logic bench (`make logic`) | SystemVerilog in Icarus against the Python reference |

The tone comparison at input 0.5 (Welch estimate of 16 Hann segments of 32768 samples, 50 % overlap)
gives tones at 0.25 and 0.5 cycles a sample without a seed, none above the criterion with the odd seed,
and a tone at 0.25 (and a weaker one at 0.5) with dither on the last stage only. The modulator reference
page gives the criterion and the figures.

![modulator spectra](plots/mash_tones.png)

### Blocks at tt

First-cut figures from the block testbenches at tt, on the schematic. They are not yet judged by a
configuration row, and the corner work is still open.

| block | figure | testbench |
|---|---|---|
| vco | band 0 to 15 at V_M: 7.65 to 3.93 GHz, steps 3.5 to 5.7 %, gain 2.3 to 3.8 GHz/V, ring 7.8 mW | `benches/vco.sp` |
| clkbuf | edges 6.9 ps and 5.8 ps into 20 fF, duty 49.6 % | `benches/clkbuf.sp` |
| pfd | reset pulse 41.8 ps, no dead zone over ±200 ps, up and dn under 1 mV while rst is high | `benches/pfd.sp`, `benches/pfd_reset.sp` |
| cp | 16 levels within 2 % of 20·1.11^k µA, up/dn within 0.75 % over the window (no mismatch) | `benches/cp.sp` |
| bias | start-up 3.4 ns, I_unit 9.5 µA | `benches/bias.sp` |
| calref | V_M 323.7 mV, ΔV 159.4 mV, series switch 279 to 331 Ω | `benches/calref.sp` |
| mmd | no count error in 61 divisions at 9 GHz with p arriving over the whole period (tt, ss and ff) | `benches/mmd.sp` |
| div16 | ratio 16 at 9 GHz | `benches/div16.sp` |

With the seeded 10 mV threshold offsets, the pump against its calibration replica, the bias current and
the pump's up/down matching all miss their targets (see the Matching page in doc), and these cases stand open.

### CPU time

| bench | CPU |
|---|---|
| loop, split, tt | 11.1 min, plus about 1 min of ring runs |
| loop, whole deck, tt | 24.3 to 27.3 min |
| mmd | 3.8 min a corner |
| logic | 23 s |
| pfd_reset | 22 s a corner |

## Setting up and running

The project needs the `signoff` command, which is the project's sign-off tool and is installed on the machine
with ngspice 45 (with d_cosim), Icarus Verilog 13 and the ASAP7 PDK under `PDK_ROOT`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, these two commands set everything up and run it:

| command | what it does |
|---|---|
| `make setup loop` | installs the Python packages, builds the modulator for d_cosim and runs the loop bench at tt (`CORNER=ss` or `ff` for the others), as the split described under Results |
| `bash .ci/run` | installs the Python packages, builds from source and runs `make test` |

`make test` is the test command. It runs pytest, then `signoff run signoff/stofrac.toml`, then prints the
pending list. The Python packages are numpy, scipy, numba, pytest and matplotlib.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `pll.sp` |
| `benches/` | block testbenches as plain ngspice decks, and the behavioural stand-ins in `behavioural/` |
| `rtl/` | the modulator, the modulus register and the d_cosim wrapper |
| `stofrac/` | the loop bench, the logic bench, the measurements and the reference modulator |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table, the modulator reference and the notes on design failures |
| `plots/` | generated plots, each naming its generator |
| `tests/` | pytest tests, with inputs written here in `tests/cases/` |
