# ==============================================================================
# post_interleave.py           phase skew of the interleave and skew benches
# ==============================================================================
"""python3 -m apasync_bench.post_interleave [START]: skew_ps from the commutator gates.

Each sub-DAC node is steered by its own connecting line against the other
side's dumping line, PHA against PHBD at node A and PHB against PHAD at node B.

START is the time in seconds from which windows count, 4.5e-9 unless given.
"""

import sys

from apasync_bench.runlog import report
from apasync_meas.errors import MeasError
from apasync_meas.skew import node_skew
from apasync_meas.wrdata import read_wrdata

# The divider has started and CVDD has settled by then in the interleave bench.
START = 4.5e-9


def figures(folder, start=START):
    record = read_wrdata(folder / "phases.txt")
    value = node_skew(record.scale, record.column("v(xdut.pha)"), record.column("v(xdut.phbd)"),
                      record.column("v(xdut.phb)"), record.column("v(xdut.phad)"), start)
    return {"skew_ps": abs(value) * 1e12, "skew_signed_ps": value * 1e12}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) > 1:
            raise MeasError("at most one argument, the start time in seconds")
        start = float(args[0]) if args else START
    except (MeasError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(lambda folder: figures(folder, start))


if __name__ == "__main__":
    sys.exit(main())
