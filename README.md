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
      logic: band[3:0] trim[3:0] p[3:0] cal (to the pll's cal and rst) sel[2:0] pre en
```

The analog design is pre-layout. Every analog block is a hand-written SPICE subcircuit in `cells/`, the logic is
SystemVerilog in `rtl/`, and the benches, measurements, reference modulator and the loop model are Python in
`stofrac/`. `cells/pll.sp` joins the cells for the loop decks. The logic is placed and routed by the kit's stock
OpenROAD flow from `flow/`.

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors in ngspice) or the
model. Unless a table says otherwise, the present figures come from the sign-off run of commit a8fb929, `make
signoff` on a clean clone of it (`signoff run signoff/stofrac.toml`), with V_M on the ring header's gain peak and
TRIM_K 1716. It ended `SIGNOFF PASS` with 40 of 40 rows met and 4 of 4 planted faults caught, and the datasheet,
`doc/datasheet.md`, is generated from the sign-off run of commit e4387c5 (clean clone, `SIGNOFF PASS`, 40 of 40,
4 of 4), which adds only the loop decks' guesses for the calibration reference's diode nodes (Wire loads). Its
values.csv equals that of commit a8fb929 but in the loop bench's rows, whose figures below are from it. The CI run of the final commit is recorded
under CPU time. On these cells `make wireload` ran (Wire loads); `make loop-whole CORNER=tt` stopped at the
bench's 60 minutes beside the wire-load runs, and `make bist`, `make budget` and the whole decks at ss and ff
were not run, so the whole-deck and read-back figures are of earlier cells.

The loop rows are now judged over N = 19 to 24 in quarters and the targets on both sides of each band change of
the search, as the locked limits read. With V_M a fixed ratio of the supply that sweep showed the trimmed bandwidth
falling to 1.18 to 2.30 MHz with slow, typical and fast devices at −40 °C and 0.665 V, because the loop locked
above the header's gain peak there while the trim read the gain about V_M. V_M and the gain points now follow the
peak (next section), and every case at the three sign-off corners and the six crossings lies inside the row.

Earlier cells and runs stand beside the present ones where a reader needs them: the run of commit f773db0 (the
half-gain ring and doubled pump with V_M at 0.464·VDD, signed off with the loop rows at N = 19, 21.5 and 24) and
the CI run of commit a954171 (the ring at its full gain, the pump at half its present current and R3 at 3.3 kΩ,
signed off by clean-clone CI runs of commits 84c5505 to a954171). The generated datasheet gathers every row at
every corner with its margin and source, beside the wire-load and whole-deck runs. The project's own open items
(later work, and the known limits of the model and the benches) are listed in `signoff/pending`, which CI prints.

The locked limits also carry three stretch rows, which every run prints and which gate nothing, and the project
adds a fourth of its own. In the run of commit a8fb929 jitter_integer_stretch (at most 1.5 ps) is met with
1.28 ps at ss. phase_margin_stretch (at least 60°) is not met, with 59.61° at ss (N = 23.25), bandwidth_stretch
(3.4 to 4.6 MHz) is not met, because the cases span 3.18 MHz at ss to 4.68 MHz at ff, and the project's
static_offset_stretch (at most 10 ps) is not met, with 24.2 ps at tt (seed 2). Those three stand in
`signoff/pending` with their figures (schematic and model, as their rows below).

### V_M on the header's gain peak

The header's local gain peaks between triode and weak inversion, and the peak moves with its gate drive (VDD −
vtune) and its threshold, from about 0.32 V at tt, ss and ff to 0.27 V at −40 °C and 0.665 V. V_M, at which the
band search counts and about which the two gain counts read the ring's secant gain, was 0.464·VDD (0.309 V at
0.665 V), so at −40 °C and 0.665 V the loop locked up to 45 mV above the peak, where the local gain fell to a
quarter of the secant, and the trim set too little current. In the calibration reference a PMOS diode stack in
weak inversion over a weaker NMOS diode stack now sits about 0.25 V under VDD and rises with temperature, and a
divider of 0.665 takes V_M from it: 0.300 V at tt and ff, 0.313 V at ss and 0.263 V at −40 °C and 0.665 V. The
precharge tap comes from its own copy, so the gain points, which sit I_cal·R_d/2 either side of the precharged
filter, move with V_M. Header, band bank, pump trim and the two-count trim are as before (Pump page, Calibration
reference; Bandwidth failure notes). TRIM_K is 1716, the middle of the window 1522 to 1935 on the first blocks
runs at tt, ss and ff; the crossings' windows, on which it was not chosen, hold it. div_clk is constrained at
1.55 ns, because the search at ff now visits band 8 at 8.51 GHz.

| row | limit | V_M at 0.464·VDD (run of commit f773db0) | V_M on the peak (run of commit a8fb929) | state |
|---|---|---|---|---|
| bandwidth | 2.8 to 5.2 MHz | 3.37 (ss) to 4.65 MHz (ff), three N | 3.18 (ss) to 4.68 MHz (ff), N = 19 to 24 | met |
| phase_margin | ≥ 55° | 60.01° (ss) | 59.61° (ss) | met |
| bandwidth at the crossings | 2.8 to 5.2 MHz | 1.18 MHz (slow-cold), 2.05 and 2.30 MHz (typical and fast at −40 °C, 0.665 V), N = 19 to 24 | 3.35 to 4.68 MHz over the six | met, outside CI |
| jitter_integer | ≤ 3 ps | 1.32 ps (ss) | 1.28 ps (ss) | met |
| jitter_fractional | ≤ 14 ps | 2.86 ps (ff) | 2.76 ps (ff) | met |
| lock_time | ≤ 15 µs | 12.51 µs (ss) | 12.51 µs (ss) | met |
| reference_spur | ≤ −35 dBc | −88.1 dBc (ss) | −88.1 dBc (ss) | met |
| fractional_spur | ≤ −35 dBc | −64.9 dBc (ss) | −62.4 dBc (ff) | met |
| lock_frequency | ≤ 100 ppm | 45.0 ppm (ff) | 63.7 ppm (ff) | met |
| lock_phase | ≤ 50 ps | 9.6 ps (tt) | 15.4 ps (ff) | met |
| model_agreement | ≤ 20 % | 3.0 % (tt) | 3.8 % (ff) | met |
| power_analog | ≤ 30 mW | 8.89 mW | 8.95 mW | met |
| power_logic | ≤ 5 mW | 0.558 mW | 0.574 mW | met |
| timing_setup, timing_hold | ≥ 0 ns | 0.104, 0.0181 ns | 0.1015, 0.0188 ns (div_clk 1.55 ns) | met |
| pump_bandwidth | 2.8 to 5.2 MHz | 3.82 to 4.46 MHz | 3.82 to 4.44 MHz | met |
| static_offset | ≤ 30 ps | 18.2 ps (ss, seed 15) | 24.2 ps (tt, seed 2) | met |
| mmd_margin | ≥ 1 | 1.30 (ss) | 1.30 (ss) | met |
| matching rows | 5 %, 5 %, 20 %, 200 ns, 5 ps | 0.94 %, 2.04 %, 7.87 %, 3.63 ns, 2.53 ps | 0.94 %, 2.04 %, 7.87 %, 3.63 ns, 2.53 ps | met |
| ring_slope_agreement | ≤ 3 % | 1.62 % (ff) | 0.65 % (ff) | met |

The range, overlap, level-step and monitor rows did not move, since the ring, pump and logic bench are unchanged
there. The static offset rose because the lock ranges at tt and ff sit 25 to 40 mV lower, where the pump's
output switches leave more charge; the lock rows at ff moved for the same reason (a lower preset voltage in a
band one higher). The ring's local gain still bends by more than 8 % over the lock range at every corner (9.5 to
18.3 %, against 8.5 to 75.3 % before; Ring page), which stands in `signoff/pending` with the stretch rows.

### Half the ring's gain and twice the pump

This change came before the one above, and its figures are those of the run of commit f773db0 (V_M at
0.464·VDD, loop rows at N = 19, 21.5 and 24).

On the earlier cells integer jitter was 2.50 ps against the limit of 3 ps, the thinnest margin of the loop's
rows, and R1 and R3 made most of it. The ring's gain at the lock points was three times the plan's, and at a
fixed crossover the noise of R1 and R3 reaches the output in proportion to the ring's gain over the pump current.
The ring now runs at about half its gain, with a header of 1300 fins and an always-on bypass of 1000 fins (each
of two stacked devices), and the bank's steps are placed again at 9 to 10 % for the narrower bands (Ring page).
The pump's levels are doubled, 16.42 to 78.22 µA at tt, by halving every resistor of the level tree and doubling
every tree switch and the pass device, with R_d at 2 × 2.3375 kΩ, 10 pF on vref and 2 pF on pg (Pump page). R3
is halved to 1.65 kΩ and C3 doubled to 0.98 pF, which keeps their pole, and the calibration reference's series
switch, which R3 includes, is doubled with it. TRIM_K was set to 1646, the middle of the window of constants (1434
to 1890) that kept every case inside the bandwidth row on the first blocks runs of those cells. The ring's gain at
a lock point is now read from runs 10 mV either side (5 mV on the earlier cells). The offset bench runs tt, ss and
ff in one command, takes its side points at the ends of each lock band's lock range, and screens seeds 1 to 16 at
the corner whose nominal figure is the largest.

Every row of the specification and of the project, with the worst figure over tt, ss and ff and its corner (or
the span of the three corners for the bandwidth rows), from the two runs' values.csv:

| row | limit | earlier cells (CI run of commit a954171) | half-gain ring and doubled pump (run of commit f773db0) | state then |
|---|---|---|---|---|
| range_low | ≤ 4.75 GHz | 4.21 GHz (ff) | 4.14 GHz (ff) | met |
| range_high | ≥ 6.0 GHz | 6.79 GHz (ss) | 6.81 GHz (ss) | met |
| band_overlap | ≥ 20 % | 224 % (ss) | 65 % (ss) | met |
| reference_spur | ≤ −35 dBc | −82.1 dBc (ss) | −88.1 dBc (ss) | met |
| fractional_spur | ≤ −35 dBc | −62.5 dBc (ff) | −64.9 dBc (ss) | met |
| phase_margin | ≥ 55° | 65.14° (ss) | 60.01° (ss) | met |
| bandwidth | 2.8 to 5.2 MHz | 3.08 (ss) to 3.79 MHz (tt) | 3.37 (ss) to 4.65 MHz (ff) | met |
| jitter_integer | ≤ 3 ps | 2.50 ps (tt) | 1.32 ps (ss) | met |
| jitter_fractional | ≤ 14 ps | 3.54 ps (ff) | 2.86 ps (ff) | met |
| lock_time | ≤ 15 µs | 12.51 µs (ss) | 12.51 µs (ss) | met |
| monitor_accuracy | ≤ 500 ppm | 140.8 ppm | 140.8 ppm | met |
| power_analog | ≤ 30 mW | 8.33 mW | 8.89 mW | met |
| power_logic | ≤ 5 mW | 0.572 mW | 0.558 mW | met |
| model_agreement | ≤ 20 % | 4.2 % (tt) | 3.0 % (tt) | met |
| lock_typical_frequency | ≤ 100 ppm | 52.5 ppm | 40.9 ppm | met |
| lock_typical_phase | ≤ 50 ps | 9.6 ps | 9.6 ps | met |
| lock_typical_count | 0 | 0 | 0 | met |
| lock_frequency | ≤ 100 ppm | 52.6 ppm (ff) | 45.0 ppm (ff) | met |
| lock_phase | ≤ 50 ps | 9.6 ps (tt) | 9.6 ps (tt) | met |
| lock_count | 0 | 0 (every corner) | 0 (every corner) | met |
| logic_bench | 0 | 0 | 0 | met |
| logic_reset | 0 | 0 | 0 | met |
| modulator_match | 0 | 0 | 0 | met |
| timing_setup | ≥ 0 ns | 0.120 ns (slow) | 0.104 ns (slow) | met |
| timing_hold | ≥ 0 ns | 0.0193 ns (fast) | 0.0181 ns (fast) | met |
| routing | 0 | 0 | 0 | met |
| jitter_fractional_stretch | ≤ 12 ps (stretch) | 3.54 ps (ff) | 2.86 ps (ff) | met |
| jitter_integer_stretch | ≤ 1.5 ps (stretch) | 2.50 ps (tt) | 1.32 ps (ss) | met |
| bandwidth_stretch | 3.4 to 4.6 MHz (stretch) | 3.08 (ss) to 3.79 MHz (tt) | 3.37 (ss) to 4.65 MHz (ff) | unmet |
| phase_margin_stretch | ≥ 60° (stretch) | 65.14° (ss) | 60.01° (ss) | met |
| ring_slope_agreement | ≤ 3 % | 0.80 % (ss) | 1.62 % (ff) | met |
| pump_step_min | ≥ 10.5 % | 10.64 % (ss) | 10.64 % (ss) | met |
| pump_step_max | ≤ 11.5 % | 11.00 % (ff) | 11.00 % (ff) | met |
| pump_bandwidth | 2.8 to 5.2 MHz | 3.69 (ss) to 4.30 MHz (ff) | 3.82 (ss) to 4.46 MHz (ff) | met |
| static_offset | ≤ 30 ps | 26.5 ps (ff) | 18.2 ps (ss, seed 15) | met |
| static_offset_stretch | ≤ 10 ps (stretch) | no row then | 18.2 ps (ss, seed 15) | unmet |
| pfd_reset_hold | ≥ 1 | 1 (every corner) | 1 (every corner) | met |
| mmd_retime | 0 | 0 (every corner) | 0 (every corner) | met |
| mmd_retime_divisions | ≥ 50 | 51 (every corner) | 51 (every corner) | met |
| mmd_margin | ≥ 1 | 1.19 (ss) | 1.30 (ss) | met |
| matching_pump | ≤ 5 % | 0.94 % (tt) | 0.94 % (tt) | met |
| matching_ical | ≤ 5 % | 2.10 % (ss) | 2.04 % (ss) | met |
| matching_iunit_r | ≤ 20 % | 7.87 % (tt) | 7.87 % (tt) | met |
| matching_startup | ≤ 200 ns | 3.63 ns (tt) | 3.63 ns (tt) | met |
| matching_pulse_balance | ≤ 5 ps | 2.54 ps (ss) | 2.53 ps (ss) | met |

The jitter by source (ps rms, 10 kHz to 100 MHz, estimate from simulated sensitivities and device noise) at
N = 19, the case that sets the integer row. On the half-gain ring it is set at ss. R1 falls to 50 to 57 % of its
earlier figure, R3 to 35 to 40 % and the pump and bias to 69 to 72 %.

| source | earlier cells, tt (sets the row) | earlier cells, ss | half-gain ring, tt | half-gain ring, ss (sets the row) |
|---|---|---|---|---|
| band, trim, K_vco | 9, 3, −8.86 GHz/V | 3, 6, −6.51 GHz/V | 8, 3, −4.53 GHz/V | 3, 5, −3.79 GHz/V |
| crossover | 3.79 MHz | 3.59 MHz | 3.80 MHz | 3.66 MHz |
| R1 | 1.73 | 1.64 | 0.87 | 0.93 |
| R3 | 1.52 | 1.46 | 0.54 | 0.58 |
| pump and bias | 0.92 | 0.79 | 0.64 | 0.56 |
| ring (of it, the bypass) | 0.35 | 0.46 | 0.34 (0.17) | 0.47 (0.17) |
| reference input, detector and divider | 0.07 | 0.10 | 0.07 | 0.10 |
| total | 2.50 | 2.38 | 1.25 | 1.32 |

At ff N = 19 gives 1.105 ps on the half-gain ring (R1 0.76, R3 0.46, pump and bias 0.60, ring 0.28 ps), against
2.22 ps on the earlier cells, and the row's figure there, 1.15 ps, is set at N = 24.

The ring's gain measured at the lock points of the loop rows (GHz/V, schematic, from the blocks bench):

| corner | N = 19 | N = 21.5 | N = 24 |
|---|---|---|---|
| tt, earlier cells (±5 mV) | −8.86 (band 9) | −9.43 (band 7) | −10.07 (band 6) |
| tt, half-gain ring (±10 mV) | −4.53 (band 8) | −5.01 (band 7) | −5.34 (band 6) |
| ss, earlier cells | −6.51 (band 3) | −6.26 (band 2) | −7.69 (band 0) |
| ss, half-gain ring | −3.79 (band 3) | −3.94 (band 2) | −3.94 (band 1) |
| ff, earlier cells | −9.62 (band 15) | −11.79 (band 14) | −12.55 (band 12) |
| ff, half-gain ring | −4.69 (band 14) | −6.30 (band 13) | −7.23 (band 12) |

The pump's levels on the sink at V_M (codes 0 and 15) and I_cal, from the pump and blocks benches (schematic):

| corner | earlier cells: levels, I_cal | doubled pump: levels, I_cal |
|---|---|---|
| tt | 8.21 to 39.11 µA, 17.01 µA | 16.42 to 78.22 µA, 34.03 µA |
| ss | 6.65 to 30.80 µA, 13.59 µA | 13.30 to 61.56 µA, 27.19 µA |
| ff | 10.80 to 51.61 µA, 22.42 µA | 21.61 to 103.23 µA, 44.83 µA |

The static offset (ps, schematic). The earlier bench took its side points at V_M ± 30 mV and its seeds at ss, and
the present one at the ends of each lock band's lock range and at the corner of the largest nominal figure, which
is ss in this run.

| corner | earlier cells: nominal, seeds | half-gain ring: nominal, seeds | at the loop's preset, earlier and now |
|---|---|---|---|
| tt | 17.0 (lock point of N = 19) | 6.2 (low end of N = 19) | 6.6, −0.6 |
| ss | 13.6 (high end of N = 19); 22.2 (seed 15) | 13.3 (high end of N = 19); 18.2 (seed 15) | 6.3, 6.2 |
| ff | 26.5 (lock point of N = 19) | 8.5 (high end of N = 21.5) | 16.0, 2.6 |

The benches' own `cpu_s` in CPU-minutes. The earlier figures are from the clean-clone CI run of commit a954171 on
eight cores, and the new ones from the sign-off run of commit f773db0 in a work tree, beside other work on the
machine, so they compare only roughly (CPU time below).

| bench | earlier: tt | ss | ff | half-gain ring: tt | ss | ff |
|---|---|---|---|---|---|---|
| blocks | 15.4 | 28.5 | 16.8 | 14.5 | 24.5 | 15.0 |
| loop (split) | 16.7 | 14.4 | 17.6 | 14.6 | 12.8 | 15.1 |
| matching | 18.1 | 1.1 | 1.4 | 14.1 | 1.1 | 1.2 |
| offset (one command now, 22.5 in all) | 5.9 | 13.6 | 5.6 | 5.9 | 11.2 | 5.4 |
| pump | 1.5 | 1.3 | 1.4 | 1.7 | 1.3 | 1.3 |
| mmd | 3.9 | 4.3 | 3.6 | 3.4 | 3.7 | 3.2 |
| logic (no corners) | 2.8 |  |  | 2.6 |  |  |
| flow (no corners) | 15.9 |  |  | 14.4 |  |  |
| fault gain_step_resistor (pump bench) | 1.5 | 1.4 | 1.3 | 1.4 | 1.2 | 1.1 |
| fault modulator_hold_run (logic bench) | 2.5 |  |  | 2.2 |  |  |
| fault route_iteration_limit (flow bench) | 7.8 |  |  | 6.3 |  |  |
| all benches and faults | 204.3 | | | 179.1 | | |

### Closed loop on transistors, N = 21.5

The loop bench (`make loop`) runs the whole transistor deck for 120 reference cycles from preset codes and
voltages, with the divider edge 250 ps behind the reference, and then the same start in the loop model. Where the
whole deck takes over 30 CPU-minutes, two runs serve in its place: a settling run with the ring and dividers
behavioural, fitted at the corner, and ten reference cycles on transistors alone, started from the same 250 ps
error. Every corner runs that split in CI. The specification allows it where the whole deck takes over 30
CPU-minutes, and every whole deck on the earlier cells did: 44.2 CPU-minutes at tt and 47.0 at ff with the
bench's two probes, each timed on a core of its own (below), and 31.5 at ss beside other runs. The sign-off's CPU
budget has no room for one in any case. `make loop-whole` runs the whole deck at a corner for the record. On the
half-gain ring and doubled pump with V_M at 0.464·VDD it was run at tt (below) and took 40.9 CPU-minutes with its
probes, so the split stays. With V_M on the header's gain peak it was started at tt on a clean clone of commit
a8fb929 and stopped at the bench's 60 minutes of wall time beside the wire-load runs, so no whole deck has run to
its end on the present cells.

| row | limit | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| lock_frequency | ≤ 100 ppm | 43.0 ppm | 25.0 ppm | 63.7 ppm | settling run | schematic, ring and dividers behavioural |
| lock_phase | ≤ 50 ps | 9.7 ps | 4.2 ps | 15.4 ps | settling run | schematic, ring and dividers behavioural |
| lock_count | 0 | 0 of 10 | 0 of 10 | 0 of 10 | transistor run | schematic |
| power_analog (tt) | ≤ 30 mW | 8.95 mW | | | tt transistor run | schematic |
| model_agreement | ≤ 20 % | 3.1 % | 2.8 % | 3.8 % | same start in the model | model against schematic |
| wrong-sign corrections (own figure) | | 0 of 9 | 0 of 10 | 0 of 9 | transistor run | schematic |

Loop bench of the sign-off run of commit e4387c5 (schematic), with V_M on the header's gain peak; the run of commit
a8fb929, whose decks had no guesses for the calibration reference's diode nodes, read 42.1, 26.0 and 63.1 ppm and
9.6, 4.2 and 15.4 ps. The lock_typical rows take the tt figures. The preset at ff is now band 14 at 0.264 V (band 13 at 0.337 V before), which moves the
ff figures most. With V_M at 0.464·VDD (run of commit f773db0) the same split gave 40.9, 24.0 and 45.0 ppm, 9.6,
3.8 and 6.8 ps, 8.89 mW at tt and a model agreement of 3.0, 2.8 and 1.8 %; on the earlier cells (CI run of commit
a954171) 52.5, 19.0 and 52.6 ppm, 9.6, 3.6 and 6.1 ps, 8.33 mW at tt and 4.2, 2.0 and 3.7 %. The transistor runs
read 5.71 mW at ss and 15.35 mW at ff. In the transistor decks the ring with rst held ran −139, −1890 and +2122
ppm from the ring deck at the same voltage at tt, ss and ff, which the bench takes out by moving its start voltage
once.

The first column is the whole deck at tt on the half-gain ring and doubled pump, `make loop-whole CORNER=tt` on a
clean clone of commit 2f10c4b (the cells of commit f773db0). Its first 24 minutes shared the machine with the
crossings' runs and a wire-load run, and from then on it was held to a core of its own, so its CPU time is an upper
bound. The other columns are of the earlier cells of commit 9c2a17d.

| whole deck, 120 cycles (schematic, outside CI) | tt, half-gain ring | tt, earlier | ss, earlier | ff, earlier |
|---|---|---|---|---|
| frequency error | −47.7 ppm | −72.1 ppm | −18.3 ppm | −70.1 ppm |
| phase error | −9.72 ps | −11.95 ps | −1.8 ps | −8.26 ps |
| count errors | 0 of 120 | 0 of 120 | 0 of 120 | 0 of 120 |
| wrong-sign corrections | 0 of 104 | 0 of 107 | 0 of 93 | 0 of 106 |
| power | 8.84 mW | 8.28 mW | 5.70 mW | 13.01 mW |
| model agreement | 4.6 % | 8.2 % | 1.1 % | 7.8 % |
| CPU: deck, with probes, whole bench | 38.4, 40.9, 43.1 min | 41.2, 44.2, 47.3 min | 29.0, 31.5 min | 43.7, 47.0, 49.6 min |
| wall time of the bench | 44:53 | 47:23 | | 49:44 |

Against the split on the same cells (40.9 ppm and 9.6 ps at tt) the whole deck reads 47.7 ppm and 9.7 ps.

The earlier whole decks at tt and ff ran on the cells of commit 9c2a17d from a clone of commit b13e1ce
with the split's corner list emptied, which is what `make loop-whole` does now, as `signoff sim
signoff/stofrac.toml loop --corner C`, tt pinned to one core and ff to another with no other run on either core
(helpers' editing, pytest and single benches ran on the other six). Every figure equals that of the earlier runs of
commit ee035b4 on the same cells to the digits printed there; the deck's CPU time is 11 to 12 minutes longer than
those runs read beside other work, and the bench's own cpu_s adds the ring and pump runs that place the preset. The ss column is from a copy of commit 17e7e43
with the pump of commit 9c2a17d, beside a CI run. At ss on the one-stage pump the whole deck settled 44.1 ps late
with 24 of 117 corrections of the wrong sign (CI run of commit f1603d7). The offset bench reads +6.3 ps at the
loop bench's preset at ss and the whole deck −1.8 ps (screened figure against the loop's phase error at the end
of 120 cycles, both schematic). The Loop bench page has the definitions, the runs of the whole deck and the
earlier runs.

![lock transient](plots/lock_tt.png)

### Pump and static offset

The pump's balance amplifier holds its dummy node at the output's voltage, so the sink and source switches'
internal nodes hand over without charging the filter. It has two stages, NMOS and PMOS input pairs of sixteen
1-fin devices a side in parallel, mirrors of stacked devices, its zero on the dummy, and one dummy switch a side of
the output switch's size (Pump page). The one-stage amplifier that it replaced held the dummy 19 to 80 mV off the
output at ss, and its pulse pairs left up to 2.8 fC on the filter, so the loop at ss settled 44.1 ps late and its
static offset reached 92.5 ps at seed 6 (sign-off run of commit 17e7e43, schematic). Two attempts are recorded
in the cp failure notes.

The offset bench (`signoff sim signoff/stofrac.toml offset`) runs tt, ss and ff in one command. At each corner it
runs the logic's band search, gain counts and trim on the ring deck for N = 19, 21.5 and 24, and finds the divider
lag at which the joined detector, pump, filter and calibration reference leave no net charge per reference cycle
at each lock point and at both ends of each lock band's lock range, in the same band and trim. An end of the lock
range is where the ring deck reaches the geometric midpoint to the neighbouring band at V_M, 35 to 68 mV from V_M
in this run. At the corner whose nominal figure is the largest it screens seeds 1 to 16 of 10 mV offsets on every
device at the worst nominal point, and runs the three worst again at the full step. The short pump bench (`signoff sim signoff/stofrac.toml pump`) reads the
16 levels on the sink at V_M and runs the logic's band search and trim at N = 21.5 on the ring there, and its
bandwidth is a row of the model, which the planted pump fault moves.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| static_offset (own row) | ≤ 30 ps | 24.2 ps (seed 2) | 11.3 ps | 11.7 ps | schematic |
| static_offset_stretch (own row, stretch) | ≤ 10 ps | 24.2 ps (seed 2) | | | schematic |
| static offset at the loop's preset (information, screened) | | −0.7 ps | 6.1 ps | 0.8 ps | schematic |
| pump_step_min, pump_step_max (own rows) | 10.5 to 11.5 % | 10.94 to 10.98 % | 10.64 to 10.78 % | 10.97 to 11.00 % | schematic, sink at V_M |
| pump_bandwidth (own row) | 2.8 to 5.2 MHz | 4.10 MHz | 3.82 MHz | 4.44 MHz | model on the schematic's pump levels and ring gain |

Offset and pump benches of the sign-off run of commit a8fb929 (schematic), with V_M on the header's gain peak.
The static offset rows take the largest magnitude over the three corners and the seeds, which the bench prints
once (24.2 ps, set at tt). The nominal figures are 13.4 ps at tt (low end of N = 21.5's lock range, screened),
11.3 ps at ss and 11.7 ps at ff, so the seeds ran at tt. There the worst nominal point is the low end of N = 24's
lock range (band 6, trim 4, 0.2490 V, −1.1 ps at the full step against −19.6 ps screened). Over seeds 1 to 16 the
screen reads −5.1 to −41.0 ps there, and the three worst seeds at the full step give −24.2 (seed 2), −9.3 (seed 4)
and −9.2 ps (seed 1). The lock ranges at tt now reach 0.25 V, 25 mV lower than with V_M at 0.464·VDD, where the
output switches leave more charge. With V_M at 0.464·VDD the row read 18.2 ps (ss, seed 15; sign-off run of
commit f773db0), and on the earlier cells, with side points at V_M ± 30 mV and the seeds always at ss, 26.5 ps
at ff (CI run of commit a954171). The two earlier benches took different side points, so their
nominal figures compare only roughly. The pump deck (`benches/pump.sp`) starts at its
operating point at the code and voltage under test, so it reads a settled pump; I_cal has its own deck
(`benches/ical.sp`). The pump's 16 levels are 16.42 to 78.22 µA at V_M at tt (8.21 to 39.11 µA on the earlier
cells), and the steps did not move beyond their fourth digit. Over the 16 codes at 0.20 V, V_M and 0.45 V the
source lies within 1.62 % of the sink at every corner and crossing (ff, code 15 at 0.45 V), against 2.2 % on the
earlier levels (scratch sweeps, Pump page).

### Blocks bench

The blocks bench (`make model`) measures every block at the corner, fits the model to those measurements and
runs it: the range rows from the ring's 16 bands over the control window, the loop rows from the model's band
search and trim at N = 19 to 24 in quarters and at the targets on both sides of each band change of the search,
with I_cal at ±5 % of its design ratio (25 or 27 cases a corner), and the lock time from a cold start with C1 at
0 V at N = 19, 21.5 and 24. The loop rows take the ring's gain measured on the schematic at each case's lock band
and voltage, from a ring run 10 mV either side, and never the slope of a fitted curve. Blocks bench of the
sign-off run of commit a8fb929. The earlier figures at each corner are on the Blocks bench page.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| range_low | ≤ 4.75 GHz | 2.33 GHz | 1.40 GHz | 4.14 GHz | schematic |
| range_high | ≥ 6.0 GHz | 10.80 GHz | 6.81 GHz | 17.26 GHz | schematic |
| band_overlap | ≥ 20 % | 88 % | 65 % | 128 % | schematic |
| phase_margin | ≥ 55° | 62.75° | 59.61° | 65.24° | model on the measured gain |
| bandwidth | 2.8 to 5.2 MHz | 4.53 MHz | 3.18 MHz | 4.68 MHz | model on the measured gain |
| lock_time | ≤ 15 µs | 11.42 µs | 12.51 µs | 11.42 µs | model |
| reference_spur (ss) | ≤ −35 dBc | | −88.1 dBc | | schematic detector and pump, with the ring's measured gain |
| fractional_spur | ≤ −35 dBc | −75.2 dBc | −64.9 dBc | −62.4 dBc | model with the fitted pump, the measured detector pulses and the pulse pair's charge |
| jitter_integer | ≤ 3 ps (stretch 1.5) | 1.25 ps | 1.28 ps | 1.20 ps | estimate from simulated sensitivities and device noise |
| jitter_fractional | ≤ 14 ps (stretch 12) | 2.12 ps | 1.74 ps | 2.76 ps | estimate, with the modulator's part from the model |
| ring_slope_agreement (own row) | ≤ 3 % | 0.31 % | 0.08 % | 0.65 % | model against schematic |
| bandwidth over N = 19 to 24 (information) | | 3.50 to 4.53 MHz | 3.18 to 4.10 MHz | 4.00 to 4.68 MHz | model on the measured gain |
| closed-loop −3 dB, peaking (information) | | 7.51 MHz, 0.82 dB | 5.17 MHz, 0.80 dB | 7.28 MHz, 1.11 dB | model on the measured gain |

The bandwidth is the unity-gain frequency of the open loop, as the locked limits define it. The closed-loop
−3 dB frequency of the case that sets the row and its peaking are printed beside it as information.
ring_slope_agreement is the project's row on the model's spline through the ring table against the ±10 mV pairs
at the lock points of N = 19, 21.5 and 24, the cases that the event model's rows run. The bandwidth row is set at
ss (N = 22.09, just above a band change, I_cal +5 %, band 1, trim 5, 0.377 V), 0.38 MHz inside its lower limit,
and the phase margin at ss (N = 23.25, I_cal −5 %, trim 7). The three N alone gave 3.37 to 4.65 MHz with V_M at
0.464·VDD (run of commit f773db0); the cases between them reach further from V_M in the lock range.

The reference spur is estimated at ss from the joined detector, pump, filter and calibration reference at each
lock point, with the trimmed pump level and the divider edge at the loop's static offset. The ripple on vtune at
the reference and its first four harmonics is taken to sidebands by narrowband FM with the ring's gain measured at
the lock point. The nominal devices and the worst of seeds 1 to 16 (chosen by its static offset) were run
(Reference spur page).

The fractional spur is the largest line over 64 words (16 near 0 and 16 near 1 in steps of 2⁻¹⁴, 16 around
0.5 with 0x80000, 16 drawn from a fixed seed) at N_int = 21, each 2¹⁶ reference cycles of the event-driven model
after 4096 cycles of settling, with the pump's fitted source and sink, the detector's measured pulses and the
pump's charge at coincident edges, which the blocks bench measures at the N = 21.5 lock point with one run of
the spur deck at zero lag (0.208, 0.230 and 0.440 fC at tt, ss and ff as the model takes it, against 0.146, 0.145
and 0.157 fC on the earlier cells). A line counts when it stands 12 dB over a running median of the spectrum. The
worst line is now at word 0x00240 at ff (137 kHz, −62.4 dBc), where the charge at the lower lock point is larger, and
at ss at 0x80000 (62.5 MHz, −64.9 dBc). On the
earlier cells it was at 0xFFE00 at ff (122 kHz, −62.5 dBc). The sweep takes about 18 CPU-seconds a corner
(Fractional spur page).

The jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise
analysis. The ring's phase noise comes from 20 charge kicks in one transient (its impulse sensitivity at x0, x1,
x2 and the header node) and `.noise` at its bias points, and the pump, R1 and R3 and the reference path from
`.noise` or 4kTR, each carried through the linear loop at its case's lock point with the ring's measured gain.
The worst integer case is now ss at N = 19 (band 3, trim 6, 4.01 MHz): R1 0.89 ps, R3 0.56, pump and bias
0.57, ring 0.45 (of which the bypass 0.17) and the reference path 0.11 ps, 1.28 ps in all. On the earlier cells
it was tt at N = 19, with 2.50 ps (table above). The kit's model cards carry no noise parameters, so the device
noise rests on the BSIM-CMG defaults, and that stands in `signoff/pending`. `make budget CORNER=ss` prints the
table by source and writes the plot below (Jitter estimate page). The plot is from the run of `make budget
CORNER=ss` on commit 6410168, on the earlier ring and pump, and `make budget` has not been run on the present
cells.

![phase noise by source at ss](plots/phase_noise_ss.png)

The ring's measured gain at the lock points of the loop rows is 4.44 to 5.46 GHz/V at tt, 3.37 to 4.30 at ss
and 5.09 to 7.26 at ff (8.86 to 10.07, 6.26 to 7.69 and 9.62 to 12.55 at the three N on the earlier cells).
TRIM_K 1716 is the middle of the window of constants (1522 to 1935) that kept every case inside the bandwidth row
on the first blocks runs with V_M on the header's gain peak; with V_M at 0.464·VDD it was 1646, and the earlier
cells took 3037. The blocks bench at the six crossings, which the constant was not chosen on, keeps every case
inside the row (3.35 to 4.68 MHz, Crossings page). The row once missed on the measured gain with a still earlier
ring (5.82 MHz at ff) and at −40 °C and 0.665 V with V_M at 0.464·VDD (1.18 MHz), and the Bandwidth failure
notes give each attempt.

![ring tuning at tt](plots/ring_tuning_tt.png)

### Divider

The mmd bench finds its requirement from the ring's own runs at the corner: 1.2 times the fastest ring that the
loop can reach, the bands that the band search visits at V_M for N_int 19 to 24 and the band it chooses at the low
window edge. It counts every division there with the arrival of p swept over the division period, then bisects
geometrically between 1 and 2 times the requirement, each step counting every modulus from 16 to 27. It makes
two steps, and a third wherever an input that miscounted lies more than 2^(1/8) above the highest that counted,
so the margin is read to within 9 %; where every step counts, 1.68 bounds the margin from below. Mmd bench of the
sign-off run of commit a8fb929, which takes V_M from the taps deck.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| requirement (information) | | 8.47 GHz (band 4 at V_M) | 7.63 GHz (band 0 at V_M) | 10.22 GHz (band 8 at V_M) | schematic ring |
| mmd_retime (own row) | 0 | 0 of 51 | 0 of 51 | 0 of 51 | schematic |
| mmd_margin (own row) | ≥ 1 | 1.68 | 1.30 | 1.68 | schematic |

On the half-gain ring the fastest ring that the loop can reach is a band that the search visits at V_M at every
corner, because the chosen bands run slower at the window's low edge than before. V_M on the header's gain peak
lies lower at tt and ff than 0.464·VDD did, so the visited bands run faster there and the requirements rose from
8.28 and 9.76 GHz (run of commit f773db0). At ss the divider counted every division at 9.90 GHz and missed 6 of 13
at 10.79 GHz, so its margin is 1.30 against 1.19 on the earlier cells (requirements of 8.24, 8.15 and 9.93 GHz
then, CI run of commit a954171).

At twice the wire load the requirement held at every corner on the earlier cells, with the least margin at ss
(1.00: counted at 8.128 GHz, the requirement there, and missed at 9.666 GHz; make wireload run of commit 84c5505);
the present cells' run is under Wire loads below. The logic bench has two cases in which the model's divider drops one ring edge in two above
0.98 N times the reference: both end with lock_fail and irq, and with auto_recal the logic calibrates once more
and then stays flagged.

### Matching

The matching bench runs seeds 1 to 16 of 10 mV threshold offsets, drawn for every device of every instance of
bias, pfd, cp and calref, at tt, and the decks without offsets at ss and ff. Matching bench of the sign-off run
of commit a8fb929, whose calibration reference carries the V_M diodes. These are the project's own rows.

| row | target | tt, worst seed | ss | ff | from |
|---|---|---|---|---|---|
| matching_pump (sink against source over the window) | ≤ 5 % | 0.94 % (seed 15) | 0.50 % | 0.21 % | schematic |
| matching_ical (I_cal against its design ratio) | ≤ 5 % | 0.67 % (seed 6) | 2.04 % | 0.14 % | schematic |
| matching_iunit_r (I_unit·R against design) | ≤ 20 % | 7.87 % (seed 12) | 3.26 % | 0.30 % | schematic |
| matching_startup (bias from 0 V) | ≤ 200 ns | 3.63 ns (seed 8) | 3.34 ns | 2.90 ns | schematic |
| matching_pulse_balance (up less dn at the output switch gates, nominal) | ≤ 5 ps | 0.96 ps | 2.53 ps | 0.81 ps | schematic |

With V_M at 0.464·VDD (run of commit f773db0) the bench read the same at the printed digits but I_cal at tt,
0.68 %. On the earlier pump it read 0.94, 0.45 and 0.40 % for the pump's match, 0.72 (seed 15), 2.10 and
0.22 % for I_cal, and 2.54 ps at ss for the pulse balance (CI run of commit a954171). The bias rows read
the same as there.

Each pump switch gate has its own two-inverter buffer, so the detector's four outputs see equal loads and the two
output switches get matched edges (Matching page).

### Logic

The logic bench (`make logic`) runs the control logic in Icarus under cocotb with its loops closed around the
loop model, the reset test and the modulator match. Logic bench of the sign-off run of commit a8fb929, with the
RTL's and the model's TRIM_K at 1716 and the model's parameters fitted to the blocks benches of commit cdb7456
with V_M on the header's gain peak (`tests/cases/fitted_*.json`, written by `python3 -m stofrac.models.fit`). On
the fits of the half-gain ring the case
override_in_edge lost its state: the re-placed bank leaves no case of the three corners at band 15, so its write
at cycle 1300 landed in GAIN_A, not EDGE, and the case now runs a tt ring scaled to reach band 15 through EDGE
(logic failure notes). The clean-clone CI run of commit d31bcc9 ran the logic bench on the refit with that case:
0 failures, 0 unknown outputs, 0 mismatches and 140.8 ppm. The count of checks and cases comes from the CI run of
commit 8fa0ea8, because these runs print only the failures.

| row | limit | figure | from |
|---|---|---|---|
| logic_bench | 0 | 0 failed of 705 checks in 56 cases | logic bench |
| logic_reset | 0 | 0 unknown outputs | Icarus reset test |
| modulator_match | 0 | 0 mismatches in 14 cases of 100,000 cycles | SystemVerilog against the Python reference |
| monitor_accuracy | ≤ 500 ppm | 140.8 ppm over 4.75 to 6.0 GHz | logic bench, model ring |

Every calibration ends locked or flagged. A change of OVERRIDE during calibration restarts it, and a lock not
reached within 8 windows of lock detection sets the sticky STATUS bit lock_fail and irq. With auto_recal the
logic calibrates again once for each start or DIVIDER write, and only after a calibration that ended without
CAL_FAIL and with no override set. cal_done clears with enable, and lol, cal_fail, n_error and lock_fail are
cleared by writing 1. The logic bench has cases of each path, and of a divider that drops edges (Logic bench
page).

The modulator is held at its seed while cal is high, through a synchroniser on div_clk, so no state from the band
search's fast divider edges reaches the locked loop, and the model holds and releases it at the same divider
edges. Two cases check that every division through the search takes n_int and that the 256 divisions after the
close follow the reference modulator from the seed (at ff with the even word 0x80000, and at ss). A short-gate bit
in test mode (CTRL bit 5) makes the monitor count 256 reference cycles in place of 4,096 and MONITOR returns the
gate length with the count, so a tester, or a run on the transistor ring, can read one short gate; the case
monitor_short_gate reads six rings from 4.75 to 8.27 GHz within one count.

The tone comparison at input 0.5 (Welch estimate of 16 Hann segments of 32768 samples, 50 % overlap) gives
tones at 0.25 and 0.5 cycles a sample without a seed, none above the criterion with the odd seed, and a tone at
0.25 (and a weaker one at 0.5) with dither on the last stage only. The modulator reference page gives the
criterion and the figures.

![modulator spectra](plots/mash_tones.png)

### Monitor read-back

`make bist` reads the monitor's code as a tester would: through the register bus, with test_mode and short_gate
set, on the transistor ring and div16 held at the lock point of N = 21.5, the logic in d_cosim (Monitor read-back
page). The runs of `make bist CORNER=C` on a clean clone of commit 92d284e (schematic), on the earlier cells.
`make bist` has not been run on the half-gain ring and doubled pump. It now reads at band 7 and 0.3066 V at
tt, the lock point of N = 21.5 in the present fits.

| corner | code (256-cycle gate) | frequency of the code | ring over the gate | difference |
|---|---|---|---|---|
| tt | 345 | 5.3906 GHz | 5.3813 GHz | +0.60 counts |
| ss | 344 | 5.3750 GHz | 5.3738 GHz | +0.08 counts |
| ff | 345 | 5.3906 GHz | 5.3876 GHz | +0.19 counts |

Each lies within one count of the ring (about 3,300 ppm a count). Each read took 19 to 22 CPU-minutes, so it
runs outside CI. On the model the 4,096-cycle test gate over 26 frequencies from 4.75 to 6.0 GHz reads within
157.8 ppm (model, against 500).

### Logic flow

`make flow` takes the logic through the stock OpenROAD-flow-scripts flow on its asap7 platform, with the
project's own `flow/config.mk` and `flow/constraint.sdc` only, and measures the routed block (Logic flow page).
Synthesis reads the SystemVerilog with read_slang; placement, clock trees and routing are repaired and timed at
the slow (0.63 V, 100 °C) and fast (0.77 V, 0 °C) libraries with a 5 % derate, with ref_clk at 4.0 ns, div_clk at
1.55 ns and mon_clk at 1.5 ns, and p given a whole division period. div_clk is 1.55 ns because with V_M on the
header's gain peak the band search at ff visits band 8 at 8.51 GHz (committed ff fit), and 16 divisions of 1.2
times that take 1.567 ns; it was 1.6 ns for the 8.27 GHz of the earlier cells. Flow bench of the sign-off run of
commit a8fb929, whose logic carries TRIM_K 1716. The run of commit f773db0 (TRIM_K 1646, div_clk 1.6 ns) gave
0.104 ns of setup slack, 0.018 ns of hold slack and 0.558 mW, and the CI runs of commit 8fa0ea8 and a954171 on the
logic with TRIM_K 3037 gave 0.120 ns, 0.019 ns and 0.572 mW.

| row | limit | figure | from |
|---|---|---|---|
| timing_setup | ≥ 0 ns | 0.1015 ns (slow; 0.841 ns at fast) | routed layout, extracted, each corner timed alone in OpenSTA |
| timing_hold | ≥ 0 ns | 0.0188 ns (fast; 0.044 ns at slow) | routed layout, extracted, each corner timed alone in OpenSTA |
| routing | 0 | 0 violations | detailed router |
| power_logic (tt) | ≤ 5 mW | 0.574 mW | routed layout at the typical library, with the activity of a gate-level run in fractional lock |

The power takes the switching activity of the routed netlist in the logic bench's harness: a cold start at
N = 21 + 0x5A5A5/2^20 on the tt fit, and 2,048 reference cycles from 64 cycles after LOCK, with every pin
annotated from that run. mon_clk's 1.5 ns covers a ring of 10.67 GHz, 1.25 times the fastest band that the band
search visits (8.51 GHz, band 8 at ff). The routed block had 5,369 cells (514 flip-flops) in 649 µm² at 45 % of
its core in the CI run of commit cc275b0, and the cell count was not read again since. The flow bench took
1,049 CPU-seconds in the run of commit a8fb929, beside the other benches on eight cores.

![routed logic](plots/logic_routed.png)

### Blocks and crossings

The block pages (Ring, Pump, Matching, Junction areas) carry each block's figures at tt, ss and ff. Each
block's shortest bench was also run at six crossings of the specification's ranges (slow, typical and fast
devices at −40 °C and 0.665 V, fast-hot-low supply, and passives against transistors), outside CI (Crossings
page). With V_M on the header's gain peak the blocks bench and the offset bench's nominal points were run at all
six. Every case of the blocks bench over N = 19 to 24 lies inside the bandwidth row (3.35 to 4.68 MHz at
TRIM_K 1716) with 58.0 to 65.5° of margin and 1.11 to 1.56 ps of integer jitter, and the offset bench reads 6.6
to 28.4 ps at the six (nominal devices, screened; 28.4 ps at typical-cold-low is a screened point, whose
neighbour read 5.3 ps at the full step). The margin at slow-cold and at ff with large passives is under the
stretch row's 60°, which stands in `signoff/pending` with the ring's gain, which bends by more than 8 % over the
lock range at every corner and crossing.

| block | figure at tt | testbench |
|---|---|---|
| vco | band 0 to 15 at the window edges: 10.80 to 2.33 GHz, steps 8.2 to 10.0 %, gain 4.44 to 5.46 GHz/V at the lock points of N = 19 to 24 (8.86 to 10.20 at three N on the earlier ring) | `benches/ring.sp`, `benches/vco.sp` |
| clkbuf | slower edge 8.1 ps into 20 fF at 6 GHz, duty 49.5 % | `benches/clkbuf.sp` |
| pfd | reset pulse 41.9 ps into the pump's switch buffers, no dead zone, up and dn held low while rst is high | `benches/pfd.sp`, `benches/pfd_reset.sp` |
| cp | 16 levels at V_M with steps of 10.94 to 10.98 % (16.42 to 78.22 µA, twice the earlier 8.21 to 39.11), source within 0.42 % of the sink at every code over the window (pump deck sweep outside CI, Pump page); I_cal 34.03 µA | `benches/pump.sp`, `benches/ical.sp` |
| bias | start-up 3.1 ns, I_unit·R +0.9 % | `benches/startup.sp` |
| calref | V_M 0.300 V on the header's gain peak (0.263 V at −40 °C and 0.665 V), ΔV 0.160 V, V_LO 0.214 V, V_HI 0.426 V | `benches/taps.sp` |
| mmd | every division counts at 8.47 GHz, the requirement, with p arriving over the whole period, and at 1.68 times it | `benches/mmd.sp` |
| div16 | ratio 16 every period at 17 GHz | `benches/div16.sp` |

Figures at tt from the sign-off run of commit a8fb929 (blocks, mmd and taps benches) and the block pages; the clkbuf,
bias and div16 figures are of their own benches on cells that the change left alone.

### Planted faults

Four faults are planted by the sign-off run, each a patch in `tests/faults/` applied to a copy: two in circuits,
one in the logic and one in the flow's configuration.

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| `gain_step_resistor` | the gain-step resistor R_d at half its value, so the trim counts half the ring's gain and picks a pump level about twice too high | pump_bandwidth (model) | 7.15, 6.41 and 7.92 MHz at tt, ss and ff (trim 10, 12 and 8) |
| `reset_gate_input` | the reset gate's two rst inputs tied to vss, so rst never holds the detector's latches | pfd_reset_hold | 0 at tt, ss and ff |
| `modulator_hold_run` | the hold left out of the modulator's run flag, so it starts from the seed a division early after the close | logic_bench | 2 failed checks (division 4 after the close: 23 against 21 at ff, 26 against 23 at ss) |
| `route_iteration_limit` | a debugging limit on the detailed router's iterations left in `flow/config.mk` | routing | 832 violations left |

The figures come from the faults check of the sign-off run of commit a8fb929, which caught all four (4 of 4,
257 s of wall time), with the patch of `gain_step_resistor` made for the present R_d. The run of commit f773db0
read 7.04, 6.40 and 7.24 MHz (trim 10, 12 and 7) and 789 violations. On the earlier cells the CI
runs of commits 8fa0ea8, eed1abf and a954171 caught all four, with 7.07, 6.38 and 7.05 MHz (trim 10, 13 and 7)
under `gain_step_resistor` and 845 violations under `route_iteration_limit`. Where the detailed router leaves violations, the
flow bench now stops after routing, so under `route_iteration_limit` the slack and power are not measured and
their rows fail as missing beside routing. The pump's fault is aimed at the short pump bench (about 1.5 CPU-minutes a corner) in place of the blocks
bench (about 12). A slip in the pump's level tree (the b3 branch at half its value) was tried there first
and moved no row of the model, because the trim at N = 21.5 picks codes under 8 at every corner; the step rows
read 68 to 70 % with it (Blocks page). A band segment capacitor at twice its value, caught by band_overlap, was
tried for the detector's place earlier and is not planted.

### Wire loads

`make wireload` reruns the specification's rows with every local net at 0.30 fF, twice the estimated 0.15 fF,
in a copy of the tree, and prints each row's limit, figure and margin at both loads (Wire loads page). It exits
non-zero when a built row has no figure at either load, and prints the rows listed in `signoff/pending` as
pending.

With V_M on the header's gain peak it was run as `make wireload ESTIMATED=/work/clone2/build/signoff/stofrac` on a
clean clone of commit e4387c5, with the sign-off run of commit a8fb929 as the estimated half: exit 0, 41:48 of
wall time and 227.6 CPU-minutes beside the sign-off run of commit e4387c5, every row with a figure at both loads
and inside its limit (schematic, figures at 0.30 fF against 0.15 fF):

| row at 0.30 fF | worst at 0.30 fF (at 0.15 fF) |
|---|---|
| range_low, range_high, band_overlap | 4.144 GHz ff, 6.79 GHz ss, 65.8 % ss (4.144, 6.81, 65.4) |
| phase_margin, bandwidth | 59.44° ss, 3.175 MHz ss (59.61, 3.185) |
| jitter_integer, jitter_fractional | 1.33 ps ss, 2.80 ps ff (1.28, 2.76) |
| lock_frequency, lock_phase | 63.4 ppm ff, 15.7 ps ff (63.1, 15.4) |
| static_offset | 16.0 ps ss, seed 15 (24.2 at tt, seed 2) |
| mmd_margin | 1.00 ss (1.30) |
| pump_bandwidth, ring_slope_agreement | 4.36 MHz ff, 0.44 % ff (4.44, 0.65) |

The first attempt, on a clean clone of commit a8fb929, stopped on the loop bench at tt at twice the load, whose
transistor deck found no operating point; the loop decks now guess the calibration reference's diode nodes (loop
failure notes), which moved the loop rows at 0.15 fF in their fourth digit (the sign-off run of commit e4387c5,
from which the datasheet comes). The estimated half above is the run of commit a8fb929, so its loop rows are of
the decks without those guesses.

With V_M at 0.464·VDD it was run as `make wireload ESTIMATED=build/signoff/stofrac` on a clean
clone of commit fc819fd, with the sign-off run of commit f773db0 (the same cells) as the estimated half, partly
beside a run of the whole deck. It did not end: at twice the load the blocks bench at ff stopped on the ring's
impulse deck, whose operating point failed at band 12 and 0.3327 V, so the rows of the blocks bench had no figure
at ff and the command exited with an error. Every other bench and corner gave its doubled figures, all inside
their rows (schematic, figures at 0.30 fF against 0.15 fF):

| row at 0.30 fF | tt | ss | ff |
|---|---|---|---|
| range_high, band_overlap | 10.77 GHz, 88.6 % (10.80, 87.9) | 6.79 GHz, 65.8 % (6.81, 65.4) | no figure |
| phase_margin, bandwidth | 62.81°, 4.52 MHz (62.80, 4.52) | 60.04°, 3.33 MHz (60.01, 3.37) | no figure |
| jitter_integer | 1.32 ps (1.25) | 1.37 ps (1.32) | no figure |
| lock_frequency, lock_phase | 40.8 ppm, 9.9 ps (40.9, 9.6) | 25.6 ppm, 4.0 ps (24.0, 3.8) | 44.8 ppm, 7.0 ps (45.0, 6.8) |
| mmd_margin | 1.30 (1.68) | 1.00 (1.30) | 1.54 (1.68) |
| static_offset (bench over the three corners) | 16.7 ps (18.2) | | |

The impulse deck now runs once more with x0 held at 0.30 of the supply where its operating point fails (vco
failure notes). `make wireload ESTIMATED=build/signoff/stofrac` then ran end to end on a clean clone of commit
74d4fb1, with the CI run of commit a711e31 as the estimated half: exit 0, 21:49 of wall time, 148.3 CPU-minutes,
every row with a figure at both loads and inside its limit; the impulse deck at ff went through on its second start.
At 0.30 fF range_low reads 4.144 GHz (ff), range_high 6.79 GHz (ss), band_overlap 65.8 % (ss), phase_margin
60.04° (ss), bandwidth 3.33 to 4.67 MHz, jitter_integer 1.37 ps (ss), static_offset 16.7 ps (ss, seed 15) and
mmd_margin 1.00 (ss). The table below is of the earlier cells.

On the earlier cells it was last run as one command, `make wireload ESTIMATED=build/signoff/stofrac`, on the clean clone of
commit 92d284e right after its CI run, whose run gave the estimated half: exit 0, 30:19 of wall time, 190.5
CPU-minutes, with every row's figure at both loads; the table below and the datasheet's come from it. Against
the run of commit 84c5505 the figures moved only in their last printed digit (the fractional spur at 0.30 fF
−62.19 against −62.2 dBc, I_cal's matching at 0.30 fF 2.1 against 2.099 %), and the flow's four rows and the
three stretch rows, built since, now have figures. Its first attempt on that clone lost the matching bench at tt to the
bench's 20-minute time-out, while three read-back runs and a release run shared the machine. The earlier run on
commit 84c5505 took 19:25 and 135.8 CPU-minutes (943 decks checked at each load). The first end-to-end run, on
commit 9c2a17d, lost the blocks and pump rows at tt at twice the load, where the earlier pump deck stopped under
trap integration (cp failure notes). The four rows of the logic's flow come from the routed
logic's own extracted wires, which the analog wire-load setting does not change, so they are equal at both loads.

The divider counts every division at its requirement at both loads. Its highest counting input is 13.86, 9.69
and 16.70 GHz at tt, ss and ff at 0.15 fF against requirements of 8.24, 8.15 and 9.93 GHz, and 9.79, 8.13 and
14.02 GHz at 0.30 fF against 8.23, 8.13 and 9.91 GHz (the ring runs a little slower there). At ss at twice the
load both steps of the bisection miscount (11.50 and 9.67 GHz, 6 of 14 divisions in that run), so its margin
read 1.00. The bisection now makes a third step there: the mmd bench at ss with every local net at 0.30 fF (run
of `signoff sim signoff/stofrac.toml mmd --corner ss` on commit 8c771f6, schematic) miscounted 6 of 13 divisions
at 11.50, 9.67 and 8.86 GHz, so the margin is 1.00 and the divider's highest counting input lies below 1.09 times
the requirement. The same six divisions count one short at every step; they carry the odd moduli. ring_slope_agreement loses most at twice the load (2.51 % at ff against 3 %).

| row | limit | unit | worst at 0.15f | where | margin | share | worst at 0.3f | where | margin | share | margin move | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 4.75 | GHz | 4.212 | ff | 0.5381 | 11.3 % | 4.211 | ff | 0.5389 | 11.3 % | 0.00083 |  |
| range_high | at least 6 | GHz | 6.791 | ss | 0.7909 | 13.2 % | 6.773 | ss | 0.7734 | 12.9 % | -0.01753 |  |
| band_overlap | at least 20 | % | 224 | ss | 204 | 1020.0 % | 224.9 | ss | 204.9 | 1024.7 % | 0.935 |  |
| reference_spur | at most -35 | dBc | -82.08 | ss | 47.08 |  | -81.84 | ss | 46.84 |  | -0.2467 |  |
| fractional_spur | at most -35 | dBc | -62.5 | ff | 27.5 |  | -62.19 | ff | 27.19 |  | -0.3127 |  |
| phase_margin | at least 55 | deg | 65.14 | ss | 10.14 | 18.4 % | 65.2 | ss | 10.2 | 18.6 % | 0.0679 |  |
| bandwidth | 2.8 to 5.2 | MHz | 3.079 | ss | 0.2793 | 10.0 % | 3.051 | ss | 0.2514 | 9.0 % | -0.02782 |  |
| jitter_integer | at most 3 | ps | 2.503 | tt | 0.4966 | 16.6 % | 2.563 | tt | 0.4374 | 14.6 % | -0.05925 |  |
| jitter_fractional | at most 14 | ps | 3.541 | ff | 10.46 | 74.7 % | 3.622 | ff | 10.38 | 74.1 % | -0.08097 |  |
| jitter_fractional_stretch | at most 12 (stretch) | ps | 3.541 | ff | 8.459 | 70.5 % | 3.622 | ff | 8.378 | 69.8 % | -0.08097 |  |
| lock_time | at most 15 | us | 12.51 | ss | 2.492 | 16.6 % | 12.51 | ss | 2.492 | 16.6 % | 0 |  |
| monitor_accuracy | at most 500 | ppm | 140.8 | tt | 359.2 | 71.8 % | 140.8 | tt | 359.2 | 71.8 % | 0 |  |
| power_analog | at most 30 | mW | 8.327 | tt | 21.67 | 72.2 % | 8.349 | tt | 21.65 | 72.2 % | -0.02215 |  |
| power_logic | at most 5 | mW | 0.5718 | tt | 4.428 | 88.6 % | 0.5718 | tt | 4.428 | 88.6 % | 0 |  |
| model_agreement | at most 20 | % | 4.222 | tt | 15.78 | 78.9 % | 4.092 | tt | 15.91 | 79.5 % | 0.1294 |  |
| lock_typical_frequency | at most 100 | ppm | 52.48 | tt | 47.52 | 47.5 % | 48.62 | tt | 51.38 | 51.4 % | 3.857 |  |
| lock_typical_phase | at most 50 | ps | 9.558 | tt | 40.44 | 80.9 % | 8.677 | tt | 41.32 | 82.6 % | 0.8806 |  |
| lock_typical_count | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| lock_frequency | at most 100 | ppm | 52.62 | ff | 47.38 | 47.4 % | 49.34 | ff | 50.66 | 50.7 % | 3.278 |  |
| lock_phase | at most 50 | ps | 9.558 | tt | 40.44 | 80.9 % | 8.677 | tt | 41.32 | 82.6 % | 0.8806 |  |
| lock_count | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| logic_bench | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| logic_reset | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| modulator_match | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| timing_setup | at least 0 | ns | 0.1197 | tt | 0.1197 |  | 0.1197 | tt | 0.1197 |  | 0 |  |
| timing_hold | at least 0 | ns | 0.0193 | tt | 0.0193 |  | 0.0193 | tt | 0.0193 |  | 0 |  |
| routing | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| jitter_integer_stretch | at most 1.5 (stretch) | ps | 2.503 | tt | -1.003 | -66.9 % | 2.563 | tt | -1.063 | -70.8 % | -0.05925 |  |
| bandwidth_stretch | 3.4 to 4.6 (stretch) | MHz | 3.079 | ss | -0.3207 | -9.4 % | 3.051 | ss | -0.3486 | -10.3 % | -0.02782 |  |
| phase_margin_stretch | at least 60 (stretch) | deg | 65.14 | ss | 5.137 | 8.6 % | 65.2 | ss | 5.204 | 8.7 % | 0.0679 |  |
| ring_slope_agreement | at most 3 | % | 0.803 | ss | 2.197 | 73.2 % | 2.514 | ff | 0.4858 | 16.2 % | -1.711 |  |
| pump_step_min | at least 10.5 | % | 10.64 | ss | 0.1439 | 1.4 % | 10.64 | ss | 0.1439 | 1.4 % | 0 |  |
| pump_step_max | at most 11.5 | % | 11 | ff | 0.4983 | 4.3 % | 11 | ff | 0.4984 | 4.3 % | 0.0001 |  |
| pump_bandwidth | 2.8 to 5.2 | MHz | 3.688 | ss | 0.8879 | 31.7 % | 3.677 | ss | 0.8774 | 31.3 % | -0.01054 |  |
| static_offset | at most 30 | ps | 26.5 | ff | 3.502 | 11.7 % | 21.7 | ff | 8.295 | 27.7 % | 4.794 |  |
| pfd_reset_hold | at least 1 |  | 1 | tt | 0 | 0.0 % | 1 | tt | 0 | 0.0 % | 0 |  |
| mmd_retime | at most 0 |  | 0 | tt | 0 |  | 0 | tt | 0 |  | 0 |  |
| mmd_retime_divisions | at least 50 |  | 51 | tt | 1 | 2.0 % | 51 | tt | 1 | 2.0 % | 0 |  |
| mmd_margin | at least 1 |  | 1.189 | ss | 0.1892 | 18.9 % | 1 | ss | 0 | 0.0 % | -0.1892 |  |
| matching_pump | at most 5 | % | 0.9354 | tt | 4.065 | 81.3 % | 0.9421 | tt | 4.058 | 81.2 % | -0.0067 |  |
| matching_ical | at most 5 | % | 2.101 | ss | 2.899 | 58.0 % | 2.1 | ss | 2.9 | 58.0 % | 0.001 |  |
| matching_iunit_r | at most 20 | % | 7.865 | tt | 12.13 | 60.7 % | 7.865 | tt | 12.13 | 60.7 % | 0 |  |
| matching_startup | at most 200 | ns | 3.63 | tt | 196.4 | 98.2 % | 3.683 | tt | 196.3 | 98.2 % | -0.053 |  |
| matching_pulse_balance | at most 5 | ps | 2.535 | ss | 2.465 | 49.3 % | 2.742 | ss | 2.258 | 45.2 % | -0.207 |  |

### Release

The release run, `signoff run signoff/stofrac.toml --release`, applies the sign-off's release bars, under which an
open item fails. It was not run with V_M on the header's gain peak; no release is cut from these cells yet. With
V_M at 0.464·VDD it was run alone on a clean clone of commit 23eaf93 after
`make build` (the code of the green CI run of commit a711e31; the commits between change only documents, the open
items and the datasheet): `SIGNOFF PASS`, with 40 of 40 rows and 4 of 4 planted faults, in 25:27 of wall time,
and a values.csv identical to that of the CI runs of commits a711e31 and d31bcc9. Under the release bars no open
item failed, because every item in `signoff/pending` is the project's own; the stretch rows bandwidth_stretch and
static_offset_stretch stay unmet with the figures above, and jitter_integer_stretch and phase_margin_stretch are
met. On the earlier cells its first run, on a clean clone of commit 96b8592 after `make build`, did not end in a verdict of
the design: the blocks bench at ss had not finished after its 30 minutes, because three read-back runs and a
wire-load run were sharing the machine with it, so every blocks row at ss read no figure. Every other bench and
corner had given its figures, and the run was stopped in its planted-fault check. It was made again alone on a
clean clone of commit 34a58fe after `make build`: `SIGNOFF PASS`, with 40 of 40 rows and 4 of 4 planted faults,
and a values.csv identical to that of the CI run of commit 92d284e. Under the release bars no open item failed,
because every item in `signoff/pending` is the project's own (later work, the stretch rows that gate nothing, the
CPU budget), and the stretch rows jitter_integer_stretch and bandwidth_stretch stay unmet with the figures above.

### CPU time

CI gives `.ci/run` 120 minutes, and its machine may have two cores in place of eight. The budget is therefore
judged on the worse of two clean-clone runs, one on eight cores and one held to two (`taskset -c 0,1 bash
.ci/run`): at most 150 CPU-minutes of user and system time, and at most 80 minutes of wall time on two cores.
`.ci/run` prints its own user and system time at its end, and that is the figure counted. The runs below were
made on clean clones with `../shared` beside them, an empty HOME and CI=true, under `/usr/bin/time -v`, one after
the other. Commit 48d1feb adds only the `ci-cpu-150` row of `signoff/pending` to commit eed1abf.

| run | commit | CPU (user + system) | wall | result |
|---|---|---|---|---|
| eight cores, half-gain ring and doubled pump | a711e31 | **163.8 min** (161.1 + 2.6) | 26:29 | exit 0, `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4, datasheet check passed |
| eight cores, half-gain ring and doubled pump | d31bcc9 | **180.9 min** (178.1 + 2.8) | 28:53 | `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4; `make test` exit 2, its datasheet check failing on power_logic (below) |
| eight cores | a954171 | **208.8 min** (205.6 + 3.2) | 34:45 | exit 0, `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4, datasheet check passed |
| eight cores | 92d284e | 206.0 min (202.8 + 3.2) | 35:00 | exit 0, `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4 |
| eight cores | eed1abf | **188.5 min** (185.5 + 3.0) | 31:05 | exit 0, `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4 |
| two cores (`taskset -c 0,1`) | 48d1feb | **193.0 min** (190.2 + 2.8) | 97:47 | exit 0, `SIGNOFF PASS`, 40 of 40 rows, faults 4 of 4 |
| eight cores, before the cuts | ab96e60 | 191.7 min | 32:31 | `SIGNOFF PASS` |
| two cores, before the cuts | ab96e60 | 195.2 min | 98:58 | `SIGNOFF PASS` |

The run of commit 92d284e, which adds the monitor read-back, the datasheet and the package's layers, was made
the same way after the whole decks and the read-back's first runs had ended, with only editing and two pytest runs
of about 30 CPU-seconds beside it; its values.csv is identical to that of the run of commit eed1abf, and every
bench took 2 to 20 % more CPU than there (benches and faults 201.6 CPU-minutes against 184.1). No two-core run
was made of it. The last run, of commit a954171 (the datasheet and its check in `make test`), was made the same
way with nothing beside it: the same values.csv again, the datasheet's table of rows equal to the run's figures,
and 208.8 CPU-minutes, over both the 150 of this budget and 170. Neither the CPU nor the two-core wall time is
within the budget, so `ci-cpu-150` stands in
`signoff/pending` with these figures. The benches now make
fewer and shorter deck runs (below), but every deck took more CPU in these runs than the same deck run earlier
the same day with fewer jobs beside it: the loop bench's transistor run at tt took 272 CPU-seconds in the
eight-core run against 199 and 233 for the identical deck in two single-bench runs, and the blocks bench's 124 ring runs at
ss averaged 3.03 against 2.71 CPU-seconds. The same benches took 157.5 CPU-minutes in the clean-clone run of
commit cc275b0 and 211.5 in a run of commit 8fa0ea8, so the machine's speed alone moves the figure by a third,
and the cuts below are smaller than that spread. Held to two cores the run took 97:47 of wall time, over the 80 minutes of the budget and within CI's 120; on two cores the wall time is about half the CPU, so 80 minutes needs about 155 CPU-minutes there.

Every figure of the eight-core run equals the tables above at their printed digits. Compared with single-bench
runs of the code before the cuts, the figures that moved did so in their fifth or sixth digit, through the
larger time steps of the taps and pump decks: pump_step_min at tt 10.9439 to 10.9438 %, pump_bandwidth at tt
3.96211 to 3.9621 MHz, the blocks bench's bandwidth at tt 3.78615 to 3.78614 MHz, the worst fractional spur at tt
−78.715 to −78.737 dBc (its row is set at ff, −62.505 dBc, unchanged), and model_agreement at tt 4.22165 to
4.2216 %. The divider's third bisection step adds a run at ss and changes no figure of the run at the estimated
wire load.

Three rounds of cuts were made, each measured with one bench at one corner on a shared machine:

| round | what was cut | saving, CPU-minutes a CI run |
|---|---|---|
| work run twice | the matching bench runs every point of a seed in one pump deck, with one gain step for all (104 to 34 decks at tt, figures equal) | about 4.4 |
| | the loop bench's retuned probe stops just past the first divider edge after the hold (waveforms of the runs byte-identical) | about 2.7 |
| | the detector and divider latency decks end after their last measured edge; the blocks bench's pulse-pair charge run at ss is the reference spur's zero-lag run at that point (figures equal) | about 1.1 |
| | the mmd bench runs the ring only for the band search of N_int 24, which reaches the fastest band of any, and its bisection decks end at the last scheduled edge; the third bisection step adds about 0.5 at ss | about 0.1 net |
| | the flow bench stops after detailed routing where the router leaves violations, so the layout fault's run skips the finish, timing and gate-level run (clean flow unchanged to the byte) | about 1.1 |
| largest time steps | the taps deck at 200 ps in place of 50 ps (no tap moved by 0.3 µV) and the pump deck at 200 ps in place of 100 ps (levels within 60 ppm), in every bench that runs them | about 9 |
| the router | M2 derated 60 % and 80 % in global routing, the top routing layer at M5, and the CUGR global router: no setting cut the detailed router's CPU beyond its run-to-run spread of about 30 % (Logic flow page) | none kept |

Cuts tried and not taken, because they moved figures that the rows or the tables rest on: the ring deck stopped at
4 ns (frequency 0.03 to 0.1 % off, still settling at 5 ns), the reference spur's settled run analysed at cycles
3 to 6 (spur 1 to 14 dB off), the detector deck at a 10 ps step (reset pulse 41.94 to 43.52 ps), the pump deck's
read at 35 ns (step rows in their last digit, 0.8 CPU-minutes), the loop's reference placed from the first probe
alone (0.56 ps off the edge, model_agreement 4.22 to 4.02 %), the settling run shortened to 100 cycles (−61.6 ppm
against −52.5), and the KLU solver (no gain). The router on one thread gave the same layout at the same CPU.

The clean-clone CI run of commit d31bcc9, the first on the half-gain ring and doubled pump, was made the same way
with nothing beside it. It took 180.9 CPU-minutes in 28:53, 27.9 less than the run of commit a954171 on the
earlier cells, and its benches and faults add up to 177.0 CPU-minutes against 204.3. Every bench but the offset
bench took 0 to 21 % less CPU than there (the blocks bench at ss 1469 against 1709 CPU-seconds, the loop bench at
tt 835 against 1000), with no change of its work, so most of that fall is the machine's speed on the day; the
offset bench, which now runs tt, ss and ff in one command with the seeds moved from ss to the worst corner, took
1355 CPU-seconds against 1508 in its three runs there. It is still over the 150 CPU-minutes of the budget, and no
two-core run was made of these cells, so `ci-cpu-150` stays in `signoff/pending`. That run's sign-off ended
`SIGNOFF PASS`, and `make test` then stopped in its datasheet check, because the committed datasheet had been
made from a run on the earlier fits and the flow's power read 0.5584 against 0.5582 mW (logic failure notes).
The datasheet was then generated from that run, and the CI run of commit a711e31, made the same way right after
it with nothing beside it, ended with exit 0: `SIGNOFF PASS`, 4 of 4 faults, the datasheet check passed, a
values.csv identical to that of commit d31bcc9, and 163.8 CPU-minutes in 26:29. The worse of the two eight-core
runs of the present cells, 180.9 CPU-minutes, is the figure against the budget.

The benches' own `cpu_s` in the two runs of the earlier cells (CPU-minutes):

| bench | eight cores: tt | ss | ff | two cores: tt | ss | ff |
|---|---|---|---|---|---|---|
| blocks | 13.9 | 25.0 | 14.9 | 14.8 | 27.0 | 16.9 |
| loop (split) | 14.6 | 12.5 | 15.6 | 14.3 | 12.8 | 15.6 |
| matching | 15.2 | 1.2 | 1.3 | 15.7 | 1.0 | 1.3 |
| offset | 5.0 | 11.9 | 5.0 | 4.8 | 11.8 | 4.9 |
| pump | 1.5 | 1.3 | 1.3 | 1.4 | 1.3 | 1.4 |
| mmd | 3.7 | 4.1 | 3.6 | 3.8 | 4.1 | 3.4 |
| logic (no corners) | 2.4 |  |  | 2.4 |  |  |
| flow (no corners) | 14.6 |  |  | 16.7 |  |  |
| fault gain_step_resistor (pump bench) | 1.7 | 1.5 | 1.3 | 1.3 | 1.3 | 1.7 |
| fault modulator_hold_run (logic bench) | 2.6 |  |  | 2.6 |  |  |
| fault route_iteration_limit (flow bench) | 8.4 |  |  | 6.7 |  |  |

The benches and faults add up to 184.1 CPU-minutes in the eight-core run and 189.0 in the two-core run, so
pytest, the build, the set-up and the sign-off's own work take about 4. The two runs' values.csv are identical. `signoff run` runs as many benches at once as the machine has cores, each
with two ngspice workers, so on eight cores the blocks bench at ss sets the wall time, and on two cores the wall
time is about half the CPU.

## Setting up and running

The project needs the `signoff` command, which is the project's sign-off tool and is installed on the machine
with ngspice 45 (with d_cosim), Icarus Verilog 13, the ASAP7 PDK under `PDK_ROOT`, and OpenROAD, Yosys (with
read_slang) and OpenROAD-flow-scripts under `FLOW_HOME` for the logic's flow. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, `make setup` installs the Python packages, and then:

| command | what it prints and leaves | exit status |
|---|---|---|
| `make loop` | builds the modulator for d_cosim and runs the loop bench at tt (`CORNER=ss` or `ff` for the others), the split at every corner: its figures and row lines | `signoff sim`'s: 0 when every loop row is measured and met at the corner |
| `make loop-whole` | the whole transistor deck at the corner in place of the split (`build/whole/CORNER`, 44 to 47 CPU-minutes), for the record | as `make loop` |
| `make model` | runs the blocks bench at the corner (`CORNER=ff`), prints its figures and row lines, then the fitted parameters of the loop model, each with its source, and writes them to `build/model/CORNER/fitted_CORNER.json` | `signoff sim`'s, given after the parameters: 1 at tt and ff, where it asks for reference_spur, which the limits hold at ss and the bench measures there alone, and reports it not measured; 0 at ss when every row is met |
| `make budget` | runs the blocks bench at the corner (`CORNER=ss`), prints the jitter estimate by source with the run of each line and writes `plots/phase_noise_CORNER.png` | as `make model`; a missing estimate or plot fails first |
| `make bist` | reads the monitor back through the register bus in test mode on the transistor ring and div16 at the corner (one 256-cycle gate) and on the model over the range (4,096-cycle gate) (Monitor read-back page) | 0 when the transistor code lies within one count of the ring's frequency and the model within 500 ppm |
| `make logic` | runs the logic bench, the reset test and the modulator match, and prints their failures, unknown outputs, mismatches and monitor error | 0 when the bench ran to its end, whatever it counted (the sign-off judges the counts); 1 when it could not build or run |
| `make flow` | runs the logic's OpenROAD flow through the flow bench (`build/flow`) and prints its slack, router violations and power; `make flow-plot` then draws `plots/logic_routed.png` from its layout with KLayout's Python module (`PYTHON_EXE`) | `signoff sim`'s |
| `make spurs FRAC=0x80000` | sweeps the 64 fractional words through the model on the corner's committed fit, prints that word's spectrum figures and times the sweep against plain Python | 1 on a malformed word or an unreadable fit |
| `make wireload` | reruns the specification's rows at twice the estimated wire load beside a run at the estimated load and prints each row's margin at both (`ESTIMATED=FOLDER` reuses a finished run) | non-zero when a built row lacks a figure at either load |
| `make datasheet` | writes `doc/datasheet.md` and its plots from finished runs (`RUN`, `WIRELOAD`, `WHOLE`, `BIST`, `CI_TIMES`), making a missing default run first (`bash .ci/run`, `make wireload`, `make loop-whole`, `make bist`: about 3 hours on eight cores from a fresh clone) | non-zero on a missing or garbled input |
| `make datasheet-check` | compares the datasheet's table of rows with a run's figures at the printed digits | non-zero on any difference |
| `bash .ci/run` | installs the packages, builds from source, runs `make test` and prints its own user and system CPU time at the end, which it also leaves in `build/ci.times` | non-zero unless the sign-off ends PASS or OPEN |

Each run that a make target leaves for the datasheet (`make signoff`, `make wireload`, `make loop-whole`,
`make bist`) gets a `provenance.txt` line with its commit, whether the tree was clean, its command and its date,
written only when the run exits 0, and the datasheet names every figure's run by it.

`make test` is the test command. It runs pytest, then `signoff run signoff/stofrac.toml`, then
`make datasheet-check`, which fails where the committed datasheet's table of rows differs from that run's figures,
then prints the pending list. The Python packages are numpy, scipy, numba, pytest, matplotlib and cocotb 2.1.0.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `pll.sp` |
| `benches/` | the decks that the scripts run and the block testbenches, as plain ngspice decks, and the behavioural stand-ins in `behavioural/` |
| `rtl/` | the control logic `stofrac_ctrl`, the modulator and its d_cosim wrapper, the reset test and the synthesis check |
| `flow/` | the logic's flow configuration and constraints, its run script and the OpenSTA scripts of the flow bench |
| `stofrac/` | the Python package in five layers, each importing only those below it: the reference modulator (`reference/`), the loop model, its fit and the calibration sequence (`models/`), the measurements, runs and plots (`measurements/`), the command benches (`benches/`) and the datasheet (`reports/`) (Package page) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the generated datasheet (`datasheet.md`), the reference pages of the blocks, benches, model and logic, the design review table and the notes on design failures |
| `plots/` | generated plots, each naming its generator |
| `tests/` | pytest tests and the cocotb logic bench, with inputs written here in `tests/cases/` |
