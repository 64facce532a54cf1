import math
import os
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from stofrac import loopfigures, measure, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "cp", "lf", "calref", "vco", "mmd", "div16", "clkbuf"]

REFERENCE_HZ = 250e6
N_INT = 21
FRACTION = 0x80000
SEED = 0x00001
N = N_INT + FRACTION / 2**20
RUN_CYCLES = 120
PHASE_ERROR_S = 250e-12
HOLD_S = 10e-9
BANDWIDTH_HZ = 4e6
WINDOW = (0.20, 0.45)
R1_OHM = 4.7e3
LOGIC_DELAY_PS = 150

# the whole transistor deck took 24.3 to 27.3 CPU-minutes at tt, over the 20-minute threshold, so the bench runs the
# split unless STOFRAC_LOOP_RUN=full asks for the whole deck
LOOP_RUN = os.environ.get("STOFRAC_LOOP_RUN", "split")
SPLIT = LOOP_RUN == "split"
RING_AND_DIVIDERS = ["vco", "mmd", "div16", "clkbuf"]
TRANSISTOR_CYCLES = 10

# the stand-in ring's own table, for bring-up runs without a ring bench
NOMINAL_RING = ([0.20, 0.45], [6.0e9, 5.25e9])

# ring steps of 1/50 of a cycle at the highest ring frequency met in lock
MAX_STEP_S = 3.5e-12


def v_mid(vdd):
    return 0.464 * vdd


def bits(code, width=4):
    return [(code >> index) & 1 for index in range(width)]


def static_inputs(vdd, levels):
    """Logic levels for the analog block's control pins, each through 1 kOhm of driver resistance."""
    lines = []
    for pin, level in levels.items():
        lines.append(f"v{pin}_drive {pin}_drive 0 {level * vdd:.6g}")
        lines.append(f"r{pin}_drive {pin}_drive {pin} 1k")
    return "\n".join(lines)


