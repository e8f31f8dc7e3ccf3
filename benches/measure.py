#!/usr/bin/env python3
# ---------------------------------------------------------------
# measure.py  Figures from raw ngspice transient points
# ---------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file, keyed by the header names.

    The file must be written with wr_singlescale and wr_vecnames, so the
    first column is the scale (time, or v-sweep for a DC sweep). Of two
    rows with exactly equal scale the earlier is dropped, because ngspice
    repeats the time point at a source corner.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, names = rows[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: header holds a number, "
                           "set wr_vecnames before wrdata")
    if names[0] != scale:
        raise MeasureError(f"{path}:{header_line}: first column is "
                           f"'{names[0]}', expected '{scale}'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_line}: repeated column name")

    # data rows
    values = []
    for number, tokens in rows[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values, "
                               f"header names {len(names)} columns")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"'{' '.join(tokens)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        values.append(row)
    if len(values) < 2:
        raise MeasureError(f"{path}: fewer than 2 time points")
    data = np.array(values, dtype=float)

    # time order
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        first = int(np.argmax(step < 0))
        raise MeasureError(f"{path}:{rows[first + 2][0]}: time decreases")
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 time points")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


# ---------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1.02m or 490u."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


# ---------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def printed_figures(log):
    """Figures that a deck or script printed as 'name = number', in order."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{log}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}: '{line.strip()}' is not finite")
        figures.setdefault(name, []).append(value)
    return figures


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column '{name}', the file holds "
                           f"{', '.join(data)}")
    return data[name]


# ---------------------------------------------------------------
# Windows on piecewise-linear data
# ---------------------------------------------------------------

def window(time, values, start, stop, what="window"):
    """Raw points inside [start, stop], both ends interpolated."""
    if not stop > start:
        raise MeasureError(f"{what} [{start:g}, {stop:g}] s is empty")

    # Ends within a few ulps of the data are taken as inside, to avoid
    # rejecting a window that was set to the exact end time of the run.
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"{what} [{start:g}, {stop:g}] s is not covered "
                           f"by the data [{time[0]:g}, {time[-1]:g}] s")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{what} [{start:g}, {stop:g}] s holds fewer "
                           "than 2 raw time points")
    ends = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return window_time, window_values


def mean(time, values):
    """Time-weighted mean of the piecewise-linear signal."""
    area = np.sum(np.diff(time) * (values[:-1] + values[1:]) / 2)
    return area / (time[-1] - time[0])


# ---------------------------------------------------------------
# Fourier integral
# ---------------------------------------------------------------

def _segment_weights(x):
    """Integrals of (1 - s) exp(x s) and s exp(x s) over s in [0, 1]."""
    first = np.empty_like(x)
    second = np.empty_like(x)

    # Small steps take the Taylor series, because the closed form
    # cancels badly there and nearly every ngspice step is small.
    small = np.abs(x) < 0.5
    xs = x[small]
    sum_first = np.zeros_like(xs)
    sum_second = np.zeros_like(xs)
    for n in range(14, -1, -1):
        scale = 1 / math.factorial(n + 2)
        sum_first = sum_first * xs + scale
        sum_second = sum_second * xs + (n + 1) * scale
    first[small] = sum_first
    second[small] = sum_second

    xl = x[~small]
    first[~small] = (np.exp(xl) - 1 - xl) / xl**2
    second[~small] = (np.exp(xl) * (xl - 1) + 1) / xl**2
    return first, second


def harmonics(time, values, f0, start, count):
    """Complex amplitudes of harmonics 1..count over one period from start.

    The integral is exact for the straight lines between raw points, so the
    dither between points is neither resampled nor aliased.
    """
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0:g}")
    period = 1 / f0
    window_time, window_values = window(time, values, start, start + period,
                                        "Fourier window")

    # resolution
    largest_step = np.max(np.diff(window_time))
    if largest_step > period / (4 * count):
        raise MeasureError(f"time step {largest_step:g} s in the Fourier "
                           f"window is too coarse for harmonic {count}")

    offset = window_time[:-1] - window_time[0]
    step = np.diff(window_time)
    left = window_values[:-1]
    right = window_values[1:]
    result = np.empty(count, dtype=complex)
    for k in range(1, count + 1):
        omega = 2 * np.pi * k * f0
        first, second = _segment_weights(-1j * omega * step)
        phase = np.exp(-1j * omega * offset)
        integral = np.sum(step * phase * (left * first + right * second))
        result[k - 1] = 2 * integral / period
    return result


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------

def measure_thd(data, signal, f0, start, count=10):
    if count < 2:
        raise MeasureError("THD needs at least harmonic 2")
    amplitudes = np.abs(harmonics(data["time"], column(data, signal),
                                  f0, start, count))
    if not amplitudes[0] > 0:
        raise MeasureError(f"no fundamental on '{signal}'")
    thd = 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]
    return {"thd_pct": thd, "fund_mvpk": 1e3 * amplitudes[0]}


def measure_psrr(data, supply, signal, f0, start):
    time = data["time"]
    supply_tone = abs(harmonics(time, column(data, supply), f0, start, 1)[0])
    output_tone = abs(harmonics(time, column(data, signal), f0, start, 1)[0])
    if not supply_tone > 0:
        raise MeasureError(f"no {f0:g} Hz tone on '{supply}'")
    if not output_tone > 0:
        raise MeasureError(f"no {f0:g} Hz tone on '{signal}'")
    return {"psrr_db": 20 * np.log10(supply_tone / output_tone)}


def window_means(time, values, start, stop, span):
    """Means of consecutive windows of the given span, the last ending at stop."""
    count = int(math.floor((stop - start) / span * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"[{start:g}, {stop:g}] s is shorter than one "
                           f"{span:g} s window")
    ends = stop - span * np.arange(count, -1, -1)
    centres = (ends[:-1] + ends[1:]) / 2
    means = [mean(*window(time, values, ends[index], ends[index + 1],
                          f"window {index + 1}"))
             for index in range(count)]
    return centres, np.array(means)


def final_value(centres, means, longest):
    """Where the window means head, from a fitted constant plus exponential.

    A tail slower than the run is still well short of its end at the last
    window, so the last mean alone would hide most of it. The time constant
    is searched on a grid up to longest, above which a tail can't be told
    from a drift.
    """
    if len(means) < 4:
        raise MeasureError(f"{len(means)} windows, the tail fit needs 4")
    offset = centres - centres[0]
    best = (np.sum((means - means.mean()) ** 2), means.mean())
    for tau in np.geomspace(offset[1] / 10, longest, 400):
        basis = np.column_stack((np.ones_like(offset), np.exp(-offset / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        residue = np.sum((basis @ coefficients - means) ** 2)
        if residue < best[0]:
            best = (residue, coefficients[0])
    return best[1]


def measure_ripple(data, signal, span):
    time = data["time"]
    _, ripple = window(time, column(data, signal), time[-1] - span, time[-1],
                       "ripple window")
    return {"ripple_mvpp": 1e3 * (np.max(ripple) - np.min(ripple))}


def precharge_drops(data, nodes, supply, ramp_end, tolerance):
    """How far each node lies below the supply where the supply ramp ends.

    A precharged start must begin with its nodes at the supply; a node
    further than tolerance from it was not precharged.
    """
    time = data["time"]
    if not time[0] <= ramp_end <= time[-1]:
        raise MeasureError(f"precharged start: the ramp's end at {1e6 * ramp_end:g} us is "
                           f"not covered by the data [{time[0]:g}, {time[-1]:g}] s")
    level = np.interp(ramp_end, time, column(data, supply))
    drops = []
    for node in nodes:
        drop = level - np.interp(ramp_end, time, column(data, node))
        if abs(drop) > tolerance:
            raise MeasureError(f"precharged start: {node} lies {1e3 * drop:.4g} mV below "
                               f"{supply} at {1e6 * ramp_end:g} us")
        drops.append(1e3 * drop)
    return drops


def measure_hold(data, signal, check_from, span, precharged=None,
                 cmc="v(xdut.CMC)", supply="v(vdd)", ramp_end=10e-6, tolerance=10e-3):
    """Start-up error of one or two starts, and the settled ripple.

    The settled level is the mean of the last span, or where the fitted tail
    heads if that lies further off. Each start's error is its largest
    distance from either, from check_from to the end of its run. A second,
    precharged start must hold the signal and CMC at the supply at ramp_end.
    """
    time = data["time"]
    values = column(data, signal)
    centres, means = window_means(time, values, check_from, time[-1], span)
    settled = means[-1]
    final = final_value(centres, means, 2 * (time[-1] - check_from))

    starts = [data] if precharged is None else [data, precharged]
    startup = []
    for start in starts:
        start_time = start["time"]
        _, checked = window(start_time, column(start, signal), check_from,
                            start_time[-1], "check window")
        startup.append(1e3 * max(np.max(np.abs(checked - settled)),
                                 np.max(np.abs(checked - final))))

    figures = {"startup_mv": startup,
               "tail_mv": 1e3 * (final - settled),
               **measure_ripple(data, signal, span)}
    if precharged is not None:
        out_drop, cmc_drop = precharge_drops(precharged, (signal, cmc), supply,
                                             ramp_end, tolerance)
        figures |= {"start_out_mv": out_drop, "start_cmc_mv": cmc_drop}
    return figures


# ---------------------------------------------------------------
# Step response
# ---------------------------------------------------------------

def source_edges(time, source):
    """Start time and size of each move of a piecewise-linear source."""
    moving = np.abs(np.diff(source)) > 1e-9
    edges = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < len(moving) and moving[index]:
            index += 1
        edges.append((time[first], source[index] - source[first]))
    return edges


def first_crossing(time, values, level, direction, start, stop):
    """Time at which values first reach level moving in direction."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    beyond = direction * (values[inside] - level) >= 0
    if not np.any(beyond):
        return None
    index = inside[int(np.argmax(beyond))]
    if index == 0 or time[index] <= start:
        return time[index]
    before, after = values[index - 1], values[index]
    share = (level - before) / (after - before)
    return time[index - 1] + share * (time[index] - time[index - 1])


