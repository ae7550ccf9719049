# ==============================================================================
# sequences.py                 sample sequences played by the benches
# ==============================================================================
"""Sample sequences at 2 GS/s and their split into the DA and DB words.

The pair captured together on one CKA edge is (DA, DB) = (x[2n], x[2n+1]):
sub-DAC A plays its word 1.5 ns after the capture edge and sub-DAC B 2.0 ns
after it.
"""

import math

FULL_SCALE_CODE = 63

# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------
# Every step is followed by at least eight windows of the new code. Steps at an
# even index open on sub-DAC A, at an odd index on sub-DAC B.
STEP_SEGMENTS = (
    (0, 4),
    (63, 9),       # up on A at 4
    (0, 10),       # down on B at 13
    (63, 9),       # up on B at 23
    (0, 9),        # down on A at 32
)


def step_samples():
    samples = []
    for code, count in STEP_SEGMENTS:
        samples.extend([code] * count)
    return samples


def step_events():
    """(sample index, sub-DAC, direction) of each step in step_samples()."""
    events = []
    index = 0
    previous = None
    for code, count in STEP_SEGMENTS:
        if previous is not None and code != previous:
            direction = "up" if code > previous else "down"
            events.append((index, "a" if index % 2 == 0 else "b", direction))
        previous = code
        index += count
    return events


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
# Up from 0 to 62 puts the even codes on A and the odd ones on B. The down
# ramp from 61 starts one sample late, so A then plays the odd codes and B
# the even ones, and each sub-DAC has played every code from 0 to 62. The
# 62 to 0 wrap happens once from A to B and once from B to A.
RAMP_TOP = 62


def ramp_samples():
    up = list(range(RAMP_TOP + 1))
    down = list(range(RAMP_TOP - 1, -1, -1))
    wraps = [0, RAMP_TOP, 0]
    tail = [1, 2, 3, 4]    # two samples on each sub-DAC after the last wrap
    return up + [0] + down + wraps + tail


# ------------------------------------------------------------------------------
# Sine, 0.9 GHz at 2 GS/s
# ------------------------------------------------------------------------------
# Nine cycles in twenty samples. The phase offset keeps codes off the 31.5
# midpoint, where rounding would depend on the last bit of the sine.
SINE_CYCLES = 9
SINE_LENGTH = 20
SINE_PHASE = math.pi / 40
SETTLING_SAMPLES = 8
AGREEMENT_SAMPLES = 60


def sine_code(k):
    value = 31.5 + 31.5 * math.sin(2 * math.pi * SINE_CYCLES * k / SINE_LENGTH + SINE_PHASE)
    return int(math.floor(value + 0.5))


def sine_samples():
    return [sine_code(k) for k in range(SETTLING_SAMPLES + AGREEMENT_SAMPLES)]


SEQUENCES = {
    "step": step_samples,
    "ramp": ramp_samples,
    "sine": sine_samples,
}


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def words(samples):
    """Split samples into the (DA, DB) words of successive capture edges.

    Word n carries DA = x[2n] and DB = x[2n+1]; where the count is odd, DB of
    the last word repeats the last sample.
    """
    pairs = []
    for n in range((len(samples) + 1) // 2):
        even = samples[2 * n]
        odd = samples[2 * n + 1] if 2 * n + 1 < len(samples) else samples[-1]
        pairs.append((even, odd))
    return pairs
