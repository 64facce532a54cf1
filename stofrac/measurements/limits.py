import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
VALUE_COLUMNS = ("row", "where", "value", "unit")


class LimitError(RuntimeError):
    pass


# specification rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str = ""
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = CORNERS

    def limit_text(self, at_least="at least", at_most="at most"):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.high is not None:
            text = f"{at_most} {self.high:g}"
        else:
            text = f"{at_least} {self.low:g}"
        return text + " (stretch)" * self.stretch


def read_rows(config, root, need_figure=False):
    """The [[spec]] rows of a configuration and of every file that it includes (paths from root), in order.
    need_figure also refuses a row without a figure key."""
    rows = []
    wanted = "name, figure or limit" if need_figure else "name or limit"

    def load(path, seen):
        if path in seen:
            raise LimitError(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LimitError(f"cannot read {path}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load((Path(root) / name).resolve(), seen)
        for entry in data.get("spec", []):
            if ("name" not in entry or need_figure and "figure" not in entry
                    or ("min" not in entry and "max" not in entry)):
                raise LimitError(f"a [[spec]] row of {path} has no {wanted}")
            rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)),
                            tuple(entry.get("corners", CORNERS))))

    load(Path(config).resolve(), set())
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise LimitError(f"{config} names a [[spec]] row twice")
    return rows


def config_name(config):
    """The configuration's name, as the sign-off tool reads it: its name key, or else the file's stem."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitError(f"cannot read {config}: {error}") from error
    return data.get("name") or config.stem


# margins

def margin(row, value):
    """Distance from value to the nearer limit, positive inside, and that limit."""
    sides = []
    if row.low is not None:
        sides.append((value - row.low, row.low))
    if row.high is not None:
        sides.append((row.high - value, row.high))
    if not sides:
        raise LimitError(f"row {row.name} has no limit")
    return min(sides, key=lambda side: side[0])


def worst(row, figures):
    """(value, where, margin, limit) of least margin over (value, where) pairs, or None when there are none.
    The first of equal margins is taken."""
    if not figures:
        return None
    value, where = min(figures, key=lambda figure: margin(row, figure[0])[0])
    distance, limit = margin(row, value)
    return value, where, distance, limit


# a run's figures

def read_values(path, rows):
    """(line number, row, where, value) of every line of a run's spec/values.csv, in order. A missing file, a
    missing column, a value that is not a finite number or a row that the configuration lacks fails."""
    known = {row.name for row in rows}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not set(VALUE_COLUMNS) <= set(reader.fieldnames):
                raise LimitError(f"{path} lacks the columns row, where, value and unit")
            lines = list(reader)
    except OSError as error:
        raise LimitError(f"cannot read {path}: {error}") from error
    figures = []
    for number, line in enumerate(lines, 2):
        name, where, text = line["row"], line["where"], line["value"]
        if name not in known:
            raise LimitError(f"{path} line {number}: row '{name}' is not in the configuration")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise LimitError(f"{path} line {number}: value '{text}' of {name} is not a number") from None
        if not math.isfinite(value):
            raise LimitError(f"{path} line {number}: value '{text}' of {name} is not finite")
        figures.append((number, name, where, value))
    return figures


# the pending list

def read_pending(path):
    """(line number, key, reason) of every item of a pending list. Blank lines and lines that start with # are
    skipped. A missing file and a line without a reason of three words or more fail."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LimitError(f"cannot read {path}: {error}") from error
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *rest = line.split(None, 1)
        if len(" ".join(rest).split()) < 3:
            raise LimitError(f"{path} line {number}: {key} has no reason of three words or more")
        items.append((number, key, rest[0].strip()))
    return items


def key_matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_rows(path, names, rows):
    """Rows of the configuration that stand in a pending list as NAME:spec:ROW, with * as in the sign-off tool.
    names are the configuration's name and its file's stem. A spec key that names no row or every row fails."""
    known = [row.name for row in rows]
    pending = set()
    for number, key, _ in read_pending(path):
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check != "spec" or not any(key_matches(name, own) for own in names):
            continue
        # a key over the whole check would leave no built row to hold to a figure
        if not item.strip("*"):
            raise LimitError(f"{path} line {number}: {key} covers every row; list each row that is not built")
        found = [row for row in known if key_matches(item, row)]
        if not found:
            raise LimitError(f"{path} line {number}: {key} names no row of the configuration")
        pending.update(found)
    return frozenset(pending)
