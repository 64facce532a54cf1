import argparse
import concurrent.futures
import contextlib
import json
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from stofrac.models import fracspur, model, sequence
from stofrac.measurements import blockfigures, loopfigures, measure, mismatch, noise, spice, spur
from stofrac.benches import loopbench

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_HZ = 250e6
WINDOW_V = blockfigures.WINDOW_V
BANDS = 16
CODES = 16
MON_DIVIDE = 16
COUNT_CYCLES = 256
GAIN_CYCLES = 512
WORKERS = 2

# ring table: even steps over the window, plus the gain and band-search taps
GRID_POINTS = 4
TAP_SPACING_V = 2e-3
# the ring's gain at a lock point, from a run either side
LOCK_STEP_V = 10e-3
# pump code of the window sweep in the blocks bench, the middle level
WINDOW_CODE = 7

FILTER = {"r1": (4.7e3, "rscale"), "c1": (67e-12, "cscale"), "c2": (1.1e-12, "cscale"),
          "r3": (1.65e3, "rscale"), "c3": (0.98e-12, "cscale")}

# decks and the figures that each must print
FIGURES = {
    "ring": ["frequency_ghz"],
    "pump": ["source_ua", "sink_ua", "mismatch_pct"],
    "ical": ["ical_ua"],
    "taps": ["v_m_v", "v_a_v", "v_b_v", "v_low_v", "v_high_v", "delta_v_v", "tap_source_ohm", "precharge_ohm"],
    "detector": ["reset_pulse_ps", "dead_zone_ps"],
    "divider_latency": ["latency_ps"],
}

# reference spur: the specification sets it at the slow corner alone
SPUR_CORNERS = ("ss",)
SPUR_FIRST_S = 1.2e-9
SPUR_SCREEN_CYCLES = 2
SPUR_CYCLES = 8
SPUR_ANALYSED = 4
SPUR_SEEDS = range(1, 17)
# The seed screens only rank the seeds, so they take 5 ps steps and an earlier first edge, which moved their
# charge by 0.05 fC at most at ss, as much as one cycle's charge moves from the next. The chosen seed's
# zero-lag run is made again at the full step before its secant.
SPUR_RANK_FIRST_S = 0.8e-9
SPUR_RANK_STEP_S = 5e-12

# the blocks bench measures the pulse pair's charge at this N's lock point
CHARGE_N = 21.5

# A corner named here runs the split, because its whole deck was timed above 30 CPU-minutes or the sign-off's
# CPU budget has no room for it (the loop bench page records the runs and the rule).
SPLIT_CORNERS = {
    "ss": "the whole deck took 32.4 CPU-minutes at ss, probes included, in the sign-off run of commit 17e7e43, "
          "and the CPU budget holds the split at ss",
    "tt": "the whole deck took 44.2 CPU-minutes at tt with its probes (41.2 in the deck) on the cells of commit "
          "9c2a17d, timed on a core of its own in a run of commit b13e1ce",
    "ff": "the whole deck took 47.0 CPU-minutes at ff with its probes (43.7 in the deck) on the cells of commit "
          "9c2a17d, timed on a core of its own in a run of commit b13e1ce",
}
TRANSISTOR_CYCLES = 10


def split_reason(name, environ=os.environ):
    """Why the corner runs the split, or None for the whole deck. make loop-whole sets STOFRAC_WHOLE_DECK=1 to run
    the whole deck at any corner for the record outside CI."""
    whole = environ.get("STOFRAC_WHOLE_DECK", "")
    if whole not in ("", "1"):
        raise ValueError(f"STOFRAC_WHOLE_DECK is {whole!r}; set it to 1 or leave it unset")
    return None if whole == "1" else SPLIT_CORNERS.get(name)


def parameter_text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.8g}"


def substitute(deck, corner, values=None):
    """Title line and body of benches/DECK.sp with its .param values replaced; a value that the deck has no
    .param for is refused."""
    path = ROOT / "benches" / f"{deck}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError(f"{path} has no title line")

    pending = {"cw": corner["wire"], **(values or {})}
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            for name in list(pending):
                pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{]+)")
                if pattern.search(line):
                    text = f"{name}={parameter_text(pending.pop(name))}"
                    line = pattern.sub(lambda _: text, line, count=1)
        body.append(line)
    if pending:
        raise ValueError(f"{path} has no .param for {', '.join(sorted(pending))}")
    return lines[0], body


def fill(deck, corner, values=None):
    """Deck text of benches/DECK.sp with the corner's models and cells after its title line and its .param
    values replaced."""
    title, body = substitute(deck, corner, values)
    return "\n".join([title, f".include {corner['header']}", f".include {corner['netlist']}", *body]) + "\n"


def seeded_fill(deck, corner, values, seed):
    """As fill, with every device of every instance given its own threshold offset of the seed."""
    title, body = substitute(deck, corner, values)
    try:
        cells = Path(corner["netlist"]).read_text()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {corner['netlist']}: {error}") from error
    return mismatch.seeded_deck("\n".join([title, *body]) + "\n", f".include {corner['header']}", cells, seed)


def parse(log, names):
    """The named figures of a deck's log; a `reached` line that is not 1 fails too."""
    return measure.figures(log, names, reached=True)


