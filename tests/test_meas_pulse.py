# ==============================================================================
# test_meas_pulse.py           clock low pulses against a pulse width limit
# ==============================================================================

import numpy as np
import pytest

from apasync_meas import MeasError
from apasync_meas.pulse import low_pulses, narrowest_margin

PS = 1e-12
NS = 1e-9
HIGH = 1.2
TIME = np.arange(0.0, 6.0 * NS, 0.5 * PS)


def clock(time, pulses, rise=40 * PS, period=NS, first=0.5 * NS):
    """Clock with linear edges; pulses lists (low width at mid-level, fall) per period.

    Period k falls across mid-level at first + k * period and rises across it
    width later.
    """
    corners, levels = [0.0], [HIGH]
    for k, (width, fall) in enumerate(pulses):
        middle = first + k * period
        corners += [middle - fall / 2, middle + fall / 2,
                    middle + width - rise / 2, middle + width + rise / 2]
        levels += [HIGH, 0.0, 0.0, HIGH]
    return np.interp(time, corners, levels)


def linear_limit(fall):
    return 200 * PS + fall


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_width_and_fall_of_known_pulses():
    shape = [(300 * PS, 100 * PS), (250 * PS, 50 * PS), (400 * PS, 150 * PS)]
    pulses = low_pulses(TIME, clock(TIME, shape), HIGH, 0.2, 0.8)
    assert pulses.width == pytest.approx([300 * PS, 250 * PS, 400 * PS], abs=0.01 * PS)
    # 20 % to 80 % of a linear edge is 0.6 of its whole fall
    assert pulses.fall == pytest.approx([60 * PS, 30 * PS, 90 * PS], abs=0.01 * PS)
    assert pulses.start == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS], abs=0.01 * PS)


def test_thresholds_set_the_fall():
    pulses = low_pulses(TIME, clock(TIME, [(300 * PS, 100 * PS)] * 3), HIGH, 0.1, 0.9)
    assert pulses.fall == pytest.approx(np.full(3, 80 * PS), abs=0.01 * PS)


def test_low_time_of_a_short_high_clock_is_not_its_high_time():
    pulses = low_pulses(TIME, clock(TIME, [(700 * PS, 40 * PS)] * 4), HIGH, 0.2, 0.8)
    assert pulses.width == pytest.approx(np.full(4, 700 * PS), abs=0.01 * PS)


def test_narrowest_margin_in_both_orders():
    shape = [(300 * PS, 40 * PS), (280 * PS, 20 * PS), (320 * PS, 150 * PS)]
    # margins 300-224 = 76, 280-212 = 68, 320-290 = 30 ps: the widest pulse is the worst
    for order, worst in ((shape, 2), (shape[::-1], 0)):
        pulses = low_pulses(TIME, clock(TIME, order), HIGH, 0.2, 0.8)
        index, margin = narrowest_margin(pulses, linear_limit)
        assert index == worst
        assert margin == pytest.approx(30 * PS, abs=0.02 * PS)


def test_pulses_before_the_start_do_not_count():
    shape = [(100 * PS, 40 * PS), (300 * PS, 40 * PS), (310 * PS, 40 * PS)]
    pulses = low_pulses(TIME, clock(TIME, shape), HIGH, 0.2, 0.8, start=1.0 * NS)
    assert pulses.width == pytest.approx([300 * PS, 310 * PS], abs=0.01 * PS)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_runt_pulse_fails():
    wave = clock(TIME, [(300 * PS, 40 * PS)] * 3)
    dip = (TIME > 1.4 * NS) & (TIME < 1.9 * NS)
    wave[dip] = np.maximum(wave[dip], 0.3 * HIGH)
    with pytest.raises(MeasError, match="does not pass"):
        low_pulses(TIME, wave, HIGH, 0.2, 0.8)


def test_too_few_pulses_fail():
    with pytest.raises(MeasError, match="whole low pulses"):
        low_pulses(TIME, clock(TIME, [(300 * PS, 40 * PS)]), HIGH, 0.2, 0.8)
    with pytest.raises(MeasError, match="whole low pulses"):
        low_pulses(TIME, np.full(TIME.size, HIGH), HIGH, 0.2, 0.8)


def test_garbled_input_fails():
    wave = clock(TIME, [(300 * PS, 40 * PS)] * 3)
    wave[100] = np.nan
    with pytest.raises(MeasError, match="non-finite"):
        low_pulses(TIME, wave, HIGH, 0.2, 0.8)
    with pytest.raises(MeasError, match="points"):
        low_pulses(TIME, wave[:-1], HIGH, 0.2, 0.8)
    with pytest.raises(MeasError, match="swing"):
        low_pulses(TIME, clock(TIME, [(300 * PS, 40 * PS)] * 3), 0.0, 0.2, 0.8)
    with pytest.raises(MeasError, match="thresholds"):
        low_pulses(TIME, clock(TIME, [(300 * PS, 40 * PS)] * 3), HIGH, 0.8, 0.2)
