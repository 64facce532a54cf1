import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
import time
from pathlib import Path

from stofrac.measurements import limits

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/stofrac.toml")
PENDING = Path("signoff/pending")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("plots")
PLOT_PREFIX = "datasheet_"
COMMAND = "python3 -m stofrac.reports.datasheet"
CORNERS = limits.CORNERS
VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}
PROVENANCE = "provenance.txt"
GDS = Path("spec/flow/tt/orfs/results/asap7/stofrac_ctrl/base/6_final.gds")
TABLE_HEADING = ["row", "limit", "unit", *CORNERS, "least margin", "at", "state", "source"]


class DatasheetError(limits.LimitError):
    pass


# specification rows

def read_rows(config, root=ROOT):
    """The [[spec]] rows of a configuration and of the files that it includes, each with its figure."""
    return limits.read_rows(config, root, need_figure=True)


def limit_text(row):
    return row.limit_text("≥", "≤")


# the first words of a row's closing parenthesis, or of its about text, name where its figure comes from
SOURCES = (("model against schematic", "model against schematic"),
           ("model against transistors", "model against schematic"),
           ("estimate", "estimate"),
           ("model", "model"),
           ("schematic", "schematic"),
           ("logic bench", "logic bench"),
           ("flow", "flow"))
BENCH_SOURCES = {"logic": "logic bench", "flow": "flow"}


def source(row, rows):
    """Where a row's figure comes from: the parenthesis that ends its about text, the row that it copies
    ("as ROW, ..."), the gating row of a stretch row's figure, or its bench where that bench has one source."""
    named = {other.name: other for other in rows}
    closing = re.search(r"\(([^()]*)\)\s*$", row.about)
    if closing:
        text = closing.group(1).strip()
        for prefix, name in SOURCES:
            if text.startswith(prefix):
                return name
        raise DatasheetError(f"row {row.name}: its about text ends in '({text})', which names no known source")
    copied = re.match(r"as (\w+),", row.about)
    if copied:
        if copied.group(1) not in named or copied.group(1) == row.name:
            raise DatasheetError(f"row {row.name} copies '{copied.group(1)}', which is no other row")
        return source(named[copied.group(1)], rows)
    if row.stretch:
        gating = [other for other in rows if other.figure == row.figure and not other.stretch]
        if gating:
            return source(gating[0], rows)
    for prefix, name in SOURCES:
        if row.about.startswith(prefix):
            return name
    bench = row.figure.split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    raise DatasheetError(f"row {row.name}: no source in its about text '{row.about}'")


def worst(row, values):
    """(corner, value, margin) of least margin over {corner: value}, or None when there is no figure."""
    least = limits.worst(row, [(value, corner) for corner, value in values.items()])
    if least is None:
        return None
    value, corner, distance, _ = least
    return corner, value, distance


def read_values(path, rows):
    """{row: {corner: value}} from a run's spec/values.csv."""
    values = {}
    for number, name, where, value in limits.read_values(path, rows):
        if where not in CORNERS:
            raise DatasheetError(f"{path} line {number}: {name} is given at '{where}', which is no corner")
        if where in values.get(name, {}):
            raise DatasheetError(f"{path} line {number}: {name} at {where} is given twice")
        values.setdefault(name, {})[where] = value
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def figure_text(value):
    """Four significant digits in fixed notation, and whole numbers bare."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def row_table(rows, values, pending=frozenset()):
    lines = ["| " + " | ".join(TABLE_HEADING) + " |", "|" + "---|" * len(TABLE_HEADING)]
    for row in rows:
        figures = values.get(row.name, {})
        cells = [row.name, limit_text(row), row.unit]
        for corner in CORNERS:
            if corner in figures:
                cells.append(figure_text(figures[corner]))
            else:
                cells.append("no figure" if corner in row.corners else "")
        least = worst(row, figures)
        if least is None:
            cells += ["", "", "pending" if row.name in pending else "no figure"]
        else:
            corner, _, distance = least
            state = "met" if distance >= 0 else "missed"
            if row.name in pending:
                state += ", pending"
            cells += [figure_text(distance), corner, state + " (stretch)" * row.stretch]
        cells.append(source(row, rows))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# the earlier run beside this one

EARLIER_HEADING = ["row", "limit", "unit", "earlier run", "at", "this run", "at", "change", "margin change"]


def read_earlier(folder, rows):
    """(provenance line, {row: {corner: value}}) of an earlier sign-off run. Rows that this configuration lacks are
    kept, because the section prints them as absent in this run."""
    folder = need_folder(folder, "the earlier run folder")
    label = provenance(folder)
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            names = {line["row"] for line in reader} if "row" in (reader.fieldnames or []) else set()
    except (OSError, csv.Error) as error:
        raise DatasheetError(f"cannot read the earlier run's {path}: {error}") from error
    dropped = sorted(names - {row.name for row in rows})
    for name in dropped:
        if not re.fullmatch(r"\w+", name):
            raise DatasheetError(f"{path} names the row '{name}', which is no row name")
    return label, read_values(path, [*rows, *map(limits.Row, dropped)])


def signed_text(value):
    # a difference of two printed figures carries float noise (11.0 - 11.0001 is -9.99999999998e-05), so it is
    # rounded to ten digits before its four are printed
    value = float(f"{value:.10g}")
    return ("+" if value > 0 else "") + figure_text(value)


def earlier_table(rows, earlier, values):
    """Each row's worst figure and corner in an earlier run and in this one, read against this configuration's
    limits, with the change of the figure and of the margin."""
    lines = []
    for row in rows:
        before = worst(row, earlier.get(row.name, {}))
        after = worst(row, values.get(row.name, {}))
        cells = [row.name, limit_text(row), row.unit]
        for least in (before, after):
            cells += ["absent", ""] if least is None else [figure_text(least[1]), least[0]]
        if before is None or after is None:
            cells += ["", ""]
        else:
            cells += [signed_text(after[1] - before[1]), signed_text(after[2] - before[2])]
        lines.append(cells)

    # without a limit no corner is the worst, so an old row shows every corner
    for name in sorted(set(earlier) - {row.name for row in rows}):
        figures = earlier[name]
        every = ", ".join(f"{figure_text(figures[corner])} at {corner}" for corner in CORNERS if corner in figures)
        lines.append([name, "not a row of this configuration", "", every, "", "absent", "", "", ""])
    return markdown_table(EARLIER_HEADING, lines)


def earlier_section(rows, earlier, present):
    """The section that sets an earlier run's worst figures beside this run's; each run is (folder, provenance
    line, values)."""
    earlier_run, earlier_label, earlier_values = earlier
    run, run_label, values = present
    return ["## Against the earlier cells", "",
            f"Every row at its worst corner in the earlier sign-off run {earlier_run} ({earlier_label}) and in this "
            f"sign-off run {run} ({run_label}). Both runs are read against the limits of this configuration, at the "
            "corner of least margin as in the table of rows. The change is this run's figure less the earlier one, "
            "and the margin change is this run's margin less the earlier one, so a positive margin change is a row "
            "that moved away from its limit. A row that one run does not hold is absent in that run.", "",
            earlier_table(rows, earlier_values, values)]


# check of a written datasheet against a run

def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_row_table(text):
    """{row: {corner: printed text}} from the datasheet's table of rows."""
    lines = text.splitlines()
    heading = "| " + " | ".join(TABLE_HEADING) + " |"
    starts = [number for number, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise DatasheetError(f"the table of rows (heading '{heading}') is there {len(starts)} times, not once")
    start = starts[0] + 2
    if start > len(lines) or not re.fullmatch(r"\|(-+\|)+", lines[start - 1].strip()):
        raise DatasheetError("the table of rows has no rule under its heading")
    table = {}
    for number in range(start, len(lines)):
        line = lines[number].strip()
        if not line:
            break
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADING):
            raise DatasheetError(f"line {number + 1} of the table of rows can't be read: {line}")
        name = cells[0]
        if not re.fullmatch(r"\w+", name) or name in table:
            raise DatasheetError(f"line {number + 1} of the table of rows names '{name}', which is no new row")
        table[name] = dict(zip(CORNERS, cells[3:3 + len(CORNERS)]))
    if not table:
        raise DatasheetError("the table of rows is empty")
    return table


