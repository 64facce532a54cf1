import math
import re
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def figures(log, names, reached=False):
    """The named figures of a deck's `name = number` lines, each required once and finite.

    With reached, a `reached` line must read 1 where the deck prints one."""
    wanted = set(names) | ({"reached"} if reached else set())
    values = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise ValueError(f"{name} is not a number: '{text}'")
        value = float(text)
        if name in values and values[name] != value:
            raise ValueError(f"{name} is printed twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    if reached and values.pop("reached", 1.0) != 1.0:
        raise ValueError("the run did not reach its stop time")
    return values


def read_columns(path):
    """Every column of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by its header name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise ValueError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} has rows that do not match its header")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_wrdata(path, names):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    columns = read_columns(path)
    wanted = ["time"] + [name for name in names if name != "time"]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name] for name in wanted}


def read_results(path):
    """Status of every test case in cocotb's xUnit results file: (name, passed, message). A skipped case has
    not passed. A missing or garbled file, or one without a test case, raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: garbled") from error
    cases = []
    for case in root.iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        if case.find("skipped") is not None:
            bad = case.find("skipped")
        message = "" if bad is None else (bad.get("message") or bad.text or "").strip()
        cases.append((case.get("name", ""), bad is None, message))
    if not cases:
        raise ValueError(f"{path}: no test cases")
    return cases


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two or more samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level in the given direction."""
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def division_counts(in_edges, out_edges):
    """Input edges that fall in each interval between consecutive output edges."""
    in_edges = np.asarray(in_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < 2:
        raise ValueError("need two or more output edges")
    if np.any(np.diff(in_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise ValueError("edges must increase")
    position = np.searchsorted(in_edges, out_edges, side="left")
    return np.diff(position)


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges between start and stop, from the first to the last edge."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise ValueError("need two or more edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time less the nearest reference edge, for each feedback edge (positive: feedback lags)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 2 or feedback_edges.size < 1:
        raise ValueError("need reference and feedback edges")
    index = np.clip(np.searchsorted(reference_edges, feedback_edges), 1, reference_edges.size - 1)
    before = reference_edges[index - 1]
    after = reference_edges[index]
    nearest = np.where(feedback_edges - before <= after - feedback_edges, before, after)
    return feedback_edges - nearest


def average_power(t, i, vdd, start, stop):
    """Mean power drawn from a supply source over a window; ngspice gives a source's current as negative when it delivers."""
    t, i = _checked(t, i)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("power window lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return -vdd * np.trapezoid(np.interp(grid, t, i), grid) / (stop - start)
