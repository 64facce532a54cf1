import argparse
import re
import sys
from pathlib import Path

import numpy as np

SIGMA = 0.010

_COMMENT = re.compile(r"\s+(?:\$|;|//)")
_DELVTRAND = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)
_PARAMETERS = re.compile(r"\bparams:|\S+\s*=", re.IGNORECASE)


def offsets(count, seed, sigma=SIGMA):
    return np.random.default_rng(seed).normal(0.0, sigma, size=count)


def _statements(text):
    """Lines of text grouped into statements, each with its continuation lines."""
    statements = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def _word(statement):
    words = statement[0].split()
    return words[0].lower() if words else ""


def _is_device(statement):
    return statement[0].lstrip()[:1] in ("N", "n")


def _is_instance(statement):
    return statement[0].lstrip()[:1] in ("X", "x")


def devices(text):
    """Instance names of the ASAP7 devices in text, in netlist order."""
    return [statement[0].split()[0] for statement in _statements(text) if _is_device(statement)]


def _split(text):
    """Subcircuit definitions by lower-case name, and the statements outside them."""
    definitions = {}
    top = []
    current = None
    control = False
    for statement in _statements(text):
        word = _word(statement)
        if control:
            top.append(statement)
            control = word != ".endc"
        elif word == ".control":
            top.append(statement)
            control = True
        elif word == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0][0].split()[1]} holds a nested definition")
            current = [statement]
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            name = current[0][0].split()[1].lower()
            if name in definitions:
                raise ValueError(f"subcircuit {name} is defined twice")
            definitions[name] = current + [statement]
            current = None
        elif current is not None:
            current.append(statement)
        else:
            top.append(statement)
    if current is not None:
        raise ValueError(f"subcircuit {current[0][0].split()[1]} has no .ends")
    return definitions, top


def _instance(statement):
    """Instance name, nodes, subcircuit name and parameter text of an X statement."""
    parts = [line.lstrip().lstrip("+") for line in statement]
    parts = [part[:match.start()] if (match := _COMMENT.search(part)) else part for part in parts]
    text = " ".join(parts)
    match = _PARAMETERS.search(text)
    head, tail = (text[:match.start()], text[match.start():].strip()) if match else (text, "")
    words = head.split()
    if len(words) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return words[0], words[1:-1], words[-1].lower(), tail


def _with_offset(statement, value):
    if any(_DELVTRAND.search(line) for line in statement):
        raise ValueError(f"{statement[0].split()[0]} already carries delvtrand")
    last = statement[-1]
    match = _COMMENT.search(last)
    body, comment = (last[:match.start()], last[match.start():]) if match else (last, "")
    return statement[:-1] + [f"{body.rstrip()} delvtrand={value:.7f}{comment}"]


def flatten(bench, cells, seed=None, sigma=SIGMA):
    """Bench body with a private copy of every subcircuit for every instance placed in it.

    Each copy is named after the subcircuit and its instance path (bias__xbias, inv__xcp__x1),
    so node references such as v(xbias.pd) keep working. With a seed every device of every copy
    of a subcircuit from cells gets its own delvtrand, drawn in the order the copies are written.
    """
    library, top = _split(bench)
    cell_library, outside = _split(cells)
    if any(statement[0].strip() and not statement[0].lstrip().startswith("*") for statement in outside):
        raise ValueError("cells hold statements outside a subcircuit")
    for name in cell_library:
        if name in library:
            raise ValueError(f"subcircuit {name} is defined in both the bench and the cells")
    library.update(cell_library)

    copies = []
    seeded = []

    def place(name, path):
        if name not in library:
            raise ValueError(f"instance {'.'.join(path)} refers to subcircuit {name}, which is not given")
        if len(path) > 20:
            raise ValueError(f"subcircuit {name} instantiates itself")
        copy = "__".join([name] + [part.lower() for part in path])
        slot = len(copies)
        copies.append(None)

        definition = library[name]
        words = definition[0][0].split()
        body = [[" ".join([words[0], copy] + words[2:])] + definition[0][1:]]
        for statement in definition[1:-1]:
            if _is_instance(statement):
                body.append(rewrite(statement, path))
            else:
                body.append(statement)
                if _is_device(statement) and name in cell_library:
                    seeded.append((slot, len(body) - 1))
        body.append([f".ends {copy}"])
        copies[slot] = body
        return copy

    def rewrite(statement, path):
        instance, nodes, name, tail = _instance(statement)
        copy = place(name, path + [instance])
        return [" ".join([instance] + nodes + [copy] + ([tail] if tail else []))]

    lines = []
    control = False
    for statement in top:
        word = _word(statement)
        if control or word == ".control":
            control = word != ".endc"
        elif _is_instance(statement):
            statement = rewrite(statement, [])
        lines.append(statement)

    names = [copy[0][0].split()[1] for copy in copies]
    if len(set(names)) != len(names):
        raise ValueError("two instance paths give the same copy name")

    if seed is not None:
        if not seeded:
            raise ValueError("no ASAP7 device in any instance (no device name starting with N)")
        for (slot, index), value in zip(seeded, offsets(len(seeded), seed, sigma)):
            copies[slot][index] = _with_offset(copies[slot][index], value)

    text = [line for copy in copies for statement in copy for line in statement]
    text += [line for statement in lines for line in statement]
    return "\n".join(text) + "\n"


def deck(bench, header, cells):
    """Title line of bench, then header and cells, then the rest of bench."""
    title, _, body = bench.partition("\n")
    return f"{title}\n{header.rstrip()}\n{cells.rstrip()}\n{body}"


def seeded_deck(bench, header, cells, seed, sigma=SIGMA):
    """Whole deck of bench with header after its title and every instance seeded on its own."""
    title, _, body = bench.partition("\n")
    return f"{title}\n{header.rstrip()}\n{flatten(body, cells, seed, sigma)}"


def write(path, cells, seed=None, sigma=SIGMA, bench=None, header=""):
    """Writes the cell files joined in the given order, or a whole deck when bench is given.

    A seed needs the bench, because the bench places the instances that draw the offsets.
    """
    text = "".join(Path(cell).read_text().rstrip() + "\n" for cell in cells)
    if bench is not None:
        bench_text = Path(bench).read_text()
        if seed is None:
            text = deck(bench_text, header, text)
        else:
            text = seeded_deck(bench_text, header, text, seed, sigma)
    elif seed is not None:
        raise ValueError("a seed needs --bench, since the bench places the instances")
    Path(path).write_text(text)
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.measurements.mismatch")
    parser.add_argument("cells", nargs="+", help="cell files, joined in this order")
    parser.add_argument("--seed", type=int, help="seed of the offsets; none gives the plain netlist")
    parser.add_argument("--sigma", type=float, default=SIGMA, help="threshold sigma in volts")
    parser.add_argument("--bench", help="bench deck whose title line leads the output")
    parser.add_argument("--header", help="file placed after the title line (models, temperature, parameters)")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    try:
        header = Path(options.header).read_text() if options.header else ""
        write(options.output, options.cells, options.seed, options.sigma, options.bench, header)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
