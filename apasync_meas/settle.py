# ==============================================================================
# settle.py                    windowed step settling
# ==============================================================================
"""python3 -m apasync_meas.settle FILE OUT PHA PHB LSB STEP [STEP ...]

Reads the wrdata FILE and prints settle_ps, the settling time in ps of the
output column OUT to 0.5 LSB. PHA and PHB name the phase columns. LSB is in
the unit of OUT. Each STEP is a time in seconds just before the window that
first plays the new code. With several steps the slowest is printed.
"""

import sys

import numpy as np

from . import cli
from .crossings import checked_trace
from .errors import MeasError
from .phases import phase_crossings, windows
from .wrdata import read_wrdata

# Windows 4 to 7 after the step, the first window of the new code counted as
# window 1, hold the same code and the same commutation glitches.
SETTLED_WINDOWS = (3, 4, 5, 6)
BOUND_LSB = 0.5


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def settled_reference(time, out, found, instants):
    """Mean of the settled windows at the same relative points as instants.

    The relative point is the fraction of the window elapsed, so windows A
    and B of slightly different length line up at both edges.
    """
    first = found[0]
    fraction = (instants - first.start) / first.length
    samples = [np.interp(found[index].start + fraction * found[index].length, time, out)
               for index in SETTLED_WINDOWS]
    return np.mean(samples, axis=0)


def settle_time(time, out, crossings, step, lsb):
    """Settling time in seconds inside the first window of the new code.

    It runs from the crossing that opens the window to the last instant
    before the next crossing at which the output is more than 0.5 LSB away
    from the settled value. A window that never settles gives its length.
    """
    time, out = checked_trace(time, out)
    if not np.isfinite(lsb) or lsb <= 0:
        raise MeasError(f"LSB must be positive, not {lsb}")

    found = windows(crossings, step)
    needed = max(SETTLED_WINDOWS) + 1
    if len(found) < needed:
        raise MeasError(
            f"{len(found)} complete windows follow the step at "
            f"{step * 1e12:.1f} ps, {needed} are needed")

    # error over the first window
    first = found[0]
    inside = time[(time > first.start) & (time < first.end)]
    instants = np.concatenate(([first.start], inside, [first.end]))
    error = np.interp(instants, time, out) - settled_reference(time, out, found, instants)
    bound = BOUND_LSB * lsb

    outside = np.flatnonzero(np.abs(error) > bound)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == instants.size - 1:
        return first.length

    # bound crossing between the last sample out and the next one in
    level = np.copysign(bound, error[last])
    share = (error[last] - level) / (error[last] - error[last + 1])
    crossing = instants[last] + share * (instants[last + 1] - instants[last])
    return float(crossing - first.start)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _measure(args):
    record = read_wrdata(args.file)
    crossings = phase_crossings(record.scale, record[args.pha], record[args.phb])
    slowest = max(settle_time(record.scale, record[args.out], crossings, step, args.lsb)
                  for step in args.steps)
    return {"settle_ps": slowest * 1e12}


def main(argv=None):
    parser = cli.parser(__doc__)
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("out", metavar="OUT")
    parser.add_argument("pha", metavar="PHA")
    parser.add_argument("phb", metavar="PHB")
    parser.add_argument("lsb", metavar="LSB", type=float)
    parser.add_argument("steps", metavar="STEP", type=float, nargs="+")
    return cli.run(parser, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