class Runs:
    """Deck runs of one corner, two at a time unless told, each in its own folder, with their CPU time added
    up. Runs of several corners can share one gate, a semaphore that bounds the ngspice runs under way over
    all of them."""

    def __init__(self, corner, workers=WORKERS, gate=None):
        self.corner = corner
        self.workers = workers
        self.gate = gate if gate is not None else contextlib.nullcontext()
        self.cpu_s = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def simulate(self, text, folder, name):
        """One ngspice run through the gate, its CPU time added to the corner's; returns its log."""
        with self.gate:
            log, cpu = spice.run(text, folder, name)
        with self.lock:
            self.cpu_s += cpu
            self.count += 1
        return log

    def one(self, deck, values, label):
        text = fill(deck, self.corner, values)
        log = self.simulate(text, self.corner["folder"] / "runs" / label, deck)
        try:
            return parse(log, FIGURES[deck])
        except ValueError as error:
            raise spice.SimulationError(f"{deck} run {label}: {error}") from error

    def many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(lambda job: self.one(*job), jobs))

    def raw(self, deck, values, label):
        """One run of any deck, for a reader of its own output files: its log and its folder."""
        folder = self.corner["folder"] / "runs" / label
        log = self.simulate(fill(deck, self.corner, values), folder, deck)
        return log, folder

    def raws(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(lambda job: self.raw(*job), jobs))

    def spur(self, values, label, seed=None):
        """One run of the ripple deck: its net charge a cycle and its waveforms."""
        values = {"first": SPUR_FIRST_S, "period": 1 / REFERENCE_HZ, **values}
        text = fill("refspur", self.corner, values) if seed is None else seeded_fill("refspur", self.corner, values,
                                                                                     seed)
        folder = self.corner["folder"] / "runs" / label
        log = self.simulate(text, folder, "refspur")
        try:
            figures = parse(log, ["charge_fc"])
            waves = spur.read_ripple(folder / "ripple.txt")
        except ValueError as error:
            raise spice.SimulationError(f"refspur run {label}: {error}") from error
        return {"charge_c": figures["charge_fc"] * 1e-15, **waves}

    def spurs(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(lambda job: self.spur(*job), jobs))


def label(deck, **values):
    words = [deck]
    for name, value in values.items():
        words.append(f"{name}{value * 1e4:.0f}" if isinstance(value, float) else f"{name}{value:02d}")
    return "_".join(words)


def ring_job(band, vtune):
    return ("ring", {"band": band, "vtune": round(vtune, 6)}, label("ring", band=band, v=vtune))


def lock_job(band, vtune):
    # a label of its own to the microvolt, so a lock-point run never shares a folder with a table run
    # The pair keeps the fast corner's step at every corner: its 10 mV difference is about 1.4 % of the
    # frequency, so the wider table step moved the gain by 1 % at ss.
    return ("ring", {"band": band, "vtune": round(vtune, 6), "pace": 1},
            f"ring_lock_b{band:02d}_v{vtune * 1e6:.0f}")


def pump_job(code, vout):
    return ("pump", {"code": code, "vout": round(vout, 6)}, label("pump", code=code, v=vout))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[int(np.argmax(np.abs(values)))])


def tap_figures(taps):
    return {"v_m": taps["v_m_v"], "v_a": taps["v_a_v"], "v_b": taps["v_b_v"], "v_low": taps["v_low_v"],
            "v_high": taps["v_high_v"], "delta_v": taps["delta_v_v"], "source_ohm": taps["tap_source_ohm"],
            "precharge_ohm": taps["precharge_ohm"]}


def ring_grid(taps):
    """Control voltages of the ring table: even steps over the window and the taps V_A, V_M and V_B."""
    grid = list(np.linspace(WINDOW_V[0], WINDOW_V[1], GRID_POINTS))
    for name in ("v_a", "v_m", "v_b"):
        value = taps[name]
        inside = WINDOW_V[0] < value < WINDOW_V[1]
        if inside and min(abs(value - point) for point in grid) > TAP_SPACING_V:
            grid.append(value)
    return [round(value, 6) for value in sorted(grid)]


def lock_point_jobs(points):
    """Ring runs LOCK_STEP_V either side of every lock point, each distinct (band, vtune) once."""
    jobs = {}
    for band, vtune in points:
        for value in (vtune - LOCK_STEP_V, vtune + LOCK_STEP_V):
            key = (band, round(value, 6))
            jobs.setdefault(key, lock_job(*key))
    return jobs


def lock_point_records(points, frequency):
    """The pair of measured frequencies at each lock point, frequency[(band, vtune)] in Hz."""
    records = []
    for band, vtune in points:
        low, high = round(vtune - LOCK_STEP_V, 6), round(vtune + LOCK_STEP_V, 6)
        records.append({"band": band, "vtune_v": vtune, "vtune_low_v": low, "vtune_high_v": high,
                        "frequency_low_hz": frequency[(band, low)], "frequency_high_hz": frequency[(band, high)]})
    return records


def slope_agreement(parameters, records):
    """Each lock point's measured gain against the model's interpolant, and the worst difference (%)."""
    from stofrac.models import fit, model

    if not records:
        raise ValueError("no lock point to compare the model's ring slope with")
    rows = []
    for record in records:
        measured = fit.lock_point_gain(record)
        slope = model.ring_gain(parameters, record["band"], record["vtune_v"])
        rows.append({"band": record["band"], "vtune_v": record["vtune_v"], "measured_hz_per_v": measured,
                     "model_hz_per_v": slope, "difference_pct": 100.0 * (slope - measured) / measured})
    worst = max(rows, key=lambda row: abs(row["difference_pct"]))
    return rows, abs(worst["difference_pct"])


