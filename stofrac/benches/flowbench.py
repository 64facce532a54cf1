import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from stofrac.models import fit, model
from stofrac.measurements import measure, runfolder
from stofrac.benches import mmdbench

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
COCOTB_FOLDER = ROOT / "tests" / "cocotb"
DESIGN = "stofrac_ctrl"
PLATFORM = "asap7"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

# timing corners of the flow: name, platform's library list
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))
TYPICAL = "TC_NLDM_LIB_FILES"

NUM_CORES = 2
FLOW_TIMEOUT_S = 5400
# the flow's own target for the detailed router's database, whose metrics give the violations
ROUTE_TARGET = "5_2_route"
TOOL_TIMEOUT_S = 900

# activity window at lock, in reference cycles
REFERENCE_PERIOD_S = 4e-9
SETTLE = 64
WINDOW = 2048
# below this share of pins annotated from the VCD, its names have not matched the netlist's
MIN_ANNOTATED = 0.95

MONITOR_DIVIDE = 16

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


# report parsing

def parse_make_print(text, name):
    """File list of one 'make print-NAME' line."""
    found = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines for {name}")
    if not found[0]:
        raise ValueError(f"{name} is empty")
    return found[0]


def _single(text, name):
    pattern = re.compile(rf"^{re.escape(name)} = {NUMBER}$")
    found = [float(match[1]) for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines for {name}")
    return found[0]


def parse_slack(text):
    """Setup and hold slack (ns) and mon_clk's period (ns) from flow/slack.tcl's output. A slack as large as
    the timer's infinity means no path was timed, so it raises."""
    unit = _single(text, "time_unit_s")
    if not 1e-15 <= unit <= 1e-6:
        raise ValueError(f"time unit {unit} s")
    scale = unit / 1e-9
    values = {}
    for name in ("setup_slack", "hold_slack", "mon_clk_period"):
        value = _single(text, name)
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ValueError(f"{name} = {value}: nothing timed")
        values[name] = value * scale
    if values["mon_clk_period"] <= 0:
        raise ValueError("mon_clk has no period")
    return values["setup_slack"], values["hold_slack"], values["mon_clk_period"]


def worst_slack(by_corner):
    """Smallest setup and hold slack over the corners, each with its corner:
    {corner: (setup, hold)} -> ((setup, corner), (hold, corner))."""
    if not by_corner:
        raise ValueError("no corner timed")
    setup = min((values[0], corner) for corner, values in by_corner.items())
    hold = min((values[1], corner) for corner, values in by_corner.items())
    return setup, hold


def parse_route_violations(text):
    """Violations that the detailed router left, from its metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError("route metrics garbled") from error
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not an object")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"detailedroute__route__drc_errors is {value!r}")
    return value


POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+")


def parse_power(text):
    """Total power (mW) from OpenSTA's report_power."""
    lines = text.splitlines()
    if not any(line.rstrip().endswith("Power (Watts)") for line in lines):
        raise ValueError("no report_power header in watts")
    found = [match for match in map(POWER_TOTAL.match, lines) if match]
    if len(found) != 1:
        raise ValueError(f"{len(found)} Total lines in report_power")
    internal, switching, leakage, total = (float(found[0][k]) for k in range(1, 5))
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise ValueError("report_power's total is not the sum of its parts")
    return total * 1e3


ANNOTATION = re.compile(r"^(vcd|saif|user|unannotated|constant|clock|propagated|input|unknown)\s+(\d+)$")


def parse_annotation(text, minimum=0.0):
    """Share of pins whose activity came from the VCD, from report_activity_annotation; a share under
    minimum raises."""
    counts = {}
    for line in text.splitlines():
        match = ANNOTATION.match(line.strip())
        if match:
            if match[1] in counts:
                raise ValueError(f"{match[1]} listed twice")
            counts[match[1]] = int(match[2])
    if "vcd" not in counts or "unannotated" not in counts:
        raise ValueError("no activity annotation summary")
    total = sum(counts.values())
    if total == 0:
        raise ValueError("no pins in the activity annotation")
    share = counts["vcd"] / total
    if share < minimum:
        raise ValueError(f"only {100 * share:.1f} % of pins annotated from the VCD")
    return share


TIMESCALE = re.compile(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end")
SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_span(path):
    """First and last time stamps of a VCD, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    times = []
    head = []
    with open(path, "rb") as vcd:
        for line in vcd:
            if line.startswith(b"#"):
                try:
                    times.append(int(line[1:]))
                except ValueError as error:
                    raise ValueError(f"{path}: garbled time stamp {line[:40]!r}") from error
            elif not times and len(head) < 10_000:
                head.append(line.decode("ascii", "replace"))
    match = TIMESCALE.search("".join(head))
    if not match:
        raise ValueError(f"{path}: no timescale")
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two time stamps")
    if times != sorted(times):
        raise ValueError(f"{path}: time stamps out of order")
    unit = int(match[1]) * SCALES[match[2]]
    return times[0] * unit, times[-1] * unit


def monitor_coverage(mon_period_ns, fastest_hz):
    """Ring frequency that mon_clk's period covers (Hz), and its ratio to the fastest ring."""
    if mon_period_ns <= 0 or fastest_hz <= 0:
        raise ValueError("period and frequency must be positive")
    covered = MONITOR_DIVIDE / (mon_period_ns * 1e-9)
    return covered, covered / fastest_hz


def fastest_searched_ring(parameters):
    """Fastest ring that the band search visits at V_M over every N_int: (Hz, band)."""
    visited, _ = mmdbench.searches(lambda band: model.ring_frequency(parameters, band, parameters.v_m))
    bands = sorted({band for trials in visited.values() for band in trials})
    if not bands:
        raise ValueError("the band search visited no band")
    return max((model.ring_frequency(parameters, band, parameters.v_m), band) for band in bands)


# steps

def run(command, log, cwd, env=None, timeout=TOOL_TIMEOUT_S):
    with open(log, "a") as out:
        out.write("$ " + " ".join(str(part) for part in command) + "\n")
        out.flush()
        try:
            result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout)
        except FileNotFoundError as error:
            raise BenchError(f"{command[0]} not found") from error
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {log}")


def capture(command, log, cwd, env=None):
    """Run a tool into its own log and return that log's text."""
    if log.exists():
        log.unlink()
    run(command, log, cwd, env)
    return log.read_text()


def library_lists(work, log):
    names = [name for _, name in CORNERS] + [TYPICAL]
    text = capture([FLOW / "run.sh", work] + [f"print-{name}" for name in names], log, work)
    lists = {name: parse_make_print(text, name) for name in names}
    for files in lists.values():
        for path in files:
            if not Path(path).is_file():
                raise BenchError(f"{path} missing")
    return lists


def sta(script, libraries, results, log, folder, **extra):
    env = dict(os.environ, LIBERTY_FILES=" ".join(libraries), NETLIST=str(results / "6_final.v"),
               SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "constraint.sdc"),
               **{key: str(value) for key, value in extra.items()})
    return capture(["sta", "-no_splash", "-exit", FLOW / script], log, folder, env)


