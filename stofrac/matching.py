import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stofrac import measure, mismatch, spice

SEEDS = range(1, 17)
PUMP_POINTS = ((15, 0.20), (15, 0.45), (0, 0.20), (0, 0.45), (8, 0.325))
PUMP_DECK = Path("benches/pump_match.sp")
STARTUP_DECK = Path("benches/startup.sp")
PUMP_FIGURES = ("source_ua", "sink_ua", "mismatch_pct", "ical_ua", "ical_ratio_error_pct", "pulse_difference_ps",
                "cpu_s")
STARTUP_FIGURES = ("startup_ns", "iunit_ua", "iunit_r_error_pct", "cpu_s")


class MeasurementError(RuntimeError):
    pass


def figures(log, names):
    """The named `name = number` figures of a deck's log, each required once and finite."""
    try:
        return measure.figures(log, names, reached=True)
    except ValueError as error:
        raise MeasurementError(str(error)) from None


def worst(results, name, magnitude=True):
    """The run whose figure is largest (in magnitude by default); the earliest run wins a tie."""
    if not results:
        raise MeasurementError(f"no run gave {name}")
    key = (lambda run: abs(run[name])) if magnitude else (lambda run: run[name])
    chosen = results[0]
    for run in results[1:]:
        if key(run) > key(chosen):
            chosen = run
    return chosen


def override(text, name, value):
    """The deck text with its own `.param name=...` line set to value."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"the deck has no single '.param {name}=' line to set")
    return pattern.sub(f".param {name}={value}", text)


def build(bench, header, cells, seed):
    if seed is None:
        return mismatch.deck(bench, header, cells)
    return mismatch.seeded_deck(bench, header, cells, seed)


def jobs(pump, startup, seeds, points):
    """Every run of a corner: the nominal one first, then each seed, pump points before start-up."""
    planned = []
    for seed in [None, *seeds]:
        for code, vout in points:
            text = override(override(pump, "code", code), "vout", f"{vout:.3f}")
            planned.append(("pump", seed, {"code": code, "vout": vout}, text, PUMP_FIGURES))
        planned.append(("startup", seed, {}, startup, STARTUP_FIGURES))
    return planned


def run_one(job, header, cells, folder):
    deck, seed, point, text, names = job
    label = "_".join([deck, f"s{seed:02d}" if seed is not None else "nominal"]
                     + [f"{key}{value}" for key, value in point.items()])
    # a folder a run, so that runs side by side never rewrite each other's .spiceinit
    log, _ = spice.run(build(text, header, cells, seed), folder / label, label)
    try:
        values = figures(log, names)
    except MeasurementError as error:
        raise MeasurementError(f"{label}: {error}") from None
    return {"deck": deck, "seed": 0 if seed is None else seed, **point, **values}


def table(results):
    """One line a run, every figure signed, for the run folder."""
    names = [name for name in (*PUMP_FIGURES, *STARTUP_FIGURES) if name != "cpu_s"] + ["cpu_s"]
    yield " ".join(["deck", "seed", "code", "vout", *names]) + "\n"
    for run in results:
        row = [run["deck"], str(run["seed"])]
        row += [f"{run[key]}" if key in run else "-" for key in ("code", "vout")]
        row += [f"{run[name]:.5g}" if name in run else "-" for name in names]
        yield " ".join(row) + "\n"


def summary(results):
    pump = [run for run in results if run["deck"] == "pump"]
    startup = [run for run in results if run["deck"] == "startup"]
    lines = []
    for label, runs, name, magnitude in (
            ("pump_mismatch_pct", pump, "mismatch_pct", True),
            ("ical_error_pct", pump, "ical_ratio_error_pct", True),
            ("iunit_r_error_pct", startup, "iunit_r_error_pct", True),
            ("startup_ns", startup, "startup_ns", False),
            ("pulse_difference_ps", pump, "pulse_difference_ps", True)):
        chosen = worst(runs, name, magnitude)
        lines.append(f"{label} = {abs(chosen[name]):.4g}")
        lines.append(f"{label.rsplit('_', 1)[0]}_seed = {chosen['seed']}")
    lines.append(f"runs = {len(results)}")
    lines.append(f"cpu_s = {sum(run['cpu_s'] for run in results):.1f}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.matching")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args(arguments)

    try:
        corner = spice.corner()
        cells = Path(corner["netlist"]).read_text()
        pump = override(PUMP_DECK.read_text(), "cw", corner["wire"])
        startup = override(STARTUP_DECK.read_text(), "cw", corner["wire"])
        header = f".include {corner['header']}\n"
        seeds = SEEDS if corner["name"] == "tt" else ()
        planned = jobs(pump, startup, seeds, PUMP_POINTS)
        folder = corner["folder"] / "matching"
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(lambda job: run_one(job, header, cells, folder), planned))
    except (OSError, ValueError, spice.SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.txt").write_text("".join(table(results)))
    print("\n".join(summary(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
