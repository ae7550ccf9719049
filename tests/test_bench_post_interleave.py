# ==============================================================================
# test_bench_post_interleave.py  skew figures of the interleave post script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas.synthetic import clock_wave, crossing_train, phase_pair

PS = 1e-12
TIME = np.arange(0.0, 10.5e-9, 0.7e-12)


CK_EDGES = 50 * PS + 500 * PS * np.arange(21)


def write_phases(folder, early_ps, late_ps, switch=6.5e-9, drop=None, ck_edges=CK_EDGES):
    """Phases whose window A is 2 x early_ps longer before switch and 2 x late_ps after it."""
    early = crossing_train(0.1e-9, 13, (500 + early_ps) * PS, (500 - early_ps) * PS)
    # the early train's last crossing opens a window A, so the late one opens B
    late = crossing_train(switch + 0.1e-9, 7, (500 - late_ps) * PS, (500 + late_ps) * PS)
    pha, phb = phase_pair(TIME, np.concatenate((early, late)))
    # the dumping lines follow their side's connecting line, 3 ps late
    phad, phbd = (np.interp(TIME - 3 * PS, TIME, line) for line in (pha, phb))
    rows = np.column_stack([TIME, pha, phb, phad, phbd, clock_wave(TIME, ck_edges, rise=25 * PS)])
    header = "time v(xdut.pha) v(xdut.phb) v(xdut.phad) v(xdut.phbd) v(ck)"
    if drop:
        keep = [index for index, name in enumerate(header.split()) if name != drop]
        rows, header = rows[:, keep], " ".join(header.split()[index] for index in keep)
    np.savetxt(folder / "phases.txt", rows, fmt="%.8e", header=header, comments="")
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def run_post(folder, *args):
    return subprocess.run([sys.executable, "-m", "apasync_bench.post_interleave", *args], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": "1.2",
                               "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_start_argument_leaves_the_early_windows_out(tmp_path):
    write_phases(tmp_path, 3.0, 1.5)
    late = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert abs(late["skew_ps"] - 1.5) < 0.01
    assert abs(late["skew_signed_ps"] - 1.5) < 0.01
    # from 4.5 ns: one period at 3 ps, the joining one at 0.75 ps, two at 1.5 ps
    early = figures(run_post(tmp_path).stdout)
    assert abs(early["skew_ps"] - 1.6875) < 0.01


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


# ------------------------------------------------------------------------------
# Record precision
# ------------------------------------------------------------------------------

def test_exact_record_has_no_spread(tmp_path):
    write_phases(tmp_path, 1.5, 1.5)
    result = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert result["record_spread_ps"] < 0.01
    assert result["cross_drift_ps"] < 0.01


def test_moved_ck_edge_sets_the_spread(tmp_path):
    edges = CK_EDGES.copy()
    edges[16] += 0.3 * PS
    write_phases(tmp_path, 1.5, 1.5, ck_edges=edges)
    result = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert abs(result["record_spread_ps"] - 0.6) < 0.01
    assert result["cross_drift_ps"] < 0.01


def test_uneven_crossings_set_the_drift(tmp_path):
    """A crossing 0.4 ps late moves two 1 ns periods by 0.4 ps each way."""
    write_phases(tmp_path, 1.5, 1.5)
    path = tmp_path / "phases.txt"
    header = path.read_text().splitlines()[0]
    rows = np.loadtxt(path, skiprows=1)
    # the late train's fourth crossing, at node A and B alike, comes 0.4 ps late
    moved = 6.6e-9 + 3 * 500 * PS + 1.5 * PS
    near = np.abs(rows[:, 0] - moved) < 30 * PS
    for column in (1, 2, 3, 4):
        rows[near, column] = np.interp(rows[near, 0] - 0.4 * PS, rows[:, 0], rows[:, column])
    np.savetxt(path, rows, fmt="%.8e", header=header, comments="")
    result = figures(run_post(tmp_path, "6.5e-9").stdout)
    assert abs(result["cross_drift_ps"] - 0.8) < 0.02
    assert result["record_spread_ps"] < 0.01


def test_missing_ck_fails(tmp_path):
    write_phases(tmp_path, 1.5, 1.5, drop="v(ck)")
    result = run_post(tmp_path, "6.5e-9")
    assert result.returncode != 0
    assert result.stdout == ""
