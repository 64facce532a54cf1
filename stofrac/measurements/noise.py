import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from stofrac.models import model, sequence
from stofrac.measurements import measure

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e8)
GRID_POINTS = 401
INTEGER_CASES = ((19, 0, False), (22, 0, False), (24, 0, False))
FRACTIONAL_CASES = ((19, 0x80000, True), (21, 0x80000, True), (23, 0x80000, True))
DEVICE_SOURCES = ("ring", "pump", "r1", "r3", "edges")
# a part of the ring's term, printed beside it and not added again
RING_PARTS = ("ring_bypass",)
# the edge decks run once a corner, in the middle of the range; slew and threshold noise hardly move with N
EDGE_N = 21.5
PUMP_FIGURES = ["idle_na", "dummy_offset_mv"]
NOISE_FIGURES = ["ref_threshold", "fb_threshold", "div_threshold", "ref_noise_v", "fb_noise_v", "div_noise_v"]
SLEW_FIGURES = ["ref_slew_v_per_ps", "div_slew_v_per_ps", "fb_slew_v_per_ps"]
ESTIMATE = "estimate from simulated sensitivities and device noise"


def offset_grid():
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], GRID_POINTS)


def _spectrum(offset, values, name):
    offset = np.asarray(offset, dtype=float)
    values = np.asarray(values, dtype=float)
    if offset.ndim != 1 or offset.shape != values.shape or offset.size < 2:
        raise ValueError(f"{name}: offsets and values must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: a value is not finite")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise ValueError(f"{name}: offsets must be positive and rise")
    if np.any(values < 0):
        raise ValueError(f"{name}: a spectral density is negative")
    return offset, values


def integrated_jitter_s(offset, s_phi, carrier_hz):
    """Rms jitter (s) of a one-sided phase spectrum (rad^2/Hz), trapezoid over its own points."""
    offset, s_phi = _spectrum(offset, s_phi, "phase spectrum")
    if not carrier_hz > 0:
        raise ValueError(f"carrier {carrier_hz} Hz is not positive")
    return math.sqrt(np.trapezoid(s_phi, offset)) / (2 * math.pi * carrier_hz)


