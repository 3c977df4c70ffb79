#!/usr/bin/env python3
# ============================================================================
# measure.py     bench figures from ngspice wrdata output
# ============================================================================
"""Figures of the transient benches, printed as 'name = number' for signoff.

Each bench writes wrdata files (wr_singlescale, wr_vecnames) into its run
folder; the sub-command of the same name reads them and prints the figures.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """Input that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, needed, analysis="tran"):
    """Columns of a wrdata file by vector name; a short, garbled or missing file raises.

    Operating points appended with appendwrite repeat the header line, which
    is skipped; a transient or sweep must have its scale in order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    names = [name.lower() for name in header]
    data = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if words == header:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        data.append(row)
    if len(data) < (1 if analysis == "op" else 2):
        raise MeasureError(f"{path}: {len(data)} data rows")
    table = np.array(data)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    columns["time"] = table[:, 0]
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if analysis == "tran" and np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    found = []
    for index in edges:
        span = value[index + 1] - value[index]
        share = (level - value[index]) / span if span else 0.0
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def first_crossing(time, value, level, rising=True, after=-math.inf):
    for moment in crossings(time, value, level, rising):
        if moment >= after:
            return moment
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, value))


def settle_time(time, value, target, tolerance, start, stop):
    """First moment after start from which value stays within tolerance of target until stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    inside = np.abs(value[window] - target) <= tolerance
    if not inside[-1]:
        raise MeasureError(f"not within {tolerance:g} of {target:g} by {stop:g} s")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return start
    times = time[window]
    last = outside[-1]
    # interpolate the entry into the band between the last sample out and the first in
    before, after = value[window][last] - target, value[window][last + 1] - target
    edge = math.copysign(tolerance, before)
    share = (edge - before) / (after - before) if after != before else 1.0
    return float(times[last] + share * (times[last + 1] - times[last]))


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or stop <= start:
        raise MeasureError(f"too few samples to average between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def mean_over(time, value, start, stop):
    """Integral of value from start to stop over that span, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:g} to {stop:g} s does not lie within the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(values, points) / (stop - start))


def worst(figures):
    """Largest magnitude of a mapping of named figures, with its name."""
    if not figures:
        raise MeasureError("nothing to take the worst of")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, abs(figures[name])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def channel_code(columns, threshold):
    bits = [columns[f"v(sel{index})"] > threshold for index in range(3)]
    return bits[0].astype(int) + 2 * bits[1].astype(int) + 4 * bits[2].astype(int)


def channel_figures(columns, vdd, slot_margin=0.05e-6):
    """Worst |out - in| over every channel slot after READY, enable-to-ready time and idle current."""
    time = columns["time"]
    half = vdd / 2
    enable = first_crossing(time, columns["v(en)"], half)
    ready = first_crossing(time, columns["v(ready)"], half, after=enable)
    code = channel_code(columns, half)

    # slots: runs of one SEL value after READY, each judged just before it ends
    changes = [index + 1 for index in np.nonzero(np.diff(code))[0] if time[index + 1] > ready]
    bounds = [ready] + [float(time[index]) for index in changes] + [float(time[-1])]

    # READY counts once OUT is within 1 mV of the channel calibrated on, which
    # is the one selected until the first SEL change after READY
    calibrated = int(code[np.searchsorted(time, ready)])
    moment = bounds[1] - slot_margin
    target = value_at(time, columns[f"v(src{calibrated})"], moment)
    settled = settle_time(time, columns["v(out)"], target, 1e-3, enable, moment)

    errors = {}
    for number, (start, stop) in enumerate(zip(bounds, bounds[1:])):
        if stop - start < 1e-6:
            continue
        channel = int(code[np.searchsorted(time, (start + stop) / 2)])
        moment = stop - slot_margin
        error = value_at(time, columns["v(out)"], moment) - value_at(time, columns[f"v(src{channel})"], moment)
        errors[f"{number}:in{channel}"] = error * 1e3
    if len(errors) < 8:
        raise MeasureError(f"only {len(errors)} channel slots of 1 us or more after READY")
    name, error_mv = worst(errors)
    quiet = bounds[-1] - slot_margin
    idd = -average(time, columns["i(vdd)"], quiet - 2e-6, quiet)
    return {
        "error_mv": error_mv,
        "worst_slot": float(name.split(":")[0]),
        "ready_us": (max(ready, settled) - enable) * 1e6,
        "idd_ua": idd * 1e6,
    }


def rows_by(columns, key, wanted):
    """Index of each wanted value of a label column, each present exactly once."""
    found = {}
    for value in wanted:
        where = np.nonzero(np.isclose(columns[key], value))[0]
        if len(where) != 1:
            raise MeasureError(f"{key} = {value:g} appears {len(where)} times, expected once")
        found[value] = int(where[0])
    if len(columns[key]) != len(wanted):
        raise MeasureError(f"{len(columns[key])} rows of {key}, expected {len(wanted)}")
    return found


OFFSET_DC_CODES = (64, 0, 127)


def offset_dc_figures(columns, vdd, working=0.05):
    """Pre-trim offset at mid code and its share of the trim half-range, from one operating point a code."""
    rows = rows_by(columns, "code", OFFSET_DC_CODES)
    offset = {code: float(columns["v(out)"][index] - columns["v(src)"][index]) for code, index in rows.items()}
    if abs(offset[64]) > working:
        raise MeasureError(f"OUT sits {offset[64] * 1e3:.1f} mV from its input at code 64: not the working point")
    if offset[127] <= offset[0]:
        raise MeasureError(f"the trim moves the wrong way: {offset[0] * 1e3:.3f} mV at code 0, "
                           f"{offset[127] * 1e3:.3f} mV at code 127")
    half_range = (offset[127] - offset[0]) / 2
    return {"pretrim_mv": offset[64] * 1e3, "half_range_mv": half_range * 1e3, "trim_share": offset[64] / half_range}


def gain_figures(columns, vdd, centre=0.6, nearest=0.1):
    """Worst slope error of out - in seen from the calibration point, in percent."""
    source, out = columns["v(src)"], columns["v(out)"]
    if np.any(np.diff(source) <= 0):
        raise MeasureError("the input sweep does not rise")
    if not source[0] <= centre <= source[-1]:
        raise MeasureError(f"the sweep does not reach {centre} V")
    error = out - source
    reference = float(np.interp(centre, source, error))
    slopes = {f"{value:.3f}": (error[index] - reference) / (value - centre) * 100
              for index, value in enumerate(source) if abs(value - centre) >= nearest - 1e-9}
    if len(slopes) < 2:
        raise MeasureError("too few sweep points away from the calibration point")
    name, worst_pct = worst(slopes)
    endpoint = ((out[-1] - out[0]) / (source[-1] - source[0]) - 1) * 100
    return {"error_pct": worst_pct, "worst_input_v": float(name), "endpoint_pct": endpoint}


def settle_figures(columns, vdd, tolerance=1e-3, margin=0.05e-6):
    """Worst time from a channel switch until OUT stays within tolerance of its final value."""
    time, out, step = columns["time"], columns["v(out)"], columns["v(step)"]
    half = vdd / 2
    edges = sorted(crossings(time, step, half) + crossings(time, step, half, rising=False))
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} channel switches, expected two")
    times = {}
    for number, edge in enumerate(edges):
        stop = (edges[number + 1] if number + 1 < len(edges) else time[-1]) - margin
        final = value_at(time, out, stop)
        times[f"{'up' if step[np.searchsorted(time, edge + margin)] > half else 'down'}{number}"] = \
            settle_time(time, out, final, tolerance, edge, stop) - edge
    name, worst_time = worst(times)
    return {"time_us": worst_time * 1e6, **{f"{key}_us": value * 1e6 for key, value in times.items()}}


def offchan_figures(columns, vdd):
    """OUT moved by seven off channels at the opposite rail, two cases against their references."""
    rows = rows_by(columns, "case", (1, 2, 3, 4))
    out = {case: columns["v(out)"][index] for case, index in rows.items()}
    shifts = {"high_in": (out[2] - out[1]) * 1e3, "low_in": (out[4] - out[3]) * 1e3}
    _, error = worst(shifts)
    return {"error_mv": error, **{f"{key}_mv": value for key, value in shifts.items()}}


def offset_cal_figures(columns, vdd, margin=0.05e-6, settle=3e-6):
    """|out - in| after calibration, READY plus at least settle, at the end of the run."""
    time = columns["time"]
    half = vdd / 2
    enable = first_crossing(time, columns["v(en)"], half)
    ready = first_crossing(time, columns["v(ready)"], half, after=enable)
    if time[-1] - ready < settle:
        raise MeasureError(f"the run ends {(time[-1] - ready) * 1e6:.2f} us after READY")
    moment = time[-1] - margin
    error = value_at(time, columns["v(out)"], moment) - value_at(time, columns["v(src)"], moment)
    return {"offset_mv": abs(error) * 1e3, "signed_mv": error * 1e3, "ready_us": (ready - enable) * 1e6}


def logic_idle_figures(columns, vdd, skip=1, periods=2):
    """Supply current of the routed logic with READY high, over whole clock periods.

    The window runs from a quarter period before one rising edge to a quarter
    period before another, so each edge's charge falls wholly inside or outside.
    """
    time = columns["time"]
    half = vdd / 2
    for name in ("v(en)", "v(ready)"):
        if np.any(columns[name] < half):
            raise MeasureError(f"{name} is low during the run")
    rises = np.array(crossings(time, columns["v(clk)"], half))
    if len(rises) < skip + periods + 1:
        raise MeasureError(f"{len(rises)} rising CLK edges, {skip + periods + 1} needed")
    period = float(np.median(np.diff(rises)))
    spans = np.diff(rises[skip:skip + periods + 1])
    if np.any(np.abs(spans - period) > 0.01 * period):
        raise MeasureError("CLK is not periodic")
    start = rises[skip] - period / 4
    stop = rises[skip + periods] - period / 4
    idd = -mean_over(time, columns["i(vlogic)"], start, stop)
    return {"idd_ua": idd * 1e6, "window_us": (stop - start) * 1e6}


RAMP_OFF_CHANNELS = (0, 1, 2, 3, 5, 6, 7)


def channel_ramp_figures(columns, vdd, in_range=0.99, off_level=0.5, guard=0.5e-6):
    """With EN tied to VDD: READY against the moment both supplies are in range, and OUT's worst error on
    channel 4 from READY on. Where VDDIO is up while VDD is still under off_level, also the largest current
    out of an unselected source then; the ramps themselves are left out, since their displacement
    currents flow into every input alike."""
    time = columns["time"]
    supplies = []
    for name in ("v(vdd)", "v(vddio)"):
        final = columns[name][-1]
        if final < 0.5:
            raise MeasureError(f"{name} ends at {final:.3f} V")
        supplies.append(first_crossing(time, columns[name], in_range * final))
    settled = max(supplies)
    if not np.any(columns["v(ready)"] > vdd / 2):
        raise MeasureError("READY never rose")
    ready = first_crossing(time, columns["v(ready)"], vdd / 2)
    after = time >= ready
    error = np.abs(columns["v(out)"][after] - columns["v(src4)"][after])
    figures = {"ready_margin_us": (ready - settled) * 1e6, "error_mv": float(np.max(error)) * 1e3,
               "supplies_us": settled * 1e6}
    unpowered = (time >= supplies[1] + guard) & (columns["v(vdd)"] < off_level)
    if np.count_nonzero(unpowered) > 1:
        figures["unpowered_pa"] = max(float(np.max(np.abs(columns[f"i(vsrc{channel})"][unpowered])))
                                      for channel in RAMP_OFF_CHANNELS) * 1e12
    return figures


def channel_sel_figures(columns, vdd):
    """|OUT - channel 7| from the moment READY rises, after SEL moved to channel 7 during calibration."""
    time = columns["time"]
    enable = first_crossing(time, columns["v(en)"], vdd / 2)
    ready = first_crossing(time, columns["v(ready)"], vdd / 2, after=enable)
    after = time >= ready
    if np.count_nonzero(after) < 2:
        raise MeasureError("the run ends at READY")
    error = np.abs(columns["v(out)"][after] - columns["v(src7)"][after])
    return {"sel_error_mv": float(np.max(error)) * 1e3, "ready_us": (ready - enable) * 1e6}


PHASE_A_CASES = ("low_060", "high_060", "low_025", "high_025")


def phase_a_figures(tables, vdd, tolerance=1e-4, margin=0.05e-6, swing=0.2, follow=0.05):
    """Time from S_FB closing until OUT stays within tolerance of its settled value, for each case of a
    trial that railed OUT low or high on a channel at 0.6 or 0.25 V."""
    figures = {}
    for case, columns in tables.items():
        time, out = columns["time"], columns["v(out)"]
        close = first_crossing(time, columns["v(fb)"], vdd / 2)
        start = value_at(time, out, close)
        final = value_at(time, out, time[-1] - margin)
        source = value_at(time, columns["v(src)"], time[-1] - margin)
        if abs(final - start) < swing:
            raise MeasureError(f"{case}: OUT was at {start:.3f} V when S_FB closed, not railed away from {final:.3f} V")
        if abs(final - source) > follow:
            raise MeasureError(f"{case}: OUT settled at {final:.3f} V, not at its input {source:.3f} V")
        figures[f"recover_{case}_us"] = (settle_time(time, out, final, tolerance, close, time[-1] - margin) - close) * 1e6
        figures[f"rail_{case}_v"] = start
    _, recover = worst({key: value for key, value in figures.items() if key.startswith("recover")})
    return {"recover_us": recover, **figures}


LOOP_INPUTS = (0.25, 0.6, 0.9)


def loop_margin(columns):
    """Unity-gain frequency, phase margin and low-frequency gain of one loop gain T, at its worst crossing.

    A loop gain can cross unity more than once (a resonance that lifts it over
    0 dB again), so the margin is taken at every crossing and the least is kept.
    """
    frequency = columns["time"]
    gain = columns["tre"] + 1j * columns["tim"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency axis does not rise from above zero")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, not near 0: wrong sign of T")
    level = np.log(magnitude)
    if level[0] <= 0:
        raise MeasureError("the loop gain does not start above unity")
    edges = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    if len(edges) == 0:
        raise MeasureError("the loop gain does not cross unity inside the sweep")
    crossings_found = []
    for index in edges:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        phase_at = float(phase[index] + share * (phase[index + 1] - phase[index]))
        crossings_found.append((180.0 + phase_at, float(np.exp(log_f))))
    margin, crossing = min(crossings_found)
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6, "gain_db": float(20 * np.log10(magnitude[0])),
            "crossings": float(len(crossings_found))}


def loop_figures(tables, vdd):
    """Worst phase margin over the inputs, with the unity-gain frequency there, the lowest gain, and the
    worst OUT - IN of the operating points that the loop gains were taken at."""
    margins = {inputs: loop_margin(tables[inputs]) for inputs in LOOP_INPUTS}
    worst_input = min(margins, key=lambda key: margins[key]["pm_deg"])
    errors = {}
    for inputs in LOOP_INPUTS:
        values = tables[("op", inputs)]["op_error"]
        if len(values) != 1:
            raise MeasureError(f"{len(values)} operating points at {inputs} V, expected one")
        errors[f"{inputs}"] = float(values[0]) * 1e3
    _, op_error = worst(errors)
    return {"pm_deg": margins[worst_input]["pm_deg"], "ugf_mhz": margins[worst_input]["ugf_mhz"],
            "worst_input_v": worst_input, "gain_db": min(figure["gain_db"] for figure in margins.values()),
            "crossings": max(figure["crossings"] for figure in margins.values()), "op_error_mv": op_error}


def refstart_figures(tables, vdd, settled=0.98, sample=20e-6):
    """Reference current after a supply ramp over its operating-point value, never on a dead reference."""
    point, ramp = tables["op"], tables["tran"]
    iref_op, iref_zero = float(point["iref_op"][0]), float(point["iref_zero"][0])
    expected, ramp_us = float(point["iref_expected"][0]), float(point["ramp_us"][0])
    time, current = ramp["time"], ramp["i(vm_ramp)"]
    figures = {"iref_op_ua": iref_op * 1e6, "iref_zero_ua": iref_zero * 1e6, "iref_expected_ua": expected * 1e6,
               "zero_ratio": iref_zero / iref_op if iref_op > 0 else 0.0}
    if iref_op < 0.5 * expected:
        print(f"dead reference at the operating point ({iref_op * 1e6:.4f} uA against {expected * 1e6:.4f} uA): "
              "no ratio", file=sys.stderr)
        return figures
    moment = 1e-6 + ramp_us * 1e-6 + sample
    late = crossings(time, current, settled * iref_op) + crossings(time, current, settled * iref_op, rising=False)
    if not late:
        raise MeasureError(f"the ramp current never reaches {settled:.0%} of {iref_op * 1e6:.4f} uA")
    figures["iref_start_us"] = (max(late) - 1e-6) * 1e6
    figures["iref_ratio"] = value_at(time, current, moment) / iref_op
    return figures


def dac_start_figures(columns, vdd, tolerance=0.005, margin=0.05e-6):
    """Time from EN until the trim current stays within tolerance of its final value, and that value."""
    time, current = columns["time"], columns["itrim"]
    enable = first_crossing(time, columns["v(en)"], vdd / 2)
    final = value_at(time, current, time[-1] - margin)
    if final <= 0:
        raise MeasureError(f"no trim current at the end of the run ({final:g} A)")
    settled = settle_time(time, current, final, tolerance * final, enable, time[-1] - margin)
    return {"settle_us": (settled - enable) * 1e6, "itrim_na": final * 1e9, "iu_na": final / 127 * 1e9}


UNPOWERED_SLICES = ("fast", "slow")


def switch_unpowered_figures(columns, vdd, off_level=0.05, settled=0.98):
    """Current between two inputs across an open slice while VDDIO is up and VDD is not, worst of the slices."""
    time, core = columns["time"], columns["v(vdd)"]
    averages, ramps, peaks = {}, {}, {}
    for slice_name in UNPOWERED_SLICES:
        current = columns[f"i(vm{slice_name})"]
        supply = columns[f"v(vio{slice_name})"]
        full = supply[-1]
        if full <= 1.0:
            raise MeasureError(f"VDDIO of slice {slice_name} ends at {full:.3f} V")
        up = first_crossing(time, supply, settled * full)
        core_on = first_crossing(time, core, off_level)
        core_up = first_crossing(time, core, settled * vdd)
        if core_on - up < 1e-6:
            raise MeasureError(f"slice {slice_name}: VDD leaves zero {(core_on - up) * 1e6:.2f} us after VDDIO is up")
        averages[slice_name] = abs(average(time, current, up, core_on)) * 1e12
        ramps[slice_name] = abs(average(time, current, core_on, core_up)) * 1e12
        after = time >= time[np.searchsorted(time, up)]
        peaks[slice_name] = float(np.max(np.abs(current[after]))) * 1e9
    _, unpowered = worst(averages)
    _, ramp = worst(ramps)
    _, peak = worst(peaks)
    return {"unpowered_pa": unpowered, "ramp_pa": ramp, "peak_na": peak,
            **{f"unpowered_{name}_pa": value for name, value in averages.items()}}


POR_CASES = 8


def por_disturb_figures(columns, vdd, span=0.08):
    """Falls of por_n after its release while VDD steps and ripples, and the rising detector's peak there."""
    time, por = columns["time"], columns["v(por_n)"]
    release = first_crossing(time, por, vdd / 2)
    after = time >= release
    supply = columns["v(vdd)"][after]
    swing = float(np.max(supply) - np.min(supply))
    if swing < span:
        raise MeasureError(f"VDD moves by only {swing * 1e3:.1f} mV after release: no disturbance")
    return {"por_disturb_dips": float(len(crossings(time, por, vdd / 2, rising=False))),
            "por_disturb_swing_mv": swing * 1e3,
            "por_disturb_rising_v": float(np.max(columns["v(xdut.rising)"][after]))}


def por_level_pair(time, supply, por, core, floor=0.4):
    """Supply at the release of por_n and at its fall after it, and the count of further edges.

    Below floor volts of core supply por_n has no logic level, so it counts as low there.
    """
    above = np.where(core >= floor, por - core / 2, -1.0)
    releases = crossings(time, above, 0.0)
    if not releases:
        raise MeasureError("por_n is never released on the slow ramp")
    falls = [moment for moment in crossings(time, above, 0.0, rising=False) if moment > releases[0]]
    if not falls:
        raise MeasureError("por_n never falls on the slow fall")
    return (value_at(time, supply, releases[0]), value_at(time, supply, falls[0]),
            len(releases) - 1 + len(falls) - 1)


def por_levels_figures(columns, vdd):
    """VDD and VDDIO at which por_n is released on a slow rise and falls on a slow fall."""
    time = columns["time"]
    vdd_release, vdd_fall, vdd_extra = por_level_pair(time, columns["v(vdd_a)"], columns["v(por_a)"],
                                                      columns["v(vdd_a)"])
    io_release, io_fall, io_extra = por_level_pair(time, columns["v(vddio_b)"], columns["v(por_b)"],
                                                   columns["v(vdd_b)"])
    return {"vdd_release_v": vdd_release, "vdd_fall_v": vdd_fall,
            "vddio_release_v": io_release, "vddio_fall_v": io_fall,
            "vdd_level_top_v": max(vdd_release, vdd_fall), "vddio_level_top_v": max(io_release, io_fall),
            "level_chatter": float(vdd_extra + io_extra)}


def step_overshoot(time, value, start, stop, window=2e-6):
    """Overshoot in percent of a step response beyond its settled change, between two steps."""
    before = average(time, value, start - window, start)
    after = average(time, value, stop - window, stop)
    change = after - before
    span = (time > start) & (time < stop)
    if abs(change) < 1e-5:
        raise MeasureError(f"the step at {start * 1e6:g} us moves the node by only {abs(change) * 1e6:.2f} uV")
    beyond = (value[span] - after) * math.copysign(1.0, change)
    return max(0.0, float(np.max(beyond))) / abs(change) * 100.0


BIAS_LOOP_STEPS = (40e-6, 70e-6, 100e-6)


def bias_loops_figures(columns, vdd):
    """Start assist pulses after EN and the CTAT loop's overshoot on current steps at cd, worst of both edges."""
    time = columns["time"]
    enable = first_crossing(time, columns["v(en)"], vdd / 2)
    pulses = [moment for moment in crossings(time, columns["v(xbias.assist_g)"], vdd / 2) if moment > enable]
    if time[-1] < BIAS_LOOP_STEPS[-1] - 0.1e-6:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:g} us, before the last step")
    steps = zip(BIAS_LOOP_STEPS[:-1], BIAS_LOOP_STEPS[1:])
    overshoot = max(step_overshoot(time, columns["v(xbias.cg)"], start, min(stop, time[-1])) for start, stop in steps)
    line = columns["v(idac)"]
    final = average(time, line, BIAS_LOOP_STEPS[0] - 2e-6, BIAS_LOOP_STEPS[0])
    early = (time > enable) & (time < BIAS_LOOP_STEPS[0])
    return {"assist_pulses": float(len(pulses)), "ctat_overshoot_pct": overshoot,
            "idac_line_final_v": final, "idac_line_dip_mv": max(0.0, float(final - np.min(line[early]))) * 1e3}


