import math
import string
import subprocess
from pathlib import Path

import numpy as np

from stofrac.measurements import measure, spice

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["bias", "pfd", "cp", "lf", "calref", "vco", "mmd", "div16", "clkbuf"]

REFERENCE_HZ = 250e6
N_INT = 21
FRACTION = 0x80000
SEED = 0x00001
N = N_INT + FRACTION / 2**20
RUN_CYCLES = 120
PHASE_ERROR_S = 250e-12
HOLD_S = 10e-9
LOGIC_DELAY_PS = 150
# the logic leaves reset here, 10 ps into a 20 ps edge
LOGIC_RESET_S = 210e-12

RING_AND_DIVIDERS = ["vco", "mmd", "div16", "clkbuf"]

# the stand-in ring's own table, used when no ring table is given
NOMINAL_RING = ([0.20, 0.45], [6.0e9, 5.25e9])

# ring steps of 1/50 of a cycle at the highest ring frequency met in lock
MAX_STEP_S = 3.5e-12
# With the ring and dividers behavioural, the step follows the front end's own edges under a tight truncation
# error, because at the default trtol of 7 a step of 9 ps or more through a divider edge left the detector in a
# state from which ngspice stopped on a time step too small, and trtol 0.1 stopped a run at ff without a
# message. The step must stay under half a ring period, or the oscillator misses an edge.
BEHAVIOURAL_MAX_STEP_S = 30e-12
BEHAVIOURAL_TRTOL = 0.03
# The stand-in ring hands its edges to the logic ahead of the analog solution, so d_cosim's output delay must
# exceed the largest step; a shorter one puts the logic's output in the past, which cuts the step and stopped a
# run on a time reversal in Icarus. The buffers behind it are shortened to match, so div_out's edge still starts
# 37 ps and the modulus changes 162 ps after the ring's edge.
BEHAVIOURAL_COSIM_DELAY_S = 32e-12
RING_TO_DIVIDER_S = 37e-12
RING_TO_MODULUS_S = 162e-12
# the stand-in oscillator's own output delay in blocks.sp
OSCILLATOR_DELAY_S = 1e-12

# The first probe reads the ring's speed over the three reference cycles after the hold. The retuned probe only
# places the reference, so it stops just past the first divider edge after the hold. A run stopped early takes
# exactly the time points of the longer run up to its stop, so that edge is the one the longer probe finds. The
# retune moves the divider edges by a share of their time (0.05 % at tt), bounded here by 1 %.
PROBE_STOP_S = HOLD_S + 3 / REFERENCE_HZ
RETUNE_EDGE_SHIFT = 0.01
PROBE_TAIL_S = 50e-12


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
    ring = [block for block in RING_AND_DIVIDERS if block in behavioural]
    if ring and len(ring) != len(RING_AND_DIVIDERS):
        raise ValueError(f"the stand-in ring's net is digital, so {', '.join(RING_AND_DIVIDERS)} are swapped "
                         f"together, not {', '.join(ring)} alone")
    lines = []
    for line in (ROOT / "cells" / "pll.sp").read_text().splitlines():
        words = line.split()
        if ring and words and words[0].lower().startswith("c") and "ring" in words[1:3]:
            # a digital net carries no capacitor
            continue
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


def loop_vectors(behavioural):
    """The stand-in ring's net is digital and the stand-in buffer drives no edge, so neither is written."""
    if "vco" in behavioural:
        return [vector for vector in LOOP_VECTORS if vector not in ("v(ring)", "v(clk_out)")]
    return list(LOOP_VECTORS)


# rusage gives elapsed time alone, so the deck reads its own CPU time from /proc
CPU_LINE = ("shell python3 -c \"import os;s=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();"
            "c=lambda p:open('/proc/%d/comm'%p).read().strip();p=os.getppid();p=p if c(p)=='ngspice' else "
            "int(s(p)[1]);t=s(p);print('cpu_s','=','%.2f'%((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK')))\"")


def transient(stop, file, vectors, max_step):
    """The run, the waveforms it writes with enough digits for picosecond edges at 500 ns, and its reached and
    cpu_s lines."""
    return f""".tran 1p {stop:.6g} 0 {max_step:.3g}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {file} {' '.join(vectors)}
let t_end = time[length(time)-1]
if t_end ge {stop - 1e-12:.12g}
  echo "reached = 1"
else
  echo "reached = 0"
end
{CPU_LINE}
.endc"""


def deck_figures(log, name):
    """The reached and cpu_s lines of a loop deck's log; a run that stopped early or printed neither fails."""
    try:
        values = measure.figures(log, ["reached", "cpu_s"])
    except ValueError as error:
        raise spice.SimulationError(f"loop deck {name}: {error}") from error
    if values["reached"] != 1:
        raise spice.SimulationError(f"loop deck {name} stopped before its stop time")
    return values