def filter_values(corner):
    return {name: value * corner[scale] for name, (value, scale) in FILTER.items()}


def front_end(runs):
    """Taps, detector and divider latency, the runs that every bench needs first."""
    taps, detector, divider = runs.many([("taps", {}, "taps"), ("detector", {}, "detector"),
                                         ("divider_latency", {}, "divider_latency")])
    return (tap_figures(taps),
            {"reset_pulse_s": detector["reset_pulse_ps"] * 1e-12, "dead_zone_s": detector["dead_zone_ps"] * 1e-12},
            {"latency_s": divider["latency_ps"] * 1e-12})


def pump_levels(results, codes):
    return {"code": list(codes), "source_a": [result["source_ua"] * 1e-6 for result in results],
            "sink_a": [result["sink_ua"] * 1e-6 for result in results]}


def pump_window(results, code, grid):
    return {"code": code, "vtune_v": list(grid), "source_a": [result["source_ua"] * 1e-6 for result in results],
            "sink_a": [result["sink_ua"] * 1e-6 for result in results]}


def ical_job(taps):
    """I_cal with the filter held at V_M, as the gain counts run it."""
    return ("ical", {"vout": round(taps["v_m"], 6)}, "ical")



def calibration_current(ical, levels):
    """I_cal from its run, and its ratio error against the pump's levels as the worst over them (fraction,
    signed): the mean of source and sink at code c against I_cal * LEVEL_STEP^(c - ICAL_CODE)."""
    ical_a = ical["ical_ua"] * 1e-6
    if not ical_a > 0:
        raise ValueError(f"I_cal of {ical_a:.4g} A is not a current")
    errors = [0.5 * (source + sink) / (ical_a * sequence.LEVEL_STEP ** (code - model.ICAL_CODE)) - 1
              for code, source, sink in zip(levels["code"], levels["source_a"], levels["sink_a"], strict=True)]
    return ical_a, worst_signed(errors)


def block_measurements(runs):
    corner = runs.corner
    taps, detector, divider = front_end(runs)
    grid = ring_grid(taps)

    # pump and ring runs, two at a time; the window sweep reuses its code's run at V_M
    window = [WINDOW_V[0], taps["v_m"], WINDOW_V[1]]
    jobs = [pump_job(code, taps["v_m"]) for code in range(CODES)]
    jobs += [pump_job(WINDOW_CODE, value) for value in (window[0], window[2])]
    jobs += [ical_job(taps)]
    jobs += [ring_job(band, value) for band in range(BANDS) for value in grid]
    results = runs.many(jobs)
    levels = results[:CODES]
    sweep = [results[CODES], levels[WINDOW_CODE], results[CODES + 1]]
    ical_run = results[CODES + 2]
    ring = results[CODES + 3:]

    table = [[ring[band * len(grid) + index]["frequency_ghz"] * 1e9 for index in range(len(grid))]
             for band in range(BANDS)]
    ical, ical_error = calibration_current(ical_run, pump_levels(levels, range(CODES)))
    return {
        "corner": corner["name"], "vdd": corner["vdd"], "rscale": corner["rscale"], "cscale": corner["cscale"],
        "ring": {"vtune_v": grid, "frequency_hz": table},
        "pump": pump_levels(levels, range(CODES)),
        "pump_window": pump_window(sweep, WINDOW_CODE, window),
        "ical_a": ical, "ical_ratio_error": ical_error,
        "taps": taps, "detector": detector, "divider": divider,
        "filter": filter_values(corner),
    }


def window_table(measurements):
    """The ring table on the window's even steps alone, as the range figures are defined."""
    grid = np.asarray(measurements["ring"]["vtune_v"])
    table = np.asarray(measurements["ring"]["frequency_hz"])
    keep = [index for index, value in enumerate(grid)
            if np.min(np.abs(np.linspace(WINDOW_V[0], WINDOW_V[1], GRID_POINTS) - value)) < 1e-6]
    return grid[keep], table[:, keep]


def self_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def range_figures(measurements):
    vtune, table = blockfigures.band_table(*window_table(measurements))
    overlap, pair = blockfigures.band_overlap(vtune, table)
    print(f"range_low_ghz = {blockfigures.range_low(vtune, table) / 1e9:.6g}")
    print(f"range_high_ghz = {blockfigures.range_high(vtune, table) / 1e9:.6g}")
    print(f"band_overlap_pct = {overlap:.6g}")
    print(f"# smallest overlap between bands {pair} and {pair + 1}")


def charge_case(loops, n=CHARGE_N):
    """The lock point of N = n at the highest trim that the row's loops set there."""
    chosen = [loop for loop in loops if abs(loop["n"] - n) < 1e-9]
    if not chosen:
        raise ValueError(f"no loop at N = {n:g} to measure the pulse pair's charge at")
    top = max(chosen, key=lambda loop: loop["trim"])
    vtune = float(top["vtune"])
    if not WINDOW_V[0] <= vtune <= WINDOW_V[1]:
        raise ValueError(f"the loop at N = {n:g} locks at {vtune:.4f} V, outside the window")
    return {"band": int(top["band"]), "trim": int(top["trim"]), "vtune": round(vtune, 6), "n": n}


