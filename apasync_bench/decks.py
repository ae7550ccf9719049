# ==============================================================================
# decks.py                     decks of the command benches
# ==============================================================================
"""Write and simulate the decks of a command bench in its run folder.

A command bench runs more than one deck at its corner: the analog path at
DC for the static transfer, then the whole circuit in a transient. Each
deck is the header and cells that signoff gives for the corner, followed
by parts of benches/ and spice/ included by absolute path.
"""

import os
import pathlib
import subprocess

from apasync_bench.runlog import check_operating_points
from apasync_meas.errors import MeasError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ngspice prints these where a deck or an analysis went wrong, often while
# still exiting 0 in batch mode.
FAILURES = ("Error:", "error:", "Timestep too small", "timestep too small",
            "doAnalyses:", "simulation(s) aborted", "run simulation(s) aborted")


def signoff_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"{name} is not set")
    path = pathlib.Path(value)
    if not path.is_file():
        raise MeasError(f"{name} names {path}, which does not exist")
    return path


def write_deck(folder, name, title, parts):
    """Write folder/name.sp: title, signoff's header and cells, then parts."""
    lines = [title,
             f".include {signoff_file('SIGNOFF_HEADER')}",
             f".include {signoff_file('SIGNOFF_NETLIST')}"]
    for part in parts:
        path = ROOT / part
        if not path.is_file():
            raise MeasError(f"deck part {part} does not exist")
        lines.append(f".include {path}")
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def check_log(path):
    """Fail on an ngspice error line or a transient operating point."""
    if not path.is_file():
        raise MeasError(f"{path}: no such log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if any(marker in line for marker in FAILURES):
            raise MeasError(f"{path}:{number}: {line.strip()}")
    check_operating_points(path.parent, path.name)


def simulate(folder, name, title, parts, outputs):
    """Run one deck in batch mode and check its log and output files."""
    deck = write_deck(folder, name, title, parts)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    check_log(log)
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasError(f"{deck} wrote no {output}, see {log}")
    return log
