# ==============================================================================
# post_static.py               linearity figures of the static bench
# ==============================================================================
"""python3 -m apasync_bench.post_static: INL, DNL and full-scale mismatch."""

import sys

from apasync_bench.alignment import read_static
from apasync_bench.runlog import report, supply
from apasync_meas.linearity import full_scale_mismatch, linearity


def figures(folder, dvdd):
    static_a, static_b = read_static(folder, dvdd)
    result = {}
    for name, values in (("a", static_a), ("b", static_b)):
        fit = linearity(values, name=f"sub-DAC {name.upper()}")
        result[f"inl_{name}_lsb"] = fit.worst_inl
        result[f"dnl_{name}_lsb"] = fit.worst_dnl
    result["fs_mismatch_pct"] = full_scale_mismatch(static_a, static_b)
    return result


if __name__ == "__main__":
    sys.exit(report(lambda folder: figures(folder, supply())))
