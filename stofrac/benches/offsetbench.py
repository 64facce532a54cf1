import argparse
import math
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stofrac.models import sequence
from stofrac.measurements import spice
from stofrac.benches import bench, loopbench, ringsweep

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "stofrac.limits.toml"
CORNERS = ("tt", "ss", "ff")
# second lag of the secant that gives each code's charge slope
SLOPE_LAG_S = 20e-12
SEEDS = range(1, 17)
RERUN_SEEDS = 3
SCREEN = {"first": bench.SPUR_RANK_FIRST_S, "tstep": bench.SPUR_RANK_STEP_S}
RETRY_STEP_V = 1e-5
RETRIES = 2


# corners

def limit_corners(path=LIMITS, names=CORNERS):
    """{name: (process, vdd, temp, rscale, cscale)} of the named corners of the limits file, in the order named."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners of {path}: {error}") from error
    found = {}
    for entry in entries:
        name = entry.get("name")
        if name not in names:
            continue
        try:
            params = entry["params"]
            values = (str(entry["process"]).upper(), float(entry["vdd"]), float(entry["temp"]),
                      float(params["rscale"]), float(params["cscale"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"corner {name} of {path} lacks a process, vdd, temp, rscale or cscale") from error
        found[name] = values
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} has no corner {', '.join(missing)}")
    return {name: found[name] for name in names}


def number_text(value):
    return f"{value:g}"


def header_text(name, values):
    process, vdd, temp, rscale, cscale = values
    return "\n".join([f"* {name}", f".include {ringsweep.MODELS / f'7nm_{process}.pm'}", ".option seed=1",
                      f".temp {number_text(temp)}", f".param vdd={number_text(vdd)}",
                      f".param rscale={number_text(rscale)}", f".param cscale={number_text(cscale)}"]) + "\n"


def header_lines(text):
    """A header's statements, without comments and trailing blanks, for comparing two headers."""
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.startswith("*")]


def same_header(ours, theirs):
    """Our header of a corner must say what the sign-off tool's says, to the printed number."""
    def statements(text):
        found = []
        for line in header_lines(text):
            words = line.split()
            if words[0] in (".temp", ".param") and len(words) == 2 and "=" not in words[1]:
                words[1] = number_text(float(words[1]))
            elif words[0] == ".param":
                name, _, value = words[1].partition("=")
                words[1] = f"{name}={number_text(float(value))}"
            found.append(" ".join(words))
        return found
    return statements(ours) == statements(theirs)


def corner_setups(folder, netlist, wire, told=None, path=LIMITS):
    """One corner dict a corner, as spice.corner() builds it for the tool's own corner, each with its own run
    folder and header; told is the tool's (corner name, header text), which must match ours."""
    setups = {}
    for name, values in limit_corners(path).items():
        place = spice.prepare(Path(folder) / name)
        header = place / "header.spice"
        header.write_text(header_text(name, values))
        _, vdd, _, rscale, cscale = values
        setups[name] = {"folder": place, "header": str(header), "netlist": str(netlist), "vdd": vdd, "name": name,
                        "rscale": rscale, "cscale": cscale, "wire": wire}
    if told is not None:
        name, text = told
        if name in setups and not same_header(Path(setups[name]["header"]).read_text(), text):
            raise ValueError(f"the bench's header of {name} differs from the sign-off tool's")
    return setups


# lock points and the lock range

def case_target(case):
    """Monitor count and ring frequency of a (n_int, frac, frac_en) case of the row."""
    n_int, frac, frac_en = case
    n = n_int + (frac / 2**20 if frac_en else 0)
    return sequence.target_count(n_int, frac, frac_en), n * bench.REFERENCE_HZ, n


def trimmed_locks(ring, taps, cases=sequence.ROW_CASES):
    """Band, trim and lock voltage of each case as the logic and the loop bench find them on the ring deck."""
    locks = []
    for case in cases:
        target, target_hz, n = case_target(case)
        chosen = bench.preset(ring, taps, target, target_hz)
        bench.inside_window(chosen["band"], chosen["vtune"], target_hz)
        locks.append({"n": n, "band": chosen["band"], "trim": chosen["trim"], "vtune": round(chosen["vtune"], 6)})
    return locks


