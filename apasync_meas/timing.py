# ==============================================================================
# timing.py                    retiming stages and node recovery
# ==============================================================================

import numpy as np

from .crossings import checked_trace
from .errors import MeasError


# ------------------------------------------------------------------------------
# Retiming stages
# ------------------------------------------------------------------------------

def _latest_before(instants, moment, span):
    earlier = instants[(instants <= moment) & (instants >= moment - span)]
    return float(earlier[-1]) if earlier.size else None


def stage_delays(gates, registers, clocks, dumps, span=1e-9, reach=250e-12):
    """Word clock, register and driver delays behind each switch gate move.

    Each gate move is traced back to the latest register output change
    within span before it, that change to the latest word clock edge within
    span before it, and that edge to the dumping crossing nearest to it,
    which must lie within reach.
    Returns arrays in seconds of (word, register, driver, total), where
    word and total are signed against the dumping crossing, so a gate that
    moves before the crossing that dumps its sub-DAC gives a negative total.
    """
    gates, registers, clocks, dumps = (np.sort(np.asarray(values, dtype=float))
                                       for values in (gates, registers, clocks, dumps))
    if gates.size == 0:
        raise MeasError("the switch gates never moved")
    if dumps.size == 0:
        raise MeasError("no dumping crossing was found")

    rows = []
    for gate in gates:
        register = _latest_before(registers, gate, span)
        if register is None:
            raise MeasError(f"no register output change in the {span * 1e12:.0f} ps "
                            f"before the gate move at {gate * 1e9:.4f} ns")
        clock = _latest_before(clocks, register, span)
        if clock is None:
            raise MeasError(f"no word clock edge in the {span * 1e12:.0f} ps "
                            f"before the register change at {register * 1e9:.4f} ns")
        nearest = dumps[np.argmin(np.abs(dumps - clock))]
        if abs(nearest - clock) > reach:
            raise MeasError(f"no dumping crossing within {reach * 1e12:.0f} ps "
                            f"of the word clock edge at {clock * 1e9:.4f} ns")
        rows.append((clock - nearest, register - clock, gate - register, gate - nearest))
    return tuple(np.array(column) for column in zip(*rows))


# ------------------------------------------------------------------------------
# Node recovery
# ------------------------------------------------------------------------------

def node_error_at_connect(time, node, crossings, opening, settled=(4, 6), before=-2):
    """Distance of a node from its settled level where its sub-DAC connects.

    opening indexes the crossing that first connects the sub-DAC with its new
    code. The node is read at that crossing and at the crossings that connect
    the same sub-DAC again (settled, counted in windows), whose mean is the
    settled level, and at the connection before the step (before). The
    distance is returned as a fraction of the node's step between the two
    settled levels, so 63 times it is the distance in LSB for a full-scale
    step.
    """
    time, node = checked_trace(time, node)
    instants = np.asarray(crossings.time, dtype=float)
    needed = [opening + offset for offset in (before, 0, *settled)]
    if min(needed) < 0 or max(needed) >= instants.size:
        raise MeasError(f"the crossings around window {opening} are not all in the record")
    if any(offset % 2 for offset in (before, *settled)):
        raise MeasError("a node is compared only at crossings that connect the same sub-DAC")

    level = lambda index: float(np.interp(instants[index], time, node))
    final = float(np.mean([level(opening + offset) for offset in settled]))
    step = final - level(opening + before)
    if abs(step) < 1e-3:
        raise MeasError(f"the node moves by {step * 1e3:.3f} mV over the step, which is no step")
    return abs(level(opening) - final) / abs(step)


# ------------------------------------------------------------------------------
# Levels over the run
# ------------------------------------------------------------------------------

def highest_above(time, signals, level, start):
    """Largest excursion of any signal above level after start, in volts."""
    time, *signals = checked_trace(time, *signals)
    late = time >= start
    if not np.any(late):
        raise MeasError("no sample after the start time")
    return float(max(np.max(signal[late]) for signal in signals) - level)