def printed_figure(printed):
    """The number of a printed figure and its decimals; anything else in a figure's cell fails."""
    if not re.fullmatch(r"-?\d+(\.\d+)?", printed):
        raise DatasheetError(f"'{printed}' is not a figure")
    return float(printed), len(printed.split(".")[1]) if "." in printed else 0


def same_figure(printed, value):
    """Whether a printed figure is value at the printed digits."""
    number, decimals = printed_figure(printed)
    return abs(number - value) <= 0.5 * 10 ** -decimals * (1 + 1e-9) + 1e-12


def check(datasheet, run, rows):
    """Differences between a datasheet's table of rows and a run's values.csv, one text each."""
    try:
        text = Path(datasheet).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {datasheet}: {error}") from error
    table = read_row_table(text)
    values = read_values(Path(run) / "spec" / "values.csv", rows)
    differences = []
    for name in sorted(set(values) - set(table)):
        differences.append(f"{name}: in the run, missing from the datasheet")
    for name in sorted(set(table) - {row.name for row in rows}):
        differences.append(f"{name}: in the datasheet, not a row of the configuration")
    for name, printed in table.items():
        figures = values.get(name, {})
        for corner in CORNERS:
            cell = printed[corner]
            if corner in figures:
                if cell in ("", "no figure"):
                    differences.append(f"{name} at {corner}: the run has {figures[corner]:g}, the datasheet none")
                elif not same_figure(cell, figures[corner]):
                    differences.append(f"{name} at {corner}: the datasheet has {cell}, the run {figures[corner]:g}")
            elif cell not in ("", "no figure"):
                printed_figure(cell)
                differences.append(f"{name} at {corner}: the datasheet has {cell}, the run no figure")
    return differences


# input folders

def provenance(folder):
    """The one-line text that names the run of a folder."""
    path = Path(folder) / PROVENANCE
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}, which names the run that made {folder}: {error}") from error
    if len(lines) != 1:
        raise DatasheetError(f"{path} must hold one line naming the run, not {len(lines)}")
    return lines[0]


def need_folder(folder, what):
    if not Path(folder).is_dir():
        raise DatasheetError(f"{what} {folder} is missing")
    return Path(folder)


def read_log(path):
    """{name: value} of a bench log's 'name = value' lines, and its comment lines without the '# '."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    figures, comments = {}, []
    for line in text.splitlines():
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, comments


def need(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{path} has no figure {name}")
    return figures[name]


def bench_log(spec, bench, corner):
    folder = Path(spec) / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder} holds no command.log or run.log")


def bench_cpu(spec):
    """{bench: {corner: cpu_s}} over every bench folder of a run's spec folder."""
    spec = Path(spec)
    found = {}
    for folder in sorted(spec.iterdir()) if spec.is_dir() else []:
        if not folder.is_dir():
            continue
        for corner in sorted(path.name for path in folder.iterdir() if path.is_dir()):
            path = bench_log(spec, folder.name, corner)
            found.setdefault(folder.name, {})[corner] = need(read_log(path)[0], "cpu_s", path)
    if not found:
        raise DatasheetError(f"{spec} holds no bench folder")
    return found