def lock_range(ring, v_m, band):
    """Frequencies half a band step below and above band at V_M: the geometric midpoints to its neighbours,
    or, at the first and last band, the one neighbour's step mirrored."""
    bands = [value for value in (band - 1, band, band + 1) if 0 <= value < bench.BANDS]
    at_mid = ring.many([(value, v_m) for value in bands])
    return ringsweep.lock_range(np.array(at_mid), bands.index(band))


def voltage_guess(known, target):
    """Control voltage at target, piecewise linear between measured (vtune, frequency) points of one band and
    straight beyond the outermost two."""
    voltages, frequencies = (np.array(values, dtype=float) for values in zip(*sorted(known)))
    if len(voltages) < 2 or np.any(np.diff(frequencies) >= 0):
        raise spice.SimulationError("a band's measured frequencies must fall as vtune rises, at two points or more")
    if target > frequencies[0]:
        pair = slice(0, 2)
    elif target < frequencies[-1]:
        pair = slice(-2, None)
    else:
        return ringsweep.voltage_at(voltages, frequencies, target)
    (v_a, v_b), (f_a, f_b) = voltages[pair], frequencies[pair]
    return float(v_a + (f_a - target) * (v_b - v_a) / (f_a - f_b))


def range_ends(ring, taps, band):
    """Control voltages at which band reaches the ends of its lock range, held inside the window. Each end is
    guessed between the band's measured points (the gain points and the lock point's runs), run once, and moved
    by a secant step to the nearest other measured point."""
    floor, ceiling = lock_range(ring, taps["v_m"], band)
    targets = {"low": ceiling, "high": floor}
    known = [(vtune, frequency) for (measured, vtune), frequency in ring.measured.items() if measured == band]
    guesses = {kind: round(min(max(voltage_guess(known, target), bench.WINDOW_V[0]), bench.WINDOW_V[1]), 6)
               for kind, target in targets.items()}
    found = dict(zip(guesses, ring.many([(band, vtune) for vtune in guesses.values()])))
    ends = {}
    for kind, target in targets.items():
        guess = guesses[kind]
        near, frequency = min(((vtune, value) for vtune, value in known if abs(vtune - guess) > 1e-6),
                              key=lambda point: abs(point[0] - guess))
        gain = (frequency - found[kind]) / (guess - near)
        if gain <= 0:
            raise spice.SimulationError(f"band {band} rises with vtune between {near:.4f} and {guess:.4f} V")
        vtune = guess + (found[kind] - target) / gain
        ends[kind] = round(min(max(vtune, bench.WINDOW_V[0]), bench.WINDOW_V[1]), 6)
    return {"floor_hz": floor, "ceiling_hz": ceiling, **ends}


def offset_points(locks, ends):
    """Each lock point, and both ends of its band's lock range at its band and trim, each (trim, vtune) once."""
    if not locks:
        raise ValueError("no lock point to take the static offset at")
    if len(ends) != len(locks):
        raise ValueError(f"{len(ends)} lock ranges for {len(locks)} lock points")
    points = {}
    for lock, end in zip(locks, ends):
        for kind, vtune in (("lock", lock["vtune"]), ("low", end["low"]), ("high", end["high"])):
            key = (int(lock["trim"]), round(float(vtune), 6))
            points.setdefault(key, {"band": int(lock["band"]), "trim": key[0], "vtune": key[1], "kind": kind,
                                    "n": lock["n"]})
    return list(points.values())


# offsets

