import os
import re
import sys
from pathlib import Path

import numpy as np

from stofrac.measure import crossings, division_counts, read_wrdata

BASE_RATIO = 16
MIN_DIVISIONS = 50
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


def cpu_seconds(folder):
    path = folder / "mmd_rusage.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{path} holds no analysis time")
    return float(found.group(1))


def check(folder):
    columns = read_wrdata(folder / "mmd.dat", ["v(in)", "v(out)"] + PINS)
    t = columns["time"]
    clock = columns["v(in)"]
    level = 0.5 * (np.max(clock) + np.min(clock))
    in_edges = crossings(t, clock, level, "rise")
    out_edges = crossings(t, columns["v(out)"], level, "rise")
    if out_edges.size < 2:
        raise ValueError("the divider output has fewer than two edges")
    bits = [columns[name] for name in PINS]
    errors, divisions = score(in_edges, out_edges, moduli_at(t, bits, out_edges, level))
    if divisions < MIN_DIVISIONS:
        raise ValueError(f"only {divisions} divisions checked, {MIN_DIVISIONS} needed")
    return errors, divisions, arrivals(t, bits, out_edges, level)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors, divisions, delays = check(folder)
        cpu = cpu_seconds(folder)
    except ValueError as error:
        print(f"mmd_post: {error}", file=sys.stderr)
        return 1
    if delays.size:
        print(f"p arrivals from {delays[0] * 1e12:.0f} ps to {delays[-1] * 1e12:.0f} ps after the out edge")
    print(f"count_errors = {errors}")
    print(f"divisions = {divisions}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
