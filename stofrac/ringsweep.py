import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stofrac import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("/opt/pdk/asap7/models/ngspice")
CELLS = ["vco", "clkbuf"]
WINDOW = (0.20, 0.45)
LOW_END_HZ = 4.75e9
HIGH_END_HZ = 6.0e9

# process, supply, temperature and passive scale; the last four are the crossings outside the sign-off corners
CORNERS = {
    "tt": ("TT", 0.7, 25, 1.0),
    "ss": ("SS", 0.665, 125, 1.2),
    "ff": ("FF", 0.735, -40, 0.8),
    "slow_cold": ("SS", 0.665, -40, 1.2),
    "fast_hot_low": ("FF", 0.665, 125, 0.8),
    "ss_small_passives": ("SS", 0.665, 125, 0.8),
    "ff_large_passives": ("FF", 0.735, -40, 1.2),
}


def deck(corner, band, vtune):
    process, vdd, temp, scale = CORNERS[corner]
    lines = (ROOT / "benches" / "ring.sp").read_text().splitlines()
    header = [f".include {MODELS / f'7nm_{process}.pm'}", f".temp {temp}",
              f".param vdd={vdd} rscale={scale} cscale={scale}"]
    header += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS]
    codes = [f".param band={band}", f".param vtune={vtune:.6g}"]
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


def run_point(folder, corner, band, vtune):
    name = f"{corner}_b{band}_v{vtune:.3f}"
    log, cpu = spice.run(deck(corner, band, vtune), folder / name, "ring")
    return {"corner": corner, "band": band, "vtune_v": vtune, "frequency_ghz": frequency(log), "cpu_s": cpu}


def sweep(folder, corner, voltages, workers):
    points = [(band, vtune) for band in range(16) for vtune in voltages]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda point: run_point(folder, corner, *point), points))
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


def v_mid(vdd):
    return 0.464 * vdd


def figures(voltages, table, vm=v_mid(0.7)):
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
    figure.text(0.99, 0.005, "generated by python3 -m stofrac.ringsweep plot", ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.ringsweep")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="every band over the window at one corner, from benches/ring.sp")
    run.add_argument("--corner", choices=sorted(CORNERS), required=True)
    run.add_argument("--folder", type=Path, default=ROOT / "build" / "ring")
    run.add_argument("--voltages", default="0.20,0.25,0.30,0.35,0.40,0.45")
    run.add_argument("--workers", type=int, default=1)
    show = commands.add_parser("figures", help="figures of a sweep's table")
    show.add_argument("table", type=Path)
    draw = commands.add_parser("plot", help="tuning curves of a sweep's table")
    draw.add_argument("table", type=Path)
    draw.add_argument("output", type=Path)
    draw.add_argument("--title", default="ring tuning curves, bands 0 to 15 (schematic)")
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        voltages = [float(value) for value in arguments.voltages.split(",")]
        folder = arguments.folder / f"sweep_{arguments.corner}"
        rows = sweep(folder, arguments.corner, voltages, arguments.workers)
        table = arguments.folder / f"sweep_{arguments.corner}.csv"
        write_table(rows, table)
        print(f"table = {table}")
        arguments.table = table
    if arguments.command in ("run", "figures"):
        voltages, values = read_table(arguments.table)
        corner = arguments.corner if arguments.command == "run" else arguments.table.stem.removeprefix("sweep_")
        if corner not in CORNERS:
            raise ValueError(f"{arguments.table} names no known corner")
        for name, value in figures(voltages, values, v_mid(CORNERS[corner][1])).items():
            print(f"{name} = {value:.4g}")
    if arguments.command == "plot":
        plot(arguments.table, arguments.output, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
