# ==============================================================================
# synthetic.py                 known-answer commutator phases
# ==============================================================================

import numpy as np


def crossing_train(first, count, length_a, length_b):
    """Commutation instants that open windows A and B in turn, A first."""
    lengths = np.resize([length_a, length_b], count - 1)
    return first + np.concatenate(([0.0], np.cumsum(lengths)))


def phase_pair(time, instants, edge=20e-12, low=0.0, high=1.2):
    """PHA and PHB that cross exactly at the given instants, PHA rising first.

    PHA has linear edges of the given length centred on each instant and PHB
    is its complement, so the crossings fall where interpolation is exact.
    """
    corners = []
    levels = []
    for index, instant in enumerate(instants):
        rising = index % 2 == 0
        corners += [instant - 0.5 * edge, instant + 0.5 * edge]
        levels += [low, high] if rising else [high, low]
    pha = np.interp(time, corners, levels)
    return pha, high + low - pha


def clock_wave(time, edges, rise=30e-12, high=1.2, width=250e-12):
    """A clock whose rising edges cross mid-level at the given instants.

    Edges are linear, so interpolation finds each crossing exactly, and each
    pulse falls width seconds after its rising edge.
    """
    corners = []
    levels = []
    for edge in edges:
        corners += [edge - rise / 2, edge + rise / 2, edge + width, edge + width + rise]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, corners, levels)

