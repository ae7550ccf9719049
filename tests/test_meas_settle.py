# ==============================================================================
# test_meas_settle.py          windowed step settling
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
from apasync_meas.settle import settle_time
from apasync_meas.synthetic import crossing_train, phase_pair

PS = 1e-12
LSB = 0.4 / 63
TIME = np.arange(0.0, 12e-9, 0.3e-12)

# windows A and B 1.5 ps apart from nominal, as with a skewed commutator
INSTANTS = crossing_train(0.1e-9, 24, 501.5 * PS, 498.5 * PS)
UP = 4      # crossing that opens the first window of code 63, window A
DOWN = 15   # crossing that opens the first window of code 0, window B


def level(code):
    return -0.2 + code * LSB


def glitches(time, instants):
    """Commutation glitches tied to every crossing, alike in every window.

    A ring of 3 LSB follows each crossing and a bump of 1.5 LSB leads it by
    10 ps, so the output leaves the 0.5 LSB band near both window edges.
    """
    total = np.zeros_like(time)
    for instant in instants:
        after = np.clip(time - instant, 0.0, None)
        ring = np.exp(-after / (15 * PS)) * np.sin(2 * np.pi * after / (40 * PS))
        total += 3 * LSB * np.where(time >= instant, ring, 0.0)
        total += 1.5 * LSB * np.exp(-(((time - instant + 10 * PS) / (4 * PS)) ** 2))
    return total


def exponential(time, opening, start_code, end_code, tau):
    elapsed = np.clip(time - opening, 0.0, None)
    return level(end_code) + (level(start_code) - level(end_code)) * np.exp(-elapsed / tau)


def step_record(tau_up=40 * PS, tau_down=40 * PS):
    """Output that steps 0 to 63 at crossing UP and back to 0 at crossing DOWN."""
    rising = exponential(TIME, INSTANTS[UP], 0, 63, tau_up)
    falling = exponential(TIME, INSTANTS[DOWN], 63, 0, tau_down)
    out = np.where(TIME < INSTANTS[DOWN], rising, falling) + glitches(TIME, INSTANTS)
    pha, phb = phase_pair(TIME, INSTANTS)
    return out, pha, phb


def expected_settle(tau):
    return tau * np.log(63 * LSB / (0.5 * LSB))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "apasync_meas.settle", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Known steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crossing", [UP, DOWN], ids=["0to63", "63to0"])
def test_exponential_step_settles_at_known_time(crossing):
    out, pha, phb = step_record()
    crossings = phase_crossings(TIME, pha, phb)
    found = settle_time(TIME, out, crossings, INSTANTS[crossing] - 50 * PS, LSB)
    assert found == pytest.approx(expected_settle(40 * PS), abs=0.3 * PS)


def test_glitches_alone_would_not_settle():
    # Against a flat final value the bump before the closing crossing keeps
    # the window out of the band, which the windowed reference must remove.
    out, pha, phb = step_record()
    window = (TIME > INSTANTS[UP]) & (TIME < INSTANTS[UP + 1])
    late = TIME[window & (np.abs(out - level(63)) > 0.5 * LSB)]
    assert late[-1] - INSTANTS[UP] > 480 * PS


def test_slow_step_reports_window_length():
    out, pha, phb = step_record(tau_up=1e-9)
    crossings = phase_crossings(TIME, pha, phb)
    found = settle_time(TIME, out, crossings, INSTANTS[UP] - 50 * PS, LSB)
    assert found == pytest.approx(501.5 * PS, abs=0.01 * PS)
    assert found > 400 * PS


def test_too_few_windows_fail():
    out, pha, phb = step_record()
    crossings = phase_crossings(TIME, pha, phb)
    with pytest.raises(MeasError, match="7 are needed"):
        settle_time(TIME, out, crossings, INSTANTS[18] - 50 * PS, LSB)


def test_bad_lsb_fails():
    out, pha, phb = step_record()
    crossings = phase_crossings(TIME, pha, phb)
    with pytest.raises(MeasError, match="LSB"):
        settle_time(TIME, out, crossings, INSTANTS[UP] - 50 * PS, -LSB)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau_up_ps, tau_down_ps", [(40, 30), (30, 40)])
def test_tool_prints_slowest_step(tmp_path, tau_up_ps, tau_down_ps):
    out, pha, phb = step_record(tau_up_ps * PS, tau_down_ps * PS)
    table = tmp_path / "step.txt"
    write_table(table, {"time": TIME, "v(outp,outn)": out, "v(pha)": pha, "v(phb)": phb})

    done = run_tool(table, "v(outp,outn)", "v(pha)", "v(phb)", LSB,
                    INSTANTS[UP] - 50 * PS, INSTANTS[DOWN] - 50 * PS)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "settle_ps"
    assert float(value) == pytest.approx(expected_settle(40 * PS) / PS, abs=0.3)


def test_tool_fails_on_garbled_record(tmp_path):
    out, pha, phb = step_record()
    table = tmp_path / "step.txt"
    write_table(table, {"time": TIME, "v(outp,outn)": out, "v(pha)": pha, "v(phb)": phb})
    lines = table.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")

    done = run_tool(table, "v(outp,outn)", "v(pha)", "v(phb)", LSB, INSTANTS[UP] - 50 * PS)
    assert done.returncode != 0
    assert "line 101 is not numeric" in done.stderr
