# ==============================================================================
# skew.py                      commutator window skew
# ==============================================================================
"""python3 -m apasync_meas.skew FILE START PHA PHB [PHA PHB ...]

Reads the wrdata FILE and prints skew_ps, the commutator skew in ps as an
absolute value. START is in seconds, and only windows that open at or after it
count. Each PHA PHB pair names the two phase columns taken at one commutator
gate. With several pairs the worst is printed.
"""

import sys

import numpy as np

from . import cli
from .errors import MeasError
from .phases import phase_crossings, windows
from .wrdata import read_wrdata


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def skew(time, pha, phb, start=None):
    """Signed skew in seconds, positive when window A is the longer.

    Each period pairs a window A with the window B that follows it, and the
    skew of a period is half the difference of their lengths.
    """
    found = windows(phase_crossings(time, pha, phb), start)
    halves = [0.5 * (first.length - second.length)
              for first, second in zip(found, found[1:])
              if first.subdac == "A" and second.subdac == "B"]
    if not halves:
        raise MeasError("no window A followed by a window B after the start time")
    return float(np.mean(halves))


def node_skew(time, pha, phbd, phb, phad, start=None):
    """Signed skew in seconds of a commutator whose lines are split by node.

    Node A is steered by PHA against PHBD and node B by PHB against PHAD, so
    window A runs while PHA is above PHBD and window B while PHB is above
    PHAD. Each window A is paired with the window B that opens next, and the
    skew of a period is half the difference of their lengths, positive when
    window A is the longer.
    """
    on_a = [window for window in windows(phase_crossings(time, pha, phbd), start)
            if window.subdac == "A"]
    on_b = [window for window in windows(phase_crossings(time, phb, phad), start)
            if window.subdac == "A"]
    halves = []
    for first in on_a:
        following = [window for window in on_b if window.start >= first.centre]
        if following and following[0].start < first.end + first.length:
            halves.append(0.5 * (first.length - following[0].length))
    if not halves:
        raise MeasError("no window A followed by a window B after the start time")
    return float(np.mean(halves))


def worst_skew(time, pairs, start=None):
    """Signed skew of largest magnitude over several (PHA, PHB) pairs."""
    values = [skew(time, pha, phb, start) for pha, phb in pairs]
    if not values:
        raise MeasError("no phase pair given")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _measure(args):
    if len(args.phases) % 2:
        raise MeasError("phase columns must come in PHA PHB pairs")
    record = read_wrdata(args.file)
    pairs = [(record[args.phases[index]], record[args.phases[index + 1]])
             for index in range(0, len(args.phases), 2)]
    value = worst_skew(record.scale, pairs, args.start)
    return {"skew_ps": abs(value) * 1e12}


def main(argv=None):
    parser = cli.parser(__doc__)
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("start", metavar="START", type=float)
    parser.add_argument("phases", metavar="PHA PHB", nargs="+")
    return cli.run(parser, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
