import os
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"


class SimulationError(RuntimeError):
    pass


class InitialPointError(SimulationError):
    """ngspice found no operating point to start a transient from."""


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck_text, folder, name):
    """Runs one ngspice deck in folder and returns its log and the CPU seconds of that run alone."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"

    # wait4 gives the usage of this child alone, so runs on other threads don't count twice
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime

    if process.returncode != 0:
        raise exit_error(process.returncode, log, deck)
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return log, cpu


def exit_error(code, log, deck):
    """The error of a run that ngspice ended with a non-zero code."""
    if "initial timepoint" in log:
        return InitialPointError(f"ngspice exited {code} on {deck}, with no initial time point")
    return SimulationError(f"ngspice exited {code} on {deck}")


def reached(columns, stop, tolerance=1e-12):
    """ASAP7 runs can stop early with exit code 0, so every waveform must reach its stop time."""
    end = columns["time"][-1]
    if end < stop - tolerance:
        raise SimulationError(f"run stopped at {end:.4g} s before its stop time {stop:.4g} s")


def corner():
    """The corner that the sign-off tool hands a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_RSCALE",
             "SIGNOFF_CSCALE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "rscale": float(os.environ["SIGNOFF_RSCALE"]),
        "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        "wire": os.environ.get("STOFRAC_WIRE_LOAD", "0.15f"),
    }