def band_power(offset, s_phi, band=BAND_HZ):
    """Integral (rad^2) of a spectrum on its own points inside the band, which must cover the band within a bin."""
    offset, s_phi = _spectrum(offset, s_phi, "phase spectrum")
    step = offset[1] - offset[0]
    if offset[0] > band[0] + step or offset[-1] < band[1] - (offset[-1] - offset[-2]):
        raise ValueError(f"spectrum covers {offset[0]:.4g} to {offset[-1]:.4g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    inside = (offset >= band[0]) & (offset <= band[1])
    return float(np.trapezoid(s_phi[inside], offset[inside]))


def on_grid(offset, values, grid, name="spectrum"):
    """Values interpolated in log-log onto grid, which must lie inside the offsets."""
    offset, values = _spectrum(offset, values, name)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < offset[0] * (1 - 1e-9) or grid[-1] > offset[-1] * (1 + 1e-9):
        raise ValueError(f"{name} covers {offset[0]:.4g} to {offset[-1]:.4g} Hz, not {grid[0]:.4g} to "
                         f"{grid[-1]:.4g} Hz")
    if np.all(values > 0):
        return np.exp(np.interp(np.log(grid), np.log(offset), np.log(values)))
    return np.interp(np.log(grid), np.log(offset), values)


def loop_transfers(gain, offset):
    """|L/(1+L)|^2, from the detector's input phase to the output over N, and |1/(1+L)|^2, from the ring's."""
    if not (gain.icp > 0 and gain.kvco < 0 and gain.n > 0):
        raise ValueError(f"a loop with Icp {gain.icp:.4g} A, Kvco {gain.kvco:.4g} Hz/V and N {gain.n:g} is not "
                         "this design's negative feedback (a higher vtune must slow the ring)")
    loop = gain(2j * np.pi * np.asarray(offset, dtype=float))
    return np.abs(loop / (1 + loop)) ** 2, np.abs(1 / (1 + loop)) ** 2


def resistor_transfers(p, offset):
    """|vtune / e|^2 for a noise voltage e in series with R1 and with R3, the pump's output open."""
    s = 2j * np.pi * np.asarray(offset, dtype=float)
    g1, g3 = 1 / p.r1, 1 / p.r3
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    # nodes: pump output, R1-C1 joint, vtune
    matrix[:, 0, 0] = s * p.c2 + g1 + g3
    matrix[:, 0, 1] = -g1
    matrix[:, 0, 2] = -g3
    matrix[:, 1, 0] = -g1
    matrix[:, 1, 1] = s * p.c1 + g1
    matrix[:, 2, 0] = -g3
    matrix[:, 2, 2] = s * p.c3 + g3
    drive_r1 = np.tile(np.array([g1, -g1, 0.0], dtype=complex), (s.size, 1))
    drive_r3 = np.tile(np.array([g3, 0.0, -g3], dtype=complex), (s.size, 1))
    vtune_r1 = np.linalg.solve(matrix, drive_r1[..., None])[:, 2, 0]
    vtune_r3 = np.linalg.solve(matrix, drive_r3[..., None])[:, 2, 0]
    return np.abs(vtune_r1) ** 2, np.abs(vtune_r3) ** 2


def resistor_phase_noise(p, kvco, high, offset, temperature_k):
    """Output phase spectra of R1 and R3: 4kTR through the filter to vtune, times (Kvco/f)^2, high-passed."""
    if not temperature_k > 0:
        raise ValueError(f"temperature {temperature_k} K is not positive")
    offset = np.asarray(offset, dtype=float)
    t1, t3 = resistor_transfers(p, offset)
    ring = (kvco / offset) ** 2 * high
    return 4 * BOLTZMANN * temperature_k * p.r1 * t1 * ring, 4 * BOLTZMANN * temperature_k * p.r3 * t3 * ring


def folded_current_psd(frequency, psd, offset, duty, reference_hz):
    """Low-frequency spectrum (A^2/Hz) of a stationary current noise passed to the filter a share duty of every
    reference period."""
    # The steering pump's source and sink run all the time and reach the filter only while both switches point
    # at it, the detector's reset pulse, and the dummy takes them otherwise. The windowed noise is the sum over
    # the window's harmonics, which is duty times a white level and duty squared times flicker below the reference.
    frequency, psd = _spectrum(frequency, psd, "pump noise")
    offset = np.asarray(offset, dtype=float)
    if not 0 < duty < 1:
        raise ValueError(f"pump duty {duty} is outside 0 to 1")
    # harmonics above the sweep are left out, which stands for switch edges of about 1 / (2 fstop)
    harmonics = int((frequency[-1] - offset.max()) // reference_hz)
    if harmonics * duty < 2:
        raise ValueError(f"pump noise reaches {frequency[-1]:.3g} Hz, too few harmonics of the {duty:.4f} window")
    if frequency[0] > offset.min() * (1 + 1e-9):
        raise ValueError(f"pump noise starts at {frequency[0]:.3g} Hz, above {offset.min():.3g} Hz")
    k = np.arange(-harmonics, harmonics + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    at = np.abs(offset[:, None] + k[None, :] * reference_hz)
    log_psd = np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, 1e-300)))
    return np.sum(weight[None, :] * np.exp(log_psd), axis=1)


def pump_phase_noise(pump_psd, icp, n, low):
    """Output phase spectrum of the pump's current noise: 2 pi / Icp at the detector, then N times the closed loop."""
    if not icp > 0:
        raise ValueError(f"pump current {icp} A is not positive")
    return n**2 * low * pump_psd * (2 * math.pi / icp) ** 2


def read_pump_noise(path):
    """Frequency (Hz) and noise current (A/rtHz) of the pump deck's wrdata file."""
    columns = measure.read_columns(path)
    if list(columns) != ["frequency", "inoise_spectrum"]:
        raise ValueError(f"{path} has the columns {list(columns)}, not frequency and inoise_spectrum")
    return _spectrum(columns["frequency"], columns["inoise_spectrum"], str(path))


def edge_jitter_s(noise, slew):
    """Rms edge jitter (s) of each stage, its threshold noise (V) over its slew (V/ps), and their rss."""
    parts = {}
    for stage in ("ref", "fb", "div"):
        sigma_v, rate = noise[f"{stage}_noise_v"], slew[f"{stage}_slew_v_per_ps"]
        if not (sigma_v > 0 and rate > 0):
            raise ValueError(f"{stage}: noise {sigma_v} V and slew {rate} V/ps must both be positive")
        parts[stage] = sigma_v / (rate * 1e12)
    return parts, math.sqrt(sum(value**2 for value in parts.values()))


