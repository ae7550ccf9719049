# ==============================================================================
# test_meas_ramp.py            code ramp error at sample centres
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas import MeasError
from apasync_meas.phases import phase_crossings
from apasync_meas.ramp import line_errors, ramp_error, ramp_errors
from apasync_meas.synthetic import crossing_train, phase_pair

PS = 1e-12
LSB = 0.4 / 63
TIME = np.arange(0.0, 40e-9, 0.3e-12)
INSTANTS = crossing_train(0.1e-9, 76, 501.5 * PS, 498.5 * PS)
START = INSTANTS[2] - 10 * PS
CODES = np.arange(64)

# sub-DAC B sits 0.8 LSB above A, so a swapped label shows
TRANSFER_A = -0.2 + LSB * (CODES + 0.2 * np.sin(np.pi * CODES / 63))
TRANSFER_B = TRANSFER_A + 0.8 * LSB

# a slope through every window leaves the true centre as the one point
# that carries no error
SLOPE = 0.1 * LSB / PS


def ramp_record(errors_lsb):
    """Output playing CODES from START, with extra errors in given windows."""
    out = np.zeros_like(TIME)
    for index, code in enumerate(CODES):
        start, end = INSTANTS[index + 2], INSTANTS[index + 3]
        transfer = TRANSFER_A if index % 2 == 0 else TRANSFER_B
        inside = (TIME >= start) & (TIME < end)
        centre = 0.5 * (start + end)
        out[inside] = (transfer[code] + SLOPE * (TIME[inside] - centre)
                       + errors_lsb.get(index, 0.0) * LSB)
    pha, phb = phase_pair(TIME, INSTANTS)
    return out, pha, phb


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "apasync_meas.ramp", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------

def test_clean_ramp_has_no_error():
    out, pha, phb = ramp_record({})
    crossings = phase_crossings(TIME, pha, phb)
    errors = ramp_errors(TIME, out, crossings, CODES, TRANSFER_A, TRANSFER_B, LSB, START)
    assert errors.size == 64
    assert np.max(np.abs(errors)) < 0.002


@pytest.mark.parametrize("errors_lsb", [
    {5: 0.3, 40: -0.45},
    {5: -0.45, 40: 0.3},
    {5: 0.45, 40: -0.3},
])
def test_worst_error_in_either_order_and_sign(errors_lsb):
    out, pha, phb = ramp_record(errors_lsb)
    crossings = phase_crossings(TIME, pha, phb)
    errors = ramp_errors(TIME, out, crossings, CODES, TRANSFER_A, TRANSFER_B, LSB, START)
    assert errors[5] == pytest.approx(errors_lsb[5], abs=0.002)
    assert errors[40] == pytest.approx(errors_lsb[40], abs=0.002)
    found = ramp_error(TIME, out, crossings, CODES, TRANSFER_A, TRANSFER_B, LSB, START)
    assert found == pytest.approx(0.45, abs=0.002)


def test_swapped_transfers_show():
    out, pha, phb = ramp_record({})
    crossings = phase_crossings(TIME, pha, phb)
    found = ramp_error(TIME, out, crossings, CODES, TRANSFER_B, TRANSFER_A, LSB, START)
    assert found == pytest.approx(0.8, abs=0.002)


def test_more_codes_than_windows_fail():
    out, pha, phb = ramp_record({})
    crossings = phase_crossings(TIME, pha, phb)
    with pytest.raises(MeasError, match="complete windows"):
        ramp_error(TIME, out, crossings, np.resize(CODES, 80), TRANSFER_A, TRANSFER_B, LSB, START)


@pytest.mark.parametrize("codes", [[0, 64], [-1], [1.5], []])
def test_bad_codes_fail(codes):
    out, pha, phb = ramp_record({})
    crossings = phase_crossings(TIME, pha, phb)
    with pytest.raises(MeasError, match="code"):
        ramp_error(TIME, out, crossings, codes, TRANSFER_A, TRANSFER_B, LSB, START)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_tool_prints_ramp_error(tmp_path):
    out, pha, phb = ramp_record({12: -0.45, 30: 0.3})
    wave = tmp_path / "ramp.txt"
    np.savetxt(wave, np.column_stack((TIME, out, pha, phb)), fmt="%.10e",
               header="time v(outp,outn) v(pha) v(phb)", comments="")
    transfer = tmp_path / "transfer.txt"
    np.savetxt(transfer, np.column_stack((CODES, TRANSFER_A, TRANSFER_B)), fmt="%.10e",
               header="code a b", comments="")
    codes = tmp_path / "codes.txt"
    codes.write_text(" ".join(str(code) for code in CODES) + "\n")

    done = run_tool(wave, "v(outp,outn)", "v(pha)", "v(phb)", transfer, codes, START, LSB)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "error_lsb"
    assert float(value) == pytest.approx(0.45, abs=0.002)

    codes.write_text("0 1 two\n")
    done = run_tool(wave, "v(outp,outn)", "v(pha)", "v(phb)", transfer, codes, START, LSB)
    assert done.returncode != 0
    assert "two" in done.stderr


# ------------------------------------------------------------------------------
# Errors against the fitted line
# ------------------------------------------------------------------------------

def sine_record(codes, errors_lsb, gain=1.0):
    """Output playing codes from START on one line, with extra errors."""
    out = np.zeros_like(TIME)
    for index, code in enumerate(codes):
        start, end = INSTANTS[index + 2], INSTANTS[index + 3]
        inside = (TIME >= start) & (TIME < end)
        centre = 0.5 * (start + end)
        out[inside] = (gain * (-0.2 + LSB * code) + SLOPE * (TIME[inside] - centre)
                       + errors_lsb.get(index, 0.0) * gain * LSB)
    return out, phase_crossings(TIME, *phase_pair(TIME, INSTANTS))


SINE = np.array([31, 58, 12, 44, 63, 2, 50, 20, 37, 0] * 4)


def test_clean_sequence_sits_on_its_line_at_any_gain():
    for gain in (1.0, 2.0):
        out, crossings = sine_record(SINE, {}, gain)
        assert np.max(np.abs(line_errors(TIME, out, crossings, SINE, START))) < 1e-6


def test_a_missing_segment_shows_as_whole_codes():
    out, crossings = sine_record(SINE, {7: -8.0})
    errors = line_errors(TIME, out, crossings, SINE, START)
    assert errors[7] == pytest.approx(-8.0, abs=0.3)
    assert int(np.argmax(np.abs(errors))) == 7


def test_errors_keep_their_sign_and_place_in_both_orders():
    out, crossings = sine_record(SINE, {3: 0.6, 11: -1.2})
    errors = line_errors(TIME, out, crossings, SINE, START)
    assert errors[3] > 0.4 and errors[11] < -1.0
    out, crossings = sine_record(SINE, {3: -1.2, 11: 0.6})
    errors = line_errors(TIME, out, crossings, SINE, START)
    assert errors[3] < -1.0 and errors[11] > 0.4


def test_line_needs_two_codes_and_enough_windows():
    out, crossings = sine_record(SINE, {})
    with pytest.raises(MeasError, match="two different codes"):
        line_errors(TIME, out, crossings, np.full(10, 5), START)
    with pytest.raises(MeasError, match="complete windows"):
        line_errors(TIME, out, crossings, np.zeros(200, dtype=int) + np.arange(200) % 2, START)
