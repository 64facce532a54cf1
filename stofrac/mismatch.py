import argparse
import re
import sys
from pathlib import Path

import numpy as np

SIGMA = 0.010

_COMMENT = re.compile(r"\s+(?:\$|;|//)")
_PARAMETER = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)


def _statements(lines):
    """Index ranges of the device statements, each with its continuation lines."""
    statements = []
    index = 0
    while index < len(lines):
        stripped = lines[index].lstrip()
        if stripped[:1] in ("N", "n"):
            end = index
            while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
                end += 1
            statements.append((index, end))
            index = end + 1
        else:
            index += 1
    return statements


def devices(text):
    """Instance names of the ASAP7 devices in text, in netlist order."""
    lines = text.splitlines()
    return [lines[start].split()[0] for start, _ in _statements(lines)]


def offsets(count, seed, sigma=SIGMA):
    return np.random.default_rng(seed).normal(0.0, sigma, size=count)


def apply(text, seed, sigma=SIGMA):
    """Netlist text of cells (no title line) with a seeded delvtrand on every N device.

    The offsets follow device order, so the same text and seed give the same offsets. Every
    instance of a subcircuit shares the offsets of its definition.
    """
    lines = text.splitlines()
    statements = _statements(lines)
    if not statements:
        raise ValueError("netlist holds no ASAP7 device (no instance name starting with N)")

    for start, end in statements:
        if any(_PARAMETER.search(line) for line in lines[start:end + 1]):
            raise ValueError(f"{lines[start].split()[0]} already carries delvtrand")

    values = offsets(len(statements), seed, sigma)
    for (_, end), value in zip(statements, values):
        line = lines[end]
        match = _COMMENT.search(line)
        body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
        lines[end] = f"{body.rstrip()} delvtrand={value:.7f}{comment}"
    return "\n".join(lines) + "\n"


def deck(bench, header, cells):
    """Title line of bench, then header and cells, then the rest of bench."""
    title, _, body = bench.partition("\n")
    return f"{title}\n{header.rstrip()}\n{cells.rstrip()}\n{body}"


def write(path, cells, seed=None, sigma=SIGMA, bench=None, header=""):
    """Writes the cell files joined in the given order, seeded when seed is given.

    With a bench the file is a whole deck with header and cells after its title line.
    """
    text = "".join(Path(cell).read_text().rstrip() + "\n" for cell in cells)
    if seed is not None:
        text = apply(text, seed, sigma)
    if bench is not None:
        text = deck(Path(bench).read_text(), header, text)
    Path(path).write_text(text)
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.mismatch")
    parser.add_argument("cells", nargs="+", help="cell files, joined in this order")
    parser.add_argument("--seed", type=int, help="seed of the offsets; none gives the plain netlist")
    parser.add_argument("--sigma", type=float, default=SIGMA, help="threshold sigma in volts")
    parser.add_argument("--bench", help="bench deck whose title line leads the output")
    parser.add_argument("--header", help="file placed after the title line (models, temperature, parameters)")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    header = Path(options.header).read_text() if options.header else ""
    try:
        write(options.output, options.cells, options.seed, options.sigma, options.bench, header)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
