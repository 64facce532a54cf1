import argparse
import csv
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stofrac.measurements import spice

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path("/opt/pdk/asap7/models/ngspice")
CELLS = ["vco", "clkbuf"]
WINDOW = (0.20, 0.45)
LOW_END_HZ = 4.75e9
HIGH_END_HZ = 6.0e9

# process, supply, temperature and passive scale; the rest are the crossings outside the sign-off corners
CORNERS = {
    "tt": ("TT", 0.7, 25, 1.0),
    "ss": ("SS", 0.665, 125, 1.2),
    "ff": ("FF", 0.735, -40, 0.8),
    "slow_cold": ("SS", 0.665, -40, 1.2),
    "fast_hot_low": ("FF", 0.665, 125, 0.8),
    "ss_small_passives": ("SS", 0.665, 125, 0.8),
    "ff_large_passives": ("FF", 0.735, -40, 1.2),
    "typical_cold_low": ("TT", 0.665, -40, 1.0),
    "fast_cold_low": ("FF", 0.665, -40, 0.8),
}


WIRE_LINE = ".param cw=0.15f"


def deck(corner, band, vtune, wire=None, start=None):
    process, vdd, temp, scale = CORNERS[corner]
    lines = (ROOT / "benches" / "ring.sp").read_text().splitlines()
    if wire is not None:
        if lines.count(WIRE_LINE) != 1:
            raise ValueError(f"benches/ring.sp has no single line '{WIRE_LINE}' to set the wire load in")
        lines[lines.index(WIRE_LINE)] = f".param cw={wire}"
    header = [f".include {MODELS / f'7nm_{process}.pm'}", f".temp {temp}",
              f".param vdd={vdd} rscale={scale} cscale={scale}"]
    header += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS]
    codes = [f".param band={band}", f".param vtune={vtune:.6g}"]
    if start is not None:
        codes.append(f".param start={start:g}")
    control = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
    return "\n".join([lines[0]] + header + lines[1:control] + codes + lines[control:]) + "\n"


def frequency(log):
    """frequency_ghz of one ring.sp run, which counts only if the run reached its stop time."""
    if not re.search(r"^reached = 1\s*$", log, re.M):
        raise spice.SimulationError("ring deck did not reach its stop time")
    found = re.search(r"^frequency_ghz = ([0-9.eE+-]+)\s*$", log, re.M)
    if not found:
        raise spice.SimulationError("ring deck printed no frequency_ghz")
    return float(found.group(1))


RESTART = 0.30


def run_point(folder, corner, band, vtune, wire=None):
    """One ring run. A ring that settles at its operating point instead of running (a few runs in a
    thousand) is run again from a higher start on x0, at the same voltage."""
    name = f"{corner}_b{band}_v{vtune:.4f}"
    try:
        log, cpu = spice.run(deck(corner, band, vtune, wire), folder / name, "ring")
    except spice.SimulationError:
        try:
            log = (folder / name / "ring.log").read_text(errors="replace")
        except OSError:
            raise
        if not re.search(r"^error: ring (did not run|stopped before)", log, re.M):
            raise
        log, cpu = spice.run(deck(corner, band, vtune, wire, RESTART), folder / f"{name}_restart", "ring")
    return {"corner": corner, "band": band, "vtune_v": vtune, "frequency_ghz": frequency(log), "cpu_s": cpu}