def por_figures(tables, vdd):
    """Lowest VDD and VDDIO at which por_n is released over the ramp cases, and any fall after release."""
    tables = dict(tables)
    if "disturb" not in tables:
        raise MeasureError("the disturbance case is missing")
    disturb = por_disturb_figures(tables.pop("disturb"), vdd)
    levels, dips = {}, 0
    for case, columns in tables.items():
        time, por = columns["time"], columns["v(por_n)"]
        release = first_crossing(time, por, vdd / 2)
        levels[case] = (value_at(time, columns["v(vdd)"], release), value_at(time, columns["v(vddio)"], release))
        dips += len(crossings(time, por, vdd / 2, rising=False)) > 0
    if len(levels) != POR_CASES:
        raise MeasureError(f"{len(levels)} ramp cases, expected {POR_CASES}")
    return {"por_vdd_min": min(level[0] for level in levels.values()),
            "por_vddio_min": min(level[1] for level in levels.values()), "por_dips": float(dips), **disturb}


DAC_BITS = 7
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 64, 127)


def dac_dnl(weights):
    """DNL in LSB at codes 1 to 127 of a binary DAC from its seven bit weights, endpoint LSB."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (DAC_BITS,) or not np.all(np.isfinite(weights)):
        raise MeasureError(f"expected {DAC_BITS} finite bit weights, got {weights.tolist()}")
    lsb = weights.sum() / (2**DAC_BITS - 1)
    if lsb <= 0 or np.any(weights <= 0):
        raise MeasureError(f"a bit weight is not positive: {weights.tolist()}")

    # step into code c: its lowest set bit turns on, every bit below it off
    codes = np.arange(1, 2**DAC_BITS)
    carry = np.log2(codes & -codes).astype(int)
    below = np.cumsum(weights) - weights
    return (weights[carry] - below[carry]) / lsb - 1


def dac_mismatch_figures(columns, vdd, tolerance=0.05):
    """Worst DNL over the 128 codes from the bit weights, checked by the direct MSB step."""
    rows = rows_by(columns, "code", DAC_CODES)
    diff = {code: columns["i(vm_p)"][index] - columns["i(vm_n)"][index] for code, index in rows.items()}
    weights = np.array([(diff[1 << bit] - diff[0]) / 2 for bit in range(DAC_BITS)])
    dnl = dac_dnl(weights)
    lsb = weights.sum() / (2**DAC_BITS - 1)

    # superposition check on this sample
    mid_direct = (diff[64] - diff[63]) / 2 / lsb - 1
    span_error = ((diff[127] - diff[0]) / 2 - weights.sum()) / lsb
    superposition = max(abs(mid_direct - dnl[63]), abs(span_error))
    if superposition > tolerance:
        raise MeasureError(f"bits interact: the direct 63 to 64 step and full scale differ from the weights' "
                           f"by {superposition:.3f} LSB, above {tolerance} LSB")

    codes = np.arange(2**DAC_BITS)
    levels = np.array([sum(weights[bit] for bit in range(DAC_BITS) if code >> bit & 1) for code in codes])
    inl = levels / lsb - codes
    worst_index = int(np.argmax(np.abs(dnl)))
    return {"dnl_lsb": float(abs(dnl[worst_index])), "dnl_signed_lsb": float(dnl[worst_index]),
            "dnl_code": float(worst_index + 1), "dnl_mid_lsb": float(dnl[63]),
            "inl_lsb": float(np.max(np.abs(inl))), "iu_na": float(lsb * 1e9), "superposition_lsb": float(superposition),
            **{f"weight{bit}_lsb": float(weights[bit] / lsb) for bit in range(DAC_BITS)}}


# Benches whose figures rest on their operating points: a point that ngspice
# reached only through its transient fallback may be a latch or reference in
# either state, so the run's log must show none.
OPERATING_POINT_BENCHES = ("offset_dc", "phase_a")
FALLBACK = "Transient op started"


def check_operating_points(log):
    """Raise if the ngspice log is missing or shows a transient operating point."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if "No. of Data Rows" not in text:
        raise MeasureError(f"{log}: no analysis finished")
    fallbacks = text.count(FALLBACK)
    if fallbacks:
        raise MeasureError(f"{log}: {fallbacks} operating point(s) only through the transient fallback")