def behavioural_library(vdd, folder, ring_table=None):
    text = (ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    control, frequency = ring_table if ring_table else NOMINAL_RING
    values = {
        "vdd": f"{vdd:.6g}",
        "vlow": f"{0.5 * vdd:.6g}",
        "vhigh": f"{0.5 * vdd:.6g}",
        "reset_delay": "40e-12",
        "control": " ".join(f"{value:.6g}" for value in control),
        "frequency": " ".join(f"{value:.8g}" for value in frequency),
    }
    return string.Template(text).substitute(values)


def pll_netlist(behavioural):
    """The joined netlist, with the named blocks swapped for their behavioural stand-ins."""
    lines = []
    for line in (ROOT / "cells" / "pll.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            if words[-1] == "mmd" and "mmd" in behavioural:
                # the stand-in divider runs in the logic model at the top level
                continue
            if words[-1] in behavioural:
                line = line + "_bhv"
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_logic(folder, behavioural):
    """One Icarus model a run: the modulator alone, or with the stand-in divider, which then clocks it."""
    sources = [ROOT / "rtl" / name for name in ("stofrac_mash.sv", "stofrac_modulus.sv", "stofrac_mod_cosim.sv")]
    top = ["-s", "stofrac_mod_cosim"]
    if "mmd" in behavioural:
        sources.append(ROOT / "benches" / "behavioural" / "mmd_model.v")
        top = ["-s", "mmd_logic"]
    subprocess.run(["iverilog", "-g2012", *top, "-o", str(folder / "logic.vvp")] + [str(path) for path in sources],
                   check=True)


def header(corner, behavioural, folder, ring_table=None):
    parts = [f".include {corner['header']}", f".include {corner['netlist']}"]
    if behavioural:
        (folder / "behavioural.sp").write_text(behavioural_library(corner["vdd"], folder, ring_table))
        parts.append(".include behavioural.sp")
    (folder / "pll.sp").write_text(pll_netlist(behavioural))
    parts.append(".include pll.sp")
    parts.append(f".param cw={corner['wire']}")
    return "\n".join(parts)


LOOP_VECTORS = ["v(ref)", "v(div_out)", "v(ring)", "v(clk_out)", "i(vdd)", "v(xpll.vtune)", "v(xpll.vc)", "v(p0)",
                "v(p1)", "v(p2)", "v(p3)"]


def transient(stop, file, vectors):
    """The run and the waveforms it writes, with enough digits for picosecond edges at 500 ns."""
    return f""".tran 1p {stop:.6g} 0 {MAX_STEP_S:.3g}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {file} {' '.join(vectors)}
.endc"""


def ring_ic(prefix, vdd):
    """A started ring with its header settled, so the run needs no kick on vtune."""
    nodes = {"hsw": 0.98, "hmid": 0.945, "bmid": 0.945, "vring": 0.9, "x0": 0.0, "x1": 0.9, "x2": 0.0,
             "rin": 0.5, "r1": 0.5}
    return " ".join(f"v({prefix}.{node})={share * vdd:.6g}" for node, share in nodes.items())


def ring_deck(corner, band, vtune, stop=6e-9):
    vdd = corner["vdd"]
    levels = {f"b{index}": bit for index, bit in enumerate(bits(band))}
    levels.update({"en": 1})
    return f"""ring frequency at one band and control voltage, with the loop's loads
.include {corner['header']}
.include {corner['netlist']}
.param cw={corner['wire']}
vdd vdd 0 {vdd}
{static_inputs(vdd, levels)}
vtune_drive vtune_drive 0 {vtune:.6g}
rtune vtune_drive vtune 3.3k
xvco vdd 0 vtune en b0 b1 b2 b3 ring vco
xclkbuf vdd 0 ring clk clkbuf
* the first stages of mmd and div16, behind the ring's restorer
cdividers ring 0 2f
cclk clk 0 20f
.ic v(vtune)={vtune:.6g} {ring_ic("xvco", vdd)}
.options method=trap
{transient(stop, "ring.txt", ["v(ring)"])}
.end
"""


def ring_frequency(corner, band, vtune):
    folder = corner["folder"] / "ring"
    stop = 6e-9
    spice.run(ring_deck(corner, band, vtune, stop), folder, "ring")
    columns = measure.read_wrdata(folder / "ring.txt", ["v(ring)"])
    spice.reached(columns, stop)
    edges = measure.crossings(columns["time"], columns["v(ring)"], corner["vdd"] / 2, "rise")
    return measure.frequency(edges, start=3e-9)


def preset(corner, log):
    """Band search at V_M as the logic makes it, then the control voltage and pump level for lock."""
    target = N * REFERENCE_HZ
    vm = v_mid(corner["vdd"])
    at_mid = {}

    def mid_frequency(band):
        if band not in at_mid:
            at_mid[band] = ring_frequency(corner, band, vm)
        return at_mid[band]

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        frequency = mid_frequency(trial)
        log.append(f"band {trial} at V_M: {frequency / 1e9:.4f} GHz")
        if frequency > target:
            band = trial
    if band < 15:
        low = mid_frequency(band)
        high = mid_frequency(band + 1)
        if abs(high - target) < abs(low - target):
            band += 1
    points = [vm - 0.04, vm + 0.04]
    frequencies = [ring_frequency(corner, band, value) for value in points]
    gain = (frequencies[0] - frequencies[1]) / (points[1] - points[0])
    vtune = points[0] + (frequencies[0] - target) / gain
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise spice.SimulationError(f"band {band} needs vtune = {vtune:.3f} V for {target / 1e9:.4f} GHz, outside the "
                                    f"control window of {WINDOW[0]} to {WINDOW[1]} V, so the loop can't lock here")
    for _ in range(2):
        frequency = ring_frequency(corner, band, vtune)
        vtune += (frequency - target) / gain
    log.append(f"band {band}, gain {gain / 1e9:.3f} GHz/V, lock at {vtune:.4f} V")
    current = 2 * math.pi * BANDWIDTH_HZ * N / (R1_OHM * corner["rscale"] * gain)
    trim = int(min(15, max(0, round(math.log(current / 20e-6) / math.log(1.11)))))
    return band, trim, vtune, gain


def ring_table(corner, band):
    control = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    return control, [ring_frequency(corner, band, value) for value in control]


def control_levels(band, trim):
    levels = {f"b{index}": bit for index, bit in enumerate(bits(band))}
    levels.update({f"t{index}": bit for index, bit in enumerate(bits(trim))})
    levels.update({"en": 1, "cal": 0, "sel0": 0, "sel1": 0, "pre": 0})
    return levels


def start_ic(behavioural, vdd, vtune):
    nodes = f"v(xpll.vc)={vtune:.6g} v(xpll.vf)={vtune:.6g} v(xpll.vtune)={vtune:.6g} v(xpll.xlf.zero)={vtune:.6g}"
    if "vco" not in behavioural:
        nodes += " " + ring_ic("xpll.xvco", vdd)
    return nodes


def loop_deck(corner, behavioural, folder, band, trim, vtune, reference_delay, release, stop, table=None):
    vdd = corner["vdd"]
    levels = control_levels(band, trim)
    release_text = "" if release is None else f" {release:.6g} {vdd} {release + 20e-12:.6g} 0"
    return f"""stofrac closed loop at N = {N}
{header(corner, behavioural, folder, table)}
* 10 GOhm on every node gives the floating nodes of the TSPC dividers a path at dc, so the run can start from
* an operating point; under uic the devices' internal nodes start at zero and kick vtune by half a volt
.options method=trap rshunt=1e10
vdd vdd 0 {vdd}
vref_drive ref_drive 0 pulse(0 {vdd} {reference_delay:.6g} 20p 20p {0.5 / REFERENCE_HZ - 20e-12:.6g} {1 / REFERENCE_HZ:.6g})
rref ref_drive ref 200
{static_inputs(vdd, levels)}
vrst_drive rst_drive 0 pwl(0 {vdd}{release_text})
rrst rst_drive rst 1k
vrstn rstn 0 pwl(0 0 200p 0 220p {vdd})

{logic_lines(behavioural)}
rp0 p0_drive p0 1k
rp1 p1_drive p1 1k
rp2 p2_drive p2 1k
rp3 p3_drive p3 1k
* one threshold, because an unknown state between two would clock the logic twice an edge
.model logic_adc adc_bridge in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12
.model modulator d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["{folder / 'logic.vvp'}" "+n_int={N_INT}" "+frac={FRACTION:05x}" "+seed={SEED:05x}" "+frac_en=1" "+tco_ps=0"]
* the logic's clock-to-output delay sits in the event simulator, because Icarus can't step back in time
* when ngspice rejects a time step, and so must never hold an event ahead of the analog time
.model logic_delay d_buffer rise_delay={LOGIC_DELAY_PS}e-12 fall_delay={LOGIC_DELAY_PS}e-12
* the stand-in divider's delay sits inside the loop, so it moves no detector phase
.model divider_delay d_buffer rise_delay=25e-12 fall_delay=25e-12
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

xpll vdd 0 ref rst en cal sel0 sel1 pre b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 clk_out div_out mon_out ring pll
cload clk_out 0 20f
rmon mon_out 0 1meg

.ic {start_ic(behavioural, vdd, vtune)}
{transient(stop, "loop.txt", LOOP_VECTORS)}
.end
"""


def logic_lines(behavioural):
    # d_cosim lists a vector's bits from the most significant down
    if "mmd" in behavioural:
        return """* modulator and the stand-in divider, as logic in the simulator
alogic_in [rstn ring] [logic_rstn logic_ring] logic_adc
alogic [logic_ring logic_rstn] [logic_p3 logic_p2 logic_p1 logic_p0 logic_div] modulator
alogic_div_delay logic_div logic_div_late divider_delay
alogic_div [logic_div_late] [div_out] logic_dac
alogic_delay0 logic_p0 logic_q0 logic_delay
alogic_delay1 logic_p1 logic_q1 logic_delay
alogic_delay2 logic_p2 logic_q2 logic_delay
alogic_delay3 logic_p3 logic_q3 logic_delay
alogic_out [logic_q0 logic_q1 logic_q2 logic_q3] [p0_drive p1_drive p2_drive p3_drive] logic_dac"""
    return """* modulator and modulus register, as logic in the simulator
alogic_in [rstn div_out] [logic_rstn logic_div] logic_adc
alogic [logic_div logic_rstn] [logic_p3 logic_p2 logic_p1 logic_p0] modulator
alogic_delay0 logic_p0 logic_q0 logic_delay
alogic_delay1 logic_p1 logic_q1 logic_delay
alogic_delay2 logic_p2 logic_q2 logic_delay
alogic_delay3 logic_p3 logic_q3 logic_delay
alogic_out [logic_q0 logic_q1 logic_q2 logic_q3] [p0_drive p1_drive p2_drive p3_drive] logic_dac"""


def closed_loop(corner, behavioural, folder, preset_codes, table, cycles, phase_error, name):
    """A probe run finds the divider edge, then the loop runs from a reference edge placed phase_error before it."""
    band, trim, vtune = preset_codes
    period = 1 / REFERENCE_HZ
    probe_stop = HOLD_S + 3 * period
    build_logic(folder, behavioural)
    _, probe_cpu = spice.run(loop_deck(corner, behavioural, folder, band, trim, vtune, 1e-9, None, probe_stop, table),
                             folder, f"{name}_probe")
    columns = measure.read_wrdata(folder / "loop.txt", ["v(div_out)"])
    spice.reached(columns, probe_stop)
    edges = measure.crossings(columns["time"], columns["v(div_out)"], corner["vdd"] / 2, "rise")
    if not np.any(edges > HOLD_S):
        raise spice.SimulationError(f"the divider gave no edge after the {HOLD_S * 1e9:.0f} ns hold")
    aligned = edges[edges > HOLD_S][0]
    reference_edge = aligned - phase_error
    reference_delay = reference_edge - math.floor((reference_edge - 0.5e-9) / period) * period
    release = reference_edge - period / 2
    stop = release + cycles * period

    _, cpu = spice.run(loop_deck(corner, behavioural, folder, band, trim, vtune, reference_delay, release, stop,
                                 table), folder, name)
    columns = measure.read_wrdata(folder / "loop.txt", LOOP_VECTORS)
    spice.reached(columns, stop)
    (folder / f"{name}.txt").write_bytes((folder / "loop.txt").read_bytes())
    return columns, release, stop, probe_cpu + cpu


def main():
    corner = spice.corner()
    folder = spice.prepare(corner["folder"])
    if LOOP_RUN not in ("split", "full"):
        raise SystemExit(f"STOFRAC_LOOP_RUN is split or full, not {LOOP_RUN!r}")
    behavioural = [name for name in os.environ.get("STOFRAC_BEHAVIOURAL", "").split(",") if name]
    unknown = [name for name in behavioural if name not in BLOCKS]
    if unknown:
        raise SystemExit(f"no behavioural stand-in for {', '.join(unknown)}")
    log = []

    nominal = os.environ.get("STOFRAC_NOMINAL_RING") == "1" and "vco" in behavioural
    if nominal:
        # bring-up only: the stand-in ring's own table, no transistor ring
        control, frequency = NOMINAL_RING
        band, trim = 7, 7
        gain = (frequency[0] - frequency[1]) / (control[1] - control[0])
        vtune = control[0] + (frequency[0] - N * REFERENCE_HZ) / gain
        log.append("nominal stand-in ring, no ring bench")
    else:
        band, trim, vtune, gain = preset(corner, log)
    for line in log:
        print(f"# {line}")
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.4f}")
    codes = (band, trim, vtune)
    cpu = 0.0

    if SPLIT and not behavioural:
        stand_ins = RING_AND_DIVIDERS
        table = ring_table(corner, band)
        columns, release, stop, seconds = closed_loop(corner, stand_ins, folder, codes, table, RUN_CYCLES,
                                                      PHASE_ERROR_S, "settling")
        cpu += seconds
        settling = loopfigures.figures(columns, corner["vdd"], N * REFERENCE_HZ, REFERENCE_HZ, release, stop)
        print(f"# settling run: {RUN_CYCLES} reference cycles with behavioural {', '.join(stand_ins)}, the ring's "
              f"table fitted at {corner['name']}, transistor bias, pfd, cp, lf and calref")
        for key in ("frequency_error_ppm", "phase_error_ps", "phase_error_signed_ps", "vtune_end_v"):
            print(f"{key} = {settling[key]:.6g}")
        print(f"settling_count_errors = {settling['count_errors']}")
        print(f"settling_cpu_s = {seconds:.1f}")

        columns, release, stop, seconds = closed_loop(corner, [], folder, codes, None, TRANSISTOR_CYCLES, 0.0,
                                                      "transistor")
        cpu += seconds
        transistor = loopfigures.short_figures(columns, corner["vdd"], REFERENCE_HZ, release, stop)
        print(f"# transistor run: {TRANSISTOR_CYCLES} reference cycles on transistors alone, started in lock")
        for key, value in transistor.items():
            print(f"{key} = {value:.6g}")
        print(f"transistor_cpu_s = {seconds:.1f}")
    else:
        table = ring_table(corner, band) if "vco" in behavioural and not nominal else None
        columns, release, stop, seconds = closed_loop(corner, behavioural, folder, codes, table, RUN_CYCLES,
                                                      PHASE_ERROR_S, "loop")
        cpu += seconds
        figures = loopfigures.figures(columns, corner["vdd"], N * REFERENCE_HZ, REFERENCE_HZ, release, stop)
        run = "mixed" if behavioural else "transistor"
        print(f"# {run} run: {RUN_CYCLES} reference cycles at {corner['name']}, behavioural blocks: "
              f"{', '.join(behavioural) or 'none'}")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
