# ==============================================================================
# pulse.py                     clock low pulses against a pulse width limit
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import checked_trace, level_crossings
from .errors import MeasError

LEAST_PULSES = 2


@dataclass(frozen=True)
class Pulses:
    start: np.ndarray
    width: np.ndarray
    fall: np.ndarray


def low_pulses(time, clock, swing, lower, upper, start=None):
    """Low pulses of a clock that swings from 0 to swing.

    A pulse runs from a falling crossing of half the swing to the rising
    crossing that follows it. Its fall is the time from the upper to the
    lower threshold (fractions of the swing) around its falling crossing.
    Only pulses that fall after start count, and the last one must rise
    within the record.
    """
    time, clock = checked_trace(time, clock)
    if not np.isfinite(swing) or swing <= 0:
        raise MeasError(f"the clock swing must be positive, not {swing}")
    if not 0 < lower < 0.5 < upper < 1:
        raise MeasError(f"thresholds {lower} and {upper} must lie either side of half the swing")

    falls = level_crossings(time, clock, 0.5 * swing, "falling")
    rises = level_crossings(time, clock, 0.5 * swing, "rising")
    tops = level_crossings(time, clock, upper * swing, "falling")
    bottoms = level_crossings(time, clock, lower * swing, "falling")
    if start is not None:
        falls = falls[falls >= start]

    starts, widths, edges = [], [], []
    for instant in falls:
        after = rises[rises > instant]
        if after.size == 0:
            break
        before = rises[rises < instant]
        top = tops[(tops <= instant) & (tops > (before[-1] if before.size else -np.inf))]
        bottom = bottoms[(bottoms >= instant) & (bottoms < after[0])]
        if top.size == 0 or bottom.size == 0:
            raise MeasError(f"the clock falling at {instant * 1e9:.4f} ns does not pass "
                            f"from {upper:.0%} to {lower:.0%} of its swing before it rises")
        starts.append(instant)
        widths.append(after[0] - instant)
        edges.append(bottom[0] - top[-1])
    if len(starts) < LEAST_PULSES:
        raise MeasError(f"{len(starts)} whole low pulses after the start, "
                        f"{LEAST_PULSES} or more are needed")
    return Pulses(np.array(starts), np.array(widths), np.array(edges))


def narrowest_margin(pulses, limit):
    """Index and margin of the pulse with the least width over its limit.

    limit gives the least width allowed for a pulse with a given fall.
    """
    margins = np.array([width - limit(fall) for width, fall in zip(pulses.width, pulses.fall)])
    worst = int(np.argmin(margins))
    return worst, float(margins[worst])
