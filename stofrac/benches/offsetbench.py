import argparse
import math
import subprocess
import sys

from stofrac.models import sequence
from stofrac.measurements import spice
from stofrac.benches import bench, loopbench

# half a band step either side of V_M, the voltages at which the band search can leave a loop
LOCK_HALF_V = 0.030
# second lag of the secant that gives each code's charge slope
SLOPE_LAG_S = 20e-12
SEEDS = range(1, 17)
SEED_CORNERS = ("ss",)
RERUN_SEEDS = 3
SCREEN = {"first": bench.SPUR_RANK_FIRST_S, "tstep": bench.SPUR_RANK_STEP_S}


def case_target(case):
    """Monitor count and ring frequency of a (n_int, frac, frac_en) case of the row."""
    n_int, frac, frac_en = case
    n = n_int + (frac / 2**20 if frac_en else 0)
    return sequence.target_count(n_int, frac, frac_en), n * bench.REFERENCE_HZ, n


def trimmed_locks(runs, taps, cases=sequence.ROW_CASES):
    """Band, trim and lock voltage of each case as the logic and the loop bench find them on the ring deck."""
    ring = bench.Ring(runs)
    locks = []
    for case in cases:
        target, target_hz, n = case_target(case)
        chosen = bench.preset(ring, taps, target, target_hz)
        bench.inside_window(chosen["band"], chosen["vtune"], target_hz)
        locks.append({"n": n, "band": chosen["band"], "trim": chosen["trim"], "vtune": round(chosen["vtune"], 6)})
    return locks


def offset_points(locks, v_m, half=LOCK_HALF_V):
    """Each lock point, and both ends of the lock range at its band and trim, each (trim, vtune) once."""
    if not locks:
        raise ValueError("no lock point to take the static offset at")
    points = {}
    for lock in locks:
        for kind, vtune in (("lock", lock["vtune"]), ("low", v_m - half), ("high", v_m + half)):
            key = (int(lock["trim"]), round(float(vtune), 6))
            points.setdefault(key, {"band": int(lock["band"]), "trim": key[0], "vtune": key[1], "kind": kind,
                                    "n": lock["n"]})
    return list(points.values())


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


def spur_job(point, lag, label, seed=None, screen=True):
    values = bench.spur_values(point, lag, bench.SPUR_SCREEN_CYCLES)
    return ({**values, **SCREEN} if screen else values), label, seed


def point_label(kind, point, seed=None):
    return f"{kind}_t{point['trim']:02d}_v{point['vtune'] * 1e4:.0f}" + (f"_s{seed:02d}" if seed else "")


def offset_line(record):
    seed = f"seed {record['seed']}" if record.get("seed") else "nominal"
    return (f"# {seed}, {record['step']} step, {record['kind']} point of N = {record['n']:g}: band {record['band']}, "
            f"trim {record['trim']}, vtune {record['vtune']:.4f} V: {record['charge_c'] * 1e15:+.4f} fC at zero lag, "
            f"slope {-record['slope'] * 1e6:.3f} uA, static offset {record['offset_s'] * 1e12:+.2f} ps")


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


def measure(runs, seeds):
    taps = bench.tap_figures(runs.one("taps", {}, "taps"))
    locks = trimmed_locks(runs, taps)
    for lock in locks:
        print(f"# N = {lock['n']:g}: band {lock['band']}, trim {lock['trim']}, lock at {lock['vtune']:.4f} V")
    points = offset_points(locks, taps["v_m"])
    screened = nominal_offsets(runs, points)
    for record in screened:
        print(offset_line(record))

    worst = largest(screened, 1)[0]
    rerun = full_step(runs, [worst])
    counted = [record for record in screened if record is not worst] + rerun

    if seeds:
        seeded = runs.spurs([spur_job(worst, 0.0, point_label("seed", worst, seed), seed) for seed in seeds])
        ranked = [{**worst, "seed": seed, "charge_c": run["charge_c"],
                   "offset_s": static_offset(run["charge_c"], worst["slope"])} for seed, run in zip(seeds, seeded)]
        print("# screened static offset over the seeds at that point (ps): "
              + " ".join(f"{record['seed']}:{record['offset_s'] * 1e12:+.2f}" for record in ranked))
        again = full_step(runs, largest(ranked, RERUN_SEEDS))
        counted += again
        print(f"static_offset_seed = {largest(again, 1)[0]['seed']}")
    for record in counted:
        if record["step"] == "full":
            print(offset_line(record))

    # the loop bench presets the N = 21.5 case's band, trim and voltage, and moves the voltage by its probe
    preset = next(lock for lock in locks if lock["n"] == loopbench.N)
    found = [record for record in counted if record["seed"] is None and record["kind"] == "lock"
             and record["trim"] == preset["trim"] and math.isclose(record["vtune"], preset["vtune"])]
    if len(found) != 1:
        raise ValueError("the loop bench's preset point has no static offset")
    print(f"preset_band = {preset['band']}")
    print(f"preset_trim = {preset['trim']}")
    print(f"preset_vtune_v = {preset['vtune']:.4f}")
    print(f"preset_static_offset_ps = {found[0]['offset_s'] * 1e12:.6g}")

    chosen = largest(counted, 1)[0]
    print(f"# largest at {chosen['kind']} point, trim {chosen['trim']}, {chosen['vtune']:.4f} V, "
          f"{'seed ' + str(chosen['seed']) if chosen['seed'] else 'nominal'}")
    print(f"static_offset_signed_ps = {chosen['offset_s'] * 1e12:.6g}")
    print(f"static_offset_ps = {abs(chosen['offset_s']) * 1e12:.6g}")


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m stofrac.benches.offsetbench",
                            description="the loop's static offset at the lock points and over the lock range"
                            ).parse_args(argv)
    try:
        corner = spice.corner()
        spice.prepare(corner["folder"])
        runs = bench.Runs(corner)
        measure(runs, list(SEEDS) if corner["name"] in SEED_CORNERS else [])
    except (spice.SimulationError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {runs.cpu_s + bench.self_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