def activity(folder, results):
    """Gate-level cold start of the routed netlist; returns the VCD of the window at lock."""
    from cocotb_tools.runner import Icarus

    class VcdIcarus(Icarus):
        # The stock runner hands vvp -none unless its own waves are on, which would also silence the dump
        # module's $dumpvars, and its waves are FST, which read_vcd can't take.
        def _test_command(self):
            return [["-vcd" if part == "-none" else part for part in command]
                    for command in super()._test_command()]

    models = sorted((FLOW_HOME / "platforms" / PLATFORM / "verilog" / "stdcell").glob("asap7sc7p5t_*.v"))
    if len(models) != 5:
        raise BenchError(f"{len(models)} cell model files, expected 5")
    sources = [results / "6_final.v"] + models + [COCOTB_FOLDER / "activity_dump.v"]
    vcd = folder / "activity.vcd"
    xml = folder / "activity_results.xml"
    for path in (vcd, xml):
        if path.exists():
            path.unlink()

    for path in (str(ROOT), str(COCOTB_FOLDER)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = VcdIcarus()
    try:
        runner.build(sources=[str(path) for path in sources], hdl_toplevel=DESIGN, build_dir=str(folder / "activity"),
                     timescale=("1ps", "1ps"), always=True, build_args=["-s", "activity_dump"],
                     log_file=str(folder / "activity_build.log"))
        runner.test(hdl_toplevel=DESIGN, test_module="activity_bench", build_dir=str(folder / "activity"),
                    test_dir=str(folder), results_xml=str(xml), log_file=str(folder / "activity.log"),
                    plusargs=[f"+activity_vcd={vcd}", f"+activity_settle={SETTLE}", f"+activity_window={WINDOW}"],
                    extra_env={"COCOTB_TRUST_INERTIAL_WRITES": "1", "ACTIVITY_SETTLE": str(SETTLE),
                               "ACTIVITY_WINDOW": str(WINDOW)})
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"activity run failed ({error}), see {folder}") from error
    if not all(passed for _, passed, _ in measure.read_results(xml)):
        raise BenchError(f"activity run did not reach or hold LOCK, see {folder / 'activity.log'}")
    first, last = vcd_span(vcd)
    if not math.isclose(last - first, WINDOW * REFERENCE_PERIOD_S, rel_tol=1e-6):
        raise BenchError(f"the VCD spans {(last - first) * 1e9:.1f} ns, not {WINDOW} reference cycles")
    return vcd