def read_times(path):
    """User plus system CPU-seconds of the children, from the two lines of the shell's times builtin."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise DatasheetError(f"{path} is not the two lines of the times builtin")
    seconds = []
    for text in lines[1]:
        match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", text)
        if not match:
            raise DatasheetError(f"{path}: '{text}' is not a time such as 185m32.839s")
        seconds.append(60 * int(match.group(1)) + float(match.group(2)))
    return sum(seconds)


def read_bist(folder):
    """One corner's read-back of make bist from its bist.json: the transistor read at the corner and the model's
    4,096-cycle gate over the range."""
    path = Path(folder) / "bist.json"
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    try:
        schematic = document["schematic"]
        read = {"corner": str(document["corner"]), "gate": int(schematic["gate"]),
                "code": int(schematic["count"]), "code_hz": float(schematic["code_hz"]),
                "ring_hz": float(schematic["ring_hz"]), "difference_counts": float(schematic["difference_counts"]),
                "passed": schematic["passed"]}
        points = [{"ring_hz": float(point["frequency_hz"]), "code": int(point["count"]),
                   "code_hz": float(point["code_hz"]), "error_ppm": float(point["error_ppm"])}
                  for point in document["model"]["rows"]]
        gates = {int(point["gate"]) for point in document["model"]["rows"]}
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} lacks a field of the read-back: {error!r}") from error
    if read["corner"] not in CORNERS:
        raise DatasheetError(f"{path} reads at {read['corner']!r}, which is not a corner of the datasheet")
    if read["passed"] is not True or read["gate"] != 256:
        raise DatasheetError(f"{path} holds no passed read of a 256-cycle gate")
    if not points or gates != {4096}:
        raise DatasheetError(f"{path} holds no model point of the 4096-cycle gate")
    return {"transistor": read, "model": {"gate": 4096, "points": points}}


# analog and logic ports

ANALOG_PORTS = {
    "vdd": ("supply", "0.7 V ±5 %"),
    "vss": ("supply", "ground"),
    "ref": ("in", "250 MHz reference"),
    "rst": ("in", "holds the detector's up and dn low; drive it from the logic's cal"),
    "en": ("in", "bias and ring enable"),
    "cal": ("in", "calibration drive of vtune and the pump's gain taps"),
    "sel": ("in", "calibration tap (0 V_M, 1 V_A, 2 V_B, 3 low edge, 4 high edge)"),
    "pre": ("in", "filter precharge to V_M"),
    "b": ("in", "band code, higher is slower"),
    "t": ("in", "pump code"),
    "p": ("in", "divider modulus minus 16"),
    "clk_out": ("out", "output clock into 20 fF"),
    "div_out": ("out", "divider output, the logic's div_clk"),
    "mon_out": ("out", "ring divided by 16, the logic's mon_clk"),
    "ring": ("out", "ring node, for observation"),
}


def analog_ports(path):
    """(name, dir, width, meaning) of the pll subcircuit's pins, with numbered pins joined into buses."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\.subckt\s+pll\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no .subckt pll line")
    groups = {}
    for pin in match.group(1).split():
        bus = re.fullmatch(r"([a-z]+)(\d)", pin)
        base = bus.group(1) if bus and bus.group(1) in ANALOG_PORTS else pin
        groups.setdefault(base, []).append(pin)
    unknown = sorted(set(groups) - set(ANALOG_PORTS))
    missing = sorted(set(ANALOG_PORTS) - set(groups))
    if unknown or missing:
        raise DatasheetError(f"{path}: pins without a meaning {unknown}, meanings without a pin {missing}")
    ports = []
    for base, pins in groups.items():
        direction, meaning = ANALOG_PORTS[base]
        name = base if pins == [base] else f"{base}[{len(pins) - 1}:0]"
        ports.append((name, direction, str(len(pins)), meaning))
    return ports


def list_tables(text):
    """Every list-table of a reStructuredText page as (section, caption, rows of cells)."""
    lines = text.splitlines()
    tables, section, number = [], "", 0
    while number < len(lines):
        line = lines[number]
        if number + 1 < len(lines) and line.strip() and re.fullmatch(r"[-=~^]{3,}", lines[number + 1].strip()):
            section = line.strip()
        directive = re.match(r"\.\. list-table::\s*(.*)$", line)
        if not directive:
            number += 1
            continue
        rows, number = [], number + 1
        while number < len(lines) and (not lines[number].strip() or lines[number].startswith(" ")):
            body = lines[number].strip()
            if body.startswith("* -"):
                rows.append([body[3:].strip()])
            elif body.startswith("-") and rows:
                rows[-1].append(body[1:].strip())
            elif body and not body.startswith(":") and rows:
                rows[-1][-1] = (rows[-1][-1] + " " + body).strip()
            number += 1
        tables.append((section, directive.group(1).strip(), rows))
    return tables


def pick_table(tables, section, caption, heading, where):
    for found_section, found_caption, rows in tables:
        if found_section == section and found_caption == caption and rows and rows[0] == heading:
            return rows[1:]
    raise DatasheetError(f"{where} has no table '{caption or section}' with the columns {', '.join(heading)}")


def logic_ports(source_path, page):
    """(name, dir, width, meaning, after reset) of the logic top's ports, meanings from the Control logic page."""
    try:
        text = Path(source_path).read_text()
        page_text = Path(page).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the logic top or its page: {error}") from error
    header = re.search(r"module\s+stofrac_ctrl\b.*?\)\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{source_path} has no stofrac_ctrl port list")
    declared = re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header.group(1))
    if not declared:
        raise DatasheetError(f"{source_path}: no port of stofrac_ctrl can be read")
    rows = pick_table(list_tables(page_text), "Ports", "", ["port", "dir", "width", "meaning", "after reset"], page)
    meanings = {}
    for port, _, _, meaning, reset in rows:
        for name in port.split(","):
            meanings[name.strip()] = (meaning, reset)
    ports = []
    for direction, high, low, name in declared:
        if name not in meanings:
            raise DatasheetError(f"port {name} of {source_path} is not in the Ports table of {page}")
        width = str(int(high) - int(low) + 1) if high else "1"
        ports.append((name, "in" if direction == "input" else "out", width, *meanings[name]))
    return ports


def registers(page):
    try:
        text = Path(page).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {page}: {error}") from error
    tables = list_tables(text)
    addresses = pick_table(tables, "Registers", "", ["address", "register", "reset value"], page)
    fields = pick_table(tables, "Registers", "Fields", ["register", "bits", "field", "access", "meaning"], page)
    return addresses, fields


# plots

def plot_title(what, label):
    return "\n".join([what, *textwrap.wrap(label, 64)])


def clear_plots(folder):
    for path in Path(folder).glob(f"{PLOT_PREFIX}*.png"):
        path.unlink()


def written(path, started):
    path = Path(path)
    if not path.is_file() or path.stat().st_mtime < started:
        raise DatasheetError(f"the plot {path} was not written")
    return path


