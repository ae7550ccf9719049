# ==============================================================================
# crossings.py                 level and signal crossings
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .errors import MeasError

EDGES = ("rising", "falling", "both")


@dataclass(frozen=True)
class Crossings:
    time: np.ndarray
    direction: np.ndarray
    voltage: np.ndarray

    def __len__(self):
        return len(self.time)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def checked_trace(time, *signals):
    """Float copies of a time axis and its signals, after sanity checks."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasError("a trace needs a one-dimensional time axis of two points or more")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasError("time axis is not finite and increasing")

    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasError(f"signal has {signal.size} points, time has {time.size}")
        if not np.all(np.isfinite(signal)):
            raise MeasError("signal holds a non-finite value")
        arrays.append(signal)
    return (time, *arrays)


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def _zero_crossings(time, value):
    # Samples sitting exactly on zero are skipped, so a signal that touches
    # the level and turns back gives no crossing, and a flat run on the level
    # between opposite signs gives a single crossing at the middle of the run.
    sign = np.sign(value)
    off = np.flatnonzero(sign)
    before, after = off[:-1], off[1:]
    change = sign[before] != sign[after]
    before, after = before[change], after[change]

    t0, t1 = time[before], time[after]
    v0, v1 = value[before], value[after]
    linear = t0 + (t1 - t0) * v0 / (v0 - v1)
    flat = 0.5 * (time[np.minimum(before + 1, after)] + time[np.maximum(after - 1, before)])
    instants = np.where(after == before + 1, linear, flat)
    return instants, sign[after].astype(int)


def level_crossings(time, signal, level, edge="both"):
    """Instants at which signal crosses level, linearly interpolated."""
    if edge not in EDGES:
        raise MeasError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time, signal = checked_trace(time, signal)

    instants, direction = _zero_crossings(time, signal - level)
    if edge == "rising":
        return instants[direction > 0]
    if edge == "falling":
        return instants[direction < 0]
    return instants


def signal_crossings(time, first, second):
    """Crossings of first - second through zero.

    Direction is +1 where first goes above second and -1 where it goes below.
    Voltage is the common value of both signals at the crossing.
    """
    time, first, second = checked_trace(time, first, second)
    instants, direction = _zero_crossings(time, first - second)
    voltage = 0.5 * (np.interp(instants, time, first) + np.interp(instants, time, second))
    return Crossings(instants, direction, voltage)
