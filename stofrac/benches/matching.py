import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stofrac.measurements import measure, mismatch, spice

SEEDS = range(1, 17)
PUMP_POINTS = ((15, 0.20), (15, 0.45), (0, 0.20), (0, 0.45), (8, 0.325))
# the pulse balance row also reads codes 0 and 15 in the middle of the window, on the nominal run alone
NOMINAL_POINTS = ((15, 0.325), (0, 0.325))
BALANCE_CODES = (0, 15)
BALANCE_VOUTS = (0.20, 0.325, 0.45)
PUMP_DECK = Path("benches/pump_match.sp")
STARTUP_DECK = Path("benches/startup.sp")
PUMP_FIGURES = ("source_ua", "sink_ua", "mismatch_pct", "ical_ua", "ical_ratio_error_pct", "pulse_difference_ps",
                "sink_on_ps", "sink_off_ps", "source_on_ps", "source_off_ps", "pulse_charge_fc", "cpu_s")
POINT_MARK = re.compile(r"^pump point (\S+)\s*$", re.MULTILINE)
GATE_FIGURES = ("up_gate_ps", "dn_gate_ps", "pulse_balance_ps", "charge_ps")
STARTUP_FIGURES = ("startup_ns", "iunit_ua", "iunit_r_error_pct", "cpu_s")


class MeasurementError(RuntimeError):
    pass


def figures(log, names, reached=True):
    """The named `name = number` figures of a deck's log, each required once and finite."""
    try:
        return measure.figures(log, names, reached=reached)
    except ValueError as error:
        raise MeasurementError(str(error)) from None


def pump_points(log, points):
    """Figures of each point of a pump deck's log, in the order of points.

    The gain step's ical_ua is printed once for all of them. A point's cpu_s is the process time at its reading
    less the one before, so the first point carries the start of the run and the gain step."""
    head, *rest = POINT_MARK.split(log)
    marks, bodies = rest[0::2], rest[1::2]
    if marks != [str(index) for index in range(len(points))]:
        raise MeasurementError(f"the deck printed points {', '.join(marks) or 'none'}, not 0 to {len(points) - 1}")
    shared = figures(head, ["ical_ua"])
    readings = figures(log, [f"cpu_s_{index}" for index in range(len(points))], reached=False)
    names = [name for name in PUMP_FIGURES if name not in shared and name != "cpu_s"]

    results = []
    before = 0.0
    for index, ((code, vout), body) in enumerate(zip(points, bodies)):
        values = figures(body, [*names, "code", "vout_v"])
        if values.pop("code") != code or not math.isclose(values.pop("vout_v"), vout, abs_tol=1e-9):
            raise MeasurementError(f"point {index} of the deck is not code {code} at {vout} V")
        cpu = readings[f"cpu_s_{index}"]
        if cpu < before:
            raise MeasurementError(f"the process time falls at point {index}")
        results.append({"code": code, "vout": vout, **shared, **values, "cpu_s": cpu - before})
        before = cpu
    return results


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


def gate_pulses(values):
    """Up and dn where they steer current, in ps: the sink output switch's gate high time, the source output
    switch's gate low time, up less dn, and the pulse pair's net charge over the mean of sink and source."""
    up = values["sink_off_ps"] - values["sink_on_ps"]
    dn = values["source_off_ps"] - values["source_on_ps"]
    if up <= 0 or dn <= 0:
        raise MeasurementError(f"a switch gate turns off before it turns on (up {up:.4g} ps, dn {dn:.4g} ps)")
    pump = 0.5 * (values["sink_ua"] + values["source_ua"])
    if pump <= 0:
        raise MeasurementError(f"the pump level is {pump:.4g} uA")
    return {"up_gate_ps": up, "dn_gate_ps": dn, "pulse_balance_ps": up - dn,
            "charge_ps": 1e3 * values["pulse_charge_fc"] / pump}


def balance(results):
    """The nominal run with the largest up less dn at the switch gates over codes 0 and 15 at 0.20, 0.325 and
    0.45 V, each of which must have run once."""
    chosen = []
    for code in BALANCE_CODES:
        for vout in BALANCE_VOUTS:
            found = [run for run in results if run["deck"] == "pump" and run["seed"] == 0
                     and run.get("code") == code and math.isclose(run.get("vout", math.nan), vout)]
            if len(found) != 1:
                raise MeasurementError(f"{len(found)} nominal pump runs at code {code} and {vout} V, not one")
            chosen += found
    return worst(chosen, "pulse_balance_ps")