class RippleRuns:
    """The ripple deck's runs of one corner, each set of values and seed run once."""

    def __init__(self, runs):
        self.runs = runs
        self.made = {}

    def spurs(self, jobs):
        keys = [(tuple(sorted(values.items())), seed) for values, _, seed in jobs]
        missing = {}
        for key, job in zip(keys, jobs):
            if key not in self.made:
                missing.setdefault(key, job)
        for key, result in zip(missing, self.runs.spurs(list(missing.values())), strict=True):
            self.made[key] = result
        return [self.made[key] for key in keys]

    def spur(self, values, label, seed=None):
        return self.spurs([(values, label, seed)])[0]


def pulse_charge(runs, case, label="refspur_zero_charge"):
    """The pulse pair's net charge at zero lag at a lock point, from one short run of the ripple deck."""
    pair = runs.spur(spur_values(case, 0.0, SPUR_SCREEN_CYCLES), label)
    return {"charge_c": pair["charge_c"], "code": case["trim"], "vtune_v": case["vtune"]}


def model_figures(measurements, runs=None, ripple=None):
    """The model's rows. With runs, the ring deck is run either side of every lock point first, and the rows
    take the gain measured there; the lock points are added to the measurements. The pulse pair's charge is
    run through ripple when given, so that a later spur run of the same case reuses it."""
    from stofrac.models import fit, sequence

    parameters = fit.from_measurements(measurements)
    cases = sequence.row_cases(parameters)
    changes = sequence.band_changes(parameters)
    print(f"# loop rows over N = {sequence.N_RANGE[0]} to {sequence.N_RANGE[1]}: {len(cases)} cases, the quarters and "
          f"both sides of the search's band changes after target counts "
          + (", ".join(str(target) for target in changes) if changes else "none"))
    if runs is not None:
        first = sequence.loop_figures(parameters, cases)
        points = sequence.lock_points(first["loops"])
        jobs = lock_point_jobs(points)
        results = runs.many(list(jobs.values()))
        frequency = {key: result["frequency_ghz"] * 1e9 for key, result in zip(jobs, results)}
        measurements["lock_points"] = lock_point_records(points, frequency)
        case = charge_case(first["loops"])
        measurements["pulse_charge"] = pulse_charge(runs if ripple is None else ripple, case)
        parameters = fit.from_measurements(measurements)
        print(f"# pulse pair at zero lag leaves {measurements['pulse_charge']['charge_c'] * 1e15:+.4g} fC on the "
              f"filter at the lock point of N = {case['n']:g} (band {case['band']}, trim {case['trim']}, "
              f"{case['vtune']:.4f} V); the model takes {parameters.pulse_charge_c * 1e15:+.4g} fC "
              f"({parameters.source('pulse_charge_c')})")
    for line in parameters.lines():
        print(line)

    dynamics = sequence.loop_figures(parameters, cases)
    agreement = None
    if measurements.get("lock_points"):
        # the interpolant's slope is held at the lock points of the three cases that the event model's rows run
        slope_points = set(sequence.lock_points(sequence.row_loops(dynamics["loops"])))
        records = [record for record in measurements["lock_points"]
                   if (record["band"], round(record["vtune_v"], 6)) in slope_points]
        rows, agreement = slope_agreement(parameters, records)
        for row in rows:
            print(f"# lock point band {row['band']} at {row['vtune_v']:.4f} V: schematic "
                  f"{row['measured_hz_per_v'] / 1e9:.3f} GHz/V (+-{LOCK_STEP_V * 1e3:g} mV), interpolant "
                  f"{row['model_hz_per_v'] / 1e9:.3f} GHz/V, difference {row['difference_pct']:+.2f} %")

    for case in dynamics["loops"]:
        print(sequence.loop_line(case))
    print(f"phase_margin_deg = {dynamics['phase_margin_deg']:.6g}")
    print(f"bandwidth_mhz = {dynamics['bandwidth_mhz']:.6g}")
    for name in ("least", "most"):
        print(f"# {name} bandwidth {dynamics[name + '_case']['bandwidth_hz'] / 1e6:.4g} MHz: "
              f"{sequence.loop_line(dynamics[name + '_case'])[2:]}")
    margin = dynamics["phase_margin_case"]
    print(f"# least phase margin {margin['phase_margin_deg']:.4g} deg: {sequence.loop_line(margin)[2:]}")
    worst = dynamics["bandwidth_case"]
    print(f"# crossover defines the bandwidth; closed loop of the case farthest from 4 MHz "
          f"(N = {worst['n']:.8g}, I_cal error {worst['ical_error']:+.2f})")
    print(f"closed_loop_3db_mhz = {dynamics['closed_loop_3db_mhz']:.6g}")
    print(f"peaking_db = {dynamics['peaking_db']:.6g}")
    if agreement is not None:
        print(f"ring_slope_error_pct = {agreement:.6g}")
    lock_time, starts = sequence.lock_time_us(parameters)
    for case, start in zip(sequence.ROW_CASES, starts):
        print(f"# cold start at n_int {case[0]}, frac {case[1]:#x}: band {start.band}, trim {start.trim}, "
              f"cal_fail {int(start.cal_fail)}, lock {start.lock_time_s * 1e6:.3f} us")
    print(f"lock_time_us = {lock_time:.6g}")
    return parameters, dynamics


