# ==============================================================================
# linearity.py                 static INL, DNL and full-scale match
# ==============================================================================
"""python3 -m apasync_meas.linearity FILE

Reads FILE, rows of code, sub-DAC A output and sub-DAC B output for the codes
0 to 63 (a header line of names is optional), and prints inl_a_lsb,
inl_b_lsb, dnl_a_lsb, dnl_b_lsb and fs_mismatch_pct.
"""

import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .errors import MeasError
from .wrdata import read_wrdata

CODES = 64


# ------------------------------------------------------------------------------
# Transfer checks
# ------------------------------------------------------------------------------

def checked_transfer(values, name="transfer"):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != CODES:
        raise MeasError(f"{name} holds {values.size} codes, expected {CODES}")
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{name} holds a non-finite value")
    if values[-1] == values[0]:
        raise MeasError(f"{name} has no full scale, code 63 equals code 0")
    return values


def full_scale(values):
    values = checked_transfer(values)
    return float(values[-1] - values[0])


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Linearity:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))


def linearity(values, name="transfer"):
    """INL per code against the endpoint line and DNL per step, both in LSB."""
    values = checked_transfer(values, name)
    lsb = (values[-1] - values[0]) / (CODES - 1)
    line = values[0] + lsb * np.arange(CODES)
    inl = (values - line) / lsb
    dnl = np.diff(values) / lsb - 1.0
    return Linearity(float(lsb), inl, dnl)


def full_scale_mismatch(first, second):
    """Full-scale mismatch in percent of the mean full scale."""
    scale_first = full_scale(first)
    scale_second = full_scale(second)
    mean = 0.5 * (scale_first + scale_second)
    if mean == 0:
        raise MeasError("full scales cancel, mismatch is undefined")
    return float(100.0 * abs(scale_first - scale_second) / abs(mean))


# ------------------------------------------------------------------------------
# Transfer file
# ------------------------------------------------------------------------------

def read_transfer(path):
    """Sub-DAC A and B outputs per code from a file of code a b rows."""
    record = read_wrdata(path, names=("code", "a", "b"))
    if len(record.names) != 3:
        raise MeasError(f"{path}: {len(record.names)} columns, expected code a b")

    codes = record.scale
    if not np.array_equal(codes, np.arange(len(codes))):
        raise MeasError(f"{path}: codes must run 0, 1, 2 and so on without gaps")
    return record.data[:, 1], record.data[:, 2]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _measure(args):
    first, second = read_transfer(args.file)
    result_a = linearity(first, "sub-DAC A")
    result_b = linearity(second, "sub-DAC B")
    return {
        "inl_a_lsb":       result_a.worst_inl,
        "inl_b_lsb":       result_b.worst_inl,
        "dnl_a_lsb":       result_a.worst_dnl,
        "dnl_b_lsb":       result_b.worst_dnl,
        "fs_mismatch_pct": full_scale_mismatch(first, second),
    }


def main(argv=None):
    parser = cli.parser(__doc__)
    parser.add_argument("file", metavar="FILE")
    return cli.run(parser, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
