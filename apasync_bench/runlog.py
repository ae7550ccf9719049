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


def report(figures):
    """Print figures() of the run folder as name = number; 1 on a failure."""
    try:
        result = figures(run_folder())
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0