def tuning_plot(measurements_path, output, title):
    from stofrac.benches import ringsweep

    try:
        ring = json.loads(Path(measurements_path).read_text())["ring"]
        voltages, table = ring["vtune_v"], ring["frequency_hz"]
        if len(table) != 16 or any(len(band) != len(voltages) for band in table):
            raise ValueError("the ring table is not 16 bands by its voltages")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{measurements_path} holds no ring table: {error}") from error
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "ring.csv"
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["corner", "band", "vtune_v", "frequency_ghz", "cpu_s"])
            for band, frequencies in enumerate(table):
                for vtune, frequency in zip(voltages, frequencies):
                    writer.writerow(["", band, vtune, float(frequency) / 1e9, 0])
        try:
            ringsweep.plot(path, output, title)
        except ValueError as error:
            raise DatasheetError(f"{measurements_path}: {error}") from error


def lock_plot(folder, corner, output, title, waves_name="loop.txt", with_model=True):
    from stofrac.measurements import plots

    waves = Path(folder) / waves_name
    model_phase = Path(folder) / "model_phase.txt"
    if with_model and not model_phase.is_file():
        raise DatasheetError(f"{model_phase} is missing, so the model can't be drawn beside the transistors")
    if not waves.is_file():
        raise DatasheetError(f"{waves} is missing, so the lock transient can't be drawn")
    try:
        plots.lock_transient(waves, output, VDD[corner], title, model_phase if with_model else None)
    except (OSError, ValueError, KeyError, IndexError) as error:
        raise DatasheetError(f"the lock transient of {waves} can't be drawn: {error}") from error


def noise_plot(noise_path, output, label):
    from stofrac.measurements import noise

    try:
        noise.plot(noise.read(noise_path), output, label)
    except ValueError as error:
        raise DatasheetError(str(error)) from error


def routed_plot(gds, output, python):
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing, so the routed logic can't be drawn")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([python, "-m", "stofrac.measurements.flowplot", str(gds), str(output)], env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{python} -m stofrac.measurements.flowplot failed: {result.stderr.strip()[-400:]}")


# sections

def markdown_table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


SPAN_LINE = re.compile(r"(least|most) bandwidth [\d.]+ MHz: N = ([\d.]+), I_cal error ([-+][\d.]+): band (\d+), "
                       r"trim (\d+), vtune ([\d.]+) V, Kvco (-?[\d.]+) GHz/V .*?margin ([\d.]+) deg, bandwidth "
                       r"([\d.]+) MHz")
MARGIN_LINE = re.compile(r"(least) phase margin [\d.]+ deg: N = ([\d.]+), I_cal error ([-+][\d.]+): band (\d+), "
                         r"trim (\d+), vtune ([\d.]+) V, Kvco (-?[\d.]+) GHz/V .*?margin ([\d.]+) deg, bandwidth "
                         r"([\d.]+) MHz")
CASE_COUNT = re.compile(r"loop rows over N = 19 to 24: (\d+) cases")
SETTING_CASE = re.compile(r"crossover defines the bandwidth; closed loop of the case farthest from 4 MHz \((.+)\)")
SPUR_GROUP = re.compile(r"fractional spur, ([\w .]+): (\d+) words, (?:largest spur (-?[\d.]+) dBc at ([\d.]+) kHz, "
                        r"word (0x[0-9a-f]+), lines in (\d+) of them|(no line over the floor)); highest main lobe "
                        r"(-?[\d.]+) dBc")
LARGEST_OFFSET = re.compile(r"(\w+): largest at (.+)")
SEED_CORNER = re.compile(r"seeds (\d+) to (\d+) at (\w+), the corner of the largest nominal figure")


def one_match(pattern, comments, path, what):
    found = [match for match in map(pattern.search, comments) if match]
    if len(found) != 1:
        raise DatasheetError(f"{path} has {len(found)} lines of {what}, not one")
    return found[0]


def bandwidth_section(logs):
    """The row's figure at each corner with the least and most bandwidth and the least margin over N = 19 to 24,
    each with its case; and the span over the corners, for the summary."""
    rows, cases, span = [], [], []
    for corner, (figures, comments, path) in logs.items():
        setting = one_match(SETTING_CASE, comments, path, "the case that sets the bandwidth").group(1)
        count = one_match(CASE_COUNT, comments, path, "the loop rows' cases").group(1)
        picked = {}
        for pattern, kind in ((SPAN_LINE, "least"), (SPAN_LINE, "most"), (MARGIN_LINE, "least margin")):
            found = [match for match in map(pattern.search, comments)
                     if match and (match.group(1) if kind != "least margin" else "least margin") == kind]
            if len(found) != 1:
                raise DatasheetError(f"{path} has {len(found)} lines of the {kind} case, not one")
            picked[kind] = found[0].groups()[1:]
        least, most = picked["least"], picked["most"]
        rows.append([corner, figure_text(need(figures, "bandwidth_mhz", path)) + " MHz",
                     f"{least[7]} to {most[7]} MHz", figure_text(need(figures, "phase_margin_deg", path)) + "°",
                     figure_text(need(figures, "closed_loop_3db_mhz", path)) + " MHz",
                     figure_text(need(figures, "peaking_db", path)) + " dB", count, setting])
        for kind, (n, error, band, trim, vtune, kvco, margin, bandwidth) in picked.items():
            cases.append([corner, kind, n, f"{float(error) * 100:+g} %", band, trim, vtune, kvco, bandwidth, margin])
        span += [(float(least[7]), corner, least[0]), (float(most[7]), corner, most[0])]
    low, high = min(span), max(span)
    summary = f"{low[0]:g} MHz ({low[1]}, N = {low[2]}) to {high[0]:g} MHz ({high[1]}, N = {high[2]})"
    return (markdown_table(["corner", "bandwidth (row)", "span over N", "phase margin (row)", "closed-loop −3 dB",
                            "peaking", "cases", "case that sets the row"], rows),
            markdown_table(["corner", "case", "N", "I_cal error", "band", "trim", "vtune (V)", "gain (GHz/V)",
                            "bandwidth (MHz)", "phase margin (°)"], cases),
            summary)


