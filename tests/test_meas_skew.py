# ==============================================================================
# test_meas_skew.py            windows, sample centres and skew
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas import MeasError
from apasync_meas.phases import phase_crossings, sample_centres, windows
from apasync_meas.skew import node_skew, skew, worst_skew
from apasync_meas.synthetic import crossing_train, phase_pair

PS = 1e-12
START = 4e-9

# uneven 0.7 ps steps, so no crossing sits on a sample
TIME = np.arange(0.0, 12e-9, 0.7e-12)


def skewed_phases(skew_ps, early_skew_ps=10.0):
    """Phases with one skew before START and another after it."""
    early = crossing_train(0.1e-9, 8, (500 + early_skew_ps) * PS,
                           (500 - early_skew_ps) * PS)
    late = crossing_train(START + 0.1e-9, 15, (500 + skew_ps) * PS,
                          (500 - skew_ps) * PS)
    return phase_pair(TIME, np.concatenate((early, late)))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.8e", header=" ".join(names), comments="")


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "apasync_meas.skew", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Windows and centres
# ------------------------------------------------------------------------------

def test_windows_follow_the_phase_that_is_above():
    instants = crossing_train(0.1e-9, 5, 510 * PS, 490 * PS)
    pha, phb = phase_pair(TIME, instants)
    found = windows(phase_crossings(TIME, pha, phb))
    assert [window.subdac for window in found] == ["A", "B", "A", "B"]
    assert np.allclose([window.length for window in found], np.array([510, 490, 510, 490]) * PS)

    swapped = windows(phase_crossings(TIME, phb, pha))
    assert [window.subdac for window in swapped] == ["B", "A", "B", "A"]


def test_sample_centres_are_window_midpoints():
    instants = crossing_train(0.1e-9, 4, 510 * PS, 490 * PS)
    pha, phb = phase_pair(TIME, instants)
    centres, labels = sample_centres(phase_crossings(TIME, pha, phb))
    assert np.allclose(centres, [0.355e-9, 0.855e-9, 1.355e-9], rtol=0, atol=1e-16)
    assert list(labels) == ["A", "B", "A"]


def test_chattering_crossing_fails():
    instants = np.array([0.1, 0.6, 0.61, 0.62, 1.1, 1.6]) * 1e-9
    pha, phb = phase_pair(TIME, instants, edge=5e-12)
    with pytest.raises(MeasError, match="chatter"):
        windows(phase_crossings(TIME, pha, phb))


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("expected_ps", [1.5, -1.5])
def test_known_skew_both_signs(expected_ps):
    pha, phb = skewed_phases(expected_ps)
    assert skew(TIME, pha, phb, START) == pytest.approx(expected_ps * PS, abs=0.01 * PS)


def test_skew_ignores_windows_before_start():
    pha, phb = skewed_phases(1.5, early_skew_ps=10.0)
    assert skew(TIME, pha, phb) > 3 * PS
    assert skew(TIME, pha, phb, START) == pytest.approx(1.5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("first_ps, second_ps, expected_ps", [
    (0.5, -1.5, -1.5),
    (-1.5, 0.5, -1.5),
    (1.5, -0.5, 1.5),
    (-0.5, 1.5, 1.5),
])
def test_worst_of_gate_pairs_in_both_orders(first_ps, second_ps, expected_ps):
    pairs = [skewed_phases(first_ps), skewed_phases(second_ps)]
    assert worst_skew(TIME, pairs, START) == pytest.approx(expected_ps * PS, abs=0.01 * PS)


def test_skew_without_a_full_period_fails():
    pha, phb = skewed_phases(1.5)
    with pytest.raises(MeasError, match="no window A"):
        skew(TIME, pha, phb, 11e-9)


# ------------------------------------------------------------------------------
# Skew of split lines
# ------------------------------------------------------------------------------

def split_lines(node_a_ps, node_b_ps, offset_ps=7.0):
    """PHA, PHBD, PHB, PHAD of a commutator with split lines.

    Node A's windows last 500 + 2 node_a_ps ps and node B's 500 - 2 node_b_ps
    ps, and node B's pair crosses offset_ps after node A's, so its windows
    differ from those of PHA against PHB.
    """
    period = 1000 * PS
    length_a = (500 + 2 * node_a_ps) * PS
    length_b = (500 - 2 * node_b_ps) * PS
    train_a = crossing_train(START, 15, length_a, period - length_a)
    train_b = crossing_train(START + length_a + offset_ps * PS, 15, length_b, period - length_b)
    pha, phbd = phase_pair(TIME, train_a)
    phb, phad = phase_pair(TIME, train_b)
    return pha, phbd, phb, phad


@pytest.mark.parametrize("node_a_ps, node_b_ps, expected_ps", [
    (1.0, 0.5, 1.5),
    (-1.0, -0.5, -1.5),
    (0.5, -1.5, -1.0),
])
def test_node_skew_known_both_signs(node_a_ps, node_b_ps, expected_ps):
    pha, phbd, phb, phad = split_lines(node_a_ps, node_b_ps)
    value = node_skew(TIME, pha, phbd, phb, phad, START - 1e-12)
    assert value == pytest.approx(expected_ps * PS, abs=0.01 * PS)


def test_node_skew_needs_the_other_sides_dumping_line():
    pha, phbd, phb, phad = split_lines(1.0, 0.5, offset_ps=20.0)
    right = node_skew(TIME, pha, phbd, phb, phad, START - 1e-12)
    swapped = node_skew(TIME, pha, phad, phb, phbd, START - 1e-12)
    assert right == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert abs(swapped - right) > 1.0 * PS


def test_node_skew_without_a_full_period_fails():
    pha, phbd, phb, phad = split_lines(1.0, 0.5)
    with pytest.raises(MeasError):
        node_skew(TIME, pha, phbd, phb, phad, 11.5e-9)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_tool_prints_worst_absolute_skew(tmp_path):
    gate_one = skewed_phases(0.5)
    gate_two = skewed_phases(-1.5)
    table = tmp_path / "skew.txt"
    write_table(table, {"time": TIME, "v(pha1)": gate_one[0], "v(phb1)": gate_one[1],
                        "v(pha2)": gate_two[0], "v(phb2)": gate_two[1]})

    done = run_tool(table, START, "v(pha1)", "v(phb1)", "v(pha2)", "v(phb2)")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "skew_ps"
    assert float(value) == pytest.approx(1.5, abs=0.01)


def test_tool_fails_on_missing_column_and_file(tmp_path):
    pha, phb = skewed_phases(1.5)
    table = tmp_path / "skew.txt"
    write_table(table, {"time": TIME, "v(pha)": pha, "v(phb)": phb})

    missing_column = run_tool(table, START, "v(pha)", "v(phc)")
    assert missing_column.returncode != 0
    assert "no column 'v(phc)'" in missing_column.stderr

    missing_file = run_tool(tmp_path / "absent.txt", START, "v(pha)", "v(phb)")
    assert missing_file.returncode != 0
    assert "no such file" in missing_file.stderr

    odd_columns = run_tool(table, START, "v(pha)", "v(phb)", "v(pha)")
    assert odd_columns.returncode != 0
