# ==============================================================================
# test_bench_static_transfer.py  static sweeps of the analog path
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apasync_bench import static_transfer
from apasync_bench.post_static import figures
from apasync_meas import MeasError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "static_transfer"
DVDD = 1.2
LSB = 0.4 / 63

# The case holds sub-DAC A with +0.3 LSB at code 20, and sub-DAC B with a
# full scale 0.5 % above A and code 31 high by 0.2 LSB.
EXPECTED = {
    "inl_a_lsb":       0.3,
    "inl_b_lsb":       0.2,
    "dnl_a_lsb":       0.3,
    "dnl_b_lsb":       0.2,
    "fs_mismatch_pct": 100 * 0.005 / 1.0025,
}


@pytest.fixture
def run(tmp_path):
    for name in ("static_0.txt", "static_1.txt", "run.log"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def run_post_script(run):
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_DVDD=str(DVDD), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "apasync_bench.post_static"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def edit(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_transfers_are_read_as_written(run):
    static_a, static_b = static_transfer.read_static(run, DVDD)
    assert static_a.size == static_b.size == 64
    assert static_a[0] == pytest.approx(-0.2)
    assert static_a[63] - static_a[0] == pytest.approx(0.4)
    assert static_b[63] - static_b[0] == pytest.approx(0.4 * 1.005)
    assert static_a[20] - static_a[19] == pytest.approx(1.3 * LSB)


def test_figures_of_the_case(run):
    assert figures(run, DVDD) == pytest.approx(EXPECTED, abs=1e-6)


def test_sub_dacs_keep_their_own_figures_when_swapped(run):
    (run / "static_0.txt").rename(run / "a.txt")
    (run / "static_1.txt").rename(run / "static_0.txt")
    (run / "a.txt").rename(run / "static_1.txt")
    for phase in (0, 1):
        # the phase columns travel with the data, so swap them back
        edit(run / f"static_{phase}.txt", lambda lines: [lines[0]] + [
            " ".join(line.split()[:2] + line.split()[2:][::-1]) for line in lines[1:]])
    result = figures(run, DVDD)
    assert result["inl_a_lsb"] == pytest.approx(EXPECTED["inl_b_lsb"], abs=1e-6)
    assert result["inl_b_lsb"] == pytest.approx(EXPECTED["inl_a_lsb"], abs=1e-6)
    assert result["fs_mismatch_pct"] == pytest.approx(EXPECTED["fs_mismatch_pct"], abs=1e-6)


def test_post_script_prints_every_figure(run):
    done = run_post_script(run)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert list(printed) == list(EXPECTED)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(EXPECTED, abs=1e-4)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_phase_read_with_the_other_sub_dac_fails(run):
    with pytest.raises(MeasError, match="PHB is not held high"):
        static_transfer.read_phase(run / "static_0.txt", 1, DVDD)
    with pytest.raises(MeasError, match="PHA is not held high"):
        static_transfer.read_phase(run / "static_1.txt", 0, DVDD)


def test_missing_sweep_fails(run):
    (run / "static_1.txt").unlink()
    with pytest.raises(MeasError, match="no such file"):
        static_transfer.read_static(run, DVDD)


def test_short_sweep_fails(run):
    edit(run / "static_0.txt", lambda lines: lines[:-1])
    with pytest.raises(MeasError, match="codes 0 to 63"):
        static_transfer.read_static(run, DVDD)


def test_sweep_off_the_whole_codes_fails(run):
    def shift(lines):
        fields = lines[10].split()
        fields[0] = f"{float(fields[0]) + 0.5:.10e}"
        return lines[:10] + [" ".join(fields)] + lines[11:]
    edit(run / "static_1.txt", shift)
    with pytest.raises(MeasError, match="codes 0 to 63"):
        static_transfer.read_static(run, DVDD)


def test_garbled_sweep_fails(run):
    edit(run / "static_0.txt", lambda lines: lines[:30] + ["  2.9e+01 -1.0e-01 nan-ish 0"] + lines[31:])
    with pytest.raises(MeasError):
        static_transfer.read_static(run, DVDD)


def test_sweep_without_its_output_column_fails(run):
    edit(run / "static_0.txt", lambda lines: [lines[0].replace("out_v", "other")] + lines[1:])
    with pytest.raises(MeasError, match="out_v"):
        static_transfer.read_static(run, DVDD)


def test_transient_operating_point_fails(run):
    with (run / "run.log").open("a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    done = run_post_script(run)
    assert done.returncode == 1 and done.stdout == ""
    assert "fell back to a transient one" in done.stderr


def test_missing_log_fails(run):
    (run / "run.log").unlink()
    done = run_post_script(run)
    assert done.returncode == 1 and "no such log" in done.stderr


def test_unknown_phase_fails(run):
    with pytest.raises(MeasError, match="phase 2"):
        static_transfer.read_phase(run / "static_0.txt", 2, DVDD)
