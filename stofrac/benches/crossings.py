import argparse
import math
import subprocess
import sys
from pathlib import Path

from stofrac.models import fit
from stofrac.measurements import spice
from stofrac.benches import bench, offsetbench, ringsweep

ROOT = Path(__file__).resolve().parents[2]
# the leaf cells of the blocks and offset benches, in the order of the sign-off configuration
CELLS = ["bias", "pfd", "cp", "lf", "calref", "vco", "mmd", "div16", "clkbuf"]
OFFSET_CELLS = ["bias", "pfd", "cp", "lf", "calref", "vco", "clkbuf"]
BENCHES = ("blocks", "offset")
CROSSINGS = [name for name in ringsweep.CORNERS if name not in ("tt", "ss", "ff")]


def header_text(name):
    process, vdd, temp, scale = ringsweep.CORNERS[name]
    return offsetbench.header_text(name, (process, vdd, temp, scale, scale))


def netlist_text(cells=CELLS):
    lines = ["* the cells of the blocks bench at a crossing"]
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"cannot read {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def corner(name, folder, cells=CELLS):
    """The dict that spice.corner() builds from the sign-off tool, for a crossing, with its header and the
    netlist of cells written into folder."""
    if name not in CROSSINGS:
        raise ValueError(f"{name!r} is not a crossing; choose one of {', '.join(CROSSINGS)}")
    _, vdd, _, scale = ringsweep.CORNERS[name]
    folder = spice.prepare(Path(folder).resolve())
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(name))
    netlist.write_text(netlist_text(cells))
    return {"folder": folder, "header": str(header), "netlist": str(netlist), "vdd": vdd, "name": name,
            "rscale": scale, "cscale": scale, "wire": "0.15f"}


def crossing_offset(lines, name):
    """The signed static offset (s) that the offset bench's lines give for the crossing name."""
    key = f"static_offset_signed_{name}_ps"
    found = [line.partition(" = ")[2] for line in lines if line.startswith(f"{key} = ")]
    if len(found) != 1:
        raise ValueError(f"the offset bench printed {len(found)} lines of {key}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{key} reads {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{key} reads {found[0]!r}, not a finite number")
    return value * 1e-12


def offset(name, folder, jobs=bench.WORKERS):
    """The offset bench's nominal points at a crossing, in folder: its lines, the crossing's signed static
    offset (s) and the CPU seconds of the ngspice runs."""
    # nominal devices only, since the seeds belong to the worst of the sign-off corners
    lines, cpu = offsetbench.measure({name: corner(name, folder, OFFSET_CELLS)}, [], jobs)
    return lines, crossing_offset(lines, name), cpu


def run_offset(name, folder, jobs):
    lines, value, cpu = offset(name, folder, jobs)
    print("\n".join(lines))
    print(f"# crossing {name}: static offset {value * 1e12:+.2f} ps on the nominal devices, no seeds")
    print(f"cpu_s = {cpu + bench.self_cpu_s():.1f}")


def run_blocks(name, folder):
    command = f"python3 -m stofrac.benches.crossings --crossing {name}"
    measurements, parameters = bench.blocks(corner(name, folder), command)
    fit.write(parameters, folder / f"fitted_{name}.json", command, f"{measurements['run']} (crossing {name})",
              f"parameters fitted to the blocks bench at the crossing {name}")
    print(f"# measurements, lock points and fitted parameters in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.crossings",
                                     description="the blocks bench or the offset bench's nominal points at a "
                                                 "crossing outside the sign-off corners")
    parser.add_argument("--crossing", choices=CROSSINGS, required=True)
    parser.add_argument("--bench", choices=BENCHES, default="blocks")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=bench.WORKERS, help="ngspice runs at a time (offset bench)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    folder = arguments.folder / arguments.crossing
    try:
        if arguments.bench == "offset":
            run_offset(arguments.crossing, folder / "offset", arguments.jobs)
        else:
            run_blocks(arguments.crossing, folder)
    except (spice.SimulationError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"{arguments.bench} bench at crossing {arguments.crossing} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
