# ==============================================================================
# static_transfer.py           static transfers from the analog-path sweep
# ==============================================================================
"""Reading of static_0.txt and static_1.txt, the DC sweeps of the analog path."""

import numpy as np

from apasync_meas.errors import MeasError
from apasync_meas.linearity import CODES
from apasync_meas.wrdata import read_wrdata

CODE_TOLERANCE = 1e-6
HELD_FRACTION = 0.1

def read_phase(path, phase, dvdd):
    """Output of one sweep at the codes 0 to 63, after checking codes and phases.

    Phase 0 holds PHA high (sub-DAC A on the output), phase 1 holds PHB high.
    """
    if phase not in (0, 1):
        raise MeasError(f"phase {phase} is neither 0 nor 1")
    record = read_wrdata(path)
    codes = record.scale
    if codes.size != CODES or np.max(np.abs(codes - np.arange(CODES))) > CODE_TOLERANCE:
        raise MeasError(f"{path}: the sweep does not hold the codes 0 to {CODES - 1} once each")

    out = record.column("out_v")
    pha = record.column("v(pha)")
    phb = record.column("v(phb)")
    high, low = (pha, phb) if phase == 0 else (phb, pha)
    if np.min(high) < (1 - HELD_FRACTION) * dvdd or np.max(low) > HELD_FRACTION * dvdd:
        name = "PHA" if phase == 0 else "PHB"
        raise MeasError(f"{path}: {name} is not held high for phase {phase}")
    return out


def read_static(folder, dvdd):
    """Static transfers of sub-DAC A (phase 0) and sub-DAC B (phase 1), 64 values each."""
    return tuple(read_phase(folder / f"static_{phase}.txt", phase, dvdd) for phase in (0, 1))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------
# The step and ramp commands run the same sweep at their own corner.
STATIC_PARTS = ("benches/common/stimulus.sp", "benches/common/analog_path.sp",
                "benches/common/static_sweep.sp")
STATIC_OUTPUTS = ("static_0.txt", "static_1.txt")