def upward_crossings(time, values, low, high):
    """Times at which values rise through the middle of low and high.

    A crossing counts only after the signal has been in the lower quarter,
    so that a wiggle about the middle is not counted twice.
    """
    middle = (low + high) / 2
    armed = False
    crossings = []
    for index in range(1, len(values)):
        if values[index] < low + (high - low) / 4:
            armed = True
        elif armed and values[index - 1] < middle <= values[index]:
            share = (middle - values[index - 1]) / (values[index] - values[index - 1])
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def last_push_end(time, dp, dn, middle):
    """End of the last span in which DP and DN lie on opposite sides of middle.

    The output stage pushes while exactly one chain has switched. The end
    is interpolated on the signal that closed the push; a push still on at
    the last point ends there.
    """
    push = (dp > middle) != (dn > middle)
    if not push.any():
        return None
    last = int(np.flatnonzero(push)[-1])
    if last == len(time) - 1:
        return time[-1]
    ends = []
    for signal in (dp, dn):
        before, after = signal[last], signal[last + 1]
        if (before > middle) != (after > middle):
            share = (middle - before) / (after - before)
            ends.append(time[last] + share * (time[last + 1] - time[last]))
    return max(ends)


def dither_phase(time, dp, dn, start, span, where):
    """Phase of the dither at an edge, from DP and DN over span before it.

    The phase is the time from the last rise of DP to the edge over the
    mean period of DP in that span; the push time is the time from the end
    of the output stage's last push to the edge.
    """
    window_time, dp_part = window(time, dp, start - span, start, f"{where}, dither window")
    _, dn_part = window(time, dn, start - span, start, f"{where}, dither window")
    low, high = np.min(dp_part), np.max(dp_part)
    if not high - low > 0:
        raise MeasureError(f"{where}: DP does not switch in the {1e6 * span:g} us before it")
    rises = upward_crossings(window_time, dp_part, low, high)
    if len(rises) < 3:
        raise MeasureError(f"{where}: {len(rises)} rises of DP in the {1e6 * span:g} us "
                           "before it, at least 3 needed")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    push_end = last_push_end(window_time, dp_part, dn_part, (low + high) / 2)
    if push_end is None:
        raise MeasureError(f"{where}: no push of the output stage in the "
                           f"{1e6 * span:g} us before it")
    return (start - rises[-1]) / period, start - push_end, period


