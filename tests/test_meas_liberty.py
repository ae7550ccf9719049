# ==============================================================================
# test_meas_liberty.py         pulse width limits from a Liberty library
# ==============================================================================

from pathlib import Path

import pytest

from apasync_meas import MeasError
from apasync_meas.liberty import library_for_supply, parse, pulse_limit, read_library

NS = 1e-9
CASE = Path(__file__).resolve().parent / "cases" / "meas_liberty_pulse.lib"


@pytest.fixture(scope="module")
def library():
    return read_library(CASE)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_low_pulse_reads_the_fall_table_and_thresholds(library):
    limit = pulse_limit(library, "test_dff", "CLK", "low")
    assert (limit.lower, limit.upper, limit.derate) == (0.3, 0.7, 0.5)
    assert limit.at(0.2 * NS) == pytest.approx(0.29 * NS)
    assert limit.at(0.02 * NS) == pytest.approx(0.2 * NS)


def test_high_pulse_reads_the_rise_table_and_thresholds(library):
    limit = pulse_limit(library, "test_dff", "CLK", "high")
    assert (limit.lower, limit.upper) == (0.1, 0.9)
    assert limit.at(0.2 * NS) == pytest.approx(0.24 * NS)


def test_table_is_interpolated_after_the_derate(library):
    limit = pulse_limit(library, "test_dff", "CLK", "low")
    assert limit.at(0.11 * NS) == pytest.approx(0.245 * NS)


def test_table_is_extrapolated_from_both_ends(library):
    limit = pulse_limit(library, "test_dff", "CLK", "low")
    assert limit.at(0.0) == pytest.approx(0.19 * NS)
    assert limit.at(4.0 * NS) == pytest.approx(2.0 * NS)


def test_a_slower_fall_needs_a_wider_pulse(library):
    limit = pulse_limit(library, "test_dff", "CLK", "low")
    for slower, faster in ((0.3 * NS, 0.05 * NS), (0.05 * NS, 0.3 * NS)):
        assert (limit.at(slower) > limit.at(faster)) == (slower > faster)


def test_picoseconds_time_unit():
    text = CASE.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    limit = pulse_limit(parse(text), "test_dff", "CLK", "low")
    assert limit.at(0.2e-12) == pytest.approx(0.29e-12)


def test_library_chosen_by_supply(tmp_path):
    text = CASE.read_text()
    (tmp_path / "low.lib").write_text(text)
    (tmp_path / "high.lib").write_text(text.replace("nom_voltage : 1.1;", "nom_voltage : 1.3;"))
    assert library_for_supply(tmp_path, 1.1).name == "low.lib"
    assert library_for_supply(tmp_path, 1.3).name == "high.lib"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_cell_pin_or_level_fails(library):
    with pytest.raises(MeasError, match="cell"):
        pulse_limit(library, "test_latch", "CLK", "low")
    with pytest.raises(MeasError, match="min_pulse_width"):
        pulse_limit(library, "test_dff", "D", "low")
    with pytest.raises(MeasError, match="level"):
        pulse_limit(library, "test_dff", "CLK", "fall")


def test_missing_threshold_fails():
    text = CASE.read_text().replace("slew_lower_threshold_pct_fall : 30;", "")
    with pytest.raises(MeasError, match="slew_lower_threshold_pct_fall"):
        pulse_limit(parse(text), "test_dff", "CLK", "low")


def test_garbled_or_cut_library_fails():
    text = CASE.read_text()
    with pytest.raises(MeasError):
        parse(text[:len(text) // 2])
    with pytest.raises(MeasError, match="not a number"):
        pulse_limit(parse(text.replace('"0.2, 0.29, 1.1"', '"0.2, x, 1.1"')),
                    "test_dff", "CLK", "low")
    with pytest.raises(MeasError, match="transitions"):
        pulse_limit(parse(text.replace('"0.2, 0.29, 1.1"', '"0.2, 0.29"')),
                    "test_dff", "CLK", "low")


def test_missing_file_or_library_fails(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_library(tmp_path / "none.lib")
    with pytest.raises(MeasError, match="no Liberty files"):
        library_for_supply(tmp_path, 1.1)
    (tmp_path / "one.lib").write_text(CASE.read_text())
    (tmp_path / "two.lib").write_text(CASE.read_text())
    with pytest.raises(MeasError, match="2 libraries"):
        library_for_supply(tmp_path, 1.1)
    with pytest.raises(MeasError, match="0 libraries"):
        library_for_supply(tmp_path, 1.2)