def spur_cases(loops, measurements):
    """Each lock point of the row's loops once, at the highest trim that any loop sets there, with its pump
    level and the ring's gain at the point."""
    cases = {}
    for loop in loops:
        key = (int(loop["band"]), round(float(loop["vtune"]), 6))
        if key not in cases or loop["trim"] > cases[key]["trim"]:
            cases[key] = {"band": key[0], "vtune": key[1], "trim": int(loop["trim"]), "n": loop["n"],
                          "gain_hz_per_v": float(loop["kvco_hz_per_v"])}
    pump = measurements["pump"]
    for case in cases.values():
        code = pump["code"].index(case["trim"])
        case["current_a"] = 0.5 * (pump["source_a"][code] + pump["sink_a"][code])
    return list(cases.values())


def spur_values(case, offset, cycles):
    return {"code": case["trim"], "band": case["band"], "vlock": case["vtune"], "offset": offset, "cycles": cycles}


def spur_label(case, kind, seed=None):
    return f"refspur_{kind}_b{case['band']:02d}_t{case['trim']:02d}" + (f"_s{seed:02d}" if seed else "")


def spur_record(case, offset, run, seed=None):
    """A lock point's spur from its run at the static offset: ripple on vtune at each harmonic of the reference."""
    start = SPUR_FIRST_S + (SPUR_CYCLES - SPUR_ANALYSED) / REFERENCE_HZ - 0.5e-9
    amplitudes = spur.harmonics(run["time"], run["v(vtune)"], start, 1 / REFERENCE_HZ, SPUR_ANALYSED)
    levels = spur.spurs(amplitudes, case["gain_hz_per_v"], REFERENCE_HZ)
    harmonic = int(np.argmax(levels))
    return {**case, "seed": seed, "offset_s": offset, "residual_s": run["charge_c"] / case["current_a"],
            "ripple_v": amplitudes, "spurs_dbc": levels, "harmonic": harmonic + 1, "spur_dbc": levels[harmonic]}


def spur_line(record):
    ripple = " ".join(f"{value * 1e6:.3g}" for value in record["ripple_v"])
    levels = " ".join(f"{value:.1f}" for value in record["spurs_dbc"])
    seed = f"seed {record['seed']}" if record["seed"] else "nominal"
    return (f"# reference spur, {seed}, N = {record['n']:g}: band {record['band']}, trim {record['trim']} "
            f"({record['current_a'] * 1e6:.2f} uA), vtune {record['vtune']:.4f} V, gain "
            f"{abs(record['gain_hz_per_v']) / 1e9:.3f} GHz/V; static offset {record['offset_s'] * 1e12:+.2f} ps, "
            f"residual {record['residual_s'] * 1e12:+.2f} ps; vtune ripple {ripple} uV and spurs {levels} dBc "
            f"at 1 to {len(record['ripple_v'])} times the reference")


def spur_runs(runs, cases, seeds, first=None):
    """Each case's spur at its static offset: a short run at zero lag, a second at the lag that the pump level
    gives, and the long run at the secant's zero of the two charges. first holds the zero-lag runs if made."""
    if first is None:
        first = runs.spurs([(spur_values(case, 0.0, SPUR_SCREEN_CYCLES), spur_label(case, "zero", seed), seed)
                            for case, seed in zip(cases, seeds)])
    guesses = [spur.static_offset(run["charge_c"], case["current_a"]) for case, run in zip(cases, first)]
    second = runs.spurs([(spur_values(case, guess, SPUR_SCREEN_CYCLES), spur_label(case, "guess", seed), seed)
                         for case, guess, seed in zip(cases, guesses, seeds)])
    offsets = [spur.secant_zero(0.0, zero["charge_c"], guess, run["charge_c"])
               for zero, guess, run in zip(first, guesses, second)]
    settled = runs.spurs([(spur_values(case, offset, SPUR_CYCLES), spur_label(case, "lock", seed), seed)
                          for case, offset, seed in zip(cases, offsets, seeds)])
    return [spur_record(case, offset, run, seed) for case, offset, run, seed in zip(cases, offsets, settled, seeds)]


def reference_spur(runs, measurements, loops):
    """The row's spur: every lock point on the nominal devices, then the lock point with the highest spur with
    the mismatch seed whose static offset there is the largest."""
    cases = spur_cases(loops, measurements)
    records = spur_runs(runs, cases, [None] * len(cases))
    for record in records:
        print(spur_line(record))

    chosen = spur.worst(records)
    case = {key: chosen[key] for key in ("band", "vtune", "trim", "n", "gain_hz_per_v", "current_a")}
    seeds = list(SPUR_SEEDS)
    screen = {"first": SPUR_RANK_FIRST_S, "tstep": SPUR_RANK_STEP_S}
    ranked = runs.spurs([({**spur_values(case, 0.0, SPUR_SCREEN_CYCLES), **screen}, spur_label(case, "rank", seed),
                          seed) for seed in seeds])
    offsets = [{"seed": seed, "offset_s": spur.static_offset(run["charge_c"], case["current_a"])}
               for seed, run in zip(seeds, ranked)]
    print(f"# first estimate of the static offset over the seeds at that lock point, screened at "
          f"{SPUR_RANK_STEP_S * 1e12:g} ps steps (ps): "
          + " ".join(f"{entry['seed']}:{entry['offset_s'] * 1e12:+.2f}" for entry in offsets))
    seed = spur.largest_offset(offsets)["seed"]
    record = spur_runs(runs, [case], [seed])[0]
    print(spur_line(record))
    records.append(record)

    worst = spur.worst(records)
    print("# spur from the ripple on vtune with the ring's gain measured at the lock point, narrowband FM; the "
          "loop's own suppression at the reference is under 0.1 dB and is left out")
    print(f"reference_spur_dbc = {worst['spur_dbc']:.6g}")
    print(f"reference_spur_harmonic = {worst['harmonic']}")
    print(f"reference_spur_seed = {worst['seed'] or 0}")
    return records


