# ==============================================================================
# post_interleave.py           phase skew of the interleave bench
# ==============================================================================
"""python3 -m apasync_bench.post_interleave: skew_ps from the commutator gates."""

import sys

from apasync_bench.runlog import report
from apasync_meas.skew import skew
from apasync_meas.wrdata import read_wrdata

# The divider has started and CVDD has settled by then.
START = 4.5e-9


def figures(folder):
    record = read_wrdata(folder / "phases.txt")
    value = skew(record.scale, record.column("v(xdut.pha)"), record.column("v(xdut.phb)"), START)
    return {"skew_ps": abs(value) * 1e12, "skew_signed_ps": value * 1e12}


if __name__ == "__main__":
    sys.exit(report(figures))
