import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from stofrac.measurements import limits

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/stofrac.toml"
PENDING = "signoff/pending"
OUT = Path("build/wireload")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
WIRE_PARAMETER = re.compile(r"(?<![\w.])cw\s*=\s*([^\s{}]+)", re.IGNORECASE)
ANALYSIS = re.compile(r"^\s*\.(tran|ac|dc|op|noise|pz|sens|tf|control)\b", re.IGNORECASE | re.MULTILINE)
DECK_SUFFIXES = (".sp", ".spice", ".cir")
NO_SHARE_UNITS = ("db",)


class WireLoadError(limits.LimitError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise WireLoadError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def spice_text(value):
    return f"{value * 1e15:.6g}f"


def same_value(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0)


# wire load of the bench decks

def bench_decks(root):
    return sorted(path for path in (Path(root) / "benches").rglob("*.sp") if path.is_file())


def deck_wire_values(text):
    values = []
    for line in text.splitlines():
        if line.lstrip().lower().startswith(".param"):
            values += [spice_number(value) for value in WIRE_PARAMETER.findall(line)]
    return values


def estimated_load(root):
    """The wire load that every bench deck of the tree sets with its own `.param cw=`; decks that disagree fail."""
    found = {}
    for path in bench_decks(root):
        for value in deck_wire_values(path.read_text()):
            found.setdefault(value, []).append(path.relative_to(root).as_posix())
    if not found:
        raise WireLoadError(f"no deck under {Path(root) / 'benches'} sets .param cw")
    if len(found) > 1:
        listed = "; ".join(f"{spice_text(value)} in {', '.join(paths)}" for value, paths in sorted(found.items()))
        raise WireLoadError(f"the bench decks disagree on the wire load: {listed}")
    return next(iter(found))


def set_wire_load(text, value):
    def replace(line):
        if not line.lstrip().lower().startswith(".param"):
            return line
        return WIRE_PARAMETER.sub(lambda _: f"cw={spice_text(value)}", line)
    return "\n".join(replace(line) for line in text.split("\n"))


def double_decks(tree, estimated):
    """Sets every bench deck of the copy to twice the estimated wire load and returns the decks changed."""
    doubled = 2 * estimated
    changed = []
    for path in bench_decks(tree):
        text = path.read_text()
        values = deck_wire_values(text)
        if not values:
            continue
        if not all(same_value(value, estimated) for value in values):
            raise WireLoadError(f"{path} sets cw to {', '.join(map(spice_text, values))}, not {spice_text(estimated)}")
        path.write_text(set_wire_load(text, doubled))
        if not all(same_value(value, doubled) for value in deck_wire_values(path.read_text())):
            raise WireLoadError(f"{path} did not take the doubled wire load")
        changed.append(path)
    if not changed:
        raise WireLoadError(f"no bench deck under {tree} sets .param cw")
    return changed


def check_decks(folder, expected):
    """Every deck that ran under folder (a file with an analysis or a .control block) must set cw, and only to
    expected; returns the number of decks read."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WireLoadError(f"{folder} holds no runs")
    count = 0
    wrong = []
    for path in sorted(folder.rglob("*")):
        if path.suffix.lower() not in DECK_SUFFIXES or not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if not ANALYSIS.search(text):
            continue
        count += 1
        values = deck_wire_values(text)
        if not values:
            wrong.append(f"{path.relative_to(folder)} (no .param cw)")
        elif not all(same_value(value, expected) for value in values):
            wrong.append(f"{path.relative_to(folder)} (cw={', '.join(map(spice_text, values))})")
    if not count:
        raise WireLoadError(f"no deck was found under {folder}")
    if wrong:
        shown = ", ".join(wrong[:8]) + (f" and {len(wrong) - 8} more" if len(wrong) > 8 else "")
        raise WireLoadError(f"{len(wrong)} of {count} decks under {folder} did not run at cw={spice_text(expected)}: "
                            f"{shown}")
    return count


# the copy of the tree

def work_tree_files(root):
    """Tracked files and untracked files that are not ignored, as they stand in the work tree."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                            check=True, capture_output=True).stdout.decode()
    names = sorted({name for name in listed.split("\0") if name})
    return [name for name in names if os.path.lexists(Path(root) / name)]


def copy_tree(root, tree):
    root, tree = Path(root).resolve(), Path(tree).resolve()
    # a copy inside the work tree would copy itself unless git ignores it
    if tree == root or root in tree.parents and subprocess.run(["git", "check-ignore", "-q", str(tree)],
                                                               cwd=root).returncode != 0:
        raise WireLoadError(f"the copy {tree} lies in the work tree of {root} and is not ignored")
    if tree.exists():
        shutil.rmtree(tree)
    names = work_tree_files(root)
    for name in names:
        source, target = root / name, tree / name
        if source.is_dir() and not source.is_symlink():
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    return len(names)


# sign-off runs

def start_run(root, out, cores, wire, log):
    environment = dict(os.environ, PYTHONPATH=str(root))
    if wire is None:
        environment.pop("STOFRAC_WIRE_LOAD", None)
    else:
        environment["STOFRAC_WIRE_LOAD"] = spice_text(wire)
    command = ["signoff", "run", CONFIG, "--only", "spec", "--out", str(out), "-j", str(cores)]
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        return subprocess.Popen(command, cwd=root, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)


# figures of the specification's rows

def read_values(path, rows):
    """Figures of a run's spec/values.csv by row, as (value, where) pairs in the file's order."""
    figures = {}
    for _, name, where, value in limits.read_values(path, rows):
        figures.setdefault(name, []).append((value, where or ""))
    return figures


OFFSET_LARGEST = re.compile(r"^# largest at (\w+): .*, (seed \d+|nominal)\s*$", re.MULTILINE)


def offset_where(spec):
    """Corner and devices of the offset bench's largest figure, from its one log. The bench runs tt, ss and ff
    itself, so the sign-off files its figure under a single corner."""
    logs = sorted(Path(spec).glob("offset/*/command.log"))
    if len(logs) != 1:
        raise WireLoadError(f"{Path(spec) / 'offset'} holds {len(logs)} offset bench logs, not one")
    try:
        found = OFFSET_LARGEST.findall(logs[0].read_text(errors="replace"))
    except OSError as error:
        raise WireLoadError(f"cannot read {logs[0]}: {error}") from error
    if len(found) != 1:
        raise WireLoadError(f"{logs[0]} does not say at which corner its largest static offset lies")
    return ", ".join(found[0])


def offset_figures(figures, rows, spec):
    """The figures with the offset bench's rows placed at the corner that the bench names."""
    names = {row.name for row in rows if row.figure.startswith("offset.")}
    if not any(figures.get(name) for name in names):
        return figures
    where = offset_where(spec)
    return {name: [(value, where) for value, _ in pairs] if name in names else pairs
            for name, pairs in figures.items()}


def report_reasons(folder):
    """What the sign-off tool said of each spec row of a run, from its report.json; empty when it can't be read,
    since these texts only explain a failure found elsewhere."""
    try:
        report = json.loads((Path(folder) / "report.json").read_text())
        items = report["checks"]["spec"]["items"]
        return {str(item["name"]): str(item.get("text", "")) for item in items}
    except (OSError, ValueError, KeyError, TypeError):
        return {}


def share(row, distance, limit):
    # a share of the limit means nothing for a logarithmic unit or a limit of zero
    if limit == 0 or row.unit.lower().startswith(NO_SHARE_UNITS):
        return None
    return 100 * distance / abs(limit)


@dataclass(frozen=True)
class Worst:
    value: float
    where: str
    margin: float
    share: float


def worst(row, figures):
    """The figure of least margin over a row's corners and samples, or None when the row has none."""
    least = limits.worst(row, figures)
    if least is None:
        return None
    value, where, distance, limit = least
    return Worst(value, where, distance, share(row, distance, limit))


def table(rows, estimated, doubled):
    return [(row, worst(row, estimated.get(row.name, [])), worst(row, doubled.get(row.name, []))) for row in rows]


def number(value):
    return f"{value:.4g}"


NO_PENDING = (frozenset(), frozenset())


def blanks(lines, pending=NO_PENDING):
    """(run, row) of every row without a figure in a run whose pending list does not hold it."""
    found = []
    for row, *figures in lines:
        for run, figure, listed in zip(("estimated", "doubled"), figures, pending):
            if figure is None and row.name not in listed:
                found.append((run, row.name))
    return found


def markdown(lines, loads, pending=NO_PENDING):
    estimated_load, doubled_load = (spice_text(load) for load in loads)
    heading = ["row", "limit", "unit", f"worst at {estimated_load}", "where", "margin", "share",
               f"worst at {doubled_load}", "where", "margin", "share", "margin move", "state"]
    text = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for row, first, second in lines:
        cells = [row.name, row.limit_text(), row.unit]
        for found, listed in zip((first, second), pending):
            if found is None:
                cells += ["pending" if row.name in listed else "no figure", "", "", ""]
            else:
                cells += [number(found.value), found.where, number(found.margin),
                          "" if found.share is None else f"{found.share:.1f} %"]
        cells.append(number(second.margin - first.margin) if first and second else "")
        if any(row.name in listed for listed in pending):
            cells.append("pending")
        elif first is None or second is None:
            cells.append("no figure")
        else:
            cells.append("")
        text.append("| " + " | ".join(cells) + " |")
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.wireload")
    parser.add_argument("--estimated", type=Path,
                        help="a finished run of the specification's rows at the estimated load (for example "
                             "build/signoff/stofrac), used in place of a new one")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="cores for both runs together")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(arguments)

    root = ROOT
    out = (root / options.out).resolve()
    tree = out / "tree"
    doubled_out = out / "doubled"
    try:
        rows = limits.read_rows(root / CONFIG, root)
        names = (limits.config_name(root / CONFIG), Path(CONFIG).stem)
        estimated_pending = limits.pending_rows(root / PENDING, names, rows)
        estimated_wire = estimated_load(root)
        doubled_wire = 2 * estimated_wire

        # a finished run is read before anything starts, so a wrong folder fails at once
        if options.estimated is not None:
            estimated_out = (root / options.estimated).resolve()
            read_values(estimated_out / "spec" / "values.csv", rows)
            check_decks(estimated_out / "spec", estimated_wire)

        # copy and double
        copied = copy_tree(root, tree)
        changed = double_decks(tree, estimated_wire)
        doubled_pending = limits.pending_rows(tree / PENDING, names, rows)
        print(f"copied {copied} files to {tree}, {len(changed)} bench decks set to cw={spice_text(doubled_wire)}")
        subprocess.run(["make", "build"], cwd=tree, check=True, env=dict(os.environ, PYTHONPATH=str(tree)))

        # both runs side by side; a run or table left from an earlier call must not be read as this one's
        for stale in (out / "table.md", out / "estimated.log", out / "doubled.log"):
            stale.unlink(missing_ok=True)
        if options.estimated is not None and estimated_out != out / "estimated" and (out / "estimated").exists():
            shutil.rmtree(out / "estimated")
        runs = {"doubled": (tree, doubled_out, doubled_wire)}
        if options.estimated is None:
            runs["estimated"] = (root, out / "estimated", None)
            estimated_out = out / "estimated"
        cores = max(1, options.jobs // len(runs))
        started = {name: start_run(where, folder, cores, wire, out / f"{name}.log")
                   for name, (where, folder, wire) in runs.items()}
        for name, process in started.items():
            print(f"{name} run: signoff exited {process.wait()}, log {out / f'{name}.log'}")
    except (OSError, subprocess.CalledProcessError, limits.LimitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures, text = compare(estimated_out, doubled_out, rows, (estimated_wire, doubled_wire),
                             (estimated_pending, doubled_pending))
    if text:
        print(text, end="")
        (out / "table.md").write_text(text)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def compare(estimated_out, doubled_out, rows, loads, pending=NO_PENDING):
    """The deck check of both runs and the table of their figures: (failures, markdown or None). A row without a
    figure in a run fails unless that run's pending list holds it."""
    failures = []
    for name, folder, wire in (("estimated", estimated_out, loads[0]), ("doubled", doubled_out, loads[1])):
        try:
            count = check_decks(Path(folder) / "spec", wire)
            print(f"{name} run: {count} decks, every one at cw={spice_text(wire)}")
        except limits.LimitError as error:
            failures.append(str(error))
    try:
        values = [offset_figures(read_values(Path(folder) / "spec" / "values.csv", rows), rows, Path(folder) / "spec")
                  for folder in (estimated_out, doubled_out)]
    except limits.LimitError as error:
        return failures + [str(error)], None
    lines = table(rows, *values)
    folders = {"estimated": estimated_out, "doubled": doubled_out}
    reasons = {run: report_reasons(folder) for run, folder in folders.items()}
    for run, name in blanks(lines, pending):
        reason = reasons[run].get(name) or f"no reason in {Path(folders[run]) / 'report.json'}"
        failures.append(f"{run} run: {name} has no figure and is not pending ({reason})")
    return failures, markdown(lines, loads, pending)


if __name__ == "__main__":
    sys.exit(main())
