# ==============================================================================
# test_bench_alignment.py      sequences, capture edge and static sweeps
# ==============================================================================

import numpy as np
import pytest

from apasync_bench import alignment
from apasync_bench.sequences import ramp_samples, step_events, step_samples, words
from apasync_meas import MeasError
from apasync_meas.synthetic import phase_pair

DVDD = 1.2
NS = 1e-9
TIME = np.arange(0.0, 20 * NS, 0.7e-12)


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------
def test_word_carries_even_sample_and_the_odd_one_after_it():
    samples = [10, 11, 12, 13, 14, 15]
    assert words(samples) == [(10, 11), (12, 13), (14, 15)]
    assert words(samples[:5]) == [(10, 11), (12, 13), (14, 14)]


def test_ramp_plays_every_code_on_both_subdacs_with_two_wraps():
    samples = ramp_samples()
    assert set(samples[0::2]) >= set(range(63))
    assert set(samples[1::2]) >= set(range(63))
    wraps = [k for k in range(len(samples) - 1) if samples[k] == 62 and samples[k + 1] == 0]
    assert [k % 2 for k in wraps] == [0, 1]


def test_step_events_cover_both_subdacs_both_ways():
    events = step_events()
    assert {(subdac, direction) for _, subdac, direction in events} == {
        ("a", "up"), ("a", "down"), ("b", "up"), ("b", "down")}
    samples = step_samples()
    for index, _, direction in events:
        assert (samples[index] > samples[index - 1]) == (direction == "up")
        assert len(samples) - index >= 8


# ------------------------------------------------------------------------------
# Capture edge
# ------------------------------------------------------------------------------
def synthetic_run(launch, first_crossing=0.25 * NS, word_clock_delay=0.1 * NS):
    """Phases crossing every 500 ps (PHA rising first), CKA rising after each
    crossing where PHB goes high, and DA5 of the step sequence launched at
    launch + n ns."""
    instants = first_crossing + 0.5 * NS * np.arange(36)
    pha, phb = phase_pair(TIME, instants)
    falling = instants[1::2] + word_clock_delay
    cka = np.zeros_like(TIME)
    for edge in falling:
        cka = np.where((TIME >= edge) & (TIME < edge + 0.5 * NS), DVDD, cka)
    levels = [(even >> 5) & 1 for even, _ in words(step_samples())]
    da5 = np.zeros_like(TIME)
    for n, level in enumerate(levels):
        da5 = np.where(TIME >= launch + n * NS, level * DVDD, da5)
    return instants, pha, phb, cka, da5


def test_first_sample_window_known_answer():
    instants, pha, phb, cka, da5 = synthetic_run(launch=2.05 * NS)
    crossings, first, setup = alignment.first_sample_window(TIME, pha, phb, cka, da5,
                                                            step_samples(), DVDD)
    # CKA edges sit at 0.85 + k ns; the first after 2.05 ns is 2.85 ns, the
    # B crossing before it is 2.75 ns (index 5), and x[0] plays 3 windows on.
    assert first == 8
    assert crossings.time[first] == pytest.approx(instants[8], abs=1e-13)
    assert setup == pytest.approx(0.8 * NS, abs=2e-12)


def test_later_launch_moves_x0_by_one_word():
    _, pha, phb, cka, da5 = synthetic_run(launch=2.95 * NS)
    _, first, setup = alignment.first_sample_window(TIME, pha, phb, cka, da5,
                                                    step_samples(), DVDD)
    assert first == 10
    assert setup == pytest.approx(0.9 * NS, abs=2e-12)


def test_capture_needs_a_b_window_before_it():
    _, pha, phb, cka, da5 = synthetic_run(launch=2.05 * NS)
    with pytest.raises(MeasError, match="B window"):
        alignment.first_sample_window(TIME, phb, pha, cka, da5, step_samples(), DVDD)


def test_silent_data_pin_fails():
    _, pha, phb, cka, _ = synthetic_run(launch=2.05 * NS)
    with pytest.raises(MeasError, match="DA5"):
        alignment.first_sample_window(TIME, pha, phb, cka, np.zeros_like(TIME),
                                      step_samples(), DVDD)


# ------------------------------------------------------------------------------
# Log values
# ------------------------------------------------------------------------------
def test_log_value_reads_one_line(tmp_path):
    (tmp_path / "run.log").write_text("noise\nprobe_off 1.17963\n")
    assert alignment.log_value(tmp_path, "probe_off") == pytest.approx(1.17963)


@pytest.mark.parametrize("text", ["", "probe_off 1\nprobe_off 2\n", "probe_off \n",
                                  "probe_off abc\n"])
def test_log_value_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasError):
        alignment.log_value(tmp_path, "probe_off")
