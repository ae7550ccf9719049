# ==============================================================================
# test_bench_runlog.py         operating point check of a run log
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from apasync_bench.runlog import check_operating_points
from apasync_meas import MeasError

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_gmin_stepping_that_completes_passes(tmp_path):
    check_operating_points(run_folder(tmp_path, "run_gmin_stepping.log"))


def test_a_transient_operating_point_fails_with_its_line(tmp_path):
    with pytest.raises(MeasError, match=r"run.log:13: an operating point fell back"):
        check_operating_points(run_folder(tmp_path, "run_transient_op.log"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasError, match="no such log"):
        check_operating_points(tmp_path)
