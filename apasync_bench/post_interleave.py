# ==============================================================================
# post_interleave.py           phase skew of the interleave and skew benches
# ==============================================================================
"""python3 -m apasync_bench.post_interleave [START]: skew_ps from the commutator gates.

Each sub-DAC node is steered by its own connecting line against the other
side's dumping line, PHA against PHBD at node A and PHB against PHAD at node B.

START is the time in seconds from which windows count, 4.5e-9 unless given.
"""

import sys

from apasync_bench.alignment import CK_PERIOD, WORD_PERIOD
from apasync_bench.runlog import report, supply
from apasync_meas.crossings import signal_crossings
from apasync_meas.errors import MeasError
from apasync_meas.precision import edge_spread, period_spread
from apasync_meas.skew import node_skew
from apasync_meas.wrdata import read_wrdata

# The divider has started and CVDD has settled by then in the interleave bench.
START = 4.5e-9


def crossing_spread(time, connecting, dumping, start):
    """Spread of the 1 ns period of each direction of a node's crossings."""
    crossings = signal_crossings(time, connecting, dumping)
    return max(edge_spread(crossings.time[crossings.direction == direction], WORD_PERIOD, start)
               for direction in (1, -1))


def figures(folder, dvdd, start=START):
    record = read_wrdata(folder / "phases.txt")
    time = record.scale
    pha, phb = record.column("v(xdut.pha)"), record.column("v(xdut.phb)")
    phad, phbd = record.column("v(xdut.phad)"), record.column("v(xdut.phbd)")
    value = node_skew(time, pha, phbd, phb, phad, start)

    # The bench's CK is exactly periodic, so its period read back from the
    # record bounds the record's precision. The crossings' own 1 ns period
    # also holds the block's drift as CVDD and the divider settle.
    ck_spread = period_spread(time, record.column("v(ck)"), 0.5 * dvdd, CK_PERIOD, start)
    drift = max(crossing_spread(time, pha, phbd, start), crossing_spread(time, phb, phad, start))
    return {"skew_ps": abs(value) * 1e12, "skew_signed_ps": value * 1e12,
            "record_spread_ps": ck_spread * 1e12, "cross_drift_ps": drift * 1e12}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) > 1:
            raise MeasError("at most one argument, the start time in seconds")
        start = float(args[0]) if args else START
    except (MeasError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(lambda folder: figures(folder, supply(), start))


if __name__ == "__main__":
    sys.exit(main())