BENCHES = {
    "channel": (channel_figures, {"": ("channel.dat", ("v(en)", "v(ready)", "v(out)", "i(vdd)", "v(sel0)", "v(sel1)", "v(sel2)"), "tran")}),
    "offset_dc": (offset_dc_figures, {"": ("offset_dc", ("code", "v(out)", "v(src)"), "op")}),
    "gain": (gain_figures, {"": ("gain.dat", ("v(src)", "v(out)"), "dc")}),
    "settle": (settle_figures, {"": ("settle.dat", ("v(out)", "v(step)"), "tran")}),
    "offchan": (offchan_figures, {"": ("offchan.dat", ("case", "v(out)"), "op")}),
    "channel_ramp": (channel_ramp_figures, {"": ("channel_ramp.dat", ("v(vdd)", "v(vddio)", "v(ready)", "v(out)", "v(src4)",
                                                  *(f"i(vsrc{channel})" for channel in RAMP_OFF_CHANNELS)), "tran")}),
    "channel_sel": (channel_sel_figures, {"": ("channel_sel.dat", ("v(en)", "v(ready)", "v(out)", "v(src7)"), "tran")}),
    "logic_current": (logic_idle_figures, {"": ("logic_current.dat", ("v(en)", "v(clk)", "v(ready)", "i(vlogic)"), "tran")}),
    "offset_cal": (offset_cal_figures, {"": ("offset_cal.dat", ("v(en)", "v(ready)", "v(out)", "v(src)"), "tran")}),
    "loop": (loop_figures, {**{value: (f"loop{index}", ("tre", "tim"), "ac") for index, value in enumerate(LOOP_INPUTS)},
                            **{("op", value): (f"loop_op{index}", ("op_error",), "op")
                               for index, value in enumerate(LOOP_INPUTS)}}),
    "phase_a": (phase_a_figures, {case: (f"phase_a{index}", ("v(out)", "v(fb)", "v(src)"), "tran")
                                  for index, case in enumerate(PHASE_A_CASES)}),
    "dac_start": (dac_start_figures, {"": ("dac_start", ("v(en)", "itrim"), "tran")}),
    "dac_mismatch": (dac_mismatch_figures, {"": ("dac_mismatch", ("code", "i(vm_p)", "i(vm_n)"), "op")}),
    "switch_unpowered": (switch_unpowered_figures, {"": ("switch_unpowered", ("i(vmfast)", "i(vmslow)", "v(vdd)", "v(viofast)", "v(vioslow)"), "tran")}),
    "por": (por_figures, {**{case: (f"por{case}", ("v(vdd)", "v(vddio)", "v(por_n)"), "tran") for case in range(POR_CASES)},
                          "disturb": ("por_disturb", ("v(vdd)", "v(por_n)", "v(xdut.rising)"), "tran")}),
    "bias_loops": (bias_loops_figures, {"": ("bias_loops", ("v(en)", "v(idac)", "v(xbias.assist_g)", "v(xbias.cg)", "v(xbias.cd)"), "tran")}),
    "por_levels": (por_levels_figures, {"": ("por_levels", ("v(vdd_a)", "v(por_a)", "v(vddio_b)", "v(por_b)", "v(vdd_b)"), "tran")}),
    "refstart": (refstart_figures, {"op": ("refstart_op", ("iref_op", "iref_zero", "iref_expected", "ramp_us"), "op"),
                                    "tran": ("refstart_tran", ("i(vm_ramp)",), "tran")}),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="the run folder with the bench's files (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)

    function, files = BENCHES[arguments.bench]
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        if arguments.bench in OPERATING_POINT_BENCHES:
            check_operating_points(folder / "run.log")
        tables = {key: read_wrdata(folder / name, needed, analysis) for key, (name, needed, analysis) in files.items()}
        figures = function(tables[""] if list(tables) == [""] else tables, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