def charge_slope(lag_a, charge_a, lag_b, charge_b):
    """Change of the net charge a cycle with the divider's lag (C/s); it must fall as the lag grows."""
    values = (lag_a, charge_a, lag_b, charge_b)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("need finite lags and charges")
    if lag_a == lag_b:
        raise ValueError("two runs at one lag give no slope")
    slope = (charge_b - charge_a) / (lag_b - lag_a)
    if slope >= 0:
        raise ValueError(f"the charge rises with the lag ({slope * 1e3:.4g} fC/ps), so the pump is reversed")
    return slope


def static_offset(charge, slope):
    """Lag at which the straight line of the given slope through the zero-lag charge crosses zero."""
    if not (math.isfinite(charge) and math.isfinite(slope)) or slope >= 0:
        raise ValueError("need a finite zero-lag charge and a falling slope")
    return -charge / slope


def largest(records, count):
    """The count records of largest static offset in magnitude, largest first; earlier records win ties."""
    if len(records) < count:
        raise ValueError(f"{len(records)} runs to choose {count} from")
    return sorted(records, key=lambda record: -abs(record["offset_s"]))[:count]


def worst_corner(figures, names=CORNERS):
    """The corner of the largest nominal static offset in magnitude, from {corner: offset in s}; every named
    corner must have a finite figure, and the first named wins a tie."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no nominal static offset at {', '.join(missing)}")
    for name in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the nominal static offset at {name} is {value!r}, not a finite number")
    return max(names, key=lambda name: abs(figures[name]))


class RetriedRuns:
    """A corner's ripple-deck runs, each run again up to twice 10 uV higher where ngspice finds no initial time
    point, and a line for each point so moved. The operating point fails at a few points in a few hundred and
    converges a few microvolts away (ff, seed 9, trim 1: 0.357891 V ran and 0.357892 V did not), so the retry
    moves the point by far less than it moves the charge."""

    def __init__(self, runs):
        self.runs = runs
        self.workers = runs.workers
        self.moved = []
        self.lock = threading.Lock()

    def spur(self, values, label, seed=None):
        for attempt in range(RETRIES + 1):
            moved = {**values, "vlock": round(values["vlock"] + attempt * RETRY_STEP_V, 6)}
            name = label + (f"_r{attempt}" if attempt else "")
            try:
                result = self.runs.spur(moved, name, seed)
            except spice.SimulationError:
                if attempt < RETRIES and initial_point_failed(self.runs.corner["folder"] / "runs" / name):
                    continue
                raise
            if attempt:
                with self.lock:
                    self.moved.append(f"{label} found no initial time point at {values['vlock']:.6f} V and ran at "
                                      f"{moved['vlock']:.6f} V")
            return result

    def spurs(self, jobs):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(lambda job: self.spur(*job), jobs))


def initial_point_failed(folder):
    try:
        text = (Path(folder) / "refspur.log").read_text(errors="replace")
    except OSError:
        return False
    return "initial timepoint" in text and "timestep too small" in text.lower()


def spur_job(point, lag, label, seed=None, screen=True):
    values = bench.spur_values(point, lag, bench.SPUR_SCREEN_CYCLES)
    return ({**values, **SCREEN} if screen else values), label, seed


def point_label(kind, point, seed=None):
    return f"{kind}_t{point['trim']:02d}_v{point['vtune'] * 1e4:.0f}" + (f"_s{seed:02d}" if seed else "")


def offset_line(record):
    seed = f"seed {record['seed']}" if record.get("seed") else "nominal"
    return (f"{seed}, {record['step']} step, {record['kind']} point of N = {record['n']:g}: band {record['band']}, "
            f"trim {record['trim']}, vtune {record['vtune']:.4f} V: {record['charge_c'] * 1e15:+.4f} fC at zero lag, "
            f"slope {-record['slope'] * 1e6:.3f} uA, static offset {record['offset_s'] * 1e12:+.2f} ps")


def where_text(record):
    return (f"{record['kind']} point, trim {record['trim']}, {record['vtune']:.4f} V, "
            f"{'seed ' + str(record['seed']) if record['seed'] else 'nominal'}")


def nominal_offsets(runs, points):
    """Every point's zero-lag charge on the screening step, and each trim's slope from a second run at its first
    point."""
    firsts = {}
    for point in points:
        firsts.setdefault(point["trim"], point)
    jobs = [spur_job(point, 0.0, point_label("zero", point)) for point in points]
    jobs += [spur_job(point, SLOPE_LAG_S, point_label("slope", point)) for point in firsts.values()]
    results = runs.spurs(jobs)
    zero = results[:len(points)]
    slopes = {}
    for (trim, point), run in zip(firsts.items(), results[len(points):]):
        slopes[trim] = charge_slope(0.0, zero[points.index(point)]["charge_c"], SLOPE_LAG_S, run["charge_c"])
    return [{**point, "seed": None, "step": "screening", "charge_c": run["charge_c"], "slope": slopes[point["trim"]],
             "offset_s": static_offset(run["charge_c"], slopes[point["trim"]])} for point, run in zip(points, zero)]


def full_step(runs, records):
    """The records run again at the full step, at zero lag and at the screened offset, and the secant's zero."""
    jobs = [spur_job(record, 0.0, point_label("full", record, record["seed"]), record["seed"], False)
            for record in records]
    jobs += [spur_job(record, record["offset_s"], point_label("again", record, record["seed"]), record["seed"], False)
             for record in records]
    results = runs.spurs(jobs)
    rerun = []
    for record, zero, second in zip(records, results, results[len(records):]):
        slope = charge_slope(0.0, zero["charge_c"], record["offset_s"], second["charge_c"])
        rerun.append({**record, "step": "full", "charge_c": zero["charge_c"], "slope": slope,
                      "offset_s": static_offset(zero["charge_c"], slope)})
    return rerun


