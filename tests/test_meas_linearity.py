# ==============================================================================
# test_meas_linearity.py       static INL, DNL and full-scale match
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas import MeasError
from apasync_meas.linearity import full_scale_mismatch, linearity

LSB = 0.4 / 63
CODES = np.arange(64)


def transfer(steps=None, bumps=None, offset=-0.2, lsb=LSB):
    """Transfer from step widths and code bumps, both in LSB."""
    widths = np.ones(63)
    for code, extra in (steps or {}).items():
        widths[code - 1] += extra
    values = offset + lsb * np.concatenate(([0.0], np.cumsum(widths)))
    for code, extra in (bumps or {}).items():
        values[code] += extra * lsb
    return values


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "apasync_meas.linearity", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.strip().splitlines())}


# ------------------------------------------------------------------------------
# INL and DNL
# ------------------------------------------------------------------------------

def test_ideal_transfer():
    result = linearity(transfer())
    assert result.lsb == pytest.approx(LSB)
    assert result.worst_inl == pytest.approx(0.0, abs=1e-9)
    assert result.worst_dnl == pytest.approx(0.0, abs=1e-9)


def test_inl_bump():
    result = linearity(transfer(bumps={20: 0.3}))
    assert result.inl[20] == pytest.approx(0.3)
    assert result.dnl[19] == pytest.approx(0.3)
    assert result.dnl[20] == pytest.approx(-0.3)
    assert result.worst_inl == pytest.approx(0.3)
    assert result.worst_dnl == pytest.approx(0.3)


def test_known_dnl():
    # one wide and one narrow step keep full scale, so INL between them is 0.4
    result = linearity(transfer(steps={10: 0.4, 50: -0.4}))
    assert result.lsb == pytest.approx(LSB)
    assert result.dnl[9] == pytest.approx(0.4)
    assert result.dnl[49] == pytest.approx(-0.4)
    assert np.allclose(result.inl[10:50], 0.4)
    assert result.worst_dnl == pytest.approx(0.4)
    assert result.worst_inl == pytest.approx(0.4)


@pytest.mark.parametrize("bumps", [
    {10: 0.3, 40: -0.45},
    {10: -0.45, 40: 0.3},
    {10: 0.45, 40: -0.3},
])
def test_worst_inl_either_sign_and_order(bumps):
    assert linearity(transfer(bumps=bumps)).worst_inl == pytest.approx(0.45)


@pytest.mark.parametrize("steps", [
    {11: 0.45, 41: -0.3, 60: -0.15},
    {11: -0.45, 41: 0.3, 60: 0.15},
])
def test_worst_dnl_either_sign_and_order(steps):
    assert linearity(transfer(steps=steps)).worst_dnl == pytest.approx(0.45)


def test_non_monotonic_transfer_gives_numbers():
    values = transfer()
    values[[30, 31]] = values[[31, 30]]
    result = linearity(values)
    assert result.worst_dnl == pytest.approx(2.0)
    assert result.worst_inl == pytest.approx(1.0)


@pytest.mark.parametrize("values, message", [
    (transfer()[:63], "63 codes"),
    (np.append(transfer(), 0.3), "65 codes"),
    (np.where(CODES == 7, np.nan, transfer()), "non-finite"),
    (np.zeros(64), "no full scale"),
])
def test_bad_transfer_fails(values, message):
    with pytest.raises(MeasError, match=message):
        linearity(values)


# ------------------------------------------------------------------------------
# Full-scale mismatch
# ------------------------------------------------------------------------------

def test_full_scale_mismatch():
    # 0.399 V against 0.401 V, offsets apart
    first = transfer(lsb=0.399 / 63)
    second = transfer(lsb=0.401 / 63, offset=-0.1)
    assert full_scale_mismatch(first, second) == pytest.approx(0.5)
    assert full_scale_mismatch(second, first) == pytest.approx(0.5)
    assert full_scale_mismatch(first, first) == 0.0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("header", ["code a b\n", ""])
def test_tool_prints_all_figures(tmp_path, header):
    first = transfer(lsb=0.399 / 63, bumps={10: -0.25})
    second = transfer(lsb=0.401 / 63, steps={30: 0.2, 31: -0.2})
    path = tmp_path / "static.txt"
    rows = "".join(f"{code} {a:.10e} {b:.10e}\n" for code, a, b in zip(CODES, first, second))
    path.write_text(header + rows)

    done = run_tool(path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({
        "inl_a_lsb": 0.25, "inl_b_lsb": 0.2, "dnl_a_lsb": 0.25, "dnl_b_lsb": 0.2,
        "fs_mismatch_pct": 0.5}, abs=1e-4)
    assert list(figures(done.stdout)) == [
        "inl_a_lsb", "inl_b_lsb", "dnl_a_lsb", "dnl_b_lsb", "fs_mismatch_pct"]


def test_tool_fails_on_bad_files(tmp_path):
    missing = run_tool(tmp_path / "absent.txt")
    assert missing.returncode != 0
    assert "no such file" in missing.stderr

    short = tmp_path / "short.txt"
    short.write_text("".join(f"{code} {code * LSB} {code * LSB}\n" for code in range(63)))
    done = run_tool(short)
    assert done.returncode != 0
    assert "63 codes" in done.stderr

    gap = tmp_path / "gap.txt"
    rows = [f"{code} {code * LSB} {code * LSB}\n" for code in range(65) if code != 7]
    gap.write_text("".join(rows))
    done = run_tool(gap)
    assert done.returncode != 0
    assert "without gaps" in done.stderr