def sweep(folder, corner, voltages, workers, wire=None):
    points = [(band, vtune) for band in range(16) for vtune in voltages]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda point: run_point(folder, corner, *point, wire), points))
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "band", "vtune_v", "frequency_ghz", "cpu_s"])
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """Tuning table as (voltages, frequency in GHz by band and voltage), from a sweep's CSV."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not rows:
        raise ValueError(f"{path} holds no rows")
    try:
        points = {(int(row["band"]), float(row["vtune_v"])): float(row["frequency_ghz"]) for row in rows}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} has a garbled row") from error
    voltages = sorted({vtune for _, vtune in points})
    table = np.full((16, len(voltages)), np.nan)
    for (band, vtune), value in points.items():
        if not 0 <= band < 16:
            raise ValueError(f"{path} names band {band}")
        table[band, voltages.index(vtune)] = value
    if np.isnan(table).any() or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{path} lacks a band or voltage, or holds a frequency that is not positive")
    return np.array(voltages), table


TAP_CELLS = ["bias", "cp", "calref"]


def taps_deck(corner):
    process, vdd, temp, scale = CORNERS[corner]
    lines = (ROOT / "benches" / "taps.sp").read_text().splitlines()
    header = [f".include {MODELS / f'7nm_{process}.pm'}", f".temp {temp}",
              f".param vdd={vdd} rscale={scale} cscale={scale}"]
    header += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in TAP_CELLS]
    return "\n".join([lines[0]] + header + lines[1:]) + "\n"


def v_mid(corner, folder):
    """V_M of the corner, from one run of the taps deck in folder/taps_CORNER, which a later call reads again."""
    if corner not in CORNERS:
        raise ValueError(f"{corner!r} is no corner of the sweeps")
    run_folder = Path(folder) / f"taps_{corner}"
    log_path = run_folder / "taps.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else None
    if log is None or not re.search(r"^v_m_v = ", log, re.M):
        log, _ = spice.run(taps_deck(corner), run_folder, "taps")
    found = re.search(r"^v_m_v = ([0-9.eE+-]+)\s*$", log, re.M)
    if not found:
        raise spice.SimulationError(f"the taps deck at {corner} printed no v_m_v")
    return float(found.group(1))


def parse_voltages(text, vm):
    """Control voltages of a sweep, in volts, where V_M stands for the corner's V_M, vm."""
    voltages = []
    for value in text.split(","):
        value = value.strip()
        voltages.append(round(vm, 4) if value == "V_M" else float(value))
    if len(set(voltages)) != len(voltages):
        raise ValueError(f"voltages {text} repeat a point")
    return sorted(voltages)


def figures(voltages, table, vm):
    """Range, step, overlap and gain figures of a tuning table (GHz, rows band 0 to 15, columns by vtune)."""
    if voltages[0] > WINDOW[0] + 1e-9 or voltages[-1] < WINDOW[1] - 1e-9:
        raise ValueError("the table does not span the control window")
    low = int(np.argmin(abs(voltages - WINDOW[0])))
    high = int(np.argmin(abs(voltages - WINDOW[1])))
    centre = np.sqrt(table[:, low] * table[:, high])
    steps = table[:-1, :] / table[1:, :] - 1
    overlaps = [(table[band + 1, low] - table[band, high]) / (centre[band] - centre[band + 1])
                for band in range(15)]
    at_mid = np.array([np.interp(vm, voltages, table[band]) for band in range(16)])

    # the loop starts from V_M, so a band reaches 4.75 GHz on one side of it, and its mean gain there counts
    target = LOW_END_HZ / 1e9
    gains = []
    for band in range(16):
        if table[band, low] >= target >= at_mid[band]:
            gains.append((table[band, low] - at_mid[band]) / (vm - voltages[low]))
        if at_mid[band] >= target >= table[band, high]:
            gains.append((at_mid[band] - table[band, high]) / (voltages[high] - vm))
    return {
        "band0_low_edge_ghz": table[0, low],
        "band15_high_edge_ghz": table[15, high],
        "step_min_pct": 100 * float(np.min(steps)),
        "step_max_pct": 100 * float(np.max(steps)),
        "overlap_min_pct": 100 * float(min(overlaps)),
        "span_at_mid": float(at_mid[0] / at_mid[15]),
        "below_mid_min_pct": 100 * float(np.min(table[:, low] / at_mid - 1)),
        "above_mid_min_pct": 100 * float(np.min(at_mid / table[:, high] - 1)),
        "gain_near_4p75_ghz_per_v": min(gains) if gains else math.nan,
    }