def ring_ic(prefix, vdd):
    """A started ring with its header settled, so the run needs no kick on vtune."""
    nodes = {"hsw": 0.98, "hmid": 0.88, "bmid": 0.88, "vring": 0.78, "x0": 0.0, "x1": 0.78, "x2": 0.0,
             "rin": 0.5, "r1": 0.5}
    return " ".join(f"v({prefix}.{node})={share * vdd:.6g}" for node, share in nodes.items())


def pll_ports():
    for line in (ROOT / "cells" / "pll.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "pll":
            return words[2:]
    raise spice.SimulationError("cells/pll.sp holds no .subckt pll line")


def control_levels(band, trim, ports=None):
    """Static levels of the logic's outputs in lock, for those pins that the joined netlist has."""
    levels = {f"b{index}": bit for index, bit in enumerate(bits(band))}
    levels.update({f"t{index}": bit for index, bit in enumerate(bits(trim))})
    levels.update({"en": 1, "cal": 0, "sel0": 0, "sel1": 0, "sel2": 0, "pre": 0})
    ports = pll_ports() if ports is None else ports
    return {pin: level for pin, level in levels.items() if pin in ports}


def pll_instance(ports):
    return "xpll " + " ".join("0" if port == "vss" else port for port in ports) + " pll"


def start_ic(behavioural, vdd, vtune):
    nodes = f"v(xpll.vc)={vtune:.6g} v(xpll.vf)={vtune:.6g} v(xpll.vtune)={vtune:.6g} v(xpll.xlf.zero)={vtune:.6g}"
    if "vco" not in behavioural:
        nodes += " " + ring_ic("xpll.xvco", vdd)
    return nodes


def calref_nodeset(vdd, vtune):
    """Guesses for the calibration reference's diode stacks and V_M taps, which sit near 0.65 of the supply and
    near V_M."""
    nodes = {"vmx": 0.65 * vdd, "vpx": 0.65 * vdd, "vm": vtune, "vp": vtune}
    return " ".join(f"v(xpll.xcalref.{node})={value:.6g}" for node, value in nodes.items())


def logic_timing(behavioural):
    """d_cosim's output delay, the modulus buffer and the stand-in divider's buffer, as deck text."""
    if "vco" not in behavioural:
        return "1e-12", f"{LOGIC_DELAY_PS}e-12", "25e-12"
    cosim = BEHAVIOURAL_COSIM_DELAY_S
    return (f"{cosim:.4g}", f"{RING_TO_MODULUS_S - OSCILLATOR_DELAY_S - cosim:.4g}",
            f"{RING_TO_DIVIDER_S - OSCILLATOR_DELAY_S - cosim:.4g}")


def loop_deck(corner, behavioural, folder, band, trim, vtune, reference_delay, release, stop, table=None):
    vdd = corner["vdd"]
    ports = pll_ports()
    levels = control_levels(band, trim, ports)
    release_text = "" if release is None else f" {release:.6g} {vdd} {release + 20e-12:.6g} 0"
    max_step, accuracy = MAX_STEP_S, ""
    if "vco" in behavioural:
        max_step, accuracy = BEHAVIOURAL_MAX_STEP_S, f" trtol={BEHAVIOURAL_TRTOL:g}"
    cosim_delay, modulus_delay, divider_delay = logic_timing(behavioural)
    return f"""stofrac closed loop at N = {N}
{header(corner, behavioural, folder, table)}
* 1 GOhm on every node gives the floating nodes of the TSPC dividers a path at dc, so the run can start from
* an operating point; under uic the devices' internal nodes start at zero and kick vtune by half a volt.
* 10 GOhm left the operating point unsolved at tt with the revised calref and vco.
.options method=trap rshunt=1e9{accuracy}
vdd vdd 0 {vdd}
vref_drive ref_drive 0 pulse(0 {vdd} {reference_delay:.6g} 20p 20p {0.5 / REFERENCE_HZ - 20e-12:.6g} {1 / REFERENCE_HZ:.6g})
rref ref_drive ref 200
{static_inputs(vdd, levels)}
vrst_drive rst_drive 0 pwl(0 {vdd}{release_text})
rrst rst_drive rst 1k
vrstn rstn 0 pwl(0 0 {LOGIC_RESET_S - 10e-12:.6g} 0 {LOGIC_RESET_S + 10e-12:.6g} {vdd})

{logic_lines(behavioural)}
rp0 p0_drive p0 1k
rp1 p1_drive p1 1k
rp2 p2_drive p2 1k
rp3 p3_drive p3 1k
* one threshold, because an unknown state between two would clock the logic twice an edge
.model logic_adc adc_bridge in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12
* ngspice lowercases sim_args, so the image is named from the run folder, where every deck runs
.model modulator d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["logic.vvp" "+n_int={N_INT}" "+frac={FRACTION:05x}" "+seed={SEED:05x}" "+frac_en=1" "+tco_ps=0"]
* the logic's clock-to-output delay sits in the event simulator, because Icarus can't step back in time
* when ngspice rejects a time step, and so must never hold an event ahead of the analog time
.model logic_delay d_buffer rise_delay={modulus_delay} fall_delay={modulus_delay}
* the stand-in divider's delay sits inside the loop, so it moves no detector phase
.model divider_delay d_buffer rise_delay={divider_delay} fall_delay={divider_delay}
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

{pll_instance(ports)}
cload clk_out 0 20f
rmon mon_out 0 1meg

.ic {start_ic(behavioural, vdd, vtune)}
* without guesses for the calibration reference's diode nodes the operating point failed at tt at twice the
* wire load
.nodeset {calref_nodeset(vdd, vtune)}
{transient(stop, "loop.txt", loop_vectors(behavioural), max_step)}
.end
"""


def logic_lines(behavioural):
    # d_cosim lists a vector's bits from the most significant down
    if "mmd" in behavioural:
        return """* modulator and the stand-in divider, as logic in the simulator
alogic_in [rstn] [logic_rstn] logic_adc
alogic [ring logic_rstn] [logic_p3 logic_p2 logic_p1 logic_p0 logic_div] modulator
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


def probe(corner, behavioural, folder, band, trim, vtune, table, name, stop=PROBE_STOP_S):
    """The deck with rst held throughout, for the ring's own speed and the first divider edge after the hold."""
    log, cpu = spice.run(loop_deck(corner, behavioural, folder, band, trim, vtune, 1e-9, None, stop, table), folder,
                         name)
    deck_figures(log, name)
    columns = measure.read_wrdata(folder / "loop.txt", loop_vectors(behavioural))
    spice.reached(columns, stop)
    return columns, cpu


def divider_edges(columns, vdd):
    return measure.crossings(columns["time"], columns["v(div_out)"], vdd / 2, "rise")


def retuned_probe_stop(edges, shift=RETUNE_EDGE_SHIFT, tail=PROBE_TAIL_S):
    """Stop of the retuned probe, given the divider edges of the first: past the first edge that stays after the
    hold when every edge moves by shift of its own time, so the retuned deck has an edge after the hold."""
    edges = np.sort(np.asarray(edges, dtype=float))
    later = edges[edges * (1 - shift) > HOLD_S]
    if later.size == 0:
        raise spice.SimulationError(f"the probe gave no divider edge after the {HOLD_S * 1e9:.0f} ns hold")
    return min(later[0] * (1 + shift) + tail, PROBE_STOP_S)


def closed_loop(corner, behavioural, folder, preset_codes, table, cycles, phase_error, name, retune=None):
    """A probe run finds the divider edge, then the loop runs from a reference edge placed phase_error before it.

    retune, where given, takes the probe's waveforms and the control voltage and returns a new control voltage,
    which a second, shorter probe then starts from. Returns the waveforms, release, stop, CPU seconds of the probes
    and of the run, and the control voltage.
    """
    band, trim, vtune = preset_codes
    period = 1 / REFERENCE_HZ
    build_logic(folder, behavioural)
    columns, cpu = probe(corner, behavioural, folder, band, trim, vtune, table, f"{name}_probe")
    if retune is not None:
        vtune = retune(columns, vtune)
        stop = retuned_probe_stop(divider_edges(columns, corner["vdd"]))
        columns, seconds = probe(corner, behavioural, folder, band, trim, vtune, table, f"{name}_probe_retuned",
                                 stop)
        cpu += seconds
    edges = divider_edges(columns, corner["vdd"])
    if not np.any(edges > HOLD_S):
        raise spice.SimulationError(f"the divider gave no edge after the {HOLD_S * 1e9:.0f} ns hold")
    aligned = edges[edges > HOLD_S][0]
    reference_edge = aligned - phase_error
    reference_delay = reference_edge - math.floor((reference_edge - 0.5e-9) / period) * period
    release = reference_edge - period / 2
    stop = release + cycles * period

    log, seconds = spice.run(loop_deck(corner, behavioural, folder, band, trim, vtune, reference_delay, release, stop,
                                       table), folder, name)
    deck_figures(log, name)
    columns = measure.read_wrdata(folder / "loop.txt", loop_vectors(behavioural))
    spice.reached(columns, stop)
    (folder / f"{name}.txt").write_bytes((folder / "loop.txt").read_bytes())
    return columns, release, stop, (cpu, seconds), vtune