def run_name(command):
    """The command and the commit of the cells it ran on, marked when the work tree differs."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "stofrac"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{command}, commit unknown"
    return f"{command}, cells and bench of commit {commit}" + (" with changes in the work tree" if changed else "")


def lock_point_file(measurements, run):
    """Each lock point's pair of runs with the ring table, for a later check of the interpolant."""
    return {"run": run, "corner": measurements["corner"], "lock_step_v": LOCK_STEP_V,
            "ring": measurements["ring"], "points": measurements["lock_points"]}


def blocks(corner=None, command=None):
    corner = spice.corner() if corner is None else corner
    folder = spice.prepare(corner["folder"])
    command = command or f"signoff sim signoff/stofrac.toml blocks --corner {corner['name']}"
    runs = Runs(corner)
    measurements = block_measurements(runs)
    measurements["run"] = run_name(command)

    # kept in the run folder so that a corner's fit can be exported for the logic bench
    (folder / "measurements.json").write_text(json.dumps(measurements, indent=1) + "\n")
    range_figures(measurements)
    # the charge run is also the spur's zero-lag run where the two cases meet, and runs once
    ripple = RippleRuns(runs)
    parameters, dynamics = model_figures(measurements, runs, ripple)
    fracspur.report(parameters)
    if corner["name"] in SPUR_CORNERS:
        reference_spur(ripple, measurements, sequence.row_loops(dynamics["loops"]))

    # jitter rows, with the ring's gain measured either side of every case's lock point
    def measure_gains(points):
        jobs = lock_point_jobs(points)
        results = runs.many(list(jobs.values()))
        return lock_point_records(points, {key: result["frequency_ghz"] * 1e9 for key, result in zip(jobs, results)})

    noise.jitter_figures(runs.raw, measure_gains, parameters, corner, folder, measurements["run"],
                         measurements.get("lock_points", []))
    (folder / "measurements.json").write_text(json.dumps(measurements, indent=1) + "\n")
    (folder / "lock_points.json").write_text(json.dumps(lock_point_file(measurements, measurements["run"]),
                                                        indent=1) + "\n")
    print(f"# {runs.count} deck runs, {runs.cpu_s:.1f} CPU-seconds in ngspice")
    print(f"cpu_s = {runs.cpu_s + self_cpu_s():.1f}")
    return measurements, parameters


# loop bench

def count(frequency, cycles):
    """The monitor's count of ring/16 edges over cycles reference cycles."""
    return int(np.floor(frequency / MON_DIVIDE * cycles / REFERENCE_HZ))


def band_search(count_at, target):
    """The logic's binary search at V_M, most significant bit first, then the nearer of the last two bands."""
    band = 0
    low = high = None
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counted = count_at(trial)
        if counted > target:
            band = trial
            low = counted
        else:
            high = counted
    if band == 0 and low is None:
        low = count_at(0)
    if low is not None and high is not None and band < BANDS - 1 and (target - high) < (low - target):
        band += 1
    return band


def lock_point(frequency_at, points, target_hz, steps=2):
    """Control voltage for target_hz from the two gain points, then secant steps on the ring."""
    (v_a, f_a), (v_b, f_b) = points
    gain = (f_a - f_b) / (v_b - v_a)
    if gain <= 0:
        raise spice.SimulationError(f"ring gain {gain / 1e9:.3f} GHz/V between the gain points is not positive")
    vtune = v_a + (f_a - target_hz) / gain
    for _ in range(steps):
        if not WINDOW_V[0] <= vtune <= WINDOW_V[1]:
            break
        vtune += (frequency_at(vtune) - target_hz) / gain
    return vtune, gain


class Ring:
    """The ring deck's frequency (Hz) at (band, vtune) on one corner's runs, each point run once."""

    def __init__(self, runs):
        self.runs = runs
        self.measured = {}

    def __call__(self, band, vtune):
        return self.many([(band, vtune)])[0]

    def many(self, points):
        """Frequencies at the points in their order; the points not yet run are run two at a time."""
        keys = [(int(band), round(float(vtune), 6)) for band, vtune in points]
        missing = list(dict.fromkeys(key for key in keys if key not in self.measured))
        for key, result in zip(missing, self.runs.many([ring_job(*key) for key in missing]), strict=True):
            self.measured[key] = result["frequency_ghz"] * 1e9
        return [self.measured[key] for key in keys]


def preset(ring, taps, target, target_hz=None):
    """The logic's preset on the ring deck, as the loop bench starts from it: the band search at V_M, the two
    gain counts at V_A and V_B, and the trim; with target_hz, also the lock point in that band and the secant
    gain between the gain points."""
    band = band_search(lambda trial: count(ring(trial, taps["v_m"]), COUNT_CYCLES), target)
    f_a, f_b = ring.many([(band, taps["v_a"]), (band, taps["v_b"])])
    delta = count(f_a, GAIN_CYCLES) - count(f_b, GAIN_CYCLES)
    chosen = {"band": band, "target": target, "f_a": f_a, "f_b": f_b, "delta": delta,
              "trim": sequence.trim_code(target, delta)}
    if target_hz is not None:
        chosen["vtune"], chosen["gain"] = lock_point(lambda value: ring(band, value),
                                                     [(taps["v_a"], f_a), (taps["v_b"], f_b)], target_hz)
    return chosen


