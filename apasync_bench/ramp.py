# ==============================================================================
# ramp.py                      command of the ramp bench
# ==============================================================================
"""python3 -m apasync_bench.ramp: error_lsb at the sample centres."""

import sys

import numpy as np

from apasync_bench.alignment import CK_PERIOD, first_sample_window
from apasync_bench.decks import simulate
from apasync_bench.runlog import report, supply
from apasync_bench.static_transfer import STATIC_OUTPUTS, STATIC_PARTS, read_static
from apasync_bench.sequences import ramp_samples
from apasync_meas.linearity import full_scale
from apasync_meas.precision import period_spread
from apasync_meas.ramp import ramp_errors
from apasync_meas.wrdata import read_wrdata


def figures(folder, dvdd):
    static_a, static_b = read_static(folder, dvdd)
    lsb = 0.5 * (full_scale(static_a) + full_scale(static_b)) / 63

    record = read_wrdata(folder / "ramp.txt")
    time = record.scale
    out = record.column("v(outn)") - record.column("v(outp)")
    crossings, first, setup = first_sample_window(
        time, record.column("v(xdut.xmux.pha)"), record.column("v(xdut.xmux.phb)"),
        record.column("v(xdut.cka)"), record.column("v(da5)"), ramp_samples(), dvdd)
    start = crossings.time[first] - 1e-12
    errors = ramp_errors(time, out, crossings, ramp_samples(), static_a, static_b, lsb, start)
    worst = int(np.argmax(np.abs(errors)))
    spread = period_spread(time, record.column("v(ck)"), 0.5 * dvdd, CK_PERIOD, start)
    return {"error_lsb": float(np.abs(errors[worst])), "error_sample": float(worst),
            "launch_to_capture_ps": setup * 1e12, "record_spread_ps": spread * 1e12}


def command(folder):
    simulate(folder, "static", "apasync analog path at DC", STATIC_PARTS, STATIC_OUTPUTS)
    simulate(folder, "ramp", "apasync code ramp", ("benches/ramp.sp",), ("ramp.txt",))
    return figures(folder, supply())


if __name__ == "__main__":
    sys.exit(report(command, log=None))