def set_line(text, pattern, line, what):
    """The deck text with its one line that matches pattern (a regex of a whole line) set to line; what names
    that line when the deck has none or several."""
    pattern = re.compile(pattern, re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"the deck has no single '{what}' line to set")
    return pattern.sub(line, text)


def override(text, name, value):
    """The deck text with its own `.param name=...` line set to value."""
    return set_line(text, rf"^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", f".param {name}=")


def with_points(text, points):
    """The pump deck text with its `compose codes` and `compose vouts` lines set to the points in order."""
    for name, values in (("codes", [f"{code:d}" for code, _ in points]),
                         ("vouts", [f"{vout:.3f}" for _, vout in points])):
        text = set_line(text, rf"^compose\s+{name}\s+values\s.*$", f"compose {name} values {' '.join(values)}",
                        f"compose {name} values")
    return text


def build(bench, header, cells, seed):
    if seed is None:
        return mismatch.deck(bench, header, cells)
    return mismatch.seeded_deck(bench, header, cells, seed)


def jobs(pump, startup, seeds, points, nominal_points=()):
    """Every run of a corner: the nominal one first, then each seed, the pump deck before start-up. The pump deck
    runs every point of its seed, and on the nominal run nominal_points after points."""
    planned = []
    for seed in [None, *seeds]:
        run_points = [*points, *(nominal_points if seed is None else ())]
        planned.append(("pump", seed, run_points, with_points(pump, run_points), PUMP_FIGURES))
        planned.append(("startup", seed, None, startup, STARTUP_FIGURES))
    return planned


def run_one(job, header, cells, folder):
    """The results of one deck, a result a point of the pump deck."""
    deck, seed, points, text, names = job
    label = "_".join([deck, f"s{seed:02d}" if seed is not None else "nominal"])
    # a folder a run, so that runs side by side never rewrite each other's .spiceinit
    log, _ = spice.run(build(text, header, cells, seed), folder / label, label)
    try:
        if deck == "pump":
            results = pump_points(log, points)
            for values in results:
                values.update(gate_pulses(values))
        else:
            results = [figures(log, names)]
    except MeasurementError as error:
        raise MeasurementError(f"{label}: {error}") from None
    return [{"deck": deck, "seed": 0 if seed is None else seed, **values} for values in results]


def table(results):
    """One line a run, every figure signed, for the run folder."""
    names = [name for name in (*PUMP_FIGURES, *GATE_FIGURES, *STARTUP_FIGURES) if name != "cpu_s"] + ["cpu_s"]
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
    chosen = balance(results)
    lines.append(f"pulse_balance_ps = {abs(chosen['pulse_balance_ps']):.4g}")
    lines.append(f"pulse_balance_code = {chosen['code']}")
    lines.append(f"pulse_balance_vout = {chosen['vout']}")
    for label, name in (("pulse_balance_worst_ps", "pulse_balance_ps"), ("pulse_charge_ps", "charge_ps")):
        chosen = worst(pump, name)
        lines.append(f"{label} = {abs(chosen[name]):.4g}")
        lines.append(f"{label.rsplit('_', 1)[0]}_seed = {chosen['seed']}")
    lines.append(f"runs = {len(results)}")
    lines.append(f"decks = {len({(run['deck'], run['seed']) for run in results})}")
    lines.append(f"cpu_s = {sum(run['cpu_s'] for run in results):.1f}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.matching")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args(arguments)

    try:
        corner = spice.corner()
        cells = Path(corner["netlist"]).read_text()
        pump = override(PUMP_DECK.read_text(), "cw", corner["wire"])
        startup = override(STARTUP_DECK.read_text(), "cw", corner["wire"])
        header = f".include {corner['header']}\n"
        seeds = SEEDS if corner["name"] == "tt" else ()
        planned = jobs(pump, startup, seeds, PUMP_POINTS, NOMINAL_POINTS)
        folder = corner["folder"] / "matching"
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            decks = list(pool.map(lambda job: run_one(job, header, cells, folder), planned))
        results = [result for deck in decks for result in deck]
    except (OSError, ValueError, spice.SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.txt").write_text("".join(table(results)))
    try:
        lines = summary(results)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
