# ==============================================================================
# data_source.py               launching flip-flop of the benches' data source
# ==============================================================================
"""The kit flip-flop that launches the benches' words, and its CKD limit."""

import os
from pathlib import Path

from apasync_meas.errors import MeasError
from apasync_meas.liberty import library_for_supply, pulse_limit, read_library

LIBRARIES = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CELL = "sg13g2_dfrbp_1"
PIN = "CLK"


def launch_limit(supply):
    """Least low pulse on CKD from the kit library at the corner's supply.

    The kit has one library at each of 1.08 V, 1.2 V and 1.32 V, so the
    cold corner is held to the 125 C library of its supply.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasError("PDK_ROOT is not set")
    path = library_for_supply(Path(root) / LIBRARIES, supply)
    return path, pulse_limit(read_library(path), CELL, PIN, "low")