def nominal(runs):
    """A corner's nominal devices: the lock points, the ends of their lock ranges, every point screened and the
    worst run again at the full step. Returns the corner's lines and records."""
    lines = []
    taps = bench.tap_figures(runs.one("taps", {}, "taps"))
    ring = bench.Ring(runs)
    locks = trimmed_locks(ring, taps)
    ends = [range_ends(ring, taps, lock["band"]) for lock in locks]
    for lock, end in zip(locks, ends):
        lines.append(f"N = {lock['n']:g}: band {lock['band']}, trim {lock['trim']}, lock at {lock['vtune']:.4f} V; "
                     f"lock range {end['floor_hz'] / 1e9:.4f} to {end['ceiling_hz'] / 1e9:.4f} GHz, reached at "
                     f"{end['low']:.4f} and {end['high']:.4f} V ({(end['low'] - taps['v_m']) * 1e3:+.1f} and "
                     f"{(end['high'] - taps['v_m']) * 1e3:+.1f} mV from V_M = {taps['v_m']:.4f} V)")
    points = offset_points(locks, ends)
    ripple = RetriedRuns(runs)
    screened = nominal_offsets(ripple, points)
    lines += [offset_line(record) for record in screened]

    worst = largest(screened, 1)[0]
    rerun = full_step(ripple, [worst])
    lines += [offset_line(record) for record in rerun] + ripple.moved
    counted = [record for record in screened if record is not worst] + rerun

    # the loop bench presets the N = 21.5 case's band, trim and voltage, and moves the voltage by its probe
    preset = next(lock for lock in locks if lock["n"] == loopbench.N)
    found = [record for record in counted if record["seed"] is None and record["kind"] == "lock"
             and record["trim"] == preset["trim"] and math.isclose(record["vtune"], preset["vtune"])]
    if len(found) != 1:
        raise ValueError("the loop bench's preset point has no static offset")
    return {"lines": lines, "worst": worst, "counted": counted, "nominal": largest(counted, 1)[0],
            "preset": {**preset, "offset_s": found[0]["offset_s"]}}


