# ==============================================================================
# alignment.py                 static sweeps and sample-to-window alignment
# ==============================================================================
"""Shared reading of the static sweep files and of the capture edge."""

import re

import numpy as np

from apasync_meas.crossings import level_crossings
from apasync_meas.errors import MeasError
from apasync_meas.linearity import CODES
from apasync_meas.phases import phase_crossings
from apasync_meas.wrdata import read_wrdata

HOLD_LIMIT_V = 1e-3
HELD_FRACTION = 0.1

# Word n captured on a CKA edge plays DB[n] in the window that opens 1.0 ns
# after it and DA[n] = x[2n] 1.5 ns after it, so sample x[k] plays in the
# third window after the crossing that precedes the capture edge, plus k.
FIRST_SAMPLE_WINDOW = 3


def read_sweep(folder, side, dvdd):
    """Output per code of one static sweep, after checking holds and phases."""
    path = folder / f"static_{side}.txt"
    record = read_wrdata(path)
    out = record.column("out_v")
    hold = record.column("hold_v")
    pha = record.column("v(xdut.xmux.pha)")
    phb = record.column("v(xdut.xmux.phb)")
    if out.size != CODES:
        raise MeasError(f"{path}: {out.size} sweep points, expected {CODES}")

    worst = float(np.max(hold))
    if worst > HOLD_LIMIT_V:
        code = int(np.argmax(hold))
        raise MeasError(f"{path}: the holds carry {worst * 1e3:.2f} mV at code {code}, "
                        "so a register or the phase did not hold its level by itself")

    high, low = (pha, phb) if side == 0 else (phb, pha)
    if np.min(high) < (1 - HELD_FRACTION) * dvdd or np.max(low) > HELD_FRACTION * dvdd:
        raise MeasError(f"{path}: commutator not held for side {side}")
    return out


def read_static(folder, dvdd):
    """Static transfers of sub-DAC A (phase 0) and B (phase 1) on the output."""
    return read_sweep(folder, 0, dvdd), read_sweep(folder, 1, dvdd)


def log_value(folder, key):
    """A value echoed into run.log as 'key value'."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasError(f"{path}: no such log")
    pattern = re.compile(rf"^{re.escape(key)}\s+(\S+)\s*$")
    found = [line for line in path.read_text(errors="replace").splitlines() if pattern.match(line)]
    if len(found) != 1:
        raise MeasError(f"{path}: expected one '{key}' line, found {len(found)}")
    try:
        return float(pattern.match(found[0]).group(1))
    except ValueError:
        raise MeasError(f"{path}: unparsed '{found[0]}'") from None


def first_sample_window(time, pha, phb, cka, tcap0, dvdd):
    """Phase crossings and the index of the window that plays sample x[0]."""
    crossings = phase_crossings(time, pha, phb)
    edges = level_crossings(time, cka, 0.5 * dvdd, "rising")
    later = edges[edges > tcap0]
    if later.size == 0:
        raise MeasError(f"no CKA edge after the capture CK edge at {tcap0 * 1e9:.3f} ns")
    capture = later[0]
    before = np.nonzero(crossings.time < capture)[0]
    if before.size == 0:
        raise MeasError("no phase crossing before the capture edge")
    opener = before[-1]
    if crossings.direction[opener] >= 0:
        raise MeasError("the crossing before the capture edge does not open a B window")
    return crossings, opener + FIRST_SAMPLE_WINDOW