TARGETS_GHZ = (4.75, 5.375, 6.0)
PAIR_V = 0.010


def pick_band(at_mid, target):
    """The band the search picks for a target: nearest at V_M in ratio, the slower one on a tie."""
    at_mid = np.asarray(at_mid, dtype=float)
    if at_mid.ndim != 1 or len(at_mid) < 2 or not np.all(np.isfinite(at_mid)) or np.any(at_mid <= 0):
        raise ValueError("band frequencies at V_M must be positive and finite")
    if not target > 0:
        raise ValueError(f"target {target} is not a positive frequency")
    distance = np.abs(np.log(at_mid / target))
    nearest = np.flatnonzero(distance <= distance.min() * (1 + 1e-12) + 1e-15)
    return int(nearest.max())


def lock_range(at_mid, band):
    """Frequencies half a band step below and above a band at V_M (geometric midpoints to its neighbours)."""
    at_mid = np.asarray(at_mid, dtype=float)
    below = at_mid[band + 1] if band + 1 < len(at_mid) else at_mid[band] ** 2 / at_mid[band - 1]
    above = at_mid[band - 1] if band > 0 else at_mid[band] ** 2 / at_mid[band + 1]
    if not above > at_mid[band] > below:
        raise ValueError(f"band {band} is not slower than the band before and faster than the band after")
    return float(np.sqrt(at_mid[band] * below)), float(np.sqrt(at_mid[band] * above))


def pickable_bands(at_mid, low=LOW_END_HZ / 1e9, high=HIGH_END_HZ / 1e9):
    """Every band the search can pick for a target from low to high (GHz)."""
    bands = []
    for band in range(len(at_mid)):
        floor, ceiling = lock_range(at_mid, band)
        if ceiling >= low and floor <= high:
            bands.append(band)
    return bands


def voltage_at(voltages, frequencies, target):
    """Control voltage where a band's measured curve reaches target, interpolated piecewise linearly."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) >= 0):
        raise ValueError("a band's frequency must fall as vtune rises")
    if not frequencies[-1] <= target <= frequencies[0]:
        raise ValueError(f"{target:.4g} GHz lies outside the band's {frequencies[-1]:.4g} to {frequencies[0]:.4g}")
    return float(np.interp(target, frequencies[::-1], voltages[::-1]))


def pair_gain(below, above, spacing=PAIR_V):
    """Local gain |df/dV| (GHz/V) and centre frequency from runs at vtune - spacing and vtune + spacing."""
    values = np.array([below, above], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"pair {below}, {above} holds a missing or non-positive frequency")
    if not below > above:
        raise ValueError(f"pair {below}, {above} does not fall with vtune, so it is no local gain")
    return float((below - above) / (2 * spacing)), float(values.mean())


def flatness_pct(gains, at_mid):
    """Worst deviation of local gains from the gain at V_M, signed, in percent."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or not at_mid > 0:
        raise ValueError("flatness needs finite gains and a positive gain at V_M")
    deviations = 100 * (gains / at_mid - 1)
    return float(deviations[np.argmax(np.abs(deviations))])


def spread(values):
    """Largest over smallest of named positive values, with the names that set each end."""
    if not values:
        raise ValueError("spread of nothing")
    numbers = {name: float(value) for name, value in values.items()}
    if not all(np.isfinite(value) and value > 0 for value in numbers.values()):
        raise ValueError("spread needs positive finite values")
    top = max(numbers, key=numbers.get)
    bottom = min(numbers, key=numbers.get)
    return numbers[top] / numbers[bottom], top, bottom