def edge_phase_noise(sigma_s, n, low, reference_hz):
    """Output phase spectrum of a white edge jitter sigma_s per detector comparison: one-sided 8 pi^2 fref sigma^2
    at the detector input, then N times the closed loop."""
    if not sigma_s >= 0:
        raise ValueError(f"edge jitter {sigma_s} s is negative")
    return n**2 * low * 8 * math.pi**2 * reference_hz * sigma_s**2


def temperature_k(header):
    """The corner's temperature from the .temp line of its model header."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the corner header {header}: {error}") from error
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{header} holds {len(found)} .temp lines, not one")
    return float(found[0]) + 273.15


def case_spectra(p, loop, ring, pump, edge_sigma_s, temperature):
    """Output phase spectrum of every device source at one trimmed lock point, on the offset grid."""
    grid = offset_grid()
    gain = loop["gain"]
    low, high = loop_transfers(gain, grid)
    frequency, current = pump
    folded = folded_current_psd(frequency, current**2, grid, p.reset_pulse_s * p.reference_hz, p.reference_hz)
    r1, r3 = resistor_phase_noise(p, gain.kvco, high, grid, temperature)
    if "s_phi_bypass" not in ring:
        raise ValueError("the ring's noise has no term for its bypass")
    return grid, {
        "ring": on_grid(ring["offset_hz"], ring["s_phi"], grid, "ring phase noise") * high,
        "ring_bypass": on_grid(ring["offset_hz"], ring["s_phi_bypass"], grid, "ring bypass phase noise") * high,
        "pump": pump_phase_noise(folded, gain.icp, gain.n, low),
        "r1": r1,
        "r3": r3,
        "edges": edge_phase_noise(edge_sigma_s, gain.n, low, p.reference_hz),
    }


def case_jitter(grid, spectra, carrier_hz, modulator=None):
    """Rms jitter (ps) of every source, the device total and, with the modulator's spectrum, the total with it."""
    jitter = {name: 1e12 * integrated_jitter_s(grid, spectra[name], carrier_hz) for name in DEVICE_SOURCES}
    for name in RING_PARTS:
        if name in spectra:
            jitter[name] = 1e12 * integrated_jitter_s(grid, spectra[name], carrier_hz)
    device = sum(spectra[name] for name in DEVICE_SOURCES)
    jitter["device"] = 1e12 * integrated_jitter_s(grid, device, carrier_hz)
    if modulator is not None:
        power = band_power(*modulator)
        jitter["modulator"] = 1e12 * math.sqrt(power) / (2 * math.pi * carrier_hz)
        jitter["total"] = math.hypot(jitter["device"], jitter["modulator"])
    else:
        jitter["total"] = jitter["device"]
    return jitter


def binned(offset, s_phi, grid):
    """Mean density in log bins around each grid point, which keeps the power of narrow lines for a plot."""
    offset, s_phi = _spectrum(offset, s_phi, "phase spectrum")
    edges = np.sqrt(grid[:-1] * grid[1:])
    edges = np.concatenate(([grid[0] ** 1.5 / grid[1] ** 0.5], edges, [grid[-1] ** 1.5 / grid[-2] ** 0.5]))
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (s_phi[1:] + s_phi[:-1]) * np.diff(offset))))
    power = np.diff(np.interp(edges, offset, cumulative))
    return power / np.diff(edges)


def worst(cases, key="total"):
    """The case with the largest jitter."""
    if not cases:
        raise ValueError("no case to take the worst of")
    return max(cases, key=lambda case: case["jitter_ps"][key])


def ring_run(ring):
    """The run folders of the ring's figures."""
    try:
        folders = ring["folders"].values()
    except (KeyError, AttributeError):
        raise ValueError("the ring's noise names no run folders") from None
    return " and ".join(Path(str(folder)).name for folder in folders)


