"""Runs ngspice decks for the command benches and checks that they ran."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result."""


def signoff_paths():
    """Header (models, corner, seed) and cell netlist that signoff gives a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    # read the netlist here, so a bench that never simulates it cannot pass
    if ".subckt" not in netlist.read_text().lower():
        raise SimulationError(f"{netlist} holds no subcircuit")
    return header, netlist, directory


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run(deck, directory, name, outputs=(), timeout=1800):
    """Writes name.sp in directory, runs it, and returns the log text.

    Raises when ngspice exits non-zero, reports an error, falls back to a
    transient operating point, or leaves any of the named output files missing
    or empty.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: no result after {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}, see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or \
                "timestep too small" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()} (see {log_path})")
        # The fallback's point depends on its ramp, not on the circuit alone,
        # and it once started an oscillation before the analysis began.
        if "transient op started" in lowered:
            raise SimulationError(f"{deck_path}: the operating point fell back to a transient "
                                  f"(see {log_path})")
    for output in outputs:
        path = directory / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck_path}: no {output} written, see {log_path}")
    return log