def lock_plan(voltages, table, vm):
    """The points a lock check runs: for each pickable band V_M, the half-step edges and the points between,
    and for each target the picked band near its interpolated lock voltage."""
    at_mid = np.array([np.interp(vm, voltages, table[band]) for band in range(16)])
    bands = {}
    for band in pickable_bands(at_mid):
        floor, ceiling = lock_range(at_mid, band)
        upper = voltage_at(voltages, table[band], floor)
        lower = voltage_at(voltages, table[band], ceiling)
        bands[band] = [lower, (lower + vm) / 2, vm, (vm + upper) / 2, upper]
    locks = {}
    for target in TARGETS_GHZ:
        band = pick_band(at_mid, target)
        locks[target] = (band, voltage_at(voltages, table[band], target))
    return at_mid, bands, locks


NUDGE_V = 0.0002


def pair_at(folder, corner, band, centre, tries=3):
    """Local gain, centre frequency and the centre used, from a +-10 mV pair of ring runs. A run whose
    first time step fails (about one in a hundred) is retried with the whole pair 0.2 mV higher."""
    for attempt in range(tries):
        used = round(centre + attempt * NUDGE_V, 4)
        try:
            below, above = (run_point(folder, corner, band, round(used + side, 4)) for side in (-PAIR_V, PAIR_V))
        except spice.SimulationError:
            continue
        value, frequency = pair_gain(below["frequency_ghz"], above["frequency_ghz"])
        return value, frequency, used, below["cpu_s"] + above["cpu_s"]
    raise spice.SimulationError(f"no pair ran at band {band} near {centre:.4f} V after {tries} tries")


def lock_check(folder, corner, voltages, table, workers, vm):
    """Local gains from +-10 mV pairs over each pickable band's lock range and at each target's lock point, with
    the corner's V_M at vm."""
    at_mid, bands, locks = lock_plan(voltages, table, vm)
    centres = sorted({(band, round(v, 4)) for band, points in bands.items() for v in points}
                     | {(band, round(v, 4)) for band, v in locks.values()})
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pairs = dict(zip(centres, pool.map(lambda point: pair_at(folder, corner, *point), centres)))

    result = {"corner": corner, "vm_v": vm, "bands": {}, "locks": {},
              "cpu_s": sum(pair[3] for pair in pairs.values()), "runs": 2 * len(pairs)}
    for band, points in bands.items():
        gains = [pairs[(band, round(v, 4))][0] for v in points]
        result["bands"][band] = {"voltages": [pairs[(band, round(v, 4))][2] for v in points], "gains": gains,
                                 "gain_vm": gains[2], "flatness_pct": flatness_pct(gains, gains[2])}
    for target, (band, v) in locks.items():
        value, centre, used, _ = pairs[(band, round(v, 4))]
        # one step along the measured gain puts the reported lock voltage on the target, where f is the target
        v_lock = used + (centre - target) / value
        result["locks"][target] = {"band": band, "vlock_v": v_lock, "gain_ghz_per_v": value,
                                   "k_per_v": value / target}
    return result