def flow_note(before, wall, env, work):
    """CPU and wall time of the flow's tools since before (an os.times() reading) and wall (time.monotonic())."""
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return f"{cpu:.0f} CPU-s, {time.monotonic() - wall:.0f} s wall on {env['NUM_CORES']} cores, in {work}"


def main():
    start = time.process_time()
    folder = runfolder.bench_folder("flowbench")
    # a stale run left in the folder would let make skip every step
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    notes = []

    try:
        env = dict(os.environ, NUM_CORES=str(NUM_CORES))
        before, wall = os.times(), time.monotonic()
        run([FLOW / "run.sh", work, ROUTE_TARGET], folder / "flow.log", work, env, FLOW_TIMEOUT_S)
        route_metrics = logs / "5_2_route.json"
        if not route_metrics.is_file():
            raise BenchError(f"{route_metrics} missing")
        violations = parse_route_violations(route_metrics.read_text())
        if violations:
            # A layout that the router left with violations is not timed or simulated, so its other rows fail
            # as missing while routing reads the count.
            notes.append(f"# flow stopped after detailed routing: {flow_note(before, wall, env, work)}")
            cpu = runfolder.cpu_seconds(start)
            print(f"route_violations = {violations}")
            print(f"cpu_s = {cpu:.1f}")
            for note in notes:
                print(note)
            print(f"# the detailed router left {violations} violations, so slack and power are not measured")
            return 0

        run([FLOW / "run.sh", work, "finish"], folder / "flow.log", work, env, FLOW_TIMEOUT_S)
        notes.append(f"# flow: {flow_note(before, wall, env, work)}")
        for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
            if not (results / name).is_file():
                raise BenchError(f"the flow left no {name}")

        lists = library_lists(work, folder / "libraries.log")

        by_corner = {}
        mon_period = None
        for corner, name in CORNERS:
            text = sta("slack.tcl", lists[name], results, folder / f"slack_{corner}.log", folder)
            setup, hold, period = parse_slack(text)
            by_corner[corner] = (setup, hold)
            mon_period = period
            notes.append(f"# {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        (setup, setup_corner), (hold, hold_corner) = worst_slack(by_corner)

        vcd = activity(folder, results)
        text = sta("power.tcl", lists[TYPICAL], results, folder / "power.log", folder, VCD=vcd, SCOPE=DESIGN)
        power = parse_power(text)
        share = parse_annotation(text, MIN_ANNOTATED)
        vcd.unlink()

        fastest, band = fastest_searched_ring(fit.read(ROOT / "tests" / "cases" / "fitted_ff.json"))
        covered, ratio = monitor_coverage(mon_period, fastest)
    except (BenchError, ValueError, OSError, ImportError, subprocess.TimeoutExpired) as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1

    cpu = runfolder.cpu_seconds(start)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    for note in notes:
        print(note)
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}, each corner timed alone by "
          f"flow/slack.tcl on 6_final.v and 6_final.spef")
    print(f"# power at the typical library with activity from a gate-level run of 6_final.v, a {WINDOW}-cycle "
          f"window {SETTLE} cycles after LOCK in fractional mode; {100 * share:.1f} % of pins annotated from the VCD")
    print(f"# mon_clk at {mon_period:.3f} ns covers a ring of {covered / 1e9:.2f} GHz; the band search visits up to "
          f"{fastest / 1e9:.2f} GHz (band {band}) at ff; ratio {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
