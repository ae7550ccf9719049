# ==============================================================================
# step.py                      command of the step bench
# ==============================================================================
"""python3 -m apasync_bench.step: settling, full scale, swing, margins, timing."""

import sys

import numpy as np

from apasync_bench.alignment import CK_PERIOD, FIRST_SAMPLE_WINDOW, first_sample_window, log_value
from apasync_bench.data_source import launch_limit
from apasync_bench.decks import simulate
from apasync_bench.runlog import report, supply
from apasync_bench.static_transfer import STATIC_OUTPUTS, STATIC_PARTS, read_static
from apasync_bench.sequences import step_events, step_samples
from apasync_meas.crossings import level_crossings, signal_crossings
from apasync_meas.errors import MeasError
from apasync_meas.linearity import full_scale
from apasync_meas.precision import period_spread
from apasync_meas.pulse import low_pulses, narrowest_margin
from apasync_meas.ramp import line_errors
from apasync_meas.settle import settle_time
from apasync_meas.timing import highest_above, node_error_at_connect, stage_delays
from apasync_meas.wrdata import read_wrdata

SETTLED = range(3, 7)
FULL_SCALE_CODE = 63
NODES = {"a": ("nap", "nan"), "b": ("nbp", "nbn")}
PROBE_A = 1e-3
MARGIN_START = 3e-9


def settled_centre(time, signal, crossings, window):
    """Mean of a signal at the centres of windows 4 to 7 from window on."""
    centres = [0.5 * (crossings.time[window + index] + crossings.time[window + index + 1])
               for index in SETTLED]
    return float(np.mean(np.interp(centres, time, signal)))


def simulate_step(folder):
    """Static transfer and output resistance at DC, then the steps."""
    simulate(folder, "static", "apasync analog path at DC",
             STATIC_PARTS + ("benches/common/output_probe.sp",), STATIC_OUTPUTS)
    simulate(folder, "step", "apasync full-scale step", ("benches/step.sp",), ("step.txt",))


