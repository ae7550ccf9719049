# ==============================================================================
# precision.py                 timing precision of a transient record
# ==============================================================================
"""python3 -m apasync_meas.precision FILE COLUMN LEVEL PERIOD [START]

Reads the wrdata FILE and prints spread_ps, the spread in ps of the periods
of the rising edges of COLUMN through LEVEL after START, against their known
PERIOD in seconds. A source of known period read back from a record shows
how far any instant interpolated from the same record can be off.
"""

import sys

import numpy as np

from . import cli
from .crossings import level_crossings
from .errors import MeasError
from .wrdata import read_wrdata

# An edge missing or added by a glitch moves a period far more than this.
PERIOD_TOLERANCE = 0.1
LEAST_PERIODS = 2


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def edge_spread(instants, period, start=None):
    """Largest less smallest period between consecutive instants, in seconds.

    Every period must lie within 10 % of the known one, so a missing or
    extra edge fails rather than reading as a spread.
    """
    instants = np.asarray(instants, dtype=float)
    if not np.isfinite(period) or period <= 0:
        raise MeasError(f"the period must be positive, not {period}")
    if start is not None:
        instants = instants[instants >= start]
    periods = np.diff(instants)
    if periods.size < LEAST_PERIODS:
        raise MeasError(f"{periods.size} periods after the start, "
                        f"{LEAST_PERIODS} or more are needed")
    off = np.abs(periods / period - 1.0) > PERIOD_TOLERANCE
    if np.any(off):
        index = int(np.flatnonzero(off)[0])
        raise MeasError(f"a period of {periods[index] * 1e12:.1f} ps at "
                        f"{instants[index] * 1e9:.3f} ns is not {period * 1e12:.1f} ps")
    return float(np.max(periods) - np.min(periods))


def period_spread(time, signal, level, period, start=None):
    """Spread of the periods of the rising edges of signal through level."""
    return edge_spread(level_crossings(time, signal, level, "rising"), period, start)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _measure(args):
    record = read_wrdata(args.file)
    spread = period_spread(record.scale, record[args.column], args.level, args.period,
                           args.start)
    return {"spread_ps": spread * 1e12}


def main(argv=None):
    parser = cli.parser(__doc__)
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("column", metavar="COLUMN")
    parser.add_argument("level", metavar="LEVEL", type=float)
    parser.add_argument("period", metavar="PERIOD", type=float)
    parser.add_argument("start", metavar="START", type=float, nargs="?")
    return cli.run(parser, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
