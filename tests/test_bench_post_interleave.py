# ==============================================================================
# test_bench_post_interleave.py  skew figures of the interleave post script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas.synthetic import crossing_train, phase_pair

PS = 1e-12
TIME = np.arange(0.0, 10.5e-9, 0.7e-12)


def write_phases(folder, early_ps, late_ps, switch=6.5e-9, drop=None):
    """Phases whose window A is 2 x early_ps longer before switch and 2 x late_ps after it."""
    early = crossing_train(0.1e-9, 12, (500 + early_ps) * PS, (500 - early_ps) * PS)
    late = crossing_train(switch + 0.1e-9, 7, (500 + late_ps) * PS, (500 - late_ps) * PS)
    pha, phb = phase_pair(TIME, np.concatenate((early, late)))
    # the dumping lines follow their side's connecting line, 3 ps late
    phad, phbd = (np.interp(TIME - 3 * PS, TIME, line) for line in (pha, phb))
    rows = np.column_stack([TIME, pha, phb, phad, phbd])
    header = "time v(xdut.pha) v(xdut.phb) v(xdut.phad) v(xdut.phbd)"
    if drop:
        keep = [index for index, name in enumerate(header.split()) if name != drop]
        rows, header = rows[:, keep], " ".join(header.split()[index] for index in keep)
    np.savetxt(folder / "phases.txt", rows, fmt="%.8e", header=header, comments="")
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def run_post(folder, *args):
    return subprocess.run([sys.executable, "-m", "apasync_bench.post_interleave", *args], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_start_argument_leaves_the_early_windows_out(tmp_path):
    write_phases(tmp_path, 3.0, 1.5)
    late = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert abs(late["skew_ps"] - 1.5) < 0.01
    assert abs(late["skew_signed_ps"] - 1.5) < 0.01
    early = figures(run_post(tmp_path).stdout)
    assert early["skew_ps"] > 2.0


def test_longer_window_b_gives_negative_sign(tmp_path):
    write_phases(tmp_path, -0.8, -0.8)
    result = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert abs(result["skew_ps"] - 0.8) < 0.01
    assert abs(result["skew_signed_ps"] + 0.8) < 0.01


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path, "6.5e-9")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_start_fails(tmp_path):
    write_phases(tmp_path, 1.0, 1.0)
    for args in (("6.5x",), ("6.5e-9", "7e-9")):
        result = run_post(tmp_path, *args)
        assert result.returncode != 0
        assert result.stdout == ""


def test_start_after_the_record_fails(tmp_path):
    write_phases(tmp_path, 1.0, 1.0)
    result = run_post(tmp_path, "20e-9")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_dumping_line_fails(tmp_path):
    write_phases(tmp_path, 1.5, 1.5, drop="v(xdut.phbd)")
    result = run_post(tmp_path, "6.5e-9")
    assert result.returncode != 0
    assert result.stdout == ""
