# ==============================================================================
# phases.py                    commutator windows and sample centres
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import signal_crossings
from .errors import MeasError

# A window shorter than this fraction of the median is taken as chatter on
# the phase crossing, which would bias every figure built on the windows.
SHORTEST_WINDOW = 0.5


@dataclass(frozen=True)
class Window:
    start: float
    end: float
    subdac: str

    @property
    def length(self):
        return self.end - self.start

    @property
    def centre(self):
        return 0.5 * (self.start + self.end)


def phase_crossings(time, pha, phb):
    """Commutation instants, direction +1 where PHA goes above PHB."""
    return signal_crossings(time, pha, phb)


def windows(crossings, start=None):
    """Complete windows that open at or after start.

    Window A runs from a crossing where PHA goes above PHB to the next
    crossing, window B from one where PHB goes above PHA.
    """
    instants = np.asarray(crossings.time, dtype=float)
    direction = np.asarray(crossings.direction)
    if np.any(direction[1:] == direction[:-1]):
        raise MeasError("phase crossings do not alternate in direction")

    result = [Window(float(instants[index]), float(instants[index + 1]),
                     "A" if direction[index] > 0 else "B")
              for index in range(len(instants) - 1)
              if start is None or instants[index] >= start]

    if result:
        lengths = np.array([window.length for window in result])
        shortest = int(np.argmin(lengths))
        if lengths[shortest] < SHORTEST_WINDOW * np.median(lengths):
            raise MeasError(
                f"window at {result[shortest].start * 1e12:.1f} ps lasts "
                f"{lengths[shortest] * 1e12:.1f} ps against a median of "
                f"{np.median(lengths) * 1e12:.1f} ps, phase crossings chatter")
    return result


def sample_centres(crossings, start=None):
    """Window midpoints and the sub-DAC that drives the output in each."""
    found = windows(crossings, start)
    centres = np.array([window.centre for window in found])
    labels = np.array([window.subdac for window in found], dtype="<U1")
    return centres, labels
