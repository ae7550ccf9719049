# ==============================================================================
# test_meas_wrdata.py          wrdata reader and crossings
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas import MeasError
from apasync_meas.crossings import level_crossings, signal_crossings
from apasync_meas.wrdata import parse_wrdata, read_wrdata

CASES = ROOT / "tests" / "cases"
DECK = CASES / "meas_rc_pulse.cir"
TABLE = CASES / "meas_rc_pulse.txt"


def write(folder, text):
    path = folder / "table.txt"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

def check_rc_pulse(record):
    assert record.names == ("time", "v(in)", "out", "v(in,out)")
    assert np.allclose(level_crossings(record.scale, record["v(in)"], 0.5), [1.05e-9, 2.15e-9])
    assert np.allclose(record["v(out)"], 0.5 * record["V(IN)"])
    assert np.allclose(record["v(in, out)"], record["out"])


def test_kept_ngspice_table():
    record = read_wrdata(TABLE)
    assert len(record) == 81
    check_rc_pulse(record)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_live_ngspice_table(tmp_path):
    shutil.copy(DECK, tmp_path)
    subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    check_rc_pulse(read_wrdata(tmp_path / TABLE.name))


def test_headerless_table_takes_given_names(tmp_path):
    record = read_wrdata(write(tmp_path, "0 1.0 2.0\n1 1.5 2.5\n"), names=("code", "a", "b"))
    assert list(record["b"]) == [2.0, 2.5]


def test_points_at_one_time_keep_the_last():
    record = parse_wrdata(" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n 1e-12 4\n 2e-12 5\n")
    assert list(record.scale) == [0, 1e-12, 2e-12]
    assert list(record["a"]) == [1, 4, 5]


def test_single_row_is_a_record():
    record = parse_wrdata(" in v(out)\n 0 0.6\n")
    assert record["out"][0] == 0.6


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time v(a)\n", "header only"),
    (" 0 1\n 1 2\n", "expected a header"),
    (" time v(a)\n 0 1\n 1e-12 x\n", "line 3 is not numeric"),
    (" time v(a)\n 0 1\n 1e-12\n", "line 3 has 1 fields"),
    (" time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n", "runs backwards at line 4"),
    (" time v(a)\n 0 1\n 2e-12 1\n 2e-12 1\n 1e-12 1\n", "runs backwards at line 5"),
    (" time v(a)\n 0 1\n 0 1\n", "every point sits at one time"),
    (" time v(a)\n 0 nan\n", "non-finite"),
    (" time v(a) V(A)\n 0 1 1\n", "appears twice"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails():
    record = read_wrdata(TABLE)
    with pytest.raises(MeasError, match=r"no column 'v\(pha\)'"):
        record["v(pha)"]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_ramp_crossing_time():
    # 2 V/ns ramp up to 1 ns then down, level 0.7 V
    time = np.linspace(0.0, 2e-9, 37)
    signal = 2e9 * np.minimum(time, 2e-9 - time)
    assert np.allclose(level_crossings(time, signal, 0.7, "rising"), [0.35e-9], rtol=0, atol=1e-16)
    assert np.allclose(level_crossings(time, signal, 0.7, "falling"), [1.65e-9], rtol=0, atol=1e-16)
    assert np.allclose(level_crossings(time, signal, 0.7), [0.35e-9, 1.65e-9], rtol=0, atol=1e-16)


def test_touch_gives_no_crossing_and_flat_run_gives_one():
    time = np.arange(7.0)
    touch = [-1.0, 0.0, -1.0, -1.0, -1.0, -1.0, -1.0]
    flat = [-1.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    assert level_crossings(time, touch, 0.0).size == 0
    assert list(level_crossings(time, flat, 0.0, "rising")) == [2.0]


def test_signal_crossing_direction_and_voltage():
    # a rises through b at 1.5 ns and 0.9 V, then falls through it at 3.25 ns and 0.8 V
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    first = np.array([0.2, 0.6, 1.2, 1.0, 0.2])
    second = np.array([1.0, 1.0, 0.8, 0.8, 0.8])
    found = signal_crossings(time, first, second)
    assert np.allclose(found.time, [1.5e-9, 3.25e-9], rtol=0, atol=1e-18)
    assert list(found.direction) == [1, -1]
    assert np.allclose(found.voltage, [0.9, 0.8])

    swapped = signal_crossings(time, second, first)
    assert list(swapped.direction) == [-1, 1]


def test_bad_edge_name_fails():
    with pytest.raises(MeasError, match="edge"):
        level_crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
