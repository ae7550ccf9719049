# ==============================================================================
# ramp.py                      code ramp error at sample centres
# ==============================================================================
"""python3 -m apasync_meas.ramp FILE OUT PHA PHB TRANSFER CODES START LSB

Reads the wrdata FILE and prints error_lsb, the largest distance in LSB
between the output column OUT at the sample centres and the static transfer
of the sub-DAC that drives each centre. PHA and PHB name the phase columns.
TRANSFER is a file of code a b rows as read by apasync_meas.linearity. CODES
is a file of whitespace-separated codes, one for each window that opens at or
after START (in seconds), in order. LSB is in the unit of OUT.
"""

import sys
from pathlib import Path

import numpy as np

from . import cli
from .crossings import checked_trace
from .errors import MeasError, read_text
from .linearity import CODES, checked_transfer, read_transfer
from .phases import phase_crossings, sample_centres
from .wrdata import read_wrdata


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def checked_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasError("code sequence is empty")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise MeasError(f"codes must be whole numbers from 0 to {CODES - 1}")
    return codes.astype(int)


def ramp_errors(time, out, crossings, codes, transfer_a, transfer_b, lsb, start=None):
    """Signed error in LSB at the centre of each window that plays a code.

    The codes go, in order, with the windows that open at or after start.
    """
    time, out = checked_trace(time, out)
    codes = checked_codes(codes)
    transfers = {"A": checked_transfer(transfer_a, "sub-DAC A"),
                 "B": checked_transfer(transfer_b, "sub-DAC B")}
    if not np.isfinite(lsb) or lsb <= 0:
        raise MeasError(f"LSB must be positive, not {lsb}")

    centres, labels = sample_centres(crossings, start)
    if codes.size > centres.size:
        raise MeasError(f"{codes.size} codes given for {centres.size} complete windows")
    centres, labels = centres[:codes.size], labels[:codes.size]

    expected = np.array([transfers[label][code] for label, code in zip(labels, codes)])
    return (np.interp(centres, time, out) - expected) / lsb


def line_errors(time, out, crossings, codes, start=None):
    """Signed error in LSB at each sample centre against the fitted line.

    The line is the least-squares fit of the centre values over the codes,
    and its slope is the LSB, so a code played as another shows as whole
    LSB while a gain or offset common to both sub-DACs drops out.
    """
    time, out = checked_trace(time, out)
    codes = checked_codes(codes)
    if np.unique(codes).size < 2:
        raise MeasError("a line needs at least two different codes")
    centres, _ = sample_centres(crossings, start)
    if codes.size > centres.size:
        raise MeasError(f"{codes.size} codes given for {centres.size} complete windows")
    values = np.interp(centres[:codes.size], time, out)
    slope, offset = np.polyfit(codes, values, 1)
    if slope == 0:
        raise MeasError("the output does not follow the codes")
    return (values - offset - slope * codes) / slope


def ramp_error(time, out, crossings, codes, transfer_a, transfer_b, lsb, start=None):
    """Largest absolute error in LSB over the sample centres."""
    errors = ramp_errors(time, out, crossings, codes, transfer_a, transfer_b, lsb, start)
    return float(np.max(np.abs(errors)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_codes(path):
    path = Path(path)
    fields = read_text(path).split()
    try:
        return [int(field) for field in fields]
    except ValueError as error:
        raise MeasError(f"{path}: {error}") from None


def _measure(args):
    record = read_wrdata(args.file)
    crossings = phase_crossings(record.scale, record[args.pha], record[args.phb])
    transfer_a, transfer_b = read_transfer(args.transfer)
    codes = read_codes(args.codes)
    value = ramp_error(record.scale, record[args.out], crossings, codes,
                       transfer_a, transfer_b, args.lsb, args.start)
    return {"error_lsb": value}


def main(argv=None):
    parser = cli.parser(__doc__)
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("out", metavar="OUT")
    parser.add_argument("pha", metavar="PHA")
    parser.add_argument("phb", metavar="PHB")
    parser.add_argument("transfer", metavar="TRANSFER")
    parser.add_argument("codes", metavar="CODES")
    parser.add_argument("start", metavar="START", type=float)
    parser.add_argument("lsb", metavar="LSB", type=float)
    return cli.run(parser, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