def plot(path, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    voltages, table = read_table(path)
    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=80)
    for band in range(16):
        axes.plot(voltages, table[band], "-", linewidth=0.9, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (voltages[0], table[band, 0]), fontsize=6, ha="right", va="center")
    for level in (LOW_END_HZ, HIGH_END_HZ):
        axes.axhline(level / 1e9, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.99, 0.005, "generated by python3 -m stofrac.benches.ringsweep plot", ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.ringsweep")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="every band over the window at one corner, from benches/ring.sp")
    run.add_argument("--corner", choices=sorted(CORNERS), required=True)
    run.add_argument("--folder", type=Path, default=ROOT / "build" / "ring")
    run.add_argument("--voltages", default="0.20,0.25,0.30,0.35,0.40,0.45")
    run.add_argument("--workers", type=int, default=1)
    run.add_argument("--wire", help="wire load on every local net in place of the deck's 0.15f, such as 0.3f")
    show = commands.add_parser("figures", help="figures of a sweep's table")
    show.add_argument("table", type=Path)
    draw = commands.add_parser("plot", help="tuning curves of a sweep's table")
    draw.add_argument("table", type=Path)
    draw.add_argument("output", type=Path)
    draw.add_argument("--title", default="ring tuning curves, bands 0 to 15 (schematic)")
    lock = commands.add_parser("lock", help="local gains over the lock ranges of a corner's sweep, from ring runs")
    lock.add_argument("table", type=Path)
    lock.add_argument("--workers", type=int, default=1)
    gather = commands.add_parser("spread", help="k_max/k_min over the lock checks' results")
    gather.add_argument("results", type=Path, nargs="+")
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        voltages = parse_voltages(arguments.voltages, v_mid(arguments.corner, arguments.folder))
        if arguments.wire is not None and not re.fullmatch(r"[0-9.]+f", arguments.wire):
            raise ValueError(f"wire load {arguments.wire} is not a capacitance in fF such as 0.3f")
        folder = arguments.folder / f"sweep_{arguments.corner}"
        rows = sweep(folder, arguments.corner, voltages, arguments.workers, arguments.wire)
        table = arguments.folder / f"sweep_{arguments.corner}.csv"
        write_table(rows, table)
        print(f"table = {table}")
        arguments.table = table
    if arguments.command in ("run", "figures"):
        voltages, values = read_table(arguments.table)
        corner = arguments.corner if arguments.command == "run" else arguments.table.stem.removeprefix("sweep_")
        if corner not in CORNERS:
            raise ValueError(f"{arguments.table} names no known corner")
        for name, value in figures(voltages, values, v_mid(corner, arguments.table.parent)).items():
            print(f"{name} = {value:.4g}")
    if arguments.command == "lock":
        corner = arguments.table.stem.removeprefix("sweep_")
        if corner not in CORNERS:
            raise ValueError(f"{arguments.table} names no known corner")
        voltages, values = read_table(arguments.table)
        folder = arguments.table.parent / f"lock_{corner}"
        result = lock_check(folder, corner, voltages, values, arguments.workers,
                            v_mid(corner, arguments.table.parent))
        print(f"corner = {corner}, V_M = {result['vm_v']:.4f} V, {result['runs']} runs, cpu_s = {result['cpu_s']:.1f}")
        for band, row in result["bands"].items():
            points = ", ".join(f"{v:.3f} V {g:.3f}" for v, g in zip(row["voltages"], row["gains"]))
            print(f"band {band}: gain (GHz/V) {points}; flatness_pct = {row['flatness_pct']:+.2f}")
        for target, row in result["locks"].items():
            print(f"N = {target / 0.25:g}: band {row['band']}, vlock_v = {row['vlock_v']:.4f}, "
                  f"gain_ghz_per_v = {row['gain_ghz_per_v']:.3f}, k_per_v = {row['k_per_v']:.4f}")
        with open(arguments.table.parent / f"lock_{corner}.json", "w") as handle:
            json.dump(result, handle, indent=1, default=float)
    if arguments.command == "spread":
        values, flatness = {}, {}
        for path in arguments.results:
            try:
                result = json.loads(path.read_text())
                corner = result["corner"]
                for target, row in result["locks"].items():
                    values[f"{corner}, N = {float(target) / 0.25:g}, band {row['band']}"] = row["k_per_v"]
                for band, row in result["bands"].items():
                    flatness[f"{corner}, band {band}"] = row["flatness_pct"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise ValueError(f"{path} is no lock check's result") from error
        ratio, top, bottom = spread(values)
        print(f"k_max/k_min = {ratio:.3f}, highest {top} ({values[top]:.4f}/V), lowest {bottom} ({values[bottom]:.4f}/V)")
        worst = max(flatness, key=lambda name: abs(flatness[name]))
        print(f"worst flatness = {flatness[worst]:+.2f} % ({worst})")
    if arguments.command == "plot":
        plot(arguments.table, arguments.output, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