def largest_gap(phases):
    """Largest gap between phases on the unit circle."""
    ordered = np.sort(np.mod(phases, 1.0))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1))))


def measure_step(data, signal, source, settle, span, tolerance,
                 dp="v(xdut.DP)", dn="v(xdut.DN)", max_gap=0.5):
    """Transition time, overshoot and dither phase of every edge of the source.

    The levels before and after an edge are the means over span just
    before it and span from settle after it. An edge whose swing lies
    further than tolerance from the source's own step did not arrive. The
    phases of each direction must leave no gap wider than max_gap of the
    dither period.
    """
    time = data["time"]
    values = column(data, signal)
    dp_values = column(data, dp)
    dn_values = column(data, dn)
    edges = source_edges(time, column(data, source))
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges on '{source}', at least 2 needed")

    rise, overshoot, rising = [], [], []
    phases, pushes, periods = [], [], []
    for index, (start, size) in enumerate(edges):
        where = f"edge at {1e6 * start:.6g} us"
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if index and start - span < edges[index - 1][0] + settle:
            raise MeasureError(f"{where}: less than {1e6 * (settle + span):g} us "
                               "after the edge before")
        if start + settle + span > stop * (1 + 1e-12):
            raise MeasureError(f"{where}: less than {1e6 * (settle + span):g} us "
                               "before the next edge or the end")
        before = mean(*window(time, values, start - span, start, f"{where}, level before"))
        after = mean(*window(time, values, start + settle, start + settle + span,
                             f"{where}, level after"))
        swing = after - before
        if abs(swing / size - 1) > tolerance:
            raise MeasureError(f"{where}: output moved {1e3 * swing:.4g} mV for a "
                               f"{1e3 * size:.4g} mV source step")

        direction = 1 if swing > 0 else -1
        t_10 = first_crossing(time, values, before + 0.1 * swing, direction,
                              start, start + settle)
        t_90 = first_crossing(time, values, before + 0.9 * swing, direction,
                              start, start + settle)
        if t_10 is None or t_90 is None:
            raise MeasureError(f"{where}: no 10 or 90 % crossing within "
                               f"{1e6 * settle:g} us")
        _, response = window(time, values, start, stop, f"{where}, response")
        extreme = np.max(response) if direction > 0 else np.min(response)
        phase, push, period = dither_phase(time, dp_values, dn_values, start, span, where)
        rise.append(1e6 * (t_90 - t_10))
        overshoot.append(1e3 * direction * (extreme - after))
        rising.append(direction > 0)
        phases.append(phase)
        pushes.append(1e9 * push)
        periods.append(1e6 * period)

    rising = np.array(rising)
    overshoot_array = np.array(overshoot)
    phase_array = np.array(phases)
    if rising.all() or not rising.any():
        raise MeasureError("the edges all move one way")
    gaps = {"phase_gap_rise": largest_gap(phase_array[rising]),
            "phase_gap_fall": largest_gap(phase_array[~rising])}
    for name, gap in gaps.items():
        if gap > max_gap:
            raise MeasureError(f"{name} is {gap:.3g} of the dither period, more than "
                               f"{max_gap:g}: the edges miss part of the dither")
    return {"rise_us": rise, "overshoot_mv": overshoot,
            "overshoot_rise_mv": float(np.max(overshoot_array[rising])),
            "overshoot_fall_mv": float(np.max(overshoot_array[~rising])),
            "phase": phases, "push_ns": pushes, "dither_us": periods, **gaps}


