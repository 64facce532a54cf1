import argparse
import json
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from stofrac.benches import ringsweep
from stofrac.measurements import measure, spice
from stofrac.models import sequence

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "bist.sp"
TESTER = Path("build") / "cosim" / "tb_bist.vvp"
CELLS = ["vco", "clkbuf", "div16"]

REFERENCE_HZ = 250e6
MON_DIVIDE = sequence.MON_DIVIDE
SHORT_GATE = 256
TEST_GATE = 4096
GATES = (SHORT_GATE, TEST_GATE)
LOCK_POINT_HZ = 21.5 * REFERENCE_HZ
COUNT_TOLERANCE = 1
MONITOR_ROW_PPM = 500.0
MODEL_FREQUENCIES_HZ = [4.75e9 + 50e6 * k for k in range(26)]
MODEL_SEED = 11
TEST_MODE = 1 << 3
SHORT_GATE_BIT = 1 << 5

TESTER_LINE = re.compile(r"bist: (.*)")
TESTER_FIELD = re.compile(r"(\w+) = (\S+)")


def header(corner):
    process, vdd, temp, scale = ringsweep.CORNERS[corner]
    lines = [f"* {corner}", f".include {ringsweep.MODELS / f'7nm_{process}.pm'}", ".option seed=1",
             f".temp {temp}", f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}"]
    lines += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS]
    return lines


def deck(corner, band, vtune):
    """benches/bist.sp with the corner's header after its title and the held codes ahead of its control block."""
    lines = DECK.read_text().splitlines()
    codes = [f".param band={band}", f".param vtune={vtune:.6g}"]
    control = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
    return "\n".join([lines[0]] + header(corner) + lines[1:control] + codes + lines[control:]) + "\n"


