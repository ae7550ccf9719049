# ==============================================================================
# runlog.py                    run folder and corner supply of a post script
# ==============================================================================
"""Where a post script finds its run and the corner's DVDD, and how it reports."""

import os
import pathlib
import sys

from apasync_meas.errors import MeasError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def supply(name="DVDD"):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasError(f"SIGNOFF_{name} is not set")
    return float(value)


# ngspice's last resort when gmin and source stepping fail. The transient
# operating point leaves latches wherever the ramp-up put them, so no figure
# of such a run is trusted.
TRANSIENT_OP = "Transient op started"


def check_operating_points(folder, log="run.log"):
    """Fail when ngspice fell back to a transient operating point in a log."""
    path = folder / log
    if not path.is_file():
        raise MeasError(f"{path}: no such log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if TRANSIENT_OP in line:
            raise MeasError(f"{path}:{number}: an operating point fell back to a transient one")


def report(figures, log="run.log"):
    """Print figures() of the run folder as name = number; 1 on a failure.

    The operating points of the log are checked first. A command bench
    checks its own decks' logs and passes None.
    """
    try:
        folder = run_folder()
        if log is not None:
            check_operating_points(folder, log)
        result = figures(folder)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0
