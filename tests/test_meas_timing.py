# ==============================================================================
# test_meas_timing.py          retiming stages and node recovery
# ==============================================================================

import numpy as np
import pytest

from apasync_meas import MeasError
from apasync_meas.phases import phase_crossings
from apasync_meas.synthetic import crossing_train, phase_pair
from apasync_meas.timing import highest_above, node_error_at_connect, stage_delays

PS = 1e-12
NS = 1e-9
DUMPS = 0.25 * NS + 1.0 * NS * np.arange(8)


# ------------------------------------------------------------------------------
# Retiming stages
# ------------------------------------------------------------------------------
def chain(word, register, driver, dumps=DUMPS):
    clocks = dumps + word
    registers = clocks + register
    return registers + driver, registers, clocks


def test_stages_of_a_known_chain():
    gates, registers, clocks = chain(40 * PS, 90 * PS, 100 * PS)
    word, reg, drv, total = stage_delays(gates, registers, clocks, DUMPS)
    assert word == pytest.approx(np.full(8, 40 * PS))
    assert reg == pytest.approx(np.full(8, 90 * PS))
    assert drv == pytest.approx(np.full(8, 100 * PS))
    assert total == pytest.approx(np.full(8, 230 * PS))


def test_gates_ahead_of_the_dumping_crossing_give_a_negative_total():
    gates, registers, clocks = chain(-100 * PS, 30 * PS, 20 * PS)
    word, _, _, total = stage_delays(gates, registers, clocks, DUMPS)
    assert word == pytest.approx(np.full(8, -100 * PS))
    assert total == pytest.approx(np.full(8, -50 * PS))


def test_the_latest_register_change_before_a_gate_is_taken():
    gates, registers, clocks = chain(40 * PS, 90 * PS, 100 * PS)
    early = registers - 60 * PS
    for extra in (np.concatenate((early, registers)), np.concatenate((registers, early))):
        _, reg, drv, _ = stage_delays(gates, extra, clocks, DUMPS)
        assert drv == pytest.approx(np.full(8, 100 * PS))
        assert reg == pytest.approx(np.full(8, 90 * PS))


def test_unequal_stages_keep_their_order():
    gates, registers, clocks = chain(10 * PS, 20 * PS, 300 * PS)
    word, reg, drv, _ = stage_delays(gates, registers, clocks, DUMPS)
    assert word[0] < reg[0] < drv[0]


def test_a_register_late_by_most_of_a_period_is_still_traced():
    gates, registers, clocks = chain(40 * PS, 700 * PS, 100 * PS)
    _, reg, _, total = stage_delays(gates, registers, clocks, DUMPS)
    assert reg == pytest.approx(np.full(8, 700 * PS))
    assert total == pytest.approx(np.full(8, 840 * PS))


def test_a_gate_move_with_no_register_change_fails():
    gates, registers, clocks = chain(40 * PS, 90 * PS, 100 * PS)
    with pytest.raises(MeasError, match="no register output change"):
        stage_delays(gates, registers[:-1], clocks, DUMPS)


def test_a_clock_far_from_every_crossing_fails():
    gates, registers, clocks = chain(300 * PS, 20 * PS, 20 * PS)
    with pytest.raises(MeasError, match="no dumping crossing"):
        stage_delays(gates, registers, clocks, DUMPS)


def test_no_gate_move_fails():
    with pytest.raises(MeasError, match="never moved"):
        stage_delays([], [1.0], [1.0], DUMPS)


# ------------------------------------------------------------------------------
# Node recovery
# ------------------------------------------------------------------------------
TIME = np.arange(0.0, 10 * NS, 1 * PS)
INSTANTS = crossing_train(0.1 * NS, 20, 500 * PS, 500 * PS)
CROSSINGS = phase_crossings(TIME, *phase_pair(TIME, INSTANTS))
OPENING = 8


def recovering_node(tau, lead=400 * PS, start=0.5, end=0.7):
    """Node that steps from start to end with time constant tau, lead before
    the crossing that connects its sub-DAC."""
    moved = INSTANTS[OPENING] - lead
    elapsed = np.clip(TIME - moved, 0.0, None)
    return end + (start - end) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("tau", [35 * PS, 100 * PS])
def test_node_distance_of_a_known_recovery(tau):
    node = recovering_node(tau)
    distance = node_error_at_connect(TIME, node, CROSSINGS, OPENING)
    assert distance == pytest.approx(np.exp(-400 * PS / tau), rel=1e-3)


def test_node_distance_is_the_same_for_a_falling_node():
    rising = node_error_at_connect(TIME, recovering_node(80 * PS), CROSSINGS, OPENING)
    falling = node_error_at_connect(TIME, recovering_node(80 * PS, start=0.7, end=0.5),
                                    CROSSINGS, OPENING)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_node_distance_needs_the_settled_crossings():
    with pytest.raises(MeasError, match="not all in the record"):
        node_error_at_connect(TIME, recovering_node(35 * PS), CROSSINGS, len(INSTANTS) - 3)


def test_node_distance_refuses_the_other_subdacs_crossings():
    with pytest.raises(MeasError, match="same sub-DAC"):
        node_error_at_connect(TIME, recovering_node(35 * PS), CROSSINGS, OPENING, settled=(3, 5))


def test_a_node_that_does_not_move_fails():
    with pytest.raises(MeasError, match="no step"):
        node_error_at_connect(TIME, np.full_like(TIME, 0.6), CROSSINGS, OPENING)


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------
def test_highest_excursion_over_two_signals_in_both_orders():
    low = np.where(TIME > 2 * NS, 1.21, 1.0)
    high = np.where((TIME > 3 * NS) & (TIME < 3.1 * NS), 1.28, 1.0)
    assert highest_above(TIME, [low, high], 1.2, 1 * NS) == pytest.approx(0.08)
    assert highest_above(TIME, [high, low], 1.2, 1 * NS) == pytest.approx(0.08)


def test_excursion_before_the_start_is_left_out():
    early = np.where(TIME < 0.5 * NS, 1.5, 1.1)
    assert highest_above(TIME, [early], 1.2, 1 * NS) == pytest.approx(-0.1)


def test_excursion_with_no_sample_after_the_start_fails():
    with pytest.raises(MeasError, match="no sample"):
        highest_above(TIME, [TIME], 1.2, 20 * NS)