def lock_point(corner, target_hz=LOCK_POINT_HZ, path=None):
    """Band and control voltage of the corner's committed lock point nearest target_hz, and the file's run."""
    path = Path(path or ROOT / "tests" / "cases" / f"lock_points_{corner}.json")
    try:
        record = json.loads(path.read_text())
        points = [(int(point["band"]), float(point["vtune_v"]),
                   0.5 * (float(point["frequency_low_hz"]) + float(point["frequency_high_hz"])))
                  for point in record["points"]]
        run = str(record["run"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the lock points of {corner} from {path}: {error}") from error
    if not points:
        raise ValueError(f"{path} holds no lock point")
    band, vtune, frequency = min(points, key=lambda point: abs(point[2] - target_hz))
    if abs(frequency / target_hz - 1) > 0.02:
        raise ValueError(f"{path} has no lock point within 2 % of {target_hz / 1e9:.4g} GHz")
    return band, vtune, frequency, f"{path.name} ({run})"


def tester_fields(log):
    """The tester's `bist:` lines as lists of text by name, in the order printed. ngspice's progress lines can
    run into them, so a line is found wherever it starts."""
    fields = {}
    for match in TESTER_LINE.finditer(log):
        for name, text in TESTER_FIELD.findall(match.group(1)):
            fields.setdefault(name, []).append(text)
    return fields


def integers(fields, name, base=10):
    if name not in fields:
        raise ValueError(f"the tester printed no {name}")
    try:
        return [int(text, base) for text in fields[name]]
    except ValueError:
        raise ValueError(f"the tester's {name} is not a number: {fields[name]}") from None


def integer(fields, name, base=10):
    values = integers(fields, name, base)
    if len(values) != 1:
        raise ValueError(f"the tester printed {name} {len(values)} times")
    return values[0]


def gate_window(opens, closes, read):
    """The last gate that closed before the read, as its open and close times."""
    closed = [time for time in closes if time < read]
    if not closed:
        raise ValueError("no gate closed before MONITOR was read")
    opened = [time for time in opens if time < closed[-1]]
    if not opened:
        raise ValueError("the gate read closed without having opened")
    return opened[-1], closed[-1]


def read_back(log):
    """The MONITOR read and its gate's times from a bist deck's log. A run that stopped early, a write that
    raised pslverr, a count not valid or a gate length other than 256 or 4096 fails."""
    figures = measure.figures(log, ["reached", "cpu_s", "tstop_s"])
    if figures["reached"] != 1:
        raise spice.SimulationError("the bist deck stopped before its stop time")
    fields = tester_fields(log)
    if integer(fields, "pslverr") != 0:
        raise ValueError("the write of CTRL raised pslverr")
    word = integer(fields, "monitor", 16)
    count, valid, gate = word & 0xFFFF, (word >> 16) & 1, (word >> 17) & 0x1FFF
    if (count, valid, gate) != (integer(fields, "count"), integer(fields, "valid"), integer(fields, "gate")):
        raise ValueError("the tester's count, valid and gate disagree with its MONITOR word")
    if integer(fields, "ctrl", 16) != TEST_MODE | SHORT_GATE_BIT:
        raise ValueError("CTRL did not read back as test_mode and short_gate")
    if not valid:
        raise ValueError("MONITOR never held a valid count")
    if gate not in GATES:
        raise ValueError(f"MONITOR reports a gate of {gate} cycles")
    opened, closed = gate_window(integers(fields, "gate_open_ps"), integers(fields, "gate_close_ps"),
                                 integer(fields, "read_ps"))
    return {"word": word, "count": count, "gate": gate, "gate_open_s": opened * 1e-12, "gate_close_s": closed * 1e-12,
            "ctrl": integer(fields, "ctrl", 16), "polls": integer(fields, "polls"), "cpu_s": figures["cpu_s"],
            "stop_s": figures["tstop_s"]}


def frequency_from_count(count, gate):
    """The output frequency that a count of mon_clk over gate reference cycles means."""
    if gate not in GATES:
        raise ValueError(f"a gate of {gate} cycles is neither {SHORT_GATE} nor {TEST_GATE}")
    return count * MON_DIVIDE * REFERENCE_HZ / gate


def expected_count(ring_hz, gate):
    if gate not in GATES:
        raise ValueError(f"a gate of {gate} cycles is neither {SHORT_GATE} nor {TEST_GATE}")
    return ring_hz / MON_DIVIDE * gate / REFERENCE_HZ


def judge_count(count, ring_hz, gate, tolerance=COUNT_TOLERANCE):
    """The count's difference from the ring's frequency over 16 times the gate, and whether it lies within one."""
    difference = float(count - expected_count(ring_hz, gate))
    return difference, abs(difference) <= tolerance


def ring_frequency(columns, vdd, start, stop):
    """The ring's frequency from its rising edges between start and stop, and the div16 edges in the window."""
    level = 0.5 * vdd
    ring_edges = measure.crossings(columns["time"], columns["v(ring)"], level, "rise")
    mon_edges = measure.crossings(columns["time"], columns["v(mon_out)"], level, "rise")
    frequency = measure.frequency(ring_edges, start, stop)
    ring_count = int(np.count_nonzero((ring_edges >= start) & (ring_edges <= stop)))
    mon_count = int(np.count_nonzero((mon_edges >= start) & (mon_edges <= stop)))
    if mon_count < 2:
        raise ValueError("div16 gave fewer than two edges over the gate")
    return frequency, ring_count, mon_count


def run_name(command):
    """The command and the commit it ran on, marked when the cells, benches, logic or scripts differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "rtl", "stofrac"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{command}, commit unknown"
    return f"{command}, commit {commit}" + (" with changes in the work tree" if changed else "")


def build_tester(folder):
    """The tester's Icarus image, built by its make rule and copied into the run folder that the deck names."""
    subprocess.run(["make", "-s", "-C", str(ROOT), str(TESTER)], check=True)
    shutil.copy(ROOT / TESTER, folder / "bist.vvp")


def logged_run(folder):
    """The log of an earlier run in folder, held to the checks that spice.run makes."""
    log = (folder / "bist.log").read_text(errors="replace")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise spice.SimulationError(f"ngspice reported '{line.strip()}' in {folder / 'bist.log'}")
    return log


def transistor_read(corner, folder, reuse=False):
    band, vtune, lock_hz, source = lock_point(corner)
    if reuse:
        log = logged_run(folder)
        if (folder / "bist.sp").read_text() != deck(corner, band, vtune):
            raise ValueError(f"{folder / 'bist.sp'} is not the deck that this corner and bench give")
    else:
        folder = spice.prepare(folder)
        build_tester(folder)
        log, _ = spice.run(deck(corner, band, vtune), folder, "bist")
    read = read_back(log)
    columns = measure.read_wrdata(folder / "bist.txt", ["v(ring)", "v(mon_out)"])
    spice.reached(columns, read["stop_s"], tolerance=1e-3 * read["stop_s"])
    vdd = ringsweep.CORNERS[corner][1]
    ring_hz, ring_edges, mon_edges = ring_frequency(columns, vdd, read["gate_open_s"], read["gate_close_s"])
    window = read["gate_close_s"] - read["gate_open_s"]
    if abs(window * REFERENCE_HZ - read["gate"]) > 0.01:
        raise ValueError(f"the gate ran {window * 1e9:.3f} ns, not {read['gate']} reference cycles")
    difference, passed = judge_count(read["count"], ring_hz, read["gate"])
    return {**read, "band": band, "vtune_v": vtune, "lock_point_hz": lock_hz, "lock_point_source": source,
            "code_hz": frequency_from_count(read["count"], read["gate"]), "ring_hz": ring_hz,
            "ring_edges": ring_edges, "mon_edges": mon_edges, "expected_count": expected_count(ring_hz, read["gate"]),
            "difference_counts": difference, "passed": passed}


def model_sweep(frequencies=MODEL_FREQUENCIES_HZ, gate=TEST_GATE, seed=MODEL_SEED):
    """The test-mode step of the sequence mirror on a ring held at each frequency, from a seeded phase and a
    start of 1 to 8 cycles after test_mode rises, as the logic bench starts it."""
    rng = random.Random(seed)
    rows = []
    for frequency in frequencies:
        phase = rng.random() * MON_DIVIDE
        start = rng.randrange(1, 9)
        count, _ = sequence.test_count(lambda cycle: phase + cycle * frequency / REFERENCE_HZ, start, gate)
        code_hz = frequency_from_count(count, gate)
        rows.append({"frequency_hz": frequency, "count": count, "gate": gate, "code_hz": code_hz,
                     "error_ppm": (code_hz - frequency) / frequency * 1e6})
    return rows


def worst_ppm(rows):
    if not rows:
        raise ValueError("no model point to judge")
    return max(rows, key=lambda row: abs(row["error_ppm"]))


def report_transistor(corner, result, run):
    print(f"schematic: {run}, run folder {result['folder']}")
    print(f"held at band {result['band']}, vtune {result['vtune_v']:.4f} V, the lock point at "
          f"{result['lock_point_hz'] / 1e9:.4f} GHz from {result['lock_point_source']}")
    print(f"CTRL read back = 0x{result['ctrl']:08x}, MONITOR = 0x{result['word']:08x} after {result['polls']} polls")
    print(f"code = {result['count']}")
    print(f"gate_cycles = {result['gate']}")
    print(f"code_frequency_ghz = {result['code_hz'] / 1e9:.6f}")
    print(f"ring_frequency_ghz = {result['ring_hz'] / 1e9:.6f}")
    print(f"expected_count = {result['expected_count']:.3f}")
    print(f"difference_counts = {result['difference_counts']:+.3f}")
    print(f"ring and div16 edges over the gate = {result['ring_edges']} and {result['mon_edges']}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    verdict = "within" if result["passed"] else "outside"
    print(f"transistor read at {corner}: {verdict} {COUNT_TOLERANCE} count of the ring")


def report_model(rows):
    print(f"model: the sequence mirror's test-mode step, {TEST_GATE}-cycle gate, ring held at each frequency")
    print("frequency_ghz  code  code_frequency_ghz  error_ppm")
    for row in rows:
        print(f"{row['frequency_hz'] / 1e9:13.4f}  {row['count']:4d}  {row['code_hz'] / 1e9:18.6f}  "
              f"{row['error_ppm']:+9.1f}")
    worst = worst_ppm(rows)
    print(f"monitor_error_ppm = {abs(worst['error_ppm']):.1f} (at {worst['frequency_hz'] / 1e9:.4f} GHz, "
          f"limit {MONITOR_ROW_PPM:.0f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.bist",
                                     description="the monitor's frequency code read back through the register bus")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], required=True)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bist")
    parser.add_argument("--reuse", action="store_true", help="judge the run already in the folder again")
    arguments = parser.parse_args(argv)
    folder = (arguments.folder / arguments.corner).resolve()
    command = f"python3 -m stofrac.benches.bist --corner {arguments.corner}" + (" --reuse" if arguments.reuse else "")
    run = run_name(command)
    started = time.monotonic()

    # the run that made the deck's figures is kept beside them, so a judgement again still names it
    named = folder / "run.txt"
    if arguments.reuse:
        run = (named.read_text().strip() if named.is_file() else "run unknown") + f", judged again by {run}"
    else:
        folder.mkdir(parents=True, exist_ok=True)
        named.write_text(run + "\n")

    failed = False
    try:
        result = transistor_read(arguments.corner, folder, arguments.reuse)
        result["folder"] = str(folder)
        report_transistor(arguments.corner, result, run)
        failed = not result["passed"]
    except (spice.SimulationError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"transistor read at {arguments.corner} failed: {error}", file=sys.stderr)
        result = {"error": str(error)}
        failed = True
    wall = time.monotonic() - started

    rows = model_sweep()
    report_model(rows)
    worst = abs(worst_ppm(rows)["error_ppm"])
    failed = failed or not worst <= MONITOR_ROW_PPM

    folder.mkdir(parents=True, exist_ok=True)
    summary = {"generator": command, "run": run, "corner": arguments.corner,
               "wall_s": None if arguments.reuse else round(wall, 1),
               "schematic": {name: value for name, value in result.items()},
               "model": {"source": "sequence mirror, test-mode step on a held ring", "rows": rows,
                         "worst_ppm": worst, "limit_ppm": MONITOR_ROW_PPM},
               "passed": not failed}
    (folder / "bist.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"result = {folder / 'bist.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
