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
from apasync_bench.sequences import words

HOLD_LIMIT_V = 1e-3
SWEEP_TOLERANCE = 0.02
WORD_PERIOD = 1e-9
HELD_FRACTION = 0.1

# Word n captured on a CKA edge plays DB[n] in the window that opens 1.0 ns
# after it and DA[n] = x[2n] 1.5 ns after it, so sample x[k] plays in the
# third window after the crossing that precedes the capture edge, plus k.
FIRST_SAMPLE_WINDOW = 3


def read_sweep(path, side, dvdd, codes=tuple(range(CODES))):
    """Output at the given codes of one static sweep, after checking holds and phases."""
    record = read_wrdata(path)
    swept = record.scale
    whole = np.abs(swept - np.round(swept)) < SWEEP_TOLERANCE
    found = np.round(swept[whole]).astype(int)
    if not np.array_equal(found, np.asarray(codes)):
        raise MeasError(f"{path}: the sweep does not hold the codes {codes[0]} to {codes[-1]} once each")
    out = record.column("out_v")[whole]
    hold = record.column("hold_v")[whole]
    pha = record.column("v(xdut.xmux.pha)")[whole]
    phb = record.column("v(xdut.xmux.phb)")[whole]

    worst = float(np.max(hold))
    if worst > HOLD_LIMIT_V:
        code = int(found[np.argmax(hold)])
        raise MeasError(f"{path}: the holds carry {worst * 1e3:.2f} mV at code {code}, "
                        "so a register or the phase did not hold its level by itself")

    high, low = (pha, phb) if side == 0 else (phb, pha)
    if np.min(high) < (1 - HELD_FRACTION) * dvdd or np.max(low) > HELD_FRACTION * dvdd:
        raise MeasError(f"{path}: commutator not held for side {side}")
    return out


def read_static(folder, dvdd):
    """Static transfers of sub-DAC A (phase 0) and B (phase 1) on the output."""
    return tuple(read_sweep(folder / f"static_{side}.txt", side, dvdd) for side in (0, 1))


def read_full_scales(folder, dvdd):
    """Static full scale of sub-DAC A and B from the endpoint solutions."""
    scales = []
    for side in (0, 1):
        low, high = (read_sweep(folder / f"static_{side}_{code}.txt", side, dvdd, (code,))[0]
                     for code in (0, 63))
        scales.append(high - low)
    return tuple(scales)


def log_value(folder, key, log="run.log"):
    """A value echoed into a log as 'key value'."""
    path = folder / log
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


def launch_of_word_zero(time, da5, samples, dvdd):
    """Time at which the data source launched word 0, from the DA5 pin.

    The first change of DA5 marks the launch of a known word; words follow
    each other every WORD_PERIOD seconds.
    """
    levels = [(even >> 5) & 1 for even, _ in words(samples)]
    changes = [n for n in range(1, len(levels)) if levels[n] != levels[n - 1]]
    if not changes:
        raise MeasError("DA5 never changes in this sequence")
    edge = "rising" if levels[changes[0]] else "falling"
    instants = level_crossings(time, da5, 0.5 * dvdd, edge)
    if instants.size == 0:
        raise MeasError("DA5 never moved at the pin")
    return instants[0] - changes[0] * WORD_PERIOD


def first_sample_window(time, pha, phb, cka, da5, samples, dvdd):
    """Phase crossings, the window that plays x[0], and the capture timing.

    Word 0 is captured by the first CKA edge after its launch. Returns the
    crossings, the index of x[0]'s window, and the launch-to-capture time.
    """
    crossings = phase_crossings(time, pha, phb)
    launch = launch_of_word_zero(time, da5, samples, dvdd)
    edges = level_crossings(time, cka, 0.5 * dvdd, "rising")
    later = edges[edges > launch]
    if later.size == 0:
        raise MeasError(f"no CKA edge after the launch of word 0 at {launch * 1e9:.3f} ns")
    capture = later[0]
    before = np.nonzero(crossings.time < capture)[0]
    if before.size == 0:
        raise MeasError("no phase crossing before the capture edge")
    opener = before[-1]
    if crossings.direction[opener] >= 0:
        raise MeasError("the crossing before the capture edge does not open a B window")
    return crossings, opener + FIRST_SAMPLE_WINDOW, capture - launch
