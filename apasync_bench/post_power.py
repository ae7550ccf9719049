# ==============================================================================
# post_power.py                sine sequence played at the sample centres
# ==============================================================================
"""python3 -m apasync_bench.post_power: sequence_error_lsb of the 0.9 GHz sine."""

import sys

import numpy as np

from apasync_bench.alignment import CK_PERIOD, first_sample_window
from apasync_bench.runlog import report, supply
from apasync_bench.sequences import SETTLING_SAMPLES, SINE_LENGTH, sine_samples
from apasync_meas.precision import period_spread
from apasync_meas.ramp import line_errors
from apasync_meas.wrdata import read_wrdata


def figures(folder, dvdd):
    record = read_wrdata(folder / "sine.txt")
    time = record.scale
    out = record.column("v(outn)") - record.column("v(outp)")
    samples = sine_samples()
    crossings, first, setup = first_sample_window(
        time, record.column("v(xdut.xmux.pha)"), record.column("v(xdut.xmux.phb)"),
        record.column("v(xdut.cka)"), record.column("v(da5)"), samples, dvdd)
    # the power run plays one repeat of the sequence after the settling samples
    start = crossings.time[first + SETTLING_SAMPLES] - 1e-12
    played = samples[SETTLING_SAMPLES:SETTLING_SAMPLES + SINE_LENGTH]
    errors = line_errors(time, out, crossings, played, start)
    worst = int(np.argmax(np.abs(errors)))
    spread = period_spread(time, record.column("v(ck)"), 0.5 * dvdd, CK_PERIOD, start)
    return {"sequence_error_lsb": float(np.abs(errors[worst])),
            "sequence_error_sample": float(SETTLING_SAMPLES + worst),
            "sequence_rms_lsb": float(np.sqrt(np.mean(errors ** 2))),
            "launch_to_capture_ps": setup * 1e12,
            "record_spread_ps": spread * 1e12}


if __name__ == "__main__":
    sys.exit(report(lambda folder: figures(folder, supply())))
