# ==============================================================================
# post_static.py               linearity figures of the static bench
# ==============================================================================
"""python3 -m apasync_bench.post_static: INL, DNL and full-scale mismatch."""

import sys

from apasync_bench.static_transfer import read_static
from apasync_bench.runlog import report, supply
from apasync_meas.linearity import full_scale_mismatch, linearity


def figures(folder, dvdd):
    static_a, static_b = read_static(folder, dvdd)
    fit_a = linearity(static_a, name="sub-DAC A")
    fit_b = linearity(static_b, name="sub-DAC B")
    return {
        "inl_a_lsb":       fit_a.worst_inl,
        "inl_b_lsb":       fit_b.worst_inl,
        "dnl_a_lsb":       fit_a.worst_dnl,
        "dnl_b_lsb":       fit_b.worst_dnl,
        "fs_mismatch_pct": full_scale_mismatch(static_a, static_b),
    }


if __name__ == "__main__":
    sys.exit(report(lambda folder: figures(folder, supply())))