def extreme_window(data, source, f0, start, sign):
    """Raw time points over the tenth of a period about the source's peak
    (sign 1) or trough (sign -1), taken from the period that begins at start."""
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0:g}")
    if sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, got {sign}")
    time = data["time"]
    period = 1 / f0
    source_time, source_values = window(time, column(data, source), start, start + period,
                                        "source period")
    extreme = source_time[np.argmax(sign * source_values)]
    what = "peak window" if sign > 0 else "trough window"
    edges, _ = window(time, time, extreme - period / 20, extreme + period / 20, what)
    return edges


def state_fractions(data, edges, dp, dn, supply):
    """Time fractions of the four loop states (DP, DN) over the window edges.

    Each segment between raw points takes the state at its middle.
    """
    time = data["time"]
    middle = (edges[:-1] + edges[1:]) / 2
    half = np.interp(middle, time, column(data, supply)) / 2
    p_high = np.interp(middle, time, column(data, dp)) > half
    n_high = np.interp(middle, time, column(data, dn)) > half
    span = np.diff(edges)
    total = edges[-1] - edges[0]
    return {state: np.sum(span[(p_high == (state[0] == "1")) & (n_high == (state[1] == "1"))]) / total
            for state in ("00", "01", "10", "11")}


def measure_peak_shares(data, source, dp, dn, supply, f0, start):
    """Time fractions of the pull-down (DP, DN high) and push (DP high, DN
    low) states over the tenth of a period about the source's peak.

    The peak is the source's highest raw point in the period from start.
    """
    edges = extreme_window(data, source, f0, start, 1)
    states = state_fractions(data, edges, dp, dn, supply)
    return {"peak_shares": states["11"] + states["10"], "peak_pull_down": states["11"],
            "peak_push": states["10"]}