def figures(folder, dvdd):
    static_a, static_b = read_static(folder, dvdd)
    lsb = 0.5 * (full_scale(static_a) + full_scale(static_b)) / 63
    rout = (log_value(folder, "probe_off", "static.log")
            - log_value(folder, "probe_on", "static.log")) / PROBE_A
    if not 1.0 < rout < 100.0:
        raise MeasError(f"output resistance {rout:.2f} ohm is not plausible")

    record = read_wrdata(folder / "step.txt")
    time = record.scale
    outp = record.column("v(outp)")
    outn = record.column("v(outn)")
    out = outn - outp
    crossings, first, setup = first_sample_window(
        time, record.column("v(xdut.xmux.pha)"), record.column("v(xdut.xmux.phb)"),
        record.column("v(xdut.cka)"), record.column("v(da5)"), step_samples(), dvdd)
    if first + len(step_samples()) >= len(crossings):
        raise MeasError("the record ends before the last sample's window")

    result = {}

    # settling of every step, the slowest kept
    slowest = 0.0
    for index, subdac, direction in step_events():
        window = first + index
        settle = settle_time(time, out, crossings, crossings.time[window] - 1e-12, lsb)
        result[f"settle_{subdac}_{direction}_ps"] = settle * 1e12
        slowest = max(slowest, settle)
    result["settle_ps"] = slowest * 1e12

    # full scale and swing from the settled windows after the first up and down steps
    events = step_events()
    up = first + next(index for index, _, direction in events if direction == "up")
    down = first + next(index for index, _, direction in events if direction == "down")
    swing_p = settled_centre(time, outp, crossings, down) - settled_centre(time, outp, crossings, up)
    result["full_scale_ma"] = 1e3 * swing_p / rout
    result["launch_to_capture_ps"] = setup * 1e12
    result["swing_vppd"] = abs(settled_centre(time, out, crossings, up)
                                   - settled_centre(time, out, crossings, down))
    result["lsb_mv"] = 1e3 * lsb
    result["rout_ohm"] = rout

    # commutation crossing voltage
    active = crossings.time > MARGIN_START
    result["cross_v_ratio"] = float(np.min(crossings.voltage[active])) / dvdd

    # drain-source margins over the run
    late = time > MARGIN_START
    unit = []
    cascode = []
    for subdac in ("a", "b"):
        tail = record.column(f"v(xdut.xsub{subdac}.xarray.xcell_therm1_1.tail)")[late]
        common = record.column(f"v(xdut.xsub{subdac}.xarray.tail_therm1)")[late]
        unit.append(np.min(tail))
        cascode.append(np.min(common - tail))
    nodes = [record.column(f"v(xdut.n{name})")[late] for name in ("ap", "an", "bp", "bn")]
    result["unit_vds_min_v"] = float(min(unit))
    result["cascode_vds_min_v"] = float(min(cascode))
    result["node_min_v"] = float(min(np.min(node) for node in nodes))

    # record precision, from the bench's CK over the windows that are read
    started = crossings.time[first - FIRST_SAMPLE_WINDOW]
    ck = record.column("v(ck)")
    result["record_spread_ps"] = 1e12 * period_spread(time, ck, 0.5 * dvdd, CK_PERIOD, started)

    # launched words at the sample centres against their fitted line
    played = line_errors(time, out, crossings, step_samples(), crossings.time[first] - 1e-12)
    result["launched_error_lsb"] = float(np.max(np.abs(played)))

    # CKD against the launching flip-flops' least low pulse
    _, limit = launch_limit(dvdd)
    ckd = record.column("v(ckd)")
    pulses = low_pulses(time, ckd, dvdd, limit.lower, limit.upper, started)
    worst, margin = narrowest_margin(pulses, limit.at)
    result["ckd_low_ps"] = pulses.width[worst] * 1e12
    result["ckd_fall_ps"] = pulses.fall[worst] * 1e12
    result["ckd_min_low_ps"] = limit.at(pulses.fall[worst]) * 1e12
    result["ckd_low_margin_ps"] = margin * 1e12
    cka_edges = level_crossings(time, record.column("v(xdut.cka)"), 0.5 * dvdd, "rising")
    ckd_edges = level_crossings(time, ckd, 0.5 * dvdd, "rising")
    ckd_edges = ckd_edges[ckd_edges > started]
    if ckd_edges.size == 0 or cka_edges.size == 0:
        raise MeasError("CKA or CKD does not rise after the divider has started")
    lags = [edge - cka_edges[np.argmin(np.abs(cka_edges - edge))] for edge in ckd_edges]
    result["ckd_after_cka_ps"] = float(np.mean(lags)) * 1e12

    # timing from CK edges after the divider has started
    ck_edges = level_crossings(time, ck, 0.5 * dvdd, "rising")
    ck_edges = ck_edges[ck_edges > started]
    delays = []
    for edge in ck_edges:
        following = crossings.time[crossings.time > edge]
        if following.size:
            delays.append(following[0] - edge)
    if not delays:
        raise MeasError("no CK edge followed by a phase crossing")
    result["ck_to_cross_ps"] = float(np.max(delays)) * 1e12

    # retiming stages of each sub-DAC behind the crossing that dumps it
    for subdac, clock, dump_direction in (("a", "cka", -1), ("b", "ckb", 1)):
        column = lambda name: record.column(f"v(xdut.xsub{subdac}.{name})")
        gates = signal_crossings(time, column("xarray.xswitch_therm1.gatep"),
                                 column("xarray.xswitch_therm1.gaten")).time
        registers = signal_crossings(time, column("on_therm1"), column("off_therm1")).time
        clocks = level_crossings(time, record.column(f"v(xdut.{clock})"), 0.5 * dvdd, "rising")
        dumps = crossings.time[crossings.direction == dump_direction]
        word, register, driver, total = stage_delays(
            gates[gates > MARGIN_START], registers, clocks, dumps)
        result[f"word_{subdac}_ps"] = float(np.max(word)) * 1e12
        result[f"register_{subdac}_ps"] = float(np.max(register)) * 1e12
        result[f"driver_{subdac}_ps"] = float(np.max(driver)) * 1e12
        result[f"cross_to_gate_{subdac}_ps"] = float(np.max(total)) * 1e12
        result[f"order_margin_{subdac}_ps"] = float(np.min(total)) * 1e12
        connects = crossings.time[crossings.direction == -dump_direction]
        moved = gates[gates > MARGIN_START]
        ahead = [connects[connects > instant][0] - instant for instant in moved
                 if np.any(connects > instant)]
        if not ahead:
            raise MeasError(f"sub-DAC {subdac.upper()} is never connected after its gates move")
        result[f"gate_to_connect_{subdac}_ps"] = float(np.min(ahead)) * 1e12

    # sub-DAC nodes where their sub-DAC connects after each step
    for subdac, nodes in NODES.items():
        distances = [FULL_SCALE_CODE * node_error_at_connect(
                         time, record.column(f"v(xdut.{node})"), crossings, first + index)
                     for index, stepped, _ in step_events() if stepped == subdac
                     for node in nodes]
        result[f"node_at_connect_{subdac}_lsb"] = float(max(distances))

    # conducting commutators over their windows, commutation dips included
    late_windows = [(start, end, direction) for start, end, direction
                    in zip(crossings.time[:-1], crossings.time[1:], crossings.direction[:-1])
                    if start > MARGIN_START]
    node = {name: record.column(f"v(xdut.{name})") for name in ("nap", "nan", "nbp", "nbn")}
    drain = {"outp": outp, "outn": outn,
             "dumpp": record.column("v(xdut.dumpp)"), "dumpn": record.column("v(xdut.dumpn)")}
    lowest = np.inf
    for start, end, direction in late_windows:
        inside = (time >= start) & (time <= end)
        on, off = ("a", "b") if direction > 0 else ("b", "a")
        pairs = (("outp", f"n{on}p"), ("outn", f"n{on}n"), ("dumpp", f"n{off}p"), ("dumpn", f"n{off}n"))
        for top, bottom in pairs:
            lowest = min(lowest, float(np.min(drain[top][inside] - node[bottom][inside])))
    result["commutator_vds_min_v"] = lowest

    # phases against the CVDD pin level
    result["phase_over_mv"] = 1e3 * highest_above(
        time, [record.column("v(xdut.xmux.pha)"), record.column("v(xdut.xmux.phb)")],
        dvdd, MARGIN_START)
    return result


def command(folder):
    simulate_step(folder)
    return figures(folder, supply())


if __name__ == "__main__":
    sys.exit(report(command, log=None))
