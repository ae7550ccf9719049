# ==============================================================================
# runlog.py                    run folder and corner supply of a post script
# ==============================================================================
"""Where a post script finds its run and the corner's DVDD."""

import os
import pathlib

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