def measure_trough_shares(data, source, dp, dn, supply, f0, start):
    """Time fractions of the extractor's pull-up (DP, DN low) and the output's
    pull-down (DP low, DN high) over the tenth of a period about the trough."""
    edges = extreme_window(data, source, f0, start, -1)
    states = state_fractions(data, edges, dp, dn, supply)
    return {"trough_shares": states["00"] + states["01"], "trough_pull_up": states["00"],
            "trough_pull": states["01"]}


def measure_extreme_levels(data, source, signal, f0, start):
    """Mean of a signal over the tenth of a period about the source's peak
    and about its trough, with the signal's extremes over the whole period."""
    time = data["time"]
    values = column(data, signal)
    levels = {}
    for name, sign in (("peak", 1), ("trough", -1)):
        edges = extreme_window(data, source, f0, start, sign)
        levels[name] = mean(*window(time, values, edges[0], edges[-1], f"{name} window"))
    _, whole = window(time, values, start, start + 1 / f0, "signal period")
    return {"at_peak": levels["peak"], "at_trough": levels["trough"],
            "lowest": float(np.min(whole)), "highest": float(np.max(whole))}


def measure_band(data, signal, start, stop, segments=10):
    if segments < 1:
        raise MeasureError("at least one segment is needed")
    time = data["time"]
    values = column(data, signal)
    window(time, values, start, stop, "band window")

    edges = np.linspace(start, stop, segments + 1)
    bands = []
    for index in range(segments):
        _, part = window(time, values, edges[index], edges[index + 1],
                         f"band segment {index + 1}")
        bands.append(np.max(part) - np.min(part))
    band = np.median(bands)
    return {"band_mvpp": 1e3 * band,
            "band_max_mvpp": 1e3 * np.max(bands),
            "dither_us": 1e6 * dither_period(time, values, start, stop, band)}