def case_line(case):
    jitter, runs = case["jitter_ps"], case["runs"]
    ring = f"ring {jitter['ring']:.3f} ps"
    if "ring_bypass" in jitter:
        ring += f" (its bypass {jitter['ring_bypass']:.3f} ps)"
    parts = [f"{ring} ({runs['ring']})",
             f"pump and bias {jitter['pump']:.3f} ps ({runs['pump']})",
             f"R1 {jitter['r1']:.3f} ps and R3 {jitter['r3']:.3f} ps (closed form, 4kTR at "
             f"{case['temperature_c']:g} C)", f"reference input, detector and divider {jitter['edges']:.3f} ps "
             f"({runs['edges']})"]
    if "modulator" in jitter:
        parts.append(f"modulator {jitter['modulator']:.3f} ps ({runs['modulator']})")
    return (f"# {case['mode']} N = {case['n']:g}: band {case['band']}, trim {case['trim']}, vtune "
            f"{case['vtune_v']:.4f} V, Kvco {case['kvco_hz_per_v'] / 1e9:.3f} GHz/V ({case['kvco_source']}), "
            f"bandwidth {case['bandwidth_hz'] / 1e6:.3f} MHz; " + ", ".join(parts)
            + f"; device noise {jitter['device']:.3f} ps, total {jitter['total']:.3f} ps rms")


def lock_cases(p, measure_gains, known=()):
    """The trimmed lock point of every row case, with the ring's gain measured there (a ring run either side),
    and each lock point's record of that pair of runs. known holds records already made."""
    from stofrac.models import fit

    loops = [(mode, case, sequence.trimmed_loop(p, *case)) for mode, cases in (("integer", INTEGER_CASES),
             ("fractional", FRACTIONAL_CASES)) for case in cases]
    records = {(int(record["band"]), round(float(record["vtune_v"]), 6)): record for record in known}
    missing = []
    for _, _, loop in loops:
        point = (int(loop["band"]), round(float(loop["vtune"]), 6))
        if point not in records and point not in missing:
            missing.append(point)
    if missing:
        made = measure_gains(missing)
        if len(made) != len(missing):
            raise ValueError(f"{len(made)} lock-point records for {len(missing)} lock points")
        for point, record in zip(missing, made):
            records[point] = record
        gains = [(band, vtune, fit.lock_point_gain(records[(band, vtune)])) for band, vtune in missing
                 if model.measured_gain(p, band, vtune) is None]
        p = p.replace(ring_lock_gains=list(p.ring_lock_gains) + gains)
        loops = [(mode, case, sequence.trimmed_loop(p, *case)) for mode, case, _ in loops]
    for _, case, loop in loops:
        if loop["kvco_source"] != "schematic":
            raise ValueError(f"case {case} has no measured ring gain at band {loop['band']}, {loop['vtune']:.4f} V")
    return p, loops, records


def lock_frequency(record):
    """The ring's frequency at a lock point, the mean of its two runs either side."""
    return 0.5 * (record["frequency_low_hz"] + record["frequency_high_hz"])