def transistor_errors(columns, vdd, release):
    """Detector phase error at each divider edge after the release (s, positive when the divider lags), and the
    number of divider edges that the modulator counted before the first of them."""
    time = columns["time"]
    reference = measure.crossings(time, columns["v(ref)"], vdd / 2, "rise")
    division = measure.crossings(time, columns["v(div_out)"], vdd / 2, "rise")
    counted = int(np.count_nonzero((division > loopbench.LOGIC_RESET_S) & (division <= release)))
    division = division[division > release]
    return measure.phase_errors(reference, division), reference, division, counted


def inside_window(band, vtune, target_hz):
    if not WINDOW_V[0] <= vtune <= WINDOW_V[1]:
        raise spice.SimulationError(f"band {band} needs vtune = {vtune:.3f} V for {target_hz / 1e9:.4f} GHz, outside "
                                    f"the window of {WINDOW_V[0]} to {WINDOW_V[1]} V, so the loop can't lock here")


def modulus_alignment(counts, ratios_from, counted, reach=2):
    """The division of the model's modulus sequence that matches the ratios the transistors counted, searched within
    reach of the count of divider edges since the logic's reset; a sequence that matches nowhere fails."""
    counts = np.asarray(counts)
    if counts.size < 8:
        raise ValueError(f"only {counts.size} divisions to align the modulus sequence on")
    misses = {}
    for offset in range(max(0, counted - reach), counted + reach + 1):
        ratios = np.asarray(ratios_from(offset))[:counts.size]
        misses[offset] = int(np.count_nonzero(ratios != counts))
    best = min(misses, key=lambda offset: (misses[offset], abs(offset - counted)))
    if misses[best] > counts.size // 10:
        raise ValueError(f"the model's modulus sequence matches the transistors' divisions nowhere near division "
                         f"{counted} (fewest misses {misses[best]} of {counts.size})")
    return best