def dither_period(time, values, start, stop, band):
    """Mean period of the dither, from rising crossings of the mean.

    A crossing counts only after the signal has been a quarter band below
    the mean, so that small wiggles near the mean are not counted twice.
    """
    part_time, part = window(time, values, start, stop, "dither window")
    level = mean(part_time, part)
    armed = False
    crossings = []
    for index in range(1, len(part)):
        if part[index] < level - band / 4:
            armed = True
        elif armed and part[index - 1] < level <= part[index]:
            fraction = (level - part[index - 1]) / (part[index] - part[index - 1])
            crossings.append(part_time[index - 1]
                             + fraction * (part_time[index] - part_time[index - 1]))
            armed = False
    if len(crossings) < 3:
        raise MeasureError(f"dither window [{start:g}, {stop:g}] s holds fewer "
                           "than 3 dither cycles")
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures from an ngspice wrdata transient file.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD over one period")
    thd.add_argument("file")
    thd.add_argument("--signal", default="v(out)")
    thd.add_argument("--f0", type=float, default=1000.0)
    thd.add_argument("--start", type=float, required=True)
    thd.add_argument("--harmonics", type=int, default=10)

    psrr = commands.add_parser("psrr", help="supply tone over output tone")
    psrr.add_argument("file")
    psrr.add_argument("--supply", default="v(vdd)")
    psrr.add_argument("--signal", default="v(out)")
    psrr.add_argument("--f0", type=float, default=1000.0)
    psrr.add_argument("--start", type=float, required=True)

    hold = commands.add_parser("hold", help="startup error and ripple")
    hold.add_argument("file")
    hold.add_argument("--precharged", help="a second start, checked against the first")
    hold.add_argument("--signal", default="v(out)")
    hold.add_argument("--check-from", type=float, default=500e-6)
    hold.add_argument("--span", type=float, default=100e-6)
    hold.add_argument("--cmc", default="v(xdut.CMC)")
    hold.add_argument("--supply", default="v(vdd)")
    hold.add_argument("--ramp-end", type=float, default=10e-6)
    hold.add_argument("--precharge-tolerance", type=float, default=10e-3)

    step = commands.add_parser("step", help="transition time and overshoot of each edge")
    step.add_argument("file")
    step.add_argument("--signal", default="v(out)")
    step.add_argument("--source", default="v(src)")
    step.add_argument("--settle", type=float, default=100e-6)
    step.add_argument("--span", type=float, default=10e-6)
    step.add_argument("--tolerance", type=float, default=0.1)
    step.add_argument("--dp", default="v(xdut.DP)")
    step.add_argument("--dn", default="v(xdut.DN)")
    step.add_argument("--max-gap", type=float, default=0.5)

    shares = commands.add_parser("shares", help="loop states about the peak and the trough")
    shares.add_argument("file")
    shares.add_argument("--source", default="v(src)")
    shares.add_argument("--dp", default="v(xdut.DP)")
    shares.add_argument("--dn", default="v(xdut.DN)")
    shares.add_argument("--supply", default="v(vdd)")
    shares.add_argument("--f0", type=float, default=1000.0)
    shares.add_argument("--start", type=float, required=True)

    band = commands.add_parser("band", help="band at the summing node")
    band.add_argument("file")
    band.add_argument("--signal", default="v(sp)")
    band.add_argument("--from", dest="start", type=float, required=True)
    band.add_argument("--to", dest="stop", type=float, required=True)
    band.add_argument("--segments", type=int, default=10)

    return parser.parse_args(argv)


def run(arguments):
    data = read_wrdata(arguments.file)
    if arguments.command == "thd":
        return measure_thd(data, arguments.signal, arguments.f0,
                           arguments.start, arguments.harmonics)
    if arguments.command == "psrr":
        return measure_psrr(data, arguments.supply, arguments.signal,
                            arguments.f0, arguments.start)
    if arguments.command == "hold":
        precharged = None
        if arguments.precharged:
            precharged = read_wrdata(arguments.precharged)
        return measure_hold(data, arguments.signal, arguments.check_from,
                            arguments.span, precharged, arguments.cmc, arguments.supply,
                            arguments.ramp_end, arguments.precharge_tolerance)
    if arguments.command == "shares":
        picks = (arguments.source, arguments.dp, arguments.dn, arguments.supply,
                 arguments.f0, arguments.start)
        return measure_peak_shares(data, *picks) | measure_trough_shares(data, *picks)
    if arguments.command == "step":
        return measure_step(data, arguments.signal, arguments.source,
                            arguments.settle, arguments.span, arguments.tolerance,
                            arguments.dp, arguments.dn, arguments.max_gap)
    return measure_band(data, arguments.signal, arguments.start,
                        arguments.stop, arguments.segments)


def main(argv=None):
    arguments = parse_arguments(argv)

    # Every figure is checked before the first is printed, so a failed
    # measurement never leaves a partial set on stdout.
    try:
        figures = []
        for name, value in run(arguments).items():
            for item in (value if isinstance(value, list) else [value]):
                if not math.isfinite(item):
                    raise MeasureError(f"{name} is not finite")
                figures.append((name, item))
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