def jitter_figures(run, measure_gains, parameters, corner, folder, run_name, known=(), ring_noise=None,
                   modulator=None):
    """The jitter rows at the corner: every case's line by source, the two rows, the ring's figures at the case
    that sets the integer row, and noise.json in folder.

    run is a deck runner (deck, values, label) -> (log, folder); measure_gains(points) returns the lock-point
    records of ring runs either side of each (band, vtune), and known holds the records made already."""
    if ring_noise is None:
        from stofrac.measurements.ringnoise import ring_phase_noise as ring_noise
    if modulator is None:
        from stofrac.models.fracspur import modulator_phase_noise as modulator
    folder = Path(folder)
    temperature = temperature_k(corner["header"])
    p, loops, records = lock_cases(parameters, measure_gains, known)

    # edges, once a corner
    log, edge_folder = run("edgenoise", {}, "edgenoise")
    noise_figures = measure.figures(log, NOISE_FIGURES + ["cpu_s"], reached=True)
    log, slew_folder = run("edgeslew", {"n": EDGE_N}, "edgeslew")
    slew_figures = measure.figures(log, SLEW_FIGURES + ["cpu_s"], reached=True)
    edge_parts, edge_sigma = edge_jitter_s(noise_figures, slew_figures)
    cpu = {"edgenoise": noise_figures["cpu_s"], "edgeslew": slew_figures["cpu_s"]}
    print(f"# edge jitter per comparison: reference input {edge_parts['ref'] * 1e15:.1f} fs, detector fb input "
          f"{edge_parts['fb'] * 1e15:.1f} fs, divider output {edge_parts['div'] * 1e15:.1f} fs, rss "
          f"{edge_sigma * 1e15:.1f} fs (threshold noise over slew; {edge_folder.name}, {slew_folder.name})")

    # ring and pump, once a lock point or a pump state
    rings, pumps, cases = {}, {}, []
    for mode, case, loop in loops:
        band, vtune, trim = int(loop["band"]), round(float(loop["vtune"]), 6), int(loop["trim"])
        if (band, vtune) not in rings:
            label = f"ringnoise_b{band:02d}_v{vtune * 1e6:.0f}"
            rings[(band, vtune)] = ring_noise(run, band, vtune, label, lock_frequency(records[(band, vtune)]))
            spent = rings[(band, vtune)].get("cpu_s", {})
            cpu[label] = sum(spent.values()) if isinstance(spent, dict) else float(spent)
        ring = rings[(band, vtune)]
        if (trim, vtune) not in pumps:
            label = f"pumpnoise_t{trim:02d}_v{vtune * 1e6:.0f}"
            log, pump_folder = run("pumpnoise", {"code": trim, "vout": vtune}, label)
            figures = measure.figures(log, PUMP_FIGURES + ["cpu_s"], reached=True)
            cpu[label] = figures["cpu_s"]
            pumps[(trim, vtune)] = (read_pump_noise(pump_folder / "pumpnoise.txt"), pump_folder.name)
        pump, pump_run = pumps[(trim, vtune)]
        grid, spectra = case_spectra(p, loop, ring, pump, edge_sigma, temperature)
        n = loop["n"]
        spectrum = modulator(p, case[0], case[1]) if mode == "fractional" else None
        jitter = case_jitter(grid, spectra, n * p.reference_hz, spectrum)
        record = {"mode": mode, "n": n, "n_int": case[0], "frac": case[1], "band": band, "trim": trim,
                  "vtune_v": vtune, "kvco_hz_per_v": loop["kvco_hz_per_v"], "kvco_source": loop["kvco_source"],
                  "bandwidth_hz": loop["bandwidth_hz"], "icp_a": loop["icp_a"],
                  "temperature_c": temperature - 273.15, "jitter_ps": jitter,
                  "ring": {key: float(ring[key]) for key in ("frequency_hz", "l_1mhz_dbc", "fom_db", "power_w")},
                  "runs": {"ring": ring_run(ring), "ring_bypass": ring_run(ring), "pump": pump_run,
                           "r1": "closed form", "r3": "closed form",
                           "edges": f"{edge_folder.name} and {slew_folder.name}"},
                  "s_phi": {name: values.tolist() for name, values in spectra.items()}}
        if spectrum is not None:
            record["runs"]["modulator"] = "event-driven model, noiseless"
            record["s_phi"]["modulator"] = binned(*spectrum, grid).tolist()
        cases.append(record)
        print(case_line(record))

    integer = worst([case for case in cases if case["mode"] == "integer"])
    fractional = worst([case for case in cases if case["mode"] == "fractional"])
    print(f"# jitter from 10 kHz to 100 MHz is an {ESTIMATE}; the fractional row adds the modulator's "
          "quantization noise of the noiseless event-driven model in power")
    print(f"# the modulator's part takes a pulse pair's charge of {p.pulse_charge_c * 1e15:+.4g} fC "
          f"({p.source('pulse_charge_c')})")
    print(f"jitter_integer_ps = {integer['jitter_ps']['total']:.6g}")
    print(f"jitter_fractional_ps = {fractional['jitter_ps']['total']:.6g}")
    print(f"# ring at the case that sets the integer row (N = {integer['n']:g}, {integer['runs']['ring']})")
    print(f"ring_pn_1mhz_dbc = {integer['ring']['l_1mhz_dbc']:.6g}")
    print(f"ring_fom_db = {integer['ring']['fom_db']:.6g}")
    print("# noise runs: " + ", ".join(f"{name} {seconds:.2f} CPU-s" for name, seconds in cpu.items()))

    document = {"run": run_name, "corner": corner["name"], "estimate": ESTIMATE, "offset_hz": offset_grid().tolist(),
                "edge_jitter_s": {**edge_parts, "rss": edge_sigma}, "cpu_s": cpu, "cases": cases,
                "rows": {"jitter_integer_ps": integer["jitter_ps"]["total"],
                         "jitter_fractional_ps": fractional["jitter_ps"]["total"]}}
    (folder / "noise.json").write_text(json.dumps(document) + "\n")
    return document


