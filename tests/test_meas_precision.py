# ==============================================================================
# test_meas_precision.py       period spread of a record
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from apasync_meas import MeasError
from apasync_meas.precision import edge_spread, main, period_spread
from apasync_meas.synthetic import clock_wave as clock

PS = 1e-12
PERIOD = 500 * PS


def rc_clock(time, period=PERIOD, tau=15 * PS, high=1.2):
    """Edges of a driver output, exponential from each source corner."""
    phase = np.mod(time - 100 * PS, period)
    rising = phase < period / 2
    since = np.where(rising, phase, phase - period / 2)
    return np.where(rising, high * (1 - np.exp(-since / tau)), high * np.exp(-since / tau))


EDGES = 100 * PS + PERIOD * np.arange(12)
FINE = np.arange(0.0, 6.2e-9, 0.25 * PS)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exact_clock_has_no_spread():
    assert period_spread(FINE, clock(FINE, EDGES), 0.6, PERIOD) < 1e-3 * PS


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_one_edge_moved_reads_twice_its_shift(shift):
    edges = EDGES.copy()
    edges[5] += shift * PS
    spread = period_spread(FINE, clock(FINE, edges), 0.6, PERIOD)
    assert spread == pytest.approx(2.0 * PS, abs=0.01 * PS)


def test_unequal_periods_in_both_orders():
    periods = np.array([500.0, 500.4, 499.7, 500.1]) * PS
    for order in (periods, periods[::-1]):
        instants = np.concatenate(([0.0], np.cumsum(order)))
        assert edge_spread(instants, PERIOD) == pytest.approx(0.7 * PS)


def test_coarse_record_of_a_bent_edge_reads_a_spread():
    """Points 20 ps apart at an uneven phase misplace a curved edge by ps."""
    generator = np.random.default_rng(20261224)
    coarse = np.cumsum(generator.uniform(10 * PS, 20 * PS, 500))
    fine = np.arange(0.0, coarse[-1], 0.5 * PS)
    assert period_spread(coarse, rc_clock(coarse), 0.6, PERIOD, 0.5e-9) > 0.5 * PS
    assert period_spread(fine, rc_clock(fine), 0.6, PERIOD, 0.5e-9) < 0.05 * PS


def test_edges_before_the_start_do_not_count():
    edges = EDGES.copy()
    edges[1] += 3 * PS
    assert period_spread(FINE, clock(FINE, edges), 0.6, PERIOD, 1.0e-9) < 1e-3 * PS
    assert period_spread(FINE, clock(FINE, edges), 0.6, PERIOD) > 5.9 * PS


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_edge_fails():
    with pytest.raises(MeasError, match="is not 500.0 ps"):
        period_spread(FINE, clock(FINE, np.delete(EDGES, 6)), 0.6, PERIOD)


def test_too_few_periods_fail():
    with pytest.raises(MeasError, match="periods after the start"):
        period_spread(FINE, clock(FINE, EDGES), 0.6, PERIOD, 5.0e-9)


def test_period_must_be_positive():
    with pytest.raises(MeasError, match="positive"):
        edge_spread(EDGES, 0.0)


def test_command_reads_a_record(tmp_path, capsys):
    edges = EDGES.copy()
    edges[4] -= 0.5 * PS
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack((FINE, clock(FINE, edges))), fmt="%.10e",
               header="time v(ck)", comments="")
    assert main([str(path), "v(ck)", "0.6", str(PERIOD)]) == 0
    assert capsys.readouterr().out.strip() == "spread_ps = 1.0000"


def test_command_fails_on_missing_or_garbled_record(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt"), "v(ck)", "0.6", str(PERIOD)]) == 1
    path = tmp_path / "record.txt"
    path.write_text("time v(ck)\n0 0\n1e-12 x\n")
    assert main([str(path), "v(ck)", "0.6", str(PERIOD)]) == 1
    assert "not numeric" in capsys.readouterr().err