def seeded(runs, worst, seeds):
    """The seeds screened at the worst nominal point with its slope, and the worst of them again at the full
    step."""
    ripple = RetriedRuns(runs)
    results = ripple.spurs([spur_job(worst, 0.0, point_label("seed", worst, seed), seed) for seed in seeds])
    ranked = [{**worst, "seed": seed, "charge_c": run["charge_c"],
               "offset_s": static_offset(run["charge_c"], worst["slope"])} for seed, run in zip(seeds, results)]
    again = full_step(ripple, largest(ranked, RERUN_SEEDS))
    lines = ["screened static offset over the seeds at that point (ps): "
             + " ".join(f"{record['seed']}:{record['offset_s'] * 1e12:+.2f}" for record in ranked)]
    return {"lines": lines + [offset_line(record) for record in again] + ripple.moved, "again": again}


# the three corners

def measure(setups, seeds, jobs):
    """Every corner's nominal points side by side, then the seeds at the corner of the largest nominal figure;
    returns the printed lines and the CPU seconds of the ngspice runs."""
    gate = threading.Semaphore(jobs)
    runs = {name: bench.Runs(setup, jobs, gate) for name, setup in setups.items()}
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(nominal, corner_runs) for name, corner_runs in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    figures = {name: result["nominal"]["offset_s"] for name, result in results.items()}
    chosen = worst_corner(figures, list(setups))
    extra = seeded(runs[chosen], results[chosen]["worst"], list(seeds)) if seeds else None

    out = []
    for name, result in results.items():
        out += [f"# {name}: {line}" for line in result["lines"]]
        if name == chosen and extra:
            out += [f"# {name}: {line}" for line in extra["lines"]]
        records = result["counted"] + (extra["again"] if name == chosen and extra else [])
        largest_here = largest(records, 1)[0]
        preset = result["preset"]
        out += [f"# {name}: largest at {where_text(largest_here)}",
                f"static_offset_nominal_{name}_ps = {abs(figures[name]) * 1e12:.6g}",
                f"static_offset_{name}_ps = {abs(largest_here['offset_s']) * 1e12:.6g}",
                f"static_offset_signed_{name}_ps = {largest_here['offset_s'] * 1e12:.6g}",
                f"preset_band_{name} = {preset['band']}",
                f"preset_trim_{name} = {preset['trim']}",
                f"preset_vtune_{name}_v = {preset['vtune']:.4f}",
                f"preset_static_offset_{name}_ps = {preset['offset_s'] * 1e12:.6g}",
                f"cpu_{name}_s = {runs[name].cpu_s:.1f}"]

    nominal_text = ", ".join(f"{name} {abs(value) * 1e12:.2f}" for name, value in figures.items())
    out.append(f"# nominal static offsets (ps): {nominal_text}; the largest is at {chosen}")
    every = [record for result in results.values() for record in result["counted"]]
    if extra:
        out.append(f"# seeds {seeds[0]} to {seeds[-1]} at {chosen}, the corner of the largest nominal figure")
        out.append(f"static_offset_seed = {largest(extra['again'], 1)[0]['seed']}")
        every += extra["again"]
    overall = largest(every, 1)[0]
    corner = next(name for name, result in results.items()
                  if any(record is overall for record in result["counted"])) if overall["seed"] is None else chosen
    out += [f"# largest at {corner}: {where_text(overall)}",
            f"static_offset_signed_ps = {overall['offset_s'] * 1e12:.6g}",
            f"static_offset_ps = {abs(overall['offset_s']) * 1e12:.6g}"]
    return out, sum(corner_runs.cpu_s for corner_runs in runs.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.offsetbench",
                                     description="the loop's static offset at the lock points and over the lock "
                                                 "range at tt, ss and ff, with the seeds at the worst corner")
    parser.add_argument("--jobs", type=int, default=bench.WORKERS, help="ngspice runs at a time over all corners")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        told = spice.corner()
        told_header = Path(told["header"]).read_text()
        setups = corner_setups(spice.prepare(told["folder"]), told["netlist"], told["wire"],
                               (told["name"], told_header))
        lines, cpu = measure(setups, list(SEEDS), arguments.jobs)
    except (spice.SimulationError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {cpu + bench.self_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
