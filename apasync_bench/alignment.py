# ==============================================================================
# alignment.py                 sample-to-window alignment
# ==============================================================================
"""Capture edge of the data and the window that plays each sample."""

import re

import numpy as np

from apasync_meas.crossings import level_crossings
from apasync_meas.errors import MeasError
from apasync_meas.phases import phase_crossings
from apasync_bench.sequences import words

WORD_PERIOD = 1e-9
CK_PERIOD = WORD_PERIOD / 2

# Word n captured on a CKA edge plays DA[n] = x[2n] in the window that opens
# 1.5 ns after it and DB[n] = x[2n+1] 2.0 ns after it, so sample x[k] plays
# in the third window after the crossing that precedes the capture edge, plus k.
FIRST_SAMPLE_WINDOW = 3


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