def loop():
    from stofrac.models import eventloop, fit, model, sequence

    corner = spice.corner()
    folder = spice.prepare(corner["folder"])
    runs = Runs(corner)
    taps, detector, divider = front_end(runs)
    n_int, frac, seed = loopbench.N_INT, loopbench.FRACTION, loopbench.SEED
    n = loopbench.N
    target = sequence.target_count(n_int, frac, True)
    target_hz = n * REFERENCE_HZ
    ring = Ring(runs)

    # band search at V_M, then the gain points and the trim as the logic makes them
    chosen = preset(ring, taps, target, target_hz)
    band, delta, trim, vtune, gain = (chosen[key] for key in ("band", "delta", "trim", "vtune", "gain"))
    for trial in sorted(ring.measured):
        print(f"# ring band {trial[0]} at {trial[1]:.4f} V: {ring.measured[trial] / 1e9:.4f} GHz")
    print(f"# band {band}, gain counts differ by {delta}, trim {trim}, lock at {vtune:.4f} V, "
          f"secant gain {gain / 1e9:.3f} GHz/V")
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    inside_window(band, vtune, target_hz)

    # the preset band over the window and the pump at the preset level, for the fit
    grid = sorted({WINDOW_V[0], taps["v_a"], taps["v_m"], taps["v_b"], WINDOW_V[1]})
    band_row = ring.many([(band, value) for value in grid])
    window = [WINDOW_V[0], taps["v_m"], WINDOW_V[1]]
    *pump, ical_run = runs.many([*(pump_job(trim, value) for value in window), ical_job(taps)])
    ical, ical_error = calibration_current(ical_run, pump_levels(pump[1:2], [trim]))
    rows = [None] * BANDS
    rows[band] = band_row
    # the pulse pair's net charge at zero lag, at the preset, which sets the loop's static offset
    charge = pulse_charge(runs, {"band": band, "trim": trim, "vtune": vtune}, "refspur_zero_preset")
    print(f"# pulse pair at zero lag leaves {charge['charge_c'] * 1e15:+.4g} fC on the filter at the preset")
    measurements = {
        "corner": corner["name"], "vdd": corner["vdd"], "rscale": corner["rscale"], "cscale": corner["cscale"],
        "ring": {"vtune_v": [round(value, 6) for value in grid], "frequency_hz": rows},
        "pump": pump_levels(pump[1:2], [trim]),
        "pump_window": pump_window(pump, trim, window),
        "ical_a": ical, "ical_ratio_error": ical_error,
        "taps": taps, "detector": detector, "divider": divider,
        "filter": filter_values(corner),
        "pulse_charge": charge,
    }
    parameters = fit.from_measurements(measurements)
    for line in parameters.lines():
        print(line)
    cpu = runs.cpu_s
    codes = (band, trim, vtune)

    # The ring in the joined deck runs a little apart from the ring deck at the same voltage, and that offset
    # would add a slow frequency step to the phase step, so the voltage is moved once by the ring's speed in a
    # probe of the deck itself.
    def retune(probe, value):
        if "v(ring)" in probe:
            edges = measure.crossings(probe["time"], probe["v(ring)"], corner["vdd"] / 2, "rise")
            held = measure.frequency(edges, start=loopbench.HOLD_S)
        else:
            held = loopfigures.held_frequency(probe, corner["vdd"], loopbench.HOLD_S)
        moved = value + (held - target_hz) / gain
        print(f"# ring in the deck at {held / 1e9:.5f} GHz with rst held at {value:.4f} V, "
              f"{(held / target_hz - 1) * 1e6:+.0f} ppm, so the run starts at {moved:.4f} V")
        inside_window(band, moved, target_hz)
        return moved

    # the closed loop on transistors
    split = split_reason(corner["name"])
    if split:
        cycles = TRANSISTOR_CYCLES
        table = (grid, band_row)
        columns, release, stop, seconds, _ = loopbench.closed_loop(corner, loopbench.RING_AND_DIVIDERS, folder,
                                                                   codes, table, loopbench.RUN_CYCLES,
                                                                   loopbench.PHASE_ERROR_S, "settling", retune)
        cpu += sum(seconds)
        settling = loopfigures.settling_figures(columns, corner["vdd"], target_hz, REFERENCE_HZ, stop)
        print(f"# split at {corner['name']}, because {split}")
        print(f"# settling run: {loopbench.RUN_CYCLES} reference cycles with behavioural "
              f"{', '.join(loopbench.RING_AND_DIVIDERS)} (the ring's table measured at this corner), transistor "
              f"bias, pfd, cp, lf and calref")
        print("# the stand-in ring's net is digital, so its frequency is fitted to the ring cycles counted up to each "
              "division edge")
        for key in ("frequency_error_ppm", "frequency_error_signed_ppm", "phase_error_ps", "phase_error_signed_ps"):
            print(f"{key} = {settling[key]:.6g}")
        print(f"settling_cpu_s = {sum(seconds):.1f}")
        columns, release, stop, seconds, start = loopbench.closed_loop(corner, [], folder, codes, None, cycles,
                                                                       loopbench.PHASE_ERROR_S, "transistor",
                                                                       retune)
        cpu += sum(seconds)
        short = loopfigures.short_figures(columns, corner["vdd"], REFERENCE_HZ, release, stop)
        print(f"# transistor run: {cycles} reference cycles on transistors alone, from the 250 ps phase error")
        for key in ("count_errors", "divisions_checked", "correction_sign_errors", "corrections_checked",
                    "power_mw"):
            print(f"{key} = {short[key]:.6g}")
    else:
        cycles = loopbench.RUN_CYCLES
        columns, release, stop, seconds, start = loopbench.closed_loop(corner, [], folder, codes, None, cycles,
                                                                       loopbench.PHASE_ERROR_S, "loop", retune)
        cpu += sum(seconds)
        whole = loopfigures.figures(columns, corner["vdd"], target_hz, REFERENCE_HZ, release, stop)
        print(f"# whole transistor deck: {cycles} reference cycles at {corner['name']} from a "
              f"{loopbench.PHASE_ERROR_S * 1e12:.0f} ps phase error, the logic in d_cosim")
        whole.update(loopfigures.corrections(columns, corner["vdd"], release))
        for key in ("frequency_error_ppm", "frequency_error_signed_ppm", "phase_error_ps", "phase_error_signed_ps",
                    "count_errors", "divisions_checked", "power_mw", "vtune_end_v", "correction_sign_errors",
                    "corrections_checked"):
            print(f"{key} = {whole[key]:.6g}")
    print(f"preset_vtune_v = {start:.4f}")
    print(f"probe_cpu_s = {seconds[0]:.1f}")
    print(f"deck_cpu_s = {seconds[1]:.1f}")
    print(f"loop_cpu_s = {sum(seconds):.1f}")

    # the same phase step in the model, from its own lock voltage in the preset band
    model_start = model.lock_vtune(parameters, band, n)
    if model_start is None:
        raise ValueError(f"the model's band {band} can't reach {target_hz / 1e9:.4f} GHz inside the window")
    errors, _, division, counted = transistor_errors(columns, corner["vdd"], release)
    ring_edges = measure.crossings(columns["time"], columns["v(ring)"], corner["vdd"] / 2, "rise")
    first = modulus_alignment(measure.division_counts(ring_edges, division),
                              lambda offset: eventloop.division_ratios(n_int, frac, 1, seed, division.size, offset),
                              counted)
    if first != counted:
        raise ValueError(f"the transistors' divisions match the model's modulus sequence at division {first}, "
                         f"not after the {counted} divider edges counted since the logic's reset")
    print(f"# {counted} divider edges after the logic's reset before the first compared edge, modulus sequence "
          f"aligned at division {first}")
    print(f"# the model starts at {model_start:.4f} V")
    trace = eventloop.run(parameters, n_int, frac, 1, seed, band, trim, model_start, loopbench.PHASE_ERROR_S,
                          cycles, first_division=first)
    compared = min(errors.size, len(trace.phase_error_s), cycles)
    if compared < cycles - 2:
        raise ValueError(f"only {compared} detector comparisons to set against the model's {cycles}")
    agreement = model.model_error_pct(errors[:compared], trace.phase_error_s[:compared], loopbench.PHASE_ERROR_S)
    print(f"# model against transistors over {compared} reference cycles")
    np.savetxt(folder / "model_phase.txt",
               np.column_stack((division[:compared], errors[:compared], trace.phase_error_s[:compared])),
               header="divider_edge_s transistor_error_s model_error_s")
    print(f"model_error_pct = {agreement:.6g}")
    print(f"cpu_s = {cpu + self_cpu_s():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.bench", description="blocks and loop benches")
    parser.add_argument("bench", choices=["blocks", "loop"])
    arguments = parser.parse_args(argv)
    try:
        blocks() if arguments.bench == "blocks" else loop()
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError, ImportError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