# make budget

def read(path):
    """noise.json, checked for every field that the report and the plot read."""
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    try:
        grid = np.asarray(document["offset_hz"], dtype=float)
        cases = document["cases"]
        for key in ("run", "corner", "rows"):
            document[key]
        if not cases:
            raise ValueError(f"{path} holds no case")
        for case in cases:
            for name in DEVICE_SOURCES + ("device", "total"):
                value = float(case["jitter_ps"][name])
                if not (math.isfinite(value) and value >= 0):
                    raise ValueError(f"{path}: {name} jitter {value} is not a finite non-negative figure")
            for name in DEVICE_SOURCES:
                case["runs"][name]
                _spectrum(grid, case["s_phi"][name], f"{path} {name}")
            for name in RING_PARTS:
                if name in case["jitter_ps"]:
                    value = float(case["jitter_ps"][name])
                    if not (math.isfinite(value) and 0 <= value <= float(case["jitter_ps"]["ring"]) * (1 + 1e-9)):
                        raise ValueError(f"{path}: {name} jitter {value} is not a part of the ring's")
            for key in ("mode", "n", "band", "trim", "vtune_v", "kvco_hz_per_v", "bandwidth_hz"):
                case[key]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} lacks a field of the jitter budget: {error!r}") from error
    return document


SOURCE_NAMES = {"ring": "ring", "ring_bypass": "  of which the ring's bypass", "pump": "pump and bias",
                "r1": "R1", "r3": "R3",
                "edges": "reference input, detector and divider", "modulator": "modulator (noiseless model)"}


def report(document):
    lines = [f"jitter budget at {document['corner']}, 10 kHz to 100 MHz, ps rms ({document['estimate']})",
             f"run: {document['run']}"]
    for case in document["cases"]:
        lines.append(f"{case['mode']} N = {case['n']:g}: band {case['band']}, trim {case['trim']}, vtune "
                     f"{case['vtune_v']:.4f} V, Kvco {case['kvco_hz_per_v'] / 1e9:.3f} GHz/V, bandwidth "
                     f"{case['bandwidth_hz'] / 1e6:.3f} MHz")
        for name in ["ring", *RING_PARTS, *DEVICE_SOURCES[1:], "modulator"]:
            if name in case["jitter_ps"]:
                lines.append(f"  {SOURCE_NAMES[name]:<40} {case['jitter_ps'][name]:8.3f}  {case['runs'][name]}")
        lines.append(f"  {'device noise (rss)':<40} {case['jitter_ps']['device']:8.3f}")
        lines.append(f"  {'total':<40} {case['jitter_ps']['total']:8.3f}")
    for name, value in document["rows"].items():
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def plot(document, out_path, command):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.asarray(document["offset_hz"], dtype=float)
    case = worst([case for case in document["cases"] if case["mode"] == "integer"])
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name in [*DEVICE_SOURCES, "modulator"]:
        if name in case["s_phi"]:
            level = 10 * np.log10(np.maximum(np.asarray(case["s_phi"][name]) / 2, 1e-30))
            axis.semilogx(grid, level, label=SOURCE_NAMES[name], linewidth=1)
    total = sum(np.asarray(case["s_phi"][name]) for name in DEVICE_SOURCES)
    axis.semilogx(grid, 10 * np.log10(total / 2), "k", label="device total", linewidth=1.5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_ylim(-180, -60)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{document['corner']}, integer N = {case['n']:g}, {case['jitter_ps']['device']:.2f} ps rms "
                   "(estimate)", fontsize=9)
    figure.text(0.01, 0.01, f"generated by {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.measurements.noise", description="the jitter budget by source")
    commands = parser.add_subparsers(dest="command", required=True)
    shown = commands.add_parser("report")
    shown.add_argument("noise_json")
    drawn = commands.add_parser("plot")
    drawn.add_argument("noise_json")
    drawn.add_argument("png")
    drawn.add_argument("--generated-by", dest="generated_by", required=True)
    arguments = parser.parse_args(argv)
    try:
        document = read(arguments.noise_json)
        if arguments.command == "report":
            print(report(document))
        else:
            plot(document, arguments.png, arguments.generated_by)
    except ValueError as error:
        print(f"noise {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
