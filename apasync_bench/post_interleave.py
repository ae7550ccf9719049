# ==============================================================================
# post_interleave.py           phase skew of the interleave bench
# ==============================================================================
"""python3 -m apasync_bench.post_interleave: skew_ps from the commutator gates."""

import sys

from apasync_bench.runlog import run_folder
from apasync_meas.errors import MeasError
from apasync_meas.skew import skew
from apasync_meas.wrdata import read_wrdata

# The divider has started and CVDD has settled by then.
START = 4.5e-9


def figures(folder):
    record = read_wrdata(folder / "phases.txt")
    value = skew(record.scale, record.column("v(xdut.pha)"), record.column("v(xdut.phb)"), START)
    return {"skew_ps": abs(value) * 1e12, "skew_signed_ps": value * 1e12}


def main():
    try:
        result = figures(run_folder())
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
