import argparse
import json
import subprocess
import sys
from pathlib import Path

from stofrac.models import fit
from stofrac.measurements import spice
from stofrac.benches import bench, ringsweep

ROOT = Path(__file__).resolve().parents[2]
# the leaf cells of the blocks bench, in the order of the sign-off configuration
CELLS = ["bias", "pfd", "cp", "lf", "calref", "vco", "mmd", "div16", "clkbuf"]
CROSSINGS = [name for name in ringsweep.CORNERS if name not in ("tt", "ss", "ff")]


def header_text(name):
    process, vdd, temp, scale = ringsweep.CORNERS[name]
    return "\n".join([f"* {name}", f".include {ringsweep.MODELS / f'7nm_{process}.pm'}", ".option seed=1",
                      f".temp {temp}", f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}"]) + "\n"


def netlist_text(cells=CELLS):
    lines = ["* the cells of the blocks bench at a crossing"]
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"cannot read {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def corner(name, folder):
    """The dict that spice.corner() builds from the sign-off tool, for a crossing, with its header and netlist
    written into folder."""
    if name not in CROSSINGS:
        raise ValueError(f"{name!r} is not a crossing; choose one of {', '.join(CROSSINGS)}")
    _, vdd, _, scale = ringsweep.CORNERS[name]
    folder = spice.prepare(Path(folder).resolve())
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(name))
    netlist.write_text(netlist_text())
    return {"folder": folder, "header": str(header), "netlist": str(netlist), "vdd": vdd, "name": name,
            "rscale": scale, "cscale": scale, "wire": "0.15f"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.benches.crossings",
                                     description="the blocks bench at a crossing outside the sign-off corners")
    parser.add_argument("--crossing", choices=CROSSINGS, required=True)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    arguments = parser.parse_args(argv)
    folder = arguments.folder / arguments.crossing
    command = f"python3 -m stofrac.benches.crossings --crossing {arguments.crossing}"
    try:
        measurements, parameters = bench.blocks(corner(arguments.crossing, folder), command)
        fit.write(parameters, folder / f"fitted_{arguments.crossing}.json", command,
                  f"{measurements['run']} (crossing {arguments.crossing})",
                  f"parameters fitted to the blocks bench at the crossing {arguments.crossing}")
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"crossing {arguments.crossing} failed: {error}", file=sys.stderr)
        return 1
    print(f"# measurements, lock points and fitted parameters in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
