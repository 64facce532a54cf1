import re

import numpy as np

from stofrac.measurements.measure import crossings, division_counts, read_wrdata

BASE_RATIO = 16
# the first division runs from the start-up state, before any modulus is in force
SKIPPED = 1
PINS = ["v(p0)", "v(p1)", "v(p2)", "v(p3)"]


def moduli_at(t, bits, times, level):
    """Value of p at each time, from the four pin waveforms (p0 is the LSB)."""
    value = np.zeros(len(times), dtype=int)
    for weight, v in enumerate(bits):
        value += (np.interp(times, t, v) > level).astype(int) << weight
    return value


def score(in_edges, out_edges, moduli, skipped=SKIPPED):
    """Errors and divisions checked.

    moduli[k] is p at out edge k. The retiming register samples p on that edge,
    so division k (out edge k to k + 1) must count 16 + moduli[k] input edges.
    """
    counts = division_counts(in_edges, out_edges)
    moduli = np.asarray(moduli, dtype=int)
    if moduli.size != out_edges.size:
        raise ValueError("need one modulus for each out edge")
    expected = BASE_RATIO + moduli[:-1]
    checked = slice(skipped, None)
    errors = int(np.count_nonzero(counts[checked] != expected[checked]))
    return errors, int(counts[checked].size)


def arrivals(t, bits, out_edges, level):
    """Delay of each p pin crossing after the out edge that precedes it."""
    delays = []
    for v in bits:
        for edge in ("rise", "fall"):
            for when in crossings(t, v, level, edge):
                before = out_edges[out_edges <= when]
                if before.size:
                    delays.append(when - before[-1])
    return np.array(sorted(delays))


def stalled(log):
    """Whether the deck found no second out edge to open its schedule; a log that says neither fails."""
    found = re.findall(r"^\s*stalled\s*=\s*([01])\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the mmd deck printed no single stalled line")
    return found[0] == "1"


def check(folder, launches):
    """Miscounted divisions, divisions checked and p arrivals of one run of launches moduli.

    The schedule lays out launches + 1 divisions after the start-up edges, so a divider that stalls or stops
    leaves fewer, and every division missing from that counts as miscounted."""
    if launches < 1:
        raise ValueError("need one launch or more")
    columns = read_wrdata(folder / "mmd.dat", ["v(in)", "v(out)"] + PINS)
    t = columns["time"]
    clock = columns["v(in)"]
    level = 0.5 * (np.max(clock) + np.min(clock))
    in_edges = crossings(t, clock, level, "rise")
    out_edges = crossings(t, columns["v(out)"], level, "rise")
    if out_edges.size < 2 + SKIPPED:
        return launches + 1, 0, np.array([])
    bits = [columns[name] for name in PINS]
    errors, divisions = score(in_edges, out_edges, moduli_at(t, bits, out_edges, level))
    missing = max(0, launches + 1 - divisions)
    return errors + missing, divisions, arrivals(t, bits, out_edges, level)