def offset_log(spec):
    """The offset bench's one log: the bench runs tt, ss and ff itself, so the run holds a single folder of it."""
    folders = [path for path in (Path(spec) / "offset").glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise DatasheetError(f"{Path(spec) / 'offset'} must hold the offset bench's one folder, not "
                             f"{sorted(path.name for path in folders)}")
    path = bench_log(spec, "offset", folders[0].name)
    return (*read_log(path), path)


def offset_section(log):
    figures, comments, path = log
    seeded = [match.groups() for match in map(SEED_CORNER.fullmatch, comments) if match]
    if len(seeded) != 1:
        raise DatasheetError(f"{path} does not say at which corner its seeds ran")
    first, last, chosen = seeded[0]
    if chosen not in CORNERS:
        raise DatasheetError(f"{path} ran its seeds at {chosen}, which is not a corner of the sign-off")
    seed = need(figures, "static_offset_seed", path)
    rows = []
    for corner in CORNERS:
        where = [match.group(2) for match in map(LARGEST_OFFSET.fullmatch, comments)
                 if match and match.group(1) == corner]
        if len(where) != 1:
            raise DatasheetError(f"{path} does not say where the largest static offset at {corner} lies")
        rows.append([corner, figure_text(need(figures, f"static_offset_{corner}_ps", path)) + " ps",
                     f"{need(figures, f'static_offset_signed_{corner}_ps', path):+.2f} ps", where[0],
                     f"nominal and seeds {first} to {last} (worst {seed:g})" if corner == chosen else "nominal devices",
                     figure_text(need(figures, f"static_offset_nominal_{corner}_ps", path)) + " ps",
                     f"{need(figures, f'preset_static_offset_{corner}_ps', path):+.2f} ps"])
    return markdown_table(["corner", "static offset", "signed", "where", "devices", "nominal devices",
                           "at the loop's preset"], rows)


def spur_section(logs):
    rows = []
    for corner, (figures, comments, path) in logs.items():
        groups = [match for match in map(SPUR_GROUP.search, comments) if match]
        if not groups:
            raise DatasheetError(f"{path} has no fractional spur group line")
        for match in groups:
            name, count, level, offset, word, lines, none, lobe = match.groups()
            if none:
                rows.append([corner, name, count, "no line over the floor", "", "", "0", lobe])
            else:
                rows.append([corner, name, count, level, offset, word, lines, lobe])
        worst_word = int(need(figures, "fractional_spur_word", path))
        rows.append([corner, "**largest**", "64", figure_text(need(figures, "fractional_spur_dbc", path)),
                     figure_text(need(figures, "fractional_spur_offset_khz", path)), f"0x{worst_word:05x}", "", ""])
    return markdown_table(["corner", "words", "count", "largest line (dBc)", "offset (kHz)", "word",
                           "words with lines", "highest main lobe (dBc)"], rows)


def jitter_section(documents):
    from stofrac.measurements import noise

    rows = []
    for corner, document in documents.items():
        for case in document["cases"]:
            jitter = case["jitter_ps"]
            cells = [corner, f"{case['mode']} N = {case['n']:g}"]
            cells += [f"{jitter[name]:.2f}" for name in noise.DEVICE_SOURCES]
            cells.append(f"{jitter['modulator']:.2f}" if "modulator" in jitter else "")
            cells.append(f"{jitter['total']:.2f}")
            rows.append(cells)
    heading = ["corner", "case", *[noise.SOURCE_NAMES[name] for name in noise.DEVICE_SOURCES],
               "modulator (noiseless model)", "total"]
    return markdown_table(heading, rows)


LOOP_FIGURES = (("frequency error (ppm)", "frequency_error_signed_ppm", "{:+.1f}"),
                ("phase error (ps)", "phase_error_signed_ps", "{:+.2f}"),
                ("count errors", ("count_errors", "divisions_checked"), "{:g} of {:g}"),
                ("wrong-sign corrections", ("correction_sign_errors", "corrections_checked"), "{:g} of {:g}"),
                ("power (mW)", "power_mw", "{:.2f}"),
                ("model agreement (%)", "model_error_pct", "{:.2f}"),
                ("settling run CPU (s)", "settling_cpu_s", "{:.0f}"),
                ("transistor deck CPU (s)", "deck_cpu_s", "{:.0f}"),
                ("probe CPU (s)", "probe_cpu_s", "{:.0f}"),
                ("bench CPU (s)", "cpu_s", "{:.0f}"))


def loop_cell(figures, key, form, path):
    keys = key if isinstance(key, tuple) else (key,)
    return form.format(*(need(figures, name, path) for name in keys))


def is_split(comments):
    return any(line.startswith("split at") for line in comments)


def loop_section(splits, wholes):
    """The loop bench of the sign-off run at every corner, each beside the whole deck's run where one is given."""
    heading, columns = ["figure"], []
    for corner in CORNERS:
        figures, comments, path = splits[corner]
        heading.append(f"{'split' if is_split(comments) else 'whole deck'} in the sign-off, {corner}")
        columns.append((figures, path, is_split(comments)))
        if corner in wholes:
            heading.append(f"whole deck, {corner}")
            columns.append((wholes[corner][0], wholes[corner][2], False))
    rows = []
    for name, key, form in LOOP_FIGURES:
        cells = [name]
        for figures, path, split in columns:
            cells.append("" if key == "settling_cpu_s" and not split else loop_cell(figures, key, form, path))
        rows.append(cells)
    return markdown_table(heading, rows)


def cpu_section(run, ci_seconds):
    spec_cpu = bench_cpu(Path(run) / "spec")
    rows, total = [], 0.0
    for bench, corners in spec_cpu.items():
        cells = [bench] + [f"{corners[corner]:.0f}" if corner in corners else "" for corner in CORNERS]
        cells.append(f"{sum(corners.values()):.0f}")
        total += sum(corners.values())
        rows.append(cells)
    faults = Path(run) / "faults"
    for folder in sorted(faults.iterdir()) if faults.is_dir() else []:
        for bench, corners in bench_cpu(folder / "run" / "spec").items():
            cells = [f"fault {folder.name} ({bench})"]
            cells += [f"{corners[corner]:.0f}" if corner in corners else "" for corner in CORNERS]
            cells.append(f"{sum(corners.values()):.0f}")
            total += sum(corners.values())
            rows.append(cells)
    table = markdown_table(["bench", *CORNERS, "sum"], rows)
    return table, total, ci_seconds


# the document

DESCRIPTION = """\
stofrac is a fractional-N clock synthesizer IP for the core clock of a many-core accelerator. It multiplies a
250 MHz reference to 4.75 to 6.0 GHz on the ASAP7 predictive 7 nm FinFET PDK (low-threshold devices,
0.7 V ±5 %, −40 to 125 °C). A charge-pump loop with a third-order passive filter steers a three-stage inverter
ring through a PMOS supply header, and a 4-bit capacitor bank sets the ring's band. A MASH 1-1-1 modulator with
20-bit accumulators, its first stage started from an odd value, drives a multi-modulus divider of four 2/3 TSPC
cells. The control logic (APB registers, band search, pump trim, lock detection and a frequency monitor on the
ring divided by 16) is SystemVerilog, placed and routed by the kit's stock OpenROAD flow. Band and trim are held
from calibration, and nothing tracks temperature or supply afterwards. A later change of either can leave the
target outside the held band and end in loss of lock, so the part must be calibrated again (write start) after
the temperature or the supply has moved. The analog design is pre-layout, so every analog figure comes from the
schematic with estimated wire loads, from the loop model fitted to it, or from an estimate built on both."""

KEY_ROWS = (("output range, low end", "range_low"), ("output range, high end", "range_high"),
            ("loop bandwidth", "bandwidth"), ("phase margin", "phase_margin"),
            ("integer-mode jitter, 10 kHz to 100 MHz", "jitter_integer"),
            ("fractional-mode jitter, 10 kHz to 100 MHz", "jitter_fractional"),
            ("reference spur", "reference_spur"), ("fractional spur", "fractional_spur"),
            ("cold-start lock time", "lock_time"), ("analog power", "power_analog"),
            ("logic power", "power_logic"), ("monitor accuracy", "monitor_accuracy"))


def summary_table(rows, values, spans=None):
    """The key rows' worst figures; spans gives a row's figure text in place of its worst, such as the bandwidth's
    span over the corners and N."""
    named = {row.name: row for row in rows}
    spans = spans or {}
    lines = []
    for title, name in KEY_ROWS:
        if name not in named:
            raise DatasheetError(f"the key row {name} is not in the configuration")
        row = named[name]
        least = worst(row, values.get(name, {}))
        figure = "no figure" if least is None else f"{figure_text(least[1])} {row.unit} ({least[0]})"
        if name in spans and least is not None:
            figure = spans[name]
        lines.append([title, f"{limit_text(row)} {row.unit}".strip(), figure, source(row, rows)])
    return markdown_table(["parameter", "limit", "worst figure (corner)", "source"], lines)


def verdict_text(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        faults = report["checks"].get("faults", {}).get("items", [])
        release = report.get("release", False)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the verdict of {path}: {error}") from error
    met = sum(item.get("status") == "pass" for item in items)
    caught = sum(item.get("status") == "pass" for item in faults)
    kind = "release run" if release else "run"
    return (f"The sign-off {kind} ended {verdict} with {met} of {len(items)} rows passed and {caught} of "
            f"{len(faults)} planted faults caught.")


def generate(options):
    started = time.time() - 1
    rows = read_rows(ROOT / CONFIG)
    run = need_folder(options.run, "the sign-off run folder")
    run_label = provenance(run)
    earlier = None if options.earlier is None else (options.earlier, *read_earlier(options.earlier, rows))
    spec = run / "spec"
    values = read_values(spec / "values.csv", rows)
    pending_items = [(key, reason) for _, key, reason in limits.read_pending(ROOT / PENDING)]
    pending = limits.pending_rows(ROOT / PENDING, (limits.config_name(ROOT / CONFIG), CONFIG.stem), rows)
    verdict = verdict_text(run)

    blocks = {corner: (*read_log(bench_log(spec, "blocks", corner)), bench_log(spec, "blocks", corner))
              for corner in CORNERS}
    offsets = offset_log(spec)
    offset_row = figure_text(need(offsets[0], "static_offset_ps", offsets[2]))
    splits = {corner: (*read_log(bench_log(spec, "loop", corner)), bench_log(spec, "loop", corner))
              for corner in CORNERS}
    from stofrac.measurements import noise
    try:
        noises = {corner: noise.read(spec / "blocks" / corner / "noise.json") for corner in CORNERS}
    except ValueError as error:
        raise DatasheetError(str(error)) from error

    wireload = need_folder(options.wireload, "the wire-load folder")
    wireload_label = provenance(wireload)
    try:
        wireload_table = (wireload / "table.md").read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the wire-load table: {error}") from error
    if not wireload_table.startswith("| row | limit | unit | worst at "):
        raise DatasheetError(f"{wireload / 'table.md'} is not a wire-load table")
    read_values(wireload / "doubled" / "spec" / "values.csv", rows)

    wholes = {}
    for folder in options.whole:
        folder = need_folder(folder, "the whole-deck run folder")
        corners = [path.name for path in (folder / "spec" / "loop").glob("*") if path.is_dir()]
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise DatasheetError(f"{folder} must hold one loop bench corner, not {corners}")
        path = bench_log(folder / "spec", "loop", corners[0])
        figures, comments = read_log(path)
        if is_split(comments) or not any(line.startswith("whole transistor deck:") for line in comments):
            raise DatasheetError(f"{path} is no run of the whole deck")
        wholes[corners[0]] = (figures, comments, path, provenance(folder))

    bist = []
    for folder in options.bist:
        bist_folder = need_folder(folder, "the read-back folder")
        bist.append((read_bist(bist_folder), provenance(bist_folder)))
    if len({result["transistor"]["corner"] for result, _ in bist}) != len(bist):
        raise DatasheetError("two read-back folders read at the same corner")

    if options.ci_times == "none":
        ci_seconds = None
    else:
        ci_seconds = read_times(options.ci_times)
        if Path(options.ci_times).stat().st_mtime < (run / "report.json").stat().st_mtime:
            raise DatasheetError(f"{options.ci_times} is older than {run / 'report.json'}, so it is not the time "
                                 "of the .ci/run that made the run")

    # plots, none of them kept from an earlier call
    plots = Path(options.plots)
    plots.mkdir(parents=True, exist_ok=True)
    clear_plots(plots)
    made = {}
    for corner in CORNERS:
        made[f"tuning_{corner}"] = plots / f"{PLOT_PREFIX}ring_tuning_{corner}.png"
        tuning_plot(spec / "blocks" / corner / "measurements.json", made[f"tuning_{corner}"],
                    plot_title(f"ring tuning at {corner}, blocks bench (schematic)", run_label))
    made["lock_tt"] = plots / f"{PLOT_PREFIX}lock_tt.png"
    split_kind = "transistor run of the split" if is_split(splits["tt"][1]) else "whole deck"
    lock_plot(spec / "loop" / "tt", "tt", made["lock_tt"],
              plot_title(f"loop bench at tt, N = 21.5, {split_kind} (schematic) and model", run_label))
    if is_split(splits["tt"][1]):
        made["settling_tt"] = plots / f"{PLOT_PREFIX}settling_tt.png"
        lock_plot(spec / "loop" / "tt", "tt", made["settling_tt"],
                  plot_title("loop bench at tt, N = 21.5, settling run (ring and dividers behavioural)", run_label),
                  waves_name="settling.txt", with_model=False)
    for corner, (_, _, path, label) in wholes.items():
        made[f"whole_{corner}"] = plots / f"{PLOT_PREFIX}lock_whole_{corner}.png"
        lock_plot(path.parent, corner, made[f"whole_{corner}"],
                  plot_title(f"whole deck at {corner}, N = 21.5 (schematic) and model", label))
    jitter_row = next(row for row in rows if row.name == "jitter_integer")
    noise_corner = worst(jitter_row, values.get("jitter_integer", {}))
    if noise_corner is None:
        raise DatasheetError("the run has no jitter_integer figure to pick the phase noise plot's corner")
    noise_corner = noise_corner[0]
    made["noise"] = plots / f"{PLOT_PREFIX}phase_noise_{noise_corner}.png"
    noise_plot(spec / "blocks" / noise_corner / "noise.json", made["noise"], f"{COMMAND} from {run_label}")
    made["routed"] = plots / f"{PLOT_PREFIX}logic_routed.png"
    routed_plot(run / GDS, made["routed"], options.python)
    from stofrac.measurements import flowplot
    for path in made.values():
        flowplot.tag(written(path, started), "Source", f"generated by {COMMAND} from {run} ({run_label})")

    def image(key, text):
        return f"![{text}]({os.path.relpath(made[key], Path(options.output).resolve().parent)})"

    bandwidth_table, case_table, bandwidth_span = bandwidth_section(blocks)
    cpu_table, bench_total, ci_seconds = cpu_section(run, ci_seconds)
    addresses, fields = registers(ROOT / "doc" / "logic.rst")
    command = " ".join([COMMAND, *options.argv]).strip()

    text = [f"<!-- generated by {command}; do not edit -->", "", "# stofrac datasheet", "",
            f"Generated by `{COMMAND}` from the sign-off run {run} ({run_label}). {verdict}", "",
            DESCRIPTION, "", summary_table(rows, values, {"bandwidth": bandwidth_span})]
    text += ["Worst figure over the corners at which the row is held, from the sign-off run, and for the loop "
             "bandwidth the least and the most over the corners and N = 19 to 24 with the case of each. The table "
             "of rows below gives every corner.", ""]

    text += ["## Ports", "",
             "The analog top is the `pll` subcircuit (`cells/pll.sp`), which the control logic drives.", "",
             markdown_table(["port", "dir", "width", "meaning"], analog_ports(ROOT / "cells" / "pll.sp")),
             "The logic top is `stofrac_ctrl` (`rtl/stofrac_ctrl.sv`), with the meanings of the Control logic page, "
             "Ports.", "",
             markdown_table(["port", "dir", "width", "meaning", "after reset"],
                            logic_ports(ROOT / "rtl" / "stofrac_ctrl.sv", ROOT / "doc" / "logic.rst"))]

    text += ["## Registers", "",
             "The registers sit on the APB bus on ref_clk. Both tables are taken from the Control logic page, "
             "Registers.", "",
             markdown_table(["address", "register", "reset value"], addresses),
             markdown_table(["register", "bits", "field", "access", "meaning"], fields)]

    text += ["## Rows at every corner", "",
             f"Every row of the configuration with its figure at tt, ss and ff from the sign-off run ({run_label}). "
             "The margin is the distance to the nearer limit in the row's unit, positive inside, at the corner "
             "where it is least. A blank cell is a corner at which the row is not held. The source is where the "
             "figure comes from: the schematic (transistors in ngspice), the loop model, an estimate from "
             "simulated sensitivities and device noise, the logic bench or the logic flow.", "",
             row_table(rows, values, pending)]

    if earlier is not None:
        text += earlier_section(rows, earlier, (run, run_label, values))

    text += ["## Bandwidth", "",
             "The bandwidth row is the unity-gain frequency of the open loop after band search and trim, as the "
             "locked limits define it, worst over N = 19 to 24 in quarters and the targets on both sides of each "
             "band change of the search, with I_cal at ±5 % of its design ratio. The span gives the least and the "
             "most bandwidth over those cases, and the second table names the cases of the least and most "
             "bandwidth and of the least phase margin, with the ring's gain measured 10 mV either side of the "
             "lock point. The closed-loop −3 dB frequency and the peaking of the case farthest from 4 MHz stand "
             "beside the row as information (model on the schematic's measured ring gain, blocks bench of the "
             "sign-off run).", "",
             bandwidth_table, case_table]

    text += ["## Static offset", "",
             "The static offset is the divider lag at which the joined detector, pump, filter and calibration "
             "reference leave no net charge on the filter over a reference cycle (offset bench of the sign-off "
             "run, schematic). The bench runs the seeds at the corner whose nominal figure is the largest, and the "
             f"row takes the largest over the three corners, {offset_row} ps.", "", offset_section(offsets)]

    text += ["## Wire loads", "",
             f"Every row at the estimated and at twice the estimated wire load on every local net, from the "
             f"wire-load run {wireload} ({wireload_label}). The margin move is the doubled run's margin less the "
             "estimated run's.", "", wireload_table]

    text += ["## Jitter by source", "",
             "Integrated rms jitter from 10 kHz to 100 MHz in ps, an estimate from simulated sensitivities and "
             "device noise (blocks bench of the sign-off run). The modulator's part comes from the noiseless "
             "event-driven model and is added in power in the fractional cases.", "",
             jitter_section(noises), image("noise", f"phase noise by source at {noise_corner}"), ""]

    text += ["## Fractional spur sweep", "",
             "The largest line over 64 words at N_int = 21 in the event-driven model with the pump's fitted source "
             "and sink (blocks bench of the sign-off run). A line counts when it stands 12 dB over a running median "
             "of the spectrum.", "", spur_section(blocks)]

    text += ["## Closed loop on transistors", "",
             "The loop bench of the sign-off run at each corner, beside each run of the whole transistor deck that "
             "was given (schematic). A split corner reports its frequency and phase errors from the settling run "
             "with the ring and dividers behavioural, and its counts, corrections and power from ten reference "
             "cycles on transistors alone.", ""]
    text += [loop_section(splits, wholes)]
    if wholes:
        text += [" ".join(f"The whole deck at {corner} ran in {path.parents[3]} ({label})."
                          for corner, (_, _, path, label) in wholes.items()), ""]
        text += [image(f"whole_{corner}", f"whole deck at {corner}") for corner in wholes] + [""]
    else:
        text += ["No run of the whole deck was given to the generator.", ""]
    text += [image("lock_tt", "loop bench at tt")]
    if "settling_tt" in made:
        text += [image("settling_tt", "settling run at tt")]
    text += [""]

    text += ["## Monitor read-back", ""]
    if not bist:
        text += ["No read-back run was given to the generator.", ""]
    else:
        text += ["The monitor's code read through the register bus in test mode with a 256-cycle gate, on the "
                 "transistor ring and div16 held at the lock point of N = 21.5 (schematic). One count of that gate "
                 "is about 3,300 ppm, so the read is judged in counts.", "",
                 markdown_table(["corner", "code", "frequency of the code", "ring frequency", "difference", "run"],
                                [[read["corner"], read["code"], f"{read['code_hz'] / 1e9:.4f} GHz",
                                  f"{read['ring_hz'] / 1e9:.4f} GHz", f"{read['difference_counts']:+.2f} counts",
                                  label]
                                 for read, label in ((result["transistor"], label) for result, label in bist)]), ""]
        result, label = bist[0]
        points = result["model"]["points"]
        text += [f"The model's {result['model']['gate']}-cycle gate over the range ({label}):", "",
                 markdown_table(["ring (GHz)", "code", "frequency of the code (GHz)", "difference (ppm)"],
                                [[f"{point['ring_hz'] / 1e9:.3f}", point["code"], f"{point['code_hz'] / 1e9:.4f}",
                                  f"{point['error_ppm']:+.1f}"] for point in points]),
                 f"Worst {max(abs(point['error_ppm']) for point in points):.1f} ppm (model).", ""]

    text += ["## Plots", "",
             "Each plot is drawn again by the generator from the run that its title names.", "",
             *[image(f"tuning_{corner}", f"ring tuning at {corner}") for corner in CORNERS], "",
             image("routed", "routed logic"), "",
             "The routed logic is the flow bench's final layout of the sign-off run, drawn by KLayout "
             f"({run_label}). The fractional spur spectrum and the modulator spectra are not drawn here, because "
             "they come from the committed fits and the reference modulator rather than from a run (`make spurs`).",
             ""]

    text += ["## CPU time", "",
             f"CPU-seconds of each bench at each corner in the sign-off run, as each bench prints them "
             f"({run_label}). The benches and the planted faults sum to {bench_total / 60:.1f} CPU-minutes."]
    if ci_seconds is None:
        text += ["The CPU time of .ci/run was not given to the generator.", ""]
    else:
        text += [f"The .ci/run that made the run took {ci_seconds / 60:.1f} CPU-minutes (user and system time of "
                 "its children), which also counts the tests, the set-up of each run and numba's compilation.", ""]
    text += [cpu_table]

    text += ["## Open items", "",
             "The project's own open items and the rows that are not met, as the pending list holds them.", "",
             markdown_table(["item", "reason"], pending_items)]

    document = "\n".join(text).rstrip() + "\n"
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".tmp")
    temporary.write_text(document)
    temporary.replace(output)
    differences = check(output, run, rows)
    if differences:
        raise DatasheetError("the written table of rows does not read back: " + "; ".join(differences))
    return output, list(made.values())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        parser = argparse.ArgumentParser(prog=f"{COMMAND} check")
        parser.add_argument("--run", type=Path, required=True)
        parser.add_argument("datasheet", type=Path)
        options = parser.parse_args(argv[1:])
        try:
            differences = check(options.datasheet, options.run, read_rows(ROOT / CONFIG))
        except limits.LimitError as error:
            print(f"datasheet check failed: {error}", file=sys.stderr)
            return 1
        for line in differences:
            print(f"differs: {line}", file=sys.stderr)
        if differences:
            return 1
        print(f"{options.datasheet}: every figure of the table of rows is that of {options.run}")
        return 0

    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/stofrac"))
    parser.add_argument("--wireload", type=Path, default=Path("build/wireload"))
    parser.add_argument("--whole", type=Path, action="append", default=[],
                        help="a run folder of the whole transistor deck at one corner, once for each")
    parser.add_argument("--bist", type=Path, action="append", default=[],
                        help="a read-back folder of make bist, one corner each")
    parser.add_argument("--ci-times", default="build/ci.times", help="the times file of .ci/run, or none")
    parser.add_argument("--earlier", type=Path, default=None,
                        help="an earlier sign-off run folder whose worst figures are printed beside this run's")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"),
                        help="a Python with the klayout module")
    options = parser.parse_args(argv)
    options.argv = argv
    try:
        output, made = generate(options)
    except limits.LimitError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output} and {len(made)} plots: {', '.join(str(path) for path in made)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
